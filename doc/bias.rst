Bias cell
=========

The bias cell makes a PTAT unit current of about 6 uA, copies it into six PMOS unit sources and steers p of them into Q1 and the rest into the dump transistor QD. The unit current is ΔVbe of an npn13G2 pair at 1:N over an rppd resistor, so it rises with temperature and its ratios are set by counting units, not by matching them. Every size is in ``sizes/bias.tcl``, which hydragate-sizer writes from the specification into ``xschem/bias.sch``. The figures themselves are in the sizes file and the size report (``build/size/report.txt``), and how the tool arrives at them is in the hydragate-sizer document. ``layout/bias.tcl`` draws the layout from the same sizes file, and signoff runs the benches on its extracted netlist.

Operation
---------

The PTAT core is QA, one npn13G2 cell diode-connected on node vb, and QB, N cells in parallel with their bases on vb and their emitters on Rptat. Mcore_a feeds QA and Mcore_b sits diode-connected on QB's collector (pg), so both branches carry the same current. The loop settles where Vbe(QA) less Vbe of a QB cell equals the drop on Rptat, which gives I = kT/q ln N / R. With N = 8 that is about 54 mV at 27 C over four rppd segments of about 2.3 kOhm each.

Each unit source Munit[k] copies the core current from pg into its drain x[k]. Two PMOS switches share that drain: Msteer_q1[k] to the Q1 node (vbe) and Msteer_dump[k] to the dump. The switch that conducts has its gate at vcasc and works as the unit's cascode, and the other has its gate at vdd. With about 0.28 V between vdd and the Q1 node at ss_cold, there is no room for a third device in the stack.

vcasc is a fraction of a Vbe: QC is fed by Mcasc, a copy of a unit, and Rcasc_top and Rcasc_bottom divide its Vbe. It therefore falls as the temperature rises, by about 0.6 mV/K. When cold the Q1 node is high and the switch needs a high gate to stay saturated. When hot the Q1 node is low, and the lower gate keeps the unit sources' drains, and so the sources of the open switches, well below vdd, where the open switches leak little into Q1. A cascode level that followed PTAT went the wrong way on both counts.

Each switch gate is driven by an inverter whose low rail is vcasc. Its NMOS is strong and its PMOS weak and long, so a gate falls to vcasc quickly and rises to vdd slowly. The switch that takes the current therefore conducts before the other lets go (make before break), so the unit source's drain is never left open at a DEM step.

Every unit that switches pulls one steering gate from vdd down to vcasc, in either direction, and that gate's charge lands on vcasc. The divider behind vcasc is some 90 kOhm, so in the ratio bench on the tree of commit 02ef499, the last one without Mbypass, vcasc jumped by 0.3 V at a 5 to 1 step, the unit drains rose towards vdd, pg was kicked by 12 mV and the unit currents took well over 200 ns to come back. The p = 5 ratio error at tt came out at +0.116 % with no mismatch at all. Mbypass, a thin-oxide PMOS with its gate on vcasc and everything else on vdd, now holds vcasc. The tool sizes it so that all six units switching at once move vcasc by no more than 25 mV, which is 8 fingers of 10 um by 10 um (800 um2, about 10 pF). Ideal capacitors of 5 pF and 10 pF in the same runs left 0.08 % and 0.03 % at ss_cold, so the bypass is about the least that leaves a clear margin. The divider still takes about 1 us to drain what the edges pump in, so the ratio bench averages the end of each 2 us conversion, as the readout samples it (see the Frontend document).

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
Mbypass                sg13_lv_pmos  gate on vcasc, the rest on vdd, 10 / 10 um fingers, enough for a 25 mV step when six units switch
Q1, QD                 npn13G2       2 or 4 cells each, diode-connected, and more cells lower Q1's Vbe for headroom
Mstart_*               lv MOS        start-up branch, fixed sizes
Msel_inv, Mdrive_*     lv MOS        steering drivers, fixed sizes
=====================  ============  =========================================================================

Each npn13G2 is drawn as cells of Nx = 1 in parallel, as one vector instance (``QB[1:8]`` is eight cells), and the sizes file gives the number of cells as m. The layout places the kit's npn13G2 cell that many times (see Layout), and ``bin/write-sizes`` renames the instance when the number of cells changes.

Layout
------

The cell is 174.8 um by 79.2 um (13,845 um2), as ``make`` prints it into ``build/layout/bias.log`` for the layout of commit 5e1a33e, the last change to the layout. A column at the left edge holds the bypass capacitor Mbypass, and the rest is drawn in bands, from the bottom up:

=====================  ==========================================================================================
band                   contents
=====================  ==========================================================================================
drivers                vss rail and the vcasc track, the start-up sinks, inverter and kick, then six slices of three inverters (Msel_inv, Mdrive_q1, Mdrive_dump), p row over n row, and the drivers' vdd rail; sel[5:0] enter at the bottom edge
channel C              the twelve steering gate tracks, gate_q1[k] and gate_dump[k]
steering row           24 fingers of 3 / 0.5 um, one under each unit finger
channel A              vbe, dump, x[0] to x[5], vb, pg, casc_top and start
unit row               38 fingers of 5 / 2 um (dummy, core, units, core, dummy), then Mstart_copy's two fingers
vdd rail               Metal1 to Metal3, 1.2 um wide, joined to the drivers' rail at both ends
channel T              vbe, dump, vcasc, casc_top, pg and vb
npn and resistors      Rcasc (20 segments), QC, QB around QA, Rptat (4 segments), QD and Q1, under the vss rail at the top edge
=====================  ==========================================================================================

Every MOS is drawn as single fingers from the kit's Magic generator, and LVS merges the fingers of an instance back into its w. The unit row holds the 24 unit fingers in the order 0 1 2 3 4 5 5 4 3 2 1 0 0 1 2 3 4 5 5 4 3 2 1 0, so each unit has a finger at k, 11 - k, 12 + k and 23 - k. All six units then have their centroid at the middle of the row, and a linear gradient of threshold or oxide moves them all alike. The core mirror (Mcore_a, Mcore_b) and Mcasc take three fingers at each end, in the order a b c c b a, which keeps the row symmetric. The dummies at the ends are unit fingers with every terminal on vdd. They sit outside the gate line, which runs unbroken over every other finger, and every source reaches the rail by the same strap. The rail carries about 50 uA, and we stacked it up to Metal3 to keep its drop small. A drop of 1 mV across the row would already move the end fingers' currents by more than 1 % against each other, because gm/Id of a unit is about 14 /V. The interleaving cancels a linear drop, and in the RC extraction below, made before Mbypass, the six units of the nominal cell agreed to 0.0005 %.

Each steering finger sits under a unit finger of its own unit. The Q1 switch takes the unit's first and last finger and the dump switch the middle two, so both switches also share the row's centroid.

QA is the middle cell of a 3 by 3 array with the eight QB cells around it, on a 7.2 um by 7.6 um pitch. Bases and collectors leave the cells on Metal1 to Metal2 lines along each column, and the QB emitters are joined by a Metal3 ring that goes on to Rptat. QA's emitter rises on Metal4 to the vss rail. Q1 and QD are 2 by 2 arrays and QC is one cell.

Each npn13G2 is the kit's device cell from ``sg13g2_pr.gds``. The script reads that library after ``gds readonly true``, so Magic writes the cell back with its own GDS layers, and places it as an Nx = 1 device. Magic's own npn13g2 generator draws a device that fails seven rules of the kit's DRC deck, while the kit's cell passes DRC and LVS through signoff. A larger device is therefore several such cells in parallel, and the schematic shows the same cells.

The rppd segments come from Magic's generator with bar 0 and no guard ring. Magic writes no EXTBlock over them, so ``layout/extblock.py`` adds it in KLayout as the union of each resistor cell's pSD and SalBlock, which is what the kit's own rppd cell carries. Each resistor row has a dummy at each end with both heads on vss. The divider is drawn as equal segments, the longest ones up to 40 um that give the top part an even count, so that the vcasc tap lands on the bottom heads, here 20 segments of 35 um. Rptat hangs from the vss rail and is entered at its top, so its return to vss is a short strap. Any resistance there adds to Rptat.

Mbypass stands in four rows of two 10 um by 10 um fingers, and each pair of rows faces its gate contacts across one Metal1 gate line. The gate lines meet in a Metal1 riser on the column's right side, and the lower one goes on in Metal3 to the vcasc trunk. Metal1 bars below, between and above the pairs take every source and drain to vdd, and the middle bar goes on in Metal3 to the vdd trunk, so only vdd and vcasc run over the capacitor. The column has its own nwell, tied to vdd along its left edge and under every bar. With the tie on the left edge alone, the far fingers sat more than 20 um from it, which the kit's latch-up rule LU.a refuses. The column adds about 25 um to the width, and the rest of the cell, with the vbe side at the right edge, is drawn as before.

Long nets go up and down on Metal4 trunks beside the bypass column (vss, vdd, vcasc, start, pg, vb, casc_top) and at the right edge (vbe, dump, and a second vdd feed). Every port is labelled on metal: sel[k] on Metal2 at the bottom edge, vdd on the unit row's rail, vss on the top rail above Rptat, vbe on its channel T track at the right edge and qe on Q1's emitter ring.

Results after extraction
------------------------

signoff extracts the layout with capacitance only (its default), and the figures below are from ``signoff run signoff/frontend.toml`` on the tree of commit fc59cbb, with Mbypass in the cell. DRC, LVS and extraction pass. The startup and startup_mismatch rows are met on the extracted netlist at every corner and sample.

=========  =============  ===========  ==================  ===================
corner     startup iu_ua  op I_u (uA)  op ratio p = 5 (%)  tool error (%)
=========  =============  ===========  ==================  ===================
tt         6.007          6.0068       -0.0172             0.13 and 1.54
ss_cold    4.035          4.0354       -0.0402             0.07 and 0.08
ss_hot     7.178
ff_cold    5.226
ff_hot     9.077          9.0770       -0.0382             0.52 and 10.86
sf_hot     7.998
fs_cold    4.659
=========  =============  ===========  ==================  ===================

The tool error columns are the unit current and then the ratio error, predicted over simulated minus one. Over 30 mismatch samples the startup current ran from 5.33 uA to 6.91 uA at tt and from 3.57 uA to 4.64 uA at ss_cold. Mbypass adds a device, so the mismatch draws of every sample differ from the runs before it. The operating points come from the predict_bias bench, which holds the tool's predicted unit current and static ratio error at p = 5 against ngspice at tt, ss_cold and ff_hot, as our own rows bias_current_agreement and bias_ratio_agreement (20 % each, stretch). Both are met, and the largest difference is the ratio at ff_hot, 10.9 %, where it was 6.5 % before Mbypass. The tool leaves out the gate leakage of Mbypass, about 800 um2 of thin oxide on vcasc, which is largest at ff and 125 C.

Before Mbypass, we also ran ``signoff run signoff/frontend.toml`` on the tree of commit c93048a once with ``parasitics = "rc"`` for the bias cell (not kept). The unit current then came out 0.4 % lower at tt (5.982 uA against 6.008 uA in the startup bench), from about 40 ohm of wiring between the QB emitters and Rptat. Magic leaves the wires to an npn13G2 without resistance, so that netlist also ignores the matching wire to QA's emitter, and the real shift is somewhat smaller. With the rail and gate line resistive, the six units of the nominal cell still agreed to 0.0005 % (unit_spread_pct). The run took 4 min 14 s against 1 min 18 s on 8 cores, and signoff noted that some operating points of the units bench converged only by ngspice's transient fallback, so we keep the default.

Results on the schematic
------------------------

The startup bench ramps vdd from 0 V to the corner's supply over 10 ms with no initial conditions, with sel[0] on vdd and the other units in the dump. It prints the current into qe (iu_ua) and the vdd current (idd_ua) 100 us after the ramp. The figures below are from ``signoff sim signoff/frontend.toml startup --schematic`` on commit 5447451, with Mbypass in the cell. The startup row asks for at least 3 uA at every corner and the startup_mismatch row for at least 3 uA in each of 30 samples at tt and at ss_cold. Both are met.

=========  =========  ==========
corner     iu_ua      idd_ua
=========  =========  ==========
tt         6.007      54.88
ss_cold    4.036      37.25
ss_hot     7.178      65.23
ff_cold    5.226      48.31
ff_hot     9.077      82.48
sf_hot     7.998      72.52
fs_cold    4.659      43.24
=========  =========  ==========

Over mismatch the unit current ran from 5.61 uA to 6.63 uA at tt (sigma 0.243 uA) and from 3.77 uA to 4.45 uA at ss_cold (sigma 0.165 uA), in 30 samples each.

The tool's predictions of the unit current, the static ratio error, the node voltages and the supply agree with operating points of this schematic (see the hydragate-sizer document). The static ratio error that the tool predicts in the size report stays under 0.05 % at tt, ss_cold and ff_hot, the corners of the ratio rows. At p = 5 it is 0.042 % at ff_hot and 0.040 % at ss_cold. At ss_cold the unit sources run closest to their knee, and at 125 C most of the error is the leakage of the six switches into the Q1 node, which adds a fixed current to every ratio. The DEM-averaged ratio rows are run on the frontend (see the Frontend document).

The bias cell alone draws 82.5 uA from vdd at ff_hot, where the unit current is highest, and the tool predicts 82.0 uA. With 3 uA kept for the sampler this leaves 14.5 % against the 100 uA row. The plan's budget had half a unit for the cascode branch. Here the branch takes a whole unit, because the divider alone draws about 2 uA at -40 C, as much as half a unit there, and QC needs a current of its own.

The npn13G2's self-heating node can give NaN at sub-femtoampere currents when cold, which stops the trapezoidal rule part way up the ramp. The startup bench therefore runs with gear integration.

Spread of the unit sources
--------------------------

DEM cancels the mismatch of the six unit sources only while the sequencer rotates, so a stuck sequencer turns the spread of the units straight into ratio error. The units bench (``benches/units.sp``) measures that spread with the steering held still. It solves six operating points in one run, each with one sel high and the others low, and with no initial conditions. It prints the six currents into qe (iu0_ua to iu5_ua), their mean (iu_ua), their sample standard deviation over the mean (unit_sigma_pct) and the largest minus the least over the mean (unit_spread_pct). An operating point that fails stops the run, so it never prints a current of zero. A run takes about 0.9 core-seconds.

We hold the simulated spread against a Pelgrom estimate, which ``benches/units_pelgrom`` prints from the sizes file, the kit's mismatch parameters and gm/Id of one unit at 6 uA and tt, taken from an ngspice operating point of a diode-connected copy:

::

    sigma(I)/I = sqrt((gm/Id * A_VT / sqrt(2 W L m))^2 + (A_beta / sqrt(2 W L m))^2
                      + (sigma_W / W)^2 + (sigma_L / L)^2)

The kit draws a threshold shift and a mobility factor for every device, with sigmas of 2.2 mV and 0.33 % at 1 um2 for sg13_lv_pmos (sg13g2_lv_pmos_delvto_mm and sg13g2_lv_pmos_factuo_mm), scaled by 1/sqrt(W L m). A_VT and A_beta describe the difference of a pair, so they are sqrt(2) times these. The kit also draws W and L with absolute sigmas of 4 nm and 2 nm, and on the 2 um unit length that is the second largest part. Given signoff's spec/values.csv, the script also pools the per-sample sigmas of the unit_sigma_samples row as the root of their mean square and fails when the pooled sigma and the estimate differ by more than a factor of 1.5, which is enough to show a factor of 2 in A_VT or W and L swapped. ``tests/units.test`` runs it on pooled samples at 1.49 and 0.67 times the estimate, which pass, and at 1.51 and 0.66 times, which fail. The figures below are from ``signoff sim signoff/frontend.toml units --schematic`` on commit 5447451 and from ``benches/units_pelgrom`` on that run's ``spec/values.csv``.

=====================================================  ======================
figure                                                 value
=====================================================  ======================
gm/Id of a unit at 6 uA, tt                            13.85 1/V
A_VT, A_beta of a pair                                 3.11 mV um, 0.467 % um
Pelgrom estimate of sigma(I)/I                         0.495 %
pooled unit sigma, 30 samples at tt                    0.384 %
unit_sigma_pct of one sample                           0.17 % to 0.76 %
unit_spread_pct of one sample                          0.39 % to 1.86 %
=====================================================  ======================

On the extracted cell (the signoff run above) the same 30 samples pooled 0.516 %, 1.04 times the estimate, and the unit_sigma row read 0.505 %. Before Mbypass, on commit c93048a, they pooled 0.498 % and read 0.482 %, from other draws. The extracted netlist draws each finger's mismatch on its own, so its draw differs from the schematic's, where each unit is one device. On the schematic the pooled sigma is 0.77 times the estimate. The default draw of samples is a low one. In runs made before Mbypass, the threshold shifts of the six units in those 30 samples had a sigma of 0.276 mV against the kit's 0.348 mV, and three further draws (``--seed 1`` to ``3``) pooled 0.448 %, 0.470 % and 0.530 %, and 200 unit-sized devices at a fixed bias spread by 0.522 %, so the estimate itself holds. The mean of six-unit sample sigmas is about 0.95 times the unit sigma, so a row on the mean of unit_sigma_pct over the samples holds it between 0.95/1.5 and 0.95 x 1.5 times the estimate (0.31 % to 0.71 %).

Dead start-up
-------------

``tests/faults/dead_startup.patch`` takes the start-up branch (the five Mstart devices) out of the schematic and the sizes file. It is a deliberate test bug, applied with patch to a copy of commit 7820290, whose bias cell predates Mbypass. The startup bench then ran on that copy's schematic with ``signoff sim signoff/frontend.toml startup --schematic --corner CORNER --samples 0``, once with the 10 ms ramp and once with a copy of the bench whose ramp takes 1 us and whose reading is 100 us after it.

=========  =================  =================
corner     10 ms ramp         1 us ramp
=========  =================  =================
tt         6.007 uA           6.007 uA
ss_cold    0.0001 uA          0.00001 uA
=========  =================  =================

At tt the core leaves its zero-current state without the start-up branch on either ramp, on the leakage into its nodes, so tt can't show a dead start-up. At ss_cold it stays off on both ramps. In this cell the fast ramp does not hide the dead start-up at ss_cold, unlike the case that the design review describes, and the ratio and supply benches now ramp over 10 us. The settle bench, which will carry the fault, keeps the 10 ms ramp. With the 10 ms ramp at every corner, the core also started at ss_hot, ff_cold, ff_hot and sf_hot (7.18, 5.23, 9.05 and 8.00 uA). At fs_cold ngspice stopped on a timestep too small at the dump cells after the NaN of the self-heating node, even with gear integration, so that corner gave no value. The patch does not yet take the start-up branch out of the layout, so it no longer builds the views. Its fault entry, against our bias_settle row, comes with the frontend's settle bench, and the patch will then remove the branch from ``layout/bias.tcl`` as well.
