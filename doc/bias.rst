Bias cell
=========

The bias cell makes a PTAT unit current of about 6 uA, copies it into six PMOS unit sources and steers p of them into Q1 and the rest into the dump transistor QD. The unit current is ΔVbe of an npn13G2 pair at 1:N over an rppd resistor, so it rises with temperature and its ratios are set by counting units, not by matching them. Every size is in ``sizes/bias.tcl``, which hydragate-sizer writes from the specification into ``xschem/bias.sch``. The figures themselves are in the sizes file and the size report (``build/size/report.txt``), and how the tool arrives at them is in the hydragate-sizer document. The layout is not drawn yet.

Operation
---------

The PTAT core is QA, one npn13G2 cell diode-connected on node vb, and QB, N cells in parallel with their bases on vb and their emitters on Rptat. Mcore_a feeds QA and Mcore_b sits diode-connected on QB's collector (pg), so both branches carry the same current. The loop settles where Vbe(QA) less Vbe of a QB cell equals the drop on Rptat, which gives I = kT/q ln N / R. With N = 8 that is about 54 mV at 27 C over four rppd segments of about 2.3 kOhm each.

Each unit source Munit[k] copies the core current from pg into its drain x[k]. Two PMOS switches share that drain: Msteer_q1[k] to the Q1 node (vbe) and Msteer_dump[k] to the dump. The switch that conducts has its gate at vcasc and works as the unit's cascode, and the other has its gate at vdd. With about 0.28 V between vdd and the Q1 node at ss_cold, there is no room for a third device in the stack.

vcasc is a fraction of a Vbe: QC is fed by Mcasc, a copy of a unit, and Rcasc_top and Rcasc_bottom divide its Vbe. It therefore falls as the temperature rises, by about 0.6 mV/K. When cold the Q1 node is high and the switch needs a high gate to stay saturated. When hot the Q1 node is low, and the lower gate keeps the unit sources' drains, and so the sources of the open switches, well below vdd, where the open switches leak little into Q1. A cascode level that followed PTAT went the wrong way on both counts.

Each switch gate is driven by an inverter whose low rail is vcasc. Its NMOS is strong and its PMOS weak and long, so a gate falls to vcasc quickly and rises to vdd slowly. The switch that takes the current therefore conducts before the other lets go (make before break), so the unit source's drain is never left open at a DEM step. No DEM step has been simulated yet, and the frontend's settle bench will show it.

Every node of the cell stays between vss and vdd, because nothing in it is boosted, so no device sees more than the 1.32 V of the highest supply, inside the rating of the thin-oxide devices and of the npn13G2.

The self-biased core also has a state with no current. Mstart_copy, a fifth of a unit, compares the core current with Mstart_sink, four 0.15 um by 10 um NMOS in series with their gates on vdd that sink a fraction of a microampere. While the core is off the sink holds node start low, the inverter Mstart_inv drives start_n high and Mstart_kick pulls pg down, which turns every PMOS of the core on. Once the core runs the copy wins, start rises and the kick turns off. After start-up the branch draws only the sink current, 0.3 uA to 1.0 uA as the tool predicts it.

Ports
-----

================  =========  ===============================================================
port              direction  function
================  =========  ===============================================================
vbe               inout      Q1's collector and base, the node that the sampler tracks
sel[5:0]          in         high sends unit k to Q1, low to the dump
qe                inout      Q1's emitter, tied to vss on the chip and brought out for the benches
vdd               inout      1.2 V supply (1.08 V to 1.32 V)
vss               inout      ground and substrate
================  =========  ===============================================================

Devices
-------

=====================  ============  =========================================================================
instance               device        role and sizing rule
=====================  ============  =========================================================================
QA                     npn13G2       one cell, diode-connected on vb
QB                     npn13G2       N cells in parallel, 8 or 24 so that they can surround QA in a square
Rptat1 to Rptat4       rppd          equal segments, their length trimmed for 6 uA at tt
Mcore_a, Mcore_b       sg13_lv_pmos  core mirror, the unit shape
Munit[5:0]             sg13_lv_pmos  unit sources, the least area that meets the ratio, headroom and supply checks
Msteer_q1, _dump       sg13_lv_pmos  steering switches and cascodes, 0.5 um long, narrow for little leakage into Q1
Mcasc, QC              lv pmos, npn  cascode branch, one unit into one npn13G2 cell
Rcasc_top, _bottom     rppd          700 um in all at 0.5 um wide, split at the fraction of Vbe that the tool picks
Q1, QD                 npn13G2       2 or 4 cells each, diode-connected, and more cells lower Q1's Vbe for headroom
Mstart_*               lv MOS        start-up branch, fixed sizes
Msel_inv, Mdrive_*     lv MOS        steering drivers, fixed sizes
=====================  ============  =========================================================================

Each npn13G2 is drawn as cells of Nx = 1 in parallel, as one vector instance (``QB[1:8]`` is eight cells), and the sizes file gives the number of cells as m. The layout will place the kit's npn13G2 cell from ``sg13g2_pr.gds`` that many times, because that cell passes the kit's DRC deck and signoff's LVS as npn13G2 Nx = 1, while the layout from Magic's own npn13g2 generator fails seven rules of the deck. The schematic must then show the same cells. ``bin/write-sizes`` renames the instance when the number of cells changes.

Results on the schematic
------------------------

The startup bench ramps vdd from 0 V to the corner's supply over 10 ms with no initial conditions, with sel[0] on vdd and the other units in the dump. It prints the current into qe (iu_ua) and the vdd current (idd_ua) 100 us after the ramp. The figures below are from ``signoff sim signoff/frontend.toml startup --schematic`` on commit 7820290. The startup row asks for at least 3 uA at every corner and the startup_mismatch row for at least 3 uA in each of 30 samples at tt and at ss_cold. Both are met.

=========  =========  ==========
corner     iu_ua      idd_ua
=========  =========  ==========
tt         6.008      54.87
ss_cold    4.036      37.25
ss_hot     7.179      65.23
ff_cold    5.227      48.27
ff_hot     9.081      82.36
sf_hot     7.999      72.50
fs_cold    4.659      43.24
=========  =========  ==========

Over mismatch the unit current ran from 5.61 uA to 6.63 uA at tt (sigma 0.24 uA) and from 3.78 uA to 4.45 uA at ss_cold (sigma 0.17 uA), in 30 samples each.

The tool's predictions of the unit current, the static ratio error, the node voltages and the supply agree with operating points of this schematic (see the hydragate-sizer document). The static ratio error that the tool predicts stays under 0.05 % at tt, ss_cold and ff_hot, the corners of the ratio rows. At p = 5 it is 0.042 % at ff_hot and 0.040 % at ss_cold. At ss_cold the unit sources run closest to their knee, and at 125 C most of the error is the leakage of the six switches into the Q1 node, which adds a fixed current to every ratio. The DEM-averaged ratio rows themselves need the sequencer and are not run yet.

The bias cell alone draws 82.4 uA from vdd at ff_hot, where the unit current is highest, and the tool predicts 82.0 uA. With 3 uA kept for the sampler this leaves 15 % against the 100 uA row. The plan's budget had half a unit for the cascode branch. Here the branch takes a whole unit, because the divider alone draws about 2 uA at -40 C, as much as half a unit there, and QC needs a current of its own.

The npn13G2's self-heating node can give NaN at sub-femtoampere currents when cold, which stops the trapezoidal rule part way up the ramp. The startup bench therefore runs with gear integration.

Dead start-up
-------------

``tests/faults/dead_startup.patch`` takes the start-up branch (the five Mstart devices) out of the schematic and the sizes file. It is a deliberate test bug, applied once by hand to a copy of commit 7820290, whose bias cell is the one above. The startup bench then ran on that copy's schematic with ``signoff sim signoff/frontend.toml startup --schematic --corner CORNER --samples 0``, once with the 10 ms ramp and once with a copy of the bench whose ramp takes 1 us and whose reading is 100 us after it.

=========  =================  =================
corner     10 ms ramp         1 us ramp
=========  =================  =================
tt         6.007 uA           6.007 uA
ss_cold    0.0001 uA          0.00001 uA
=========  =================  =================

At tt the core leaves its zero-current state without the start-up branch on either ramp, on the leakage into its nodes, so tt can't show a dead start-up. At ss_cold it stays off on both ramps. In this cell the fast ramp does not hide the dead start-up at ss_cold, unlike the case that the design review describes (C4), but the binding benches still ramp over 10 ms so that no fast edge can start the core for them. With the 10 ms ramp at every corner, the core also started at ss_hot, ff_cold, ff_hot and sf_hot (7.18, 5.23, 9.05 and 8.00 uA). At fs_cold ngspice stopped on a timestep too small at the dump cells after the NaN of the self-heating node, even with gear integration, so that corner gave no value. A fault entry that gates CI comes with the frontend, where the ratio rows at ss_cold bind.
