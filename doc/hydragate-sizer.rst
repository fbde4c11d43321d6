hydragate-sizer
===============

hydragate-sizer is our Tcl tool that sizes the Vbe sampling frontend. It reads the specification in ``spec/frontend.spec``, simulates the kit's devices with ngspice into tables, and sizes the sampler and the bias cell from those tables. For each cell it writes the sizes file and the schematic that the layout and LVS use, and it writes one report of its predictions.

It is a Tcl 8.6 program with tcllib, in packages under ``lib/`` with one namespace each. ``bin/write-sizes`` and ``bin/netlist`` use the same packages.

=============  ==========================================================================
package        job
=============  ==========================================================================
spec           reads and checks the specification
ngspice        writes a run folder, runs ngspice in it and reads the figures
jobs           runs many run folders side by side with GNU parallel
characterise   writes the device decks and turns their output into tables
table          loads the tables and interpolates in them
sampler        sizes the sampler and predicts its figures from the tables
bias           sizes the bias cell and predicts its figures from the tables
checks         the check rows of both cell models, what each is held to, and their text
sizes          reads and writes sizes files, and sets them in a schematic inside xschem
xschem_batch   runs xschem in batch mode for write-sizes and netlist, and reads its log
=============  ==========================================================================

Commands
--------

==============================================  =========================================================
command                                         what it does
==============================================  =========================================================
``hydragate-sizer characterise SPEC``           simulates every device into ``build/char``
``hydragate-sizer size SPEC``                   sizes both cells, writes their sizes and schematics, the predictions and the report, and prints a summary
``hydragate-sizer size --out DIR SPEC``         the same, with every file written into DIR
``hydragate-sizer help``                        lists the commands and options
``make char``                                   the same characterisation, rebuilt only when the tool or the specification changes
==============================================  =========================================================

Options may come before or after the specification, for both ``characterise`` and ``size``.

``characterise`` takes ``--jobs N`` (ngspice runs side by side, one a core by default), ``--out`` and ``--runs`` for the two folders, and ``--devices``, ``--corners``, ``--temps`` and ``--lengths`` to narrow the work to part of the grid. The tests use the narrowing options. ``make`` always builds the whole set. Every option is checked before the first run folder is written. ``--jobs`` must be a whole number from 1 up, and ``--out`` and ``--runs`` must be folders where they exist, otherwise the command fails with one line that names the value, such as ``--jobs takes a positive whole number, not "abc"``. Progress is printed as jobs finish, a line for every twentieth of them.

``size`` reads the tables from ``--char`` (``build/char`` by default) and sizes the sampler and then the bias cell. Like ``characterise``, it first checks that PDK_ROOT holds the ihp-sg13g2 kit, because xschem needs the kit to write the sizes into the schematics, and it fails before any sizing when the kit is missing. While it sizes, it prints a line on stderr as each cell's sizing starts and another as it ends. The bias cell's search also gives its number of candidates and then a line for every twentieth one it tries, because a search that finds no size tries all of them. ``--cells sampler`` or ``--cells bias`` sizes one of them, and the files of the other are left alone. Without ``--out`` it writes the sizes into ``sizes/sampler.tcl`` and ``sizes/bias.tcl`` and into the schematics ``xschem/sampler.sch`` and ``xschem/bias.sch``, the predictions into ``build/size/predictions.tcl`` and ``build/size/bias_predictions.tcl``, and the report into ``build/size/report.rst``. ``--sizes`` and ``--schematic`` name other files for the sampler, ``--bias-sizes`` and ``--bias-schematic`` for the bias cell, ``--predictions`` and ``--bias-predictions`` the two predictions files, and ``--report`` the report. An option of a cell that ``--cells`` leaves out is refused. Each predictions file holds one cell's predictions at every corner, which its predict bench reads, and is written only when that cell is sized. The sampler's feed the predict bench and the bias cell's (``iu_a``, ``ratio_p5_pct`` and the rest of the bias table of the report) feed the predict_bias bench. ``--report`` must name a ``.rst`` file, because a plain-text copy of the whole report is written beside it (``build/size/report.txt``). Whenever the command rewrites a file that git tracks, it says that the file must be committed. Without ``--out``, sizing a specification other than ``spec/frontend.spec`` still rewrites the committed sizes files and schematics, and the command says so in a warning line.

To size a variant of the specification, give ``--out DIR``. The sizes (``DIR/sampler.tcl`` and ``DIR/bias.tcl``), the schematics (``DIR/sampler.sch`` and ``DIR/bias.sch``), the predictions (``DIR/predictions.tcl`` and ``DIR/bias_predictions.tcl``) and the report (``DIR/report.rst`` and ``DIR/report.txt``) then go into DIR, and the committed files are left alone. Each schematic is first copied from the one that ``--schematic`` or ``--bias-schematic`` names, with its ``.sym`` beside it. DIR must exist and be writable, otherwise the command fails with its name and writes nothing. ``--out`` can't be combined with ``--sizes``, ``--bias-sizes``, ``--report``, ``--predictions`` or ``--bias-predictions``. For example::

    mkdir -p build/variant
    cp spec/frontend.spec build/variant/lower_current.spec
    bin/hydragate-sizer size build/variant/lower_current.spec --out build/variant

After a successful ``size`` the command prints a short summary on the terminal. It gives the chosen sizes of the sampler's switch pair, dummy, Chold and Cboost and of the bias cell's main devices, then a line for each check at its worst corner, and it ends with a verdict line. The report (``report.rst`` and ``report.txt``) begins with the same summary and verdict.

==============  ==========================================================================================
column          content
==============  ==========================================================================================
check           the specification's row that the check stands for (leakage, settling, startup), or the name of the tool's own budget (tau, droop, vbc)
kind            ``binding row``, ``stretch row`` or ``budget``
corner          the corner where the check is worst, or ``all`` for the held error, which adds up each part at its worst
predicted at    process, temperature and vdd of the prediction, such as ``ss at 125 C, 1.08 V``. The leakage checks are taken at 125 C at every corner, so the corner's own temperature is added, as in ``ff at 125 C, 1.32 V (ff_cold is -40 C)``
predicted       the tool's prediction from the characterisation tables, not a simulation
held to         the tighter of the tool's budget and the specification's limit, with both shown where the budget is tighter (``budget 30 uV (limit 50 uV)``), and ``at least`` for a check that holds a figure from below
margin          what is left to that bound, and its share of it
verdict         ``met`` or ``not met``
==============  ==========================================================================================

The verdict line names the least margin over the lines of both cells, for example::

    verdict: every check met, least margin tau at ss_hot (0.2 %)

When a line is not met, the verdict counts the misses instead (``verdict: 1 of 16 checks not met, least margin ...``). A check row that a cell model returns garbled, with a field missing or a value that is not a number, fails the command instead of being printed.

Sizes files and netlists
------------------------

A sizes file is plain Tcl that sets ``sizes`` to a dict keyed by the schematic's instance names, without a vector range (``QB`` for the instance ``QB[1:8]``). Its first line names the command that wrote it. The toy cell of the tests (``tests/cases/good.tcl``) reads::

    # Toy cell sizes
    set sizes {
        M1 {w 0.2 l 0.13 ng 1 m 1}
        C1 {w 28.0 l 28.0 m 4}
    }

======================================================  ===========================================================
symbol (sg13g2_pr)                                      parameters
======================================================  ===========================================================
sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos  w, l, ng, m
cap_cmim, rppd                                          w, l, m
npn13G2                                                 nx, m (m cells of Nx = nx in parallel, one vector instance)
======================================================  ===========================================================

Lengths are in um on the 5 nm grid, tested in integer nanometres, so 0.2 is accepted and 0.203 refused. ``ng``, ``m`` and ``nx`` are positive integers. The file is evaluated in a safe interpreter, and the reader (package ``sizes``) refuses it with the file name and the reason. A file that ends inside an open brace is refused with the line where that brace opened. The layout scripts read the same files through ``sizes::read`` inside Magic.

::

    bin/write-sizes sizes/sampler.tcl xschem/sampler.sch
    bin/netlist xschem/sampler.sch build/netlist/sampler.spice

Both take ``--help``, and their arguments come in this order. ``write-sizes`` runs xschem in batch mode and sets the properties with ``xschem setprop instance``, so values land as the symbols expect them (``w=0.2u l=0.13u``). It fails when a sized instance is not in the schematic, or when a MOS, cap_cmim, rppd or npn13G2 of the schematic has no sizes. An npn13G2 takes its nx as the property Nx and its m as the width of its vector instance, which the writer renames (``QB[1:8]`` for m 8, ``Q1`` for m 1), because the kit's symbol has no m. The new schematic is saved to a scratch file and read back, and it replaces the old one only when it is complete and different. When it rewrites a schematic that git tracks, it says so in one line, because that schematic must then be committed with the sizes.

``netlist`` runs xschem as below and checks the result::

    xschem -q -x -r --rcfile xschem/xschemrc \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -n -s -o build/netlist -N sampler.spice xschem/sampler.sch

The ``.sym`` beside the schematic sets the port order of the ``.subckt`` line. The netlist is refused when it holds an ideal element (anything but the kit's X devices) or a missing symbol. ``xschem/xschemrc`` sources the kit's own xschemrc with ``PDK`` pinned to ihp-sg13g2, because the environment may name another kit. Both scripts create ``$HOME/.xschem`` first, because xschem in batch can exit 1 without it.

Specification
-------------

The file is read in a safe interpreter in which only the keys of the specification exist. Each line gives a key and its value, and every value that has a unit must carry it as a separate word (``track_time 500 ns``). An unknown or missing key, a value without its unit or with a unit of the wrong kind, a value out of range and a line that does not parse are refused with the file, the line and the reason, for example::

    spec/frontend.spec:16: 500 has no unit (give one of s, ms, us, ns, ps)

A unit written against its number is named with the spelling to use::

    spec/frontend.spec:16: 500ns: put a space between the number and its unit (500 ns)

==============  ===========  ======================  ==================================================
key             kind         range                   note
==============  ===========  ======================  ==================================================
supply          voltage      0.9 V to 1.5 V          nominal vdd, between supply_min and supply_max
supply_min      voltage      0.9 V to 1.5 V
supply_max      voltage      0.9 V to 1.5 V
temp_min        temperature  -40 C to 125 C          the characterised range
temp_max        temperature  -40 C to 125 C          above temp_min
unit_current    current      1 uA to 8 uA            p I_u at 125 C stays inside the npn13G2 table
units           count        2 to 8                  unit current sources
ratios          counts       1 to 8                  the values of p, rising from 1, none above units
track_time      time         50 ns to 10 us
period          time         100 ns to 100 us        one conversion, longer than track_time
==============  ===========  ======================  ==================================================

A corner line names the corner and gives its process (tt, ss, ff, sf, fs), vdd and temp, and optionally the res, cap and hbt corners (typ, bcs, wcs; typ when left out). Its vdd must lie in the supply range and its temperature in the temperature range.

A limit line names a row of the specification and gives min and/or max with the row's unit, and where the row has them its temp, samples, statistic, corners and the word stretch. Every row of the locked limits file must be there and no other. The test ``spec-project-limits`` holds each limit equal to its locked row (read with python3's tomllib), and ``spec-project-corners`` does the same for the corners.

Characterisation
----------------

Each device is simulated at every corner and temperature of the table below, one ngspice job for each corner, temperature and (for MOS) length. Each job runs in a folder under ``build/runs/char`` that holds its deck, a ``.spiceinit`` that loads the kit's OSDI models and sets one thread, and the ngspice log. A job fails when ngspice exits non-zero, when its log holds an error line, or when it prints no value where one is expected, and the command then fails with the job's folder named. A missing ngspice or GNU parallel stops the command before any job starts.

.. list-table::
   :header-rows: 1

   * - device
     - corners
     - sweep
   * - sg13_lv_nmos, sg13_lv_pmos
     - tt ss ff sf fs
     - w 0.15, 0.2, 0.3, 0.5, 1, 2, 5 um; l 0.13, 0.18, 0.25, 0.5, 1, 2, 5 um; vgs -1.0 V to 1.4 V in 0.1 V; vds 0 to 1.4 V (10 points for the nmos, 14 for the pmos, with 0.15, 0.25, 0.3 and 0.45 V added); vsb 0 to 0.9 V in 0.15 V
   * - sg13_hv_nmos, sg13_hv_pmos
     - tt ss ff sf fs
     - w 0.15, 0.3, 0.5, 1, 2, 5 um; l 0.45, 0.6, 1, 2, 5 um; vgs -0.8 V to 1.6 V in 0.1 V; vds 0 to 2.2 V (12 points); vsb as above
   * - npn13G2
     - typ bcs wcs
     - Nx 1, 2, 4, 8; collector current 0.1 uA to 60 uA (24 points)
   * - rppd
     - typ bcs wcs
     - w 0.5, 1, 2 um; l 1 um to 500 um (9 points)
   * - cap_cmim
     - typ bcs wcs
     - w and l 5 um to 50 um (5 points each)

Every device is simulated at -40, 27, 85 and 125 C.

The thin-oxide grid reaches vgs = -1.0 V and vsb = 0.9 V, because the vin-side switch device holds its source at vin (0.55 V to 0.88 V) with its gate at 0 V. The thick-oxide drains reach 2.2 V, because the bootstrap lifts its nodes to vin plus vdd. The pmos has more vds points near its knee, where the bias cell's unit sources run, and the npn13G2 and rppd grids reach the small cell currents and long divider resistors of the bias cell.

Every MOS is simulated with the kit's default ``pre_layout=1``, as the schematic gives it. That setting adds an estimate of the overlap and fringe capacitance that a layout brings, and the extracted netlist writes ``pre_layout=0`` with the wiring that it extracted. We tried tables made with ``pre_layout=0`` (commit ef1ea92, sized from them). They read the switch charge 21 % to 30 % low on the schematic and on the extracted sampler alike, where the default tables stay within 8 % (commit 016163c). The price of the default is the gate-induced drain leakage under the larger overlap, which is most of the hold current at 27 C and -40 C. There the tables read the extracted sampler's hold leakage 33 % to 50 % high, on currents under 0.3 pA (see Predictions against ngspice).

Tables
------

The tables are CSV files written through tcllib's csv package, in one folder for each device and kind of table, with one file for each corner, temperature and length (``build/char/sg13_lv_nmos/iv/ff_t125_l0.13.csv``). Every file starts with a line naming the generator, the kit's model file and section, and the sweep, followed by three lines that the lookup reads:

* ``# at:`` the corner, temperature and length that the file holds,
* ``# axes:`` the columns that span the grid inside the file, outermost first,
* ``# log:`` the axes and columns that are interpolated on a log scale.

=========================  ===============================  =====================================================
folder                     axes                             columns
=========================  ===============================  =====================================================
MOS ``iv``                 w_um, vsb_v, vds_v, vgs_v        terminal currents id, ig, is, ib; gm, gds, gmb; vth,
                                                            vdsat; cgg, cgs, cgd, cgb; junctions cjs, cjd
MOS ``ron``                w_um, vsb_v, vgs_v               ron_ohm, 1/gds at vds = 0
MOS ``off``                w_um, vsb_v, vds_v               id, ig, is, ib and gm at vgs = 0
npn13G2 ``vbe``            nx, ic_a                         vbe_v, ib_a, diode-connected (vce = vbe)
rppd ``r``                 w_um, l_um                       r_ohm, driven with 0.1 V
cap_cmim ``c``             w_um, l_um                       c_f, from the current at 1 MHz
=========================  ===============================  =====================================================

A few conventions to note:

* A pmos is driven with every voltage mirrored, so its rows read like an nmos's: vgs is Vs - Vg, vds is Vs - Vd, vsb is Vb - Vs, and the currents flow out of each terminal. PSP reports its values in the same mirrored sense.
* PSP's own cgg, cgs and cgd leave out the overlap capacitance. The tables add cgsol and cgdol back, so cgg_f is all the capacitance that the gate drives.
* The npn13G2 is swept in vbe and the table is read off that sweep at each collector current, with ln(ic) straight between points 0.5 mV apart. A diode fed from a current source stalls the solver at 85 C. The kit's npn13G2 also prints a singular matrix at 85 C and above in its first operating point, which dynamic gmin stepping clears, so that warning does not void a run. An operating point that no stepping clears does.

Lookup
------

``table::value FOLDER COLUMN POINT`` gives a column at a point, a dict that names every axis of the folder (corner, temp_c and l_um across files, then the axes inside them). Between grid points it interpolates on every axis at once. Log axes (w, l, Nx, collector current) are weighed by the logarithm of the coordinate, and log columns (currents, conductances, capacitances and resistances) are blended on a log scale when every neighbour has one sign, and on a straight line otherwise. The log scale keeps a subthreshold current right between two vgs points 0.1 V apart, where a straight line would read up to twice too high. A point outside any axis is refused with the axis and the value, and a corner that the folder lacks is refused by name. A garbled file is refused with its name and line.

Checks
------

``tests/characterise.test`` characterises part of the grid and compares one point of each kind of column with a direct ngspice run or with a hand calculation from the same table. Points on the grid are chosen where the check is about the column and not the interpolation. The errors below are from a run of the test on this machine on commit e729f60.

.. list-table::
   :header-rows: 1

   * - figure
     - against
     - limit
     - error
   * - id, w 0.15 and 0.2 um, l 0.13 um, ff, 125 C, vgs 0, vds 0.7 V (iv and off tables)
     - direct operating point
     - 2 %
     - 0.0 %
   * - ron, w 0.2 um, ss, 125 C, vgs 1.07 V with the source at 0.6 V
     - chord over 1 mV of a direct operating point
     - 2 %
     - 0.5 %
   * - pmos id, w 1 um, tt, 27 C, vgs 0.8 V, vds 0.6 V
     - the pmos driven the right way up
     - 2 %
     - 0.2 %
   * - hv nmos id, w 0.3 um, ff, 125 C, vgs 0, vds 0.7 V
     - direct operating point
     - 2 %
     - 0.0 %
   * - ig, is, ib, w 1 um, ff, 125 C, vgs 0, vsb 0.3 V
     - direct operating point
     - 2 %
     - 0.0 %
   * - gm, gds, gmb, w 1 um, tt, 27 C, vgs 0.8 V, vds 0.7 V, vsb 0.3 V
     - differences of operating points 5 mV apart
     - 3 %
     - 0.8 %
   * - cgg, w 1 um, l 1 um, tt, 27 C, vgs 1 V
     - gate current of an ac run
     - 2 %
     - 0.0 %
   * - cgs, cgd, cgb, w 1 um, l 1 um, tt, 27 C, vgs 0.8 V
     - gate current with one terminal driven
     - 3 %
     - 0.0 %
   * - cjd plus cgd, channel off, ss, 125 C
     - drain current of an ac run
     - 5 %
     - 0.1 %
   * - vbe and ib of npn13G2 at 6 uA, typ, 27 C
     - a diode fed with 6 uA
     - 0.5 mV and 2 %
     - 0.04 mV (the diode's base current), 0.1 %
   * - ron, w 1 um, l 1 um, tt, 27 C, vgs 0.8 V
     - 1/(uCox (W/L)(vgs - vth)), uCox from gm at vds 50 mV
     - 30 %
     - 1.7 %
   * - vdsat, w 1 um, l 1 um, tt, 27 C, vgs 0.8 V
     - (vgs - vth)/n, n from the weak-inversion slope
     - 30 %
     - 2.4 %
   * - vbe at Nx 1 less Nx 8, typ, 27 C
     - kT/q ln 8
     - 5 %
     - 2.6 %
   * - rppd, w 2 um, l 50 um, typ, 27 C
     - 260 ohm a square
     - 5 %
     - 0.1 %
   * - cap_cmim, 30 um by 30 um, typ, 27 C
     - 1.5 fF/um2
     - 3 %
     - 0.4 %
   * - id at 125 C over id at 27 C, ff, vgs 0
     - more than ten times, so the deck runs hot
     - 
     - held

Sampler sizing
--------------

``hydragate-sizer size`` sizes the sampler from the specification and the tables alone, with no simulation. It searches over the series pair at the least length, Mswitch_out from 0.2 um to 0.5 um and Mswitch_in two, three or four times wider. For each pair the other parts follow from rules, and the point is then checked at every corner. Among the points that pass every check, the one with the least held error wins, and the smaller hold capacitor between equals.

==========================  ============================================================================
part                        rule
==========================  ============================================================================
Cboost                      50 times the capacitance that the boosted gate drives at tt, so under 2 % of the boost is lost
Cin                         the same square as Cboost, because the kick that it absorbs comes through Cboost
Mcharge, Mbottom_off        R_on times Cboost within 2 % of the hold phase, at the slowest corner (1.08 V, -40 C)
Mbottom_in                  R_on times Cboost within 1 % of the track phase, at the slowest corner
Mpass, Mgate_off            R_on times the gate load within 0.1 % of the track phase
Mpullup, Mpullup_late       the least width of 0.3 um
Chold                       four squares, the largest whose time constant at ss_hot (cap wcs, rppd wcs and its temperature) stays within 60 ns
Mdummy                      the width whose charge comes closest to what Mswitch_out leaves on vout at ff_hot
clock and delay logic       fixed sizes
==========================  ============================================================================

Thick-oxide devices stay at 0.45 um. Every MOS width is snapped up to 10 nm, because the kit's Magic generator draws widths on that grid (0.265 um comes out as 0.27 um and fails LVS). Capacitor sides are on 0.05 um.

Each prediction is made at the corner's process, supply, capacitor and resistor corner and temperature.

==================  ===========================================================================================
prediction          how
==================  ===========================================================================================
R_on                both devices from the ron tables, with vgs the boosted gate less vin and vsb at vin
boosted gate        (vin + vdd) Cboost / (Cboost + gate load)
hold leakage        source current of Mswitch_in at vgs = -vin, vds = vdd - vin, vsb = vin, plus the drain current of the open Mbottom_in at vds = vin
track leakage       what leaves the nodes joined to vin while tracking: bulk and gate currents of the closed devices, Mbottom_off, Mgate_off and Mcharge to vss and vdd, less what the open pull-up stack feeds into the middle node
switch charge       Mswitch_out's cgd integrated over the gate's fall, plus its share, W_out / (W_in + W_out), of what both devices push into the middle node while they conduct
dummy charge        Mdummy's cgs plus cgd integrated over sample_n rising from 0 to vdd
time constant       r_e (C_H + Cin) + R_on C_H, with r_e the slope of the npn13G2 table at the corner's unit current
residue             the largest step between successive ratios times exp(-(track time - 5 ns) / tau)
spread              three sigma of the threshold mismatch of Mswitch_out and Mdummy, with A_VT = 3.9 mV um
droop               the current out of vout in the first 50 ns of hold, over C_H
==================  ===========================================================================================

The unit current follows the PTAT rule, I_u times (T + 273.15) / 300.15, with T in C, over the rppd factor of the corner. The middle-node share of the switch charge matters. Without it the model read Mswitch_out's charge 7 % to 13 % low.

A check holds a prediction to the plan's budget or to the specification's limit, whichever is tighter, so a specification with a tighter limit makes the command fail where it would otherwise pass. A check that stands for a row of the specification carries the row's name, and the others are the tool's own budgets.

=================  ==========================  =========  ==================
check              where                       budget     limit
=================  ==========================  =========  ==================
leakage            125 C, every corner         0.5 nA     2 nA
track_leakage      125 C, every corner         0.5 nA     2 nA (stretch row)
tau                ss_hot                      60 ns
settling           every corner                30 uV      50 uV
injection          ff_hot, both Q1 levels      40 uV
spread             tt                          10 uV
droop              ff_hot                      5 uV
held_error         sum of the four above       85 uV      100 uV
=================  ==========================  =========  ==================

The outputs are the sizes file, the schematic (through ``bin/write-sizes``), the predictions for the predict bench and the report, as described under Commands. The report begins with the summary, then gives the sizes, every check with the limit that applies, and the predictions corner by corner. When no point passes, the command prints the point that came closest and the check that it misses, and writes nothing.

Predictions against ngspice
---------------------------

The predict bench (``benches/predict``) runs at each corner on whatever netlist it is given and compares four of the tool's predictions with ngspice at vin = 0.70 V and the corner's temperature. R_on comes from the vout current with vout 1 mV above and then 1 mV below vin in track. Hold leakage is the vin current of an operating point in hold with vout at 0 V. Track leakage is measured as in the leakage bench. The switch charge is the charge into a vout source at the hold edge, on a copy of the netlist whose dummy has its gate held at vss. The net charge with the dummy in place is the small difference of two charges near 0.5 fC, so it is printed and not judged.

The errors below are predicted over simulated, minus one. The schematic column is ``signoff sim signoff/frontend.toml predict --schematic`` and the extracted column is ``signoff run signoff/frontend.toml``, both on commit 016163c.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - R_on
     - +0.7 % to +5.3 % (ss_cold)
     - -0.8 % to -1.8 %
   * - hold leakage, 125 C corners
     - -0.04 % to +0.02 %
     - +0.5 % to +0.6 %
   * - hold leakage, 27 C and -40 C
     - +0.1 % to +2.2 %
     - +33 % (tt) to +50 % (ss_cold), a listed miss
   * - switch charge
     - -1.4 % to +2.9 %
     - -1.1 % to -7.5 % (ff_hot)
   * - track leakage, ff_hot
     - +5.2 %
     - +11.8 %
   * - track leakage, other corners
     - sign wrong at every corner but ff_hot and sf_hot (+44 %)
     - sign wrong at every corner but ff_hot and sf_hot (+81 %)

The tests of ``tests/sampler.test`` hold R_on at ss_hot, hold leakage, track leakage and switch charge at ff_hot, each within 20 % on the schematic, and track leakage at ss_hot, which misses. A case that misses passes only while the ``plan:tool:prediction_tests`` row of ``signoff/pending`` names it. At the extracted corners below 125 C the hold current is under 0.3 pA and mostly gate-induced drain leakage, which the kit's ``pre_layout`` overlap estimate raises in the tables (see Characterisation). In track the node between the two pull-up devices is kicked above vdd at every track edge and feeds the middle node for microseconds. At ss_hot that turns the track current around, to 8.7 pA into vin where the tool predicts 9.0 pA drawn from it. At 27 C and -40 C the same charge is all that is left, about 10 pA into vin, where the tool predicts a fraction of a pA. The tool's stack model is a DC one.

As a second simulation, the tool's time constant at ss_hot (59.2 ns on commit 016163c) is held within 15 % of a fit to an ngspice transient of the sized schematic, in which Q1 steps from 5 I_u to I_u during hold and vout is read 80 ns and 230 ns into the next track (55.9 ns). With Cboost at a hundredth of its size, the tool's residue at ss_hot is above 50 uV. On commit 016163c the whole ``size`` command took 3.35 s to 3.50 s in three runs from existing tables (GNU time, one core).

Bias cell sizing
----------------

The bias package sizes the bias cell from the same tables, again with no simulation. The unit sources, the two core mirror devices (Mcore_a and Mcore_b) and the cascode branch's source (Mcasc) share one shape, so that the unit current is a copy of the core's at the same current density. For each candidate the length of the four Rptat segments is trimmed until the unit current into Q1 at tt is the specification's unit_current, and every check is then made at every corner. Candidates are tried in the order of their device area (MOS W L, 48 um2 for each npn13G2 cell and rppd w l), and the first that passes every check wins. Its Rptat is trimmed once more with its own steering point, because the steering moves the unit current by a fraction of a percent.

======================  ============================================
part                    candidates
======================  ============================================
QB                      8 or 24 cells around one QA cell (3 x 3 or 5 x 5)
unit shape              20 / 2 um or 40 / 4 um, in fingers of 5 um
steering switches       2, 3, 4, 6 or 8 um wide at 0.5 um, two fingers
divider fraction        0.45, 0.5 or 0.55 of QC's Vbe
Q1 and QD               2 or 4 cells each
Rptat                   four segments 1 um wide, the length trimmed
start-up and drivers    fixed sizes
======================  ============================================

Each figure is predicted at the corner's process, supply, resistor and npn13G2 corner and temperature.

==================  ===========================================================================================
prediction          how
==================  ===========================================================================================
core current        QB's collector current I that makes Vbe(QA) less Vbe of a QB cell at I/N equal to the emitter current times Rptat, with QA fed by Mcore_a at the gate voltage of the diode Mcore_b carrying I and at a drain of vdd less vb, and base currents from the npn13G2 table
cascode level       QC's Vbe at Mcasc's current less the divider's, times the divider's share (rppd values at the corner)
unit current        the node between a unit source and its switch where both carry the same current, with the switch's gate at the cascode level and its drain on the Q1 node (the npn13G2 table at p I_u over Q1's cells), plus what the switches of the units in the dump leak into Q1 with their gates at vdd
ratio error         the Q1 current at p over p times the one at the least ratio, minus one
headroom            vdd less the Q1 node at the greatest ratio, against the vdsat of the unit source and its switch at that point
QB Vbc              vb less the core mirror's gate
supply              two core branches, six units, the cascode branch and the start-up sink, which is four 10 um devices in series taken as one 40 um device from the 5 um table
==================  ===========================================================================================

The PMOS currents are cubic in vds and vgs between grid points, from the tables' gds and gm at the neighbouring points. In moderate inversion and near the knee ln(id) is curved, and a straight line between points 0.1 V apart reads the current of a steering switch low and the output conductance of a unit source at its knee far from ngspice's. The ratio error is made of that conductance, so the pmos tables also carry vds points 50 mV apart up to 0.35 V.

==================  ===========================  ==================  ======================================================
check               where                        budget              limit
==================  ===========================  ==================  ======================================================
headroom            every corner, greatest p     vdsat sum + 20 mV   the two vdsat
vbc                 every corner                 0.4 V
startup             every corner                                     the unit current, at least 3 uA (stretch row)
supply_current      every corner                                     100 uA, with 3 uA kept for the sampler
ratio_p2, p3, p5    the ratio rows' corners      0.05 %              0.1 %
cascode_kick        every corner                 25 mV
==================  ===========================  ==================  ======================================================

The cascode kick is the step of vcasc when all six units switch at once. Each switching unit pulls one steering gate from vdd down to vcasc, and that charge is shared with the bypass gate Mbypass. Both are thin-oxide gates, so the kick is the swing times the steering gate area over the sum of both areas. The tool picks the least number of 10 um by 10 um bypass fingers, in groups of four because the layout draws them so, that holds the kick to 25 mV at every corner. It is 8 fingers for the committed specification.

When no candidate passes, the command names the one that came closest and the check that it misses, as for the sampler. The ratio error rises faster than the headroom falls as the slow supply drops, so in the committed design the ratio check is the one that binds first.

``tests/bias.test`` runs operating points of the sized schematic with fixed steering (units 0 to p - 1 in Q1) and holds the tool to them. The figures below are from the test run on commit 7820290. The tests allow 20 % for the currents and the ratio error, 10 % for the vdsat sum and 5 mV for the node voltages.

======================================  =============  =============  ========
figure                                  tool           ngspice        error
======================================  =============  =============  ========
unit current, tt                        5.999 uA       6.008 uA       -0.1 %
unit current, ss_cold                   4.033 uA       4.036 uA       -0.1 %
unit current, ff_hot                    9.030 uA       9.081 uA       -0.6 %
ratio error at p = 5, ss_cold           -0.0402 %      -0.0404 %      -0.5 %
headroom needed, ss_cold (vdsat sum)    230.1 mV       227.1 mV       +1.3 %
======================================  =============  =============  ========

The unit current at tt is also held within 5 % of kT/q ln N over Rptat from the same rppd table (5.91 uA from that formula), and the bias supply at tt within 10 % of nine unit currents.

The predict_bias bench (``benches/predict_bias``) holds the unit current and the static ratio error at p = 5 to ngspice on every signoff run, at tt, ss_cold and ff_hot, the corners of the ratio rows. It reads ``build/size/bias_predictions.tcl`` and runs two operating points of the bias cell at the corner's supply, one with sel[0] alone high (p = 1) and one with sel[0] to sel[4] high (p = 5). The other steering inputs sit on 0 V sources, and qe goes to vss through a 0 V source whose current is the Q1 current. No .ic or .nodeset is given, so each op must find the running state through the start-up branch. At all seven corners it did, with the unit currents of the startup bench. An op that fails stops the bench with an error, and it prints no figure.

The bench prints iu_ua and ratio_p5_pct as simulated, and iu_error_pct and ratio_p5_error_pct, the magnitude of predicted over simulated minus one in percent. The stretch rows bias_current_agreement and bias_ratio_agreement hold the last two to 20 %. The ratio error is 0.01 % to 0.06 %, about the size of the reltol of 1e-4 in signoff's header, so the bench solves its op with reltol = 1e-7, abstol = 1e-15 A and vntol = 0.1 nV. With the header's tolerances the ratio moved by under 1e-5 %, so it is resolved either way, and the tight options keep it so. Each run takes about 1.5 s.

The figures below are from ``signoff sim signoff/frontend.toml predict_bias --schematic --corner CORNER`` with the sizes of commit aeabb09.

=========  ===============  ===============  ========  ==========================  ==========================  ========
corner     I_u, tool (uA)   I_u, ngspice     error     ratio error p = 5, tool     ratio error p = 5, ngspice  error
=========  ===============  ===============  ========  ==========================  ==========================  ========
tt         5.9988           6.0075           -0.14 %   -0.017486 %                 -0.017489 %                 -0.01 %
ss_cold    4.0328           4.0357           -0.07 %   -0.040179 %                 -0.040209 %                 -0.07 %
ff_hot     9.0299           9.0807           -0.56 %   -0.0423 %                   -0.040002 %                 +5.75 %
=========  ===============  ===============  ========  ==========================  ==========================  ========

``tests/predict_bias.test`` runs the bench on a stand-in cell whose currents are known by construction, with predictions 19.9 % and 20.1 % above and below them, and on broken predictions, netlists and ngspice output. It also holds the bench's unit current on the sized schematic at tt within 15 % of kT/q ln N over Rptat, taken from the sizes and the kit's typical rppd sheet resistance (6.035 uA from that formula against 6.008 uA).

Run time
--------

The whole characterisation is 516 ngspice jobs: 280 thin-oxide and 200 thick-oxide MOS jobs, and 12 each for npn13G2, rppd and cap_cmim. The tables take 1.2 GB, most of it in the MOS ``iv`` folders, and the run folders about 20 MB, because each MOS job deletes its raw sweep once its tables are written. The run times of the characterisation and of ``size`` are in the README.
