# Vbe sampling frontend on IHP SG13G2

This project builds the Vbe sampling frontend of an algorithmic bandgap and temperature readout on the IHP SG13G2 open PDK. The frontend is a bootstrapped sampling switch with its hold capacitor (the sampler) and an npn13G2 bias cell with a PTAT unit source and a DEM current mirror. Our Tcl tool hydragate-sizer characterises the kit's devices and sizes both cells from those tables.

The sampler and the bias cell each have their sizes, schematic, layout and testbenches, and signoff runs their benches on the extracted netlists. The top cell that joins them (the frontend) has a schematic and its ratio and supply benches, but no layout yet. The DEM sequencer that drives the bias cell's selects is written in Verilog (`rtl/dem_sequencer.v`) and runs in ngspice through d_cosim. The designs and their results are in the Sampler, Bias cell and Frontend documents under `doc/`, the tool in the hydragate-sizer document, and the review findings with their tests in the Design review findings document.

## Set-up

`PDK_ROOT` must name the folder that holds the ihp-sg13g2 kit. On a fresh machine of this kind, two commands then do everything:

    make          # characterise, size, netlist and draw both cells, build the sequencer's library
    make check    # the build, then signoff run, then the tests (what .ci/run calls)

Run as root, either command installs the Debian packages that the project uses (tcl, tcllib, parallel, patch, g++, git and python3) where they are missing. Run as another user, it stops with one line that names the apt-get command. It also stops with one line when `PDK_ROOT` holds no ihp-sg13g2 kit, or when a tool that comes with the machine is not on PATH: ngspice, xschem, magic, netgen, klayout, verilator, iverilog, vvp and signoff. The bias layout needs KLayout's Python module (`klayout.db`, from `PYTHON_EXE` if set). `make check` closes with the tests' line `N passed, N failed`.

## Make targets

| Command | What it does |
| --- | --- |
| `make` | characterises the kit's devices (516 ngspice jobs, `make char JOBS=N` for N side by side), sizes both cells, prints the sizing summary, writes the netlists and the sequencer's library and draws both layouts |
| `make char` | the characterisation alone, rerun only when the tool or the specification changes |
| `make views` | the netlists and the GDS from the sizes files as they stand, without sizing (the fault runs of signoff use it) |
| `make test` | builds what the tests read, then runs every `tests/*.test` |
| `make check` | `make`, then `signoff run signoff/frontend.toml` with its spec table, then the tests |
| `make clean` | removes `build/` |

`make` prints one line for the sizing, the sizing summary and one size line for each layout, such as `bias: 174.75 x 79.23 um, 13845 um2, 0 Magic DRC errors`. Magic's own output goes to `build/layout/magic.log` and `build/layout/bias.log`, and the error lines of the log are printed when Magic fails.

| Output | Contents |
| --- | --- |
| `sizes/sampler.tcl`, `sizes/bias.tcl` | every device size, written by `hydragate-sizer size` (committed) |
| `xschem/sampler.sch`, `xschem/bias.sch` | the schematics with those sizes (committed) |
| `build/char/` | the device tables, as CSV |
| `build/size/` | the sizing report (`report.rst`, `report.txt`) and the predictions that the predict benches read |
| `build/netlist/` | the sampler, bias and frontend netlists from xschem, which LVS compares with the layout |
| `build/rtl/dem_sequencer.so` | the sequencer for d_cosim, compiled by Verilator through ngspice's vlnggen (log in `build/rtl/vlnggen.log`) |
| `build/gds/` | the sampler and bias layouts, with fixed date stamps, so the same sources give the same bytes |

CI sizes both cells again from the committed specification and fails when a sizes file or schematic differs from the committed one.

## Sign-off

signoff is the project's sign-off tool and comes with the machine. The last line of its run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it exits 0. While the frontend has no layout, `SIGNOFF OPEN` with the rows of `signoff/pending` is the expected verdict. signoff empties `build/signoff/frontend/` at the start of every run and leaves its results there.

| Path under `build/signoff/frontend/` | Contents |
| --- | --- |
| `spec/table.md` | the spec table, one line a row, with its limit, worst value, where it was found, least and greatest value and status |
| `spec/values.csv` | every value behind the table, one line a run, starting with the row's name |
| `report.json` | the verdict, the figures (such as `spec.leakage` and `sampler.area_um2`) and every check with its items |
| `spec/BENCH/RUN/` | each bench run's deck (`run.sp`), cells, command line and ngspice log |
| `cells/CELL/`, `netlists/CELL.spice` | the extraction and LVS of each cell, and the extracted netlists that the benches run on |
| `drc/` | the KLayout DRC logs and reports |
| `faults/NAME/` | each fault run with its patch, build and run logs |

## Working on the cells

    xschem --rcfile xschem/xschemrc xschem/frontend.sch
    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/bias.gds

The same works for `sampler.sch`, `bias.sch` and `sampler.gds`. One bench runs on the schematic netlist without a whole sign-off, prints every figure and each row that it bears on, and leaves its runs in `build/signoff/frontend.sim.BENCH/`:

    signoff sim signoff/frontend.toml leakage --schematic
    signoff sim signoff/frontend.toml ratio --corner tt --schematic --samples 0

The largest voltages across the sampler's devices come from a study deck that runs on the extracted netlist of the last signoff run and is not part of CI (`cd studies && ngspice -b device_voltages.sp`).

## hydragate-sizer

    bin/hydragate-sizer characterise spec/frontend.spec
    bin/hydragate-sizer size spec/frontend.spec
    bin/hydragate-sizer size --out DIR SPEC
    bin/hydragate-sizer help

`size --out DIR` sizes a variant of the specification into DIR and leaves the committed files alone. The summary that `size` prints gives the chosen sizes and, for each check, its worst corner, whether it stands for a binding row, a stretch row or the tool's own budget, and its margin, and it ends with a verdict line such as `verdict: every check met, least margin tau at ss_hot (0.2 %)`. The options, the sizes files, `bin/write-sizes` and `bin/netlist` are described in the hydragate-sizer document.

## Tests

`make test` runs `tests/all.tcl`, which runs every `tests/*.test` in its own tclsh and adds up the counts. Run on a clone that has not been built, `tests/all.tcl` stops with one line that names what is missing. The inputs that the project writes are under `tests/cases/`. The tests work from any folder, use an empty scratch HOME and write only to scratch folders.

## Run times

The machine has 8 cores, and the 2-core figures were taken with `taskset -c 0,1`.

| Run | 8 cores | 2 cores | Source |
| --- | --- | --- | --- |
| `make test` | 8 min 43 s | | 507 tests of commit 4b7692d, one file after another pinned to one core beside other runs; the 479 tests of commit 709c646 took 8 min 17 s the same way |
| `hydragate-sizer size`, both cells | 29 s | | 4.5 s of it for the sampler, commit 3ddb76b |
| `hydragate-sizer size --cells bias`, a search that fails | 58 s | | all 120 candidates, with the supply_current limit set to 80 uA, commit 3ddb76b |
| `make char` from an empty `build/char` | 4 min 54 s on 6 cores | 13 min 48 s | inside the two `.ci/run` of commit 07068bf below |
| `signoff run` alone | 5 min 59 s | 26 min 53 s | 8 cores on the tree of commit 22312c6, 2 cores as the sum of signoff's checks inside the 2-core `.ci/run` below |
| one startup run (10 ms ramp) | 2.7 s to 3.2 s on one core | | `signoff sim` at ss_cold and ff_hot, commit 81f67d2 |
| whole `.ci/run` | 27 min 53 s on 4 cores | 41 min 54 s | clean clones of commit 4b7692d with an empty HOME, the 4-core one on cores 4 to 7, the 2-core one under `env -i` on cores 0 and 1 beside it; commit 07068bf took 47 min 55 s on 2 cores alone |

The run times of single ratio and supply runs are in the Frontend document.
