# Vbe sampling front-end on IHP SG13G2

This project builds the Vbe sampling front-end of an algorithmic bandgap and temperature readout on the IHP SG13G2 open PDK. The front-end is made of a bootstrapped sampling switch (the sampler) and an npn13G2 bias cell. We also write hydragate-sizer, a Tcl tool that will size both. Today the tool reads the specification (`spec/frontend.spec`) and characterises the kit's devices into tables; its sizing commands are not built yet, and the sampler's sizes are still set by hand.

Every device size of the sampler lives in `sizes/sampler.tcl`. The sizes are written into the xschem schematic `xschem/sampler.sch`, and xschem then netlists the schematic into `build/netlist/sampler.spice`. That netlist is the one that LVS compares with the layout. The Magic script `layout/sampler.tcl` draws the layout from the same sizes file into `build/gds/sampler.gds`, so a change of sizes moves schematic and layout together. The testbenches under `benches/` instantiate the cell by name, and signoff runs them on the extracted netlist. The design and its results are in `doc/sampler.rst`, and the review findings with their tests in `doc/design_review.rst`.

## Set-up

The tools below must be on PATH, and `PDK_ROOT` must name the folder that holds the `ihp-sg13g2` kit.

| Tool | Used for |
| --- | --- |
| ngspice | testbenches |
| xschem | schematics, size writing and netlists |
| Magic | layout and extraction |
| netgen | LVS |
| KLayout | DRC |
| tclsh with tcllib | our scripts, hydragate-sizer and the tests |
| GNU parallel | the characterisation's ngspice jobs |
| python3 | the test that holds the specification to the locked limits |
| signoff | sign-off of the whole front-end |
| GNU make | the build |
| patch | the fault runs of signoff |

| Command | What it does |
| --- | --- |
| `make char` | characterises the kit's devices into `build/char` (516 ngspice jobs, a few minutes on 8 cores) |
| `make` | runs `make char`, writes the sizes into the schematic, builds `build/netlist/sampler.spice` and draws `build/gds/sampler.gds` |
| `make test` | runs the tcltest suite, which closes with the line `N passed, N failed` |
| `make check` | runs the tests, the build and then `signoff run signoff/frontend.toml` |

The last line of the signoff run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

## hydragate-sizer

    bin/hydragate-sizer characterise spec/frontend.spec
    bin/hydragate-sizer help

`characterise` simulates sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, npn13G2, rppd and cap_cmim over the kit's corners and -40, 27, 85 and 125 C, one ngspice job a corner, temperature and length, run side by side by GNU parallel (`--jobs N`, or `make char JOBS=N`). Each job has its own folder under `build/runs/char`, and the tables go to `build/char` as CSV. `make char` reruns it only when the tool or the specification changes. The specification's keys, the tables and the lookup are described in `doc/hydragate-sizer.rst`.

## Sizes file

The file is plain Tcl that sets `sizes` to a dict keyed by the schematic's instance names. For example:

    set sizes {
        Mswitch {w 0.2 l 0.13 ng 1 m 1}
        Chold   {w 28.3 l 28.3 m 4}
    }

| Symbol (sg13g2_pr) | Parameters |
| --- | --- |
| sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos | w, l, ng, m |
| cap_cmim | w, l, m |

Lengths are in um and must lie on the 5 nm grid, so 0.2 is accepted and 0.203 is refused. The grid test is done in integer nanometres. `ng` and `m` are positive integers. The file is evaluated in a safe interpreter, and the reader (`lib/sizes`, package `sizes`) refuses it with the file name and the reason when anything is wrong. The layout script reads the same file by sourcing `lib/sizes/sizes.tcl` in Magic and calling `sizes::read`.

## Writing sizes and netlisting

    bin/write-sizes sizes/sampler.tcl xschem/sampler.sch
    bin/netlist xschem/sampler.sch build/netlist/sampler.spice

`write-sizes` runs xschem in batch mode and sets the properties with xschem's own commands (`xschem setprop instance`), so values land as the symbols expect them (`w=0.2u l=0.13u`). It fails when a sized instance is not in the schematic, or when a MOS or cap_cmim of the schematic has no sizes. The new schematic is saved to a scratch file and read back, and it replaces the old one only when it is complete and different. A schematic whose sizes already agree is left byte for byte as it was.

`netlist` runs this command and then checks the result:

    xschem -q -x -r --rcfile xschem/xschemrc \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -n -s -o build/netlist -N sampler.spice xschem/sampler.sch

The `.sym` beside the schematic sets the port order of the `.subckt` line, and its ports are ipin, opin and iopin. The netlist is refused when it holds an ideal element (anything but the kit's X devices) or a missing symbol. `xschem/xschemrc` sources the kit's own xschemrc with `PDK` pinned to ihp-sg13g2, because the environment may name another kit.

Note that xschem exits 0 after most failures, so both scripts read its log and their own status file instead of trusting the exit code. They also create `$HOME/.xschem` first, because xschem in batch can exit 1 without it.

## Tests

`make test` runs `tests/all.tcl`, which runs every `tests/*.test` in its own tclsh. The inputs are under `tests/cases/`, including a toy cell (one sg13_lv_nmos, one cap_cmim, ports a, b, g and vss) that proves the writer and the netlist command. The characterisation tests run a part of the grid into a scratch folder and hold one point of each kind of table against a direct ngspice run or a hand calculation. The tests work from any folder, use an empty scratch HOME and write only to scratch folders.
