# Vbe sampling front-end on IHP SG13G2

This project builds the Vbe sampling front-end of an algorithmic bandgap and temperature readout on the IHP SG13G2 open PDK. The front-end is made of a bootstrapped sampling switch (the sampler) and an npn13G2 bias cell, and our Tcl tool hydragate-sizer sizes them.

Today the sampler is built (sizes, schematic, layout and testbenches) and signed off as far as its own rows go: leakage in hold, over mismatch and in track, and our own injection and pull-up timing rows. Its switch is two thin-oxide NMOS (Mswitch_in and Mswitch_out) in series on a bootstrapped gate, with a thick-oxide pull-up that holds their middle node at vdd in hold. The bias cell is built too (sizes, schematic, layout and testbenches), and its startup, unit-matching and prediction benches run on its extracted netlist. The top cell that joins the two cells (the frontend) has a schematic and its ratio and supply benches, but no layout yet, and the DEM sequencer that drives the bias cell's selects is written in Verilog (`rtl/dem_sequencer.v`). hydragate-sizer characterises the kit's devices and sizes both cells from those tables, and their sizes files and schematics are its output.

Every device size of the sampler lives in `sizes/sampler.tcl` and every one of the bias cell in `sizes/bias.tcl`, which `hydragate-sizer size` writes from `spec/frontend.spec`. The sizes are written into the xschem schematics `xschem/sampler.sch` and `xschem/bias.sch`, and xschem then netlists them into `build/netlist/`. That netlist is the one that LVS compares with the layout. The Magic scripts `layout/sampler.tcl` and `layout/bias.tcl` draw the layouts from the same sizes files into `build/gds/`, so a change of sizes moves schematic and layout together. The bias cell's GDS then passes through `layout/extblock.py` in KLayout, which adds the EXTBlock that Magic leaves out over rppd. The testbenches under `benches/` instantiate the cell by name, and signoff runs them on the extracted netlist. The frontend's netlist (`build/netlist/frontend.spice`) comes from `xschem/frontend.sch`, and the benches run the sequencer in ngspice through d_cosim, from the library `build/rtl/dem_sequencer.so` that Verilator compiles. The designs and their results are described in the Sampler, Bias cell and Frontend documents, and the review findings with their tests in the Design review findings document, all under `doc/`.

## Set-up

The tools below must be on PATH, and `PDK_ROOT` must name the folder that holds the `ihp-sg13g2` kit. Every make target stops at once with one line when `PDK_ROOT` is unset or holds no ihp-sg13g2 kit.

| Tool | Used for |
| --- | --- |
| ngspice | testbenches, and its vlnggen script for the sequencer's co-simulation library |
| Verilator and g++ | the DEM sequencer's library for ngspice's d_cosim |
| Icarus Verilog (iverilog, vvp) | the DEM sequencer's own testbench |
| xschem | schematics, size writing and netlists |
| Magic | layout and extraction |
| netgen | LVS |
| KLayout | DRC and viewing the layout |
| tclsh with tcllib | our scripts, hydragate-sizer and the tests |
| GNU parallel | the characterisation's ngspice jobs |
| python3 | the test that holds the specification to the locked limits, and with KLayout's `klayout.db` module (`PYTHON_EXE` if set) the bias layout's EXTBlock step |
| signoff | sign-off of the whole front-end |
| GNU make | the build |
| patch | the fault runs of signoff and the planted bugs of the tests |
| git | the notes that a rewritten sizes file or schematic must be committed |

## Building and checking

| Command | What it does |
| --- | --- |
| `make char` | characterises the kit's devices into `build/char` (516 ngspice jobs) |
| `make` | runs `make char`, sizes both cells (`sizes/sampler.tcl`, `sizes/bias.tcl`, their schematics and `build/size/`), prints the sizing summary, builds `build/netlist/sampler.spice`, `build/netlist/bias.spice`, `build/netlist/frontend.spice` and `build/rtl/dem_sequencer.so` and draws `build/gds/sampler.gds` and `build/gds/bias.gds` |
| `make views` | builds the netlists and the GDS from the sizes files as they stand, without sizing (the fault runs of signoff use it) |
| `make build/rtl/dem_sequencer.so` | compiles the sequencer for d_cosim with ngspice's vlnggen (Verilator); its log is `build/rtl/vlnggen.log` |
| `make test` | runs the tcltest suite, which closes with the line `N passed, N failed` |
| `make check` | runs the build, the tests and then `signoff run signoff/frontend.toml`, and prints signoff's spec table after the verdict |

`make` prints one line for the sizing, such as `size: sampler and bias sized in N s (sizes/sampler.tcl unchanged, xschem/sampler.sch unchanged, sizes/bias.tcl unchanged, xschem/bias.sch unchanged)`, followed by the sizing summary (the chosen sizes and the worst value of each check). It prints one line for the layout, such as `sampler: 55.90 x 88.46 um, 4945 um2, 0 Magic DRC errors` for the layout of commit 016163c. The bias layout prints a line of the same form. Magic's own output goes to `build/layout/magic.log` and `build/layout/bias.log`, and when Magic fails, the error lines of that log are printed. The GDS is written with fixed date stamps, so the same sources give the same bytes.

The usual run times are below. The machine has 8 cores, and the 2-core figures were taken with `taskset -c 0,1`.

| Run | 8 cores | 2 cores | Source |
| --- | --- | --- | --- |
| `make test` | 5 min 23 s | | 450 tests, commit 22312c6 |
| `hydragate-sizer size` with the tables built | 15 s to 20 s | | both cells, runs on commit 81f67d2 (the sampler alone took 3.4 s on commit 016163c) |
| `make char` from an empty `build/char` | 2 min 26 s | 7 min 7 s | inside the whole `.ci/run`, commit 81f67d2 |
| `signoff run` alone | 5 min 59 s | 20 min 25 s | with 2 us ratio steps and stuck_sequencer on ratio_p5_cold; 8 cores on the tree of commit 22312c6, 2 cores as the sum of signoff's checks inside the 2-core `.ci/run` below |
| one startup run (10 ms ramp) | 2.7 s to 3.2 s on one core | | `signoff sim` at ss_cold and ff_hot, commit 81f67d2 |
| whole `.ci/run` | 17 min 42 s on 6 cores | 37 min 58 s | clean clones with an empty HOME, run side by side on cores 2 to 7 (commit 22312c6, under `env -i`) and 0 to 1 (commit 0024fd6), so both read long; characterisation took 649 s of the 2-core run |

## Sign-off results

The last line of the signoff run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it exits 0. While the frontend has no layout, `SIGNOFF OPEN` with the rows of `signoff/pending` is the expected verdict.

signoff empties `build/signoff/frontend/` at the start of every run and leaves its results there.

| Path under `build/signoff/frontend/` | Contents |
| --- | --- |
| `spec/table.md` | the spec table, one line a row, headed by the row's description and not its name, with its limit, worst value, unit, where the worst value was found, least and greatest value, and status (met, missed, not measured) |
| `spec/values.csv` | every value behind the table, one line a run (row, where, value, unit, and whether it ran on the layout or the schematic) |
| `report.json` | the verdict, the figures (for example `spec.leakage` and `sampler.area_um2`), and every check (lock, drc, lvs, pex, lef, spec, rebuilt, goals and faults) with its items |
| `spec/BENCH/RUN/` | each bench run's deck (`run.sp`), cells, command line and ngspice log |
| `cells/CELL/` | the extraction and LVS scripts, logs and netlists of each cell (sampler, bias) |
| `netlists/CELL.spice` | the extracted netlists that the benches run on |
| `drc/` | the KLayout DRC logs and their reports (`.lyrdb`) |
| `faults/NAME/` | each fault run with its patch, build and run logs |

The leakage figure, for example, is in the `leakage` lines of `spec/values.csv` (one a corner), where every line starts with the row's name, and in `spec.leakage` among the figures of `report.json`.

## Working on the cells

The schematic opens in xschem with our rc file, which sets up the kit's symbols:

    xschem --rcfile xschem/xschemrc xschem/sampler.sch
    xschem --rcfile xschem/xschemrc xschem/bias.sch
    xschem --rcfile xschem/xschemrc xschem/frontend.sch

The layout can be viewed in KLayout with the kit's layer properties:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/sampler.gds
    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/bias.gds

One bench can be run on the schematic netlist without a whole sign-off. Each run below prints every figure of the bench and each row that it bears on, and leaves its runs in `build/signoff/frontend.sim.BENCH/`. The leakage bench takes a few seconds, and the startup bench (7 corners and 60 mismatch samples of a 10 ms ramp) took 15 s on 8 cores on commit 7820290.

    signoff sim signoff/frontend.toml leakage --schematic
    signoff sim signoff/frontend.toml startup --schematic
    signoff sim signoff/frontend.toml ratio --corner tt --schematic
    signoff sim signoff/frontend.toml supply --schematic

The largest voltages across the sampler's devices come from a study deck that is run by hand on the extracted netlist of the last signoff run, and not in CI:

    cd studies && ngspice -b device_voltages.sp

## hydragate-sizer

    bin/hydragate-sizer characterise spec/frontend.spec
    bin/hydragate-sizer size spec/frontend.spec
    bin/hydragate-sizer size --out DIR SPEC
    bin/hydragate-sizer size --cells bias spec/frontend.spec
    bin/hydragate-sizer help

Options may come before or after the specification, for both commands.

`characterise` simulates sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, npn13G2, rppd and cap_cmim over the kit's corners and -40, 27, 85 and 125 C, one ngspice job a corner, temperature and length, run side by side by GNU parallel (`--jobs N`, or `make char JOBS=N`). Each job runs in a folder under `build/runs/char`, and the tables go to `build/char` as CSV. `make char` reruns it only when the tool or the specification changes.

`size` reads the tables and sizes the sampler and the bias cell, or one of them with `--cells sampler` or `--cells bias`. It writes `sizes/sampler.tcl` and `sizes/bias.tcl`, the sizes in `xschem/sampler.sch` and `xschem/bias.sch`, the sampler's predictions that the predict bench holds against ngspice (`build/size/predictions.tcl`, written only when the sampler is sized) and a report of every prediction against its limit (`build/size/report.rst`, with a plain-text copy in `build/size/report.txt`). `--sizes` and `--schematic` name other files for the sampler, `--bias-sizes` and `--bias-schematic` for the bias cell. A file is replaced only when its new content is complete and differs. Whenever the command rewrites a file that git tracks, it says that the file must be committed. Without `--out`, sizing a specification other than `spec/frontend.spec` rewrites the committed sizes files and schematics, and the command says so in a warning line.

To size a variant of the specification, give `--out DIR`. The sizes (`DIR/sampler.tcl`, `DIR/bias.tcl`), the schematics (`DIR/sampler.sch` and `DIR/bias.sch`, copied first from the ones that `--schematic` and `--bias-schematic` name, with their `.sym` beside them), the predictions (`DIR/predictions.tcl`) and the report (`DIR/report.rst` and `DIR/report.txt`) then go into DIR, and the committed files are left alone. DIR must exist and be writable, otherwise the command fails with its name and writes nothing. `--out` can't be combined with `--sizes`, `--bias-sizes`, `--report` or `--predictions`, and `--report` must name a `.rst` file.

After a successful run, `size` prints a short summary. It gives the chosen sizes of the sampler's switch pair, dummy, Chold and Cboost and of the bias cell's main devices, and for each check its worst value, where it occurred (process, simulated temperature and vdd, such as `ff at 125 C, 1.32 V`), the limit that applies and the margin. Where the tool's budget is tighter than the specification's limit, both are shown, as in `budget 30 uV (limit 50 uV)`. The report begins with the same summary.

When no size meets every limit, the command names the closest point and the limit it misses, and leaves every file as it was. CI sizes again from the committed specification and fails when a sizes file or schematic differs from the committed one. The specification's keys, the tables, the lookup and the sizing are described in the hydragate-sizer document.

## Sizes file

The file is plain Tcl that sets `sizes` to a dict keyed by the schematic's instance names, without a vector range (`QB` for the instance `QB[1:8]`). hydragate-sizer writes both cells' files, and their first line names the command. The sampler's sizes change with each sizing, so the example below is the toy cell of the tests (`tests/cases/good.tcl`):

    # Toy cell sizes
    set sizes {
        M1 {w 0.2 l 0.13 ng 1 m 1}
        C1 {w 28.0 l 28.0 m 4}
    }

| Symbol (sg13g2_pr) | Parameters |
| --- | --- |
| sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos | w, l, ng, m |
| cap_cmim, rppd | w, l, m |
| npn13G2 | nx, m (m cells of Nx = nx in parallel, drawn as one vector instance) |

Lengths are in um and must lie on the 5 nm grid, so 0.2 is accepted and 0.203 is refused. The grid test is done in integer nanometres. `ng`, `m` and `nx` are positive integers. The file is evaluated in a safe interpreter, and the reader (`lib/sizes`, package `sizes`) refuses it with the file name and the reason when anything is wrong. A file that ends inside an open brace, such as one cut off while it was copied, is refused with the line where that brace opened. The layout script reads the same file by sourcing `lib/sizes/sizes.tcl` in Magic and calling `sizes::read`.

## Writing sizes and netlisting

    bin/write-sizes sizes/sampler.tcl xschem/sampler.sch
    bin/netlist xschem/sampler.sch build/netlist/sampler.spice

Both take `--help`. The arguments must come in this order, so a sizes file (`.tcl`) goes before the schematic (`.sch`), and the schematic before the netlist (`.spice`).

`write-sizes` runs xschem in batch mode and sets the properties with xschem's own commands (`xschem setprop instance`), so values land as the symbols expect them (`w=0.2u l=0.13u`). It fails when a sized instance is not in the schematic, or when a MOS, cap_cmim, rppd or npn13G2 of the schematic has no sizes. An npn13G2 takes its nx as the property Nx, and its m as the width of its vector instance, which the writer renames (`QB[1:8]` for m 8, `Q1` for m 1), because the kit's symbol has no m. The new schematic is saved to a scratch file and read back, and it replaces the old one only when it is complete and different. A schematic whose sizes already agree is left byte for byte as it was. When it rewrites a schematic that git tracks, such as `xschem/sampler.sch`, it says so in one line, because that schematic must then be committed with the sizes.

`netlist` runs this command and then checks the result:

    xschem -q -x -r --rcfile xschem/xschemrc \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -n -s -o build/netlist -N sampler.spice xschem/sampler.sch

The `.sym` beside the schematic sets the port order of the `.subckt` line, and its ports are ipin, opin and iopin. The netlist is refused when it holds an ideal element (anything but the kit's X devices) or a missing symbol. `xschem/xschemrc` sources the kit's own xschemrc with `PDK` pinned to ihp-sg13g2, because the environment may name another kit.

Both scripts create `$HOME/.xschem` first, because xschem in batch can exit 1 without it.

## Tests

`make test` runs `tests/all.tcl`, which runs every `tests/*.test` in its own tclsh. The inputs are under `tests/cases/`, including a toy cell (one sg13_lv_nmos, one cap_cmim, ports a, b, g and vss) that proves the writer and the netlist command. The characterisation tests run a part of the grid into a scratch folder and hold one point of each kind of table against a direct ngspice run or a hand calculation. `tests/sampler.test` sizes the sampler on the full tables and runs the predict bench on the sized schematic, and `tests/bias.test` sizes the bias cell and holds its predictions to operating points of the sized schematic, so both need `make` first, which `make check` runs before the tests. A toy bias cell (two npn13G2 cells and an rppd) proves the writer's npn13G2 cells. `tests/sequencer.test` runs the DEM sequencer's Icarus testbench (`tests/rtl/dem_sequencer_tb.v`) on the RTL and on two planted bugs, and `tests/frontend.test` runs the ratio and supply benches on the frontend netlist against operating points of the same mismatch sample, so it also needs `make` first. `tests/windows.test` runs the same two benches on a stand-in frontend and holds their averaging windows (within 1 ns) and figures to hand values. The tests work from any folder, use an empty scratch HOME and write only to scratch folders.
