Frontend
========

The frontend is the block that we sign off whole. It holds the bias cell and the sampler, joined at vbe, the Q1 node that the sampler tracks. The DEM sequencer that drives sel[5:0] is digital logic outside the cell, written in Verilog (``rtl/dem_sequencer.v``). The schematic is ``xschem/frontend.sch``, and its netlist ``build/netlist/frontend.spice`` carries both cells' subcircuits from their own schematics. The frontend has no layout yet, so signoff holds its rows on this schematic netlist.

Ports
-----

================  =========  ===============================================================
port              direction  function
================  =========  ===============================================================
vout              out        hold node of the sampler
sample            in         high to track, 500 ns at the end of each 2 us conversion
sel[5:0]          in         from the DEM sequencer, high sends unit k to Q1
qe                inout      Q1's emitter, tied to vss on the chip and brought out for the benches
vdd               inout      1.2 V supply (1.08 V to 1.32 V)
vss               inout      ground and substrate
================  =========  ===============================================================

DEM sequencer
-------------

================  =========  ===============================================================
port              direction  function
================  =========  ===============================================================
clk               in         rising edge starts a conversion, 20 ns after sample falls
rst_n             in         low clears every counter, sel and bad_p, at once
p[2:0]            in         units sent to Q1: 1, 2, 3 or 5
sel[5:0]          out        registered, high sends unit k to Q1
bad_p             out        registered, high after an edge that found p at 0, 4, 6 or 7
================  =========  ===============================================================

Each p in use has its own rotation counter. An edge takes the counter k of the p on the input, selects units k to k + p - 1 modulo 6 and advances that counter only. In any six conversions at one p every unit is then selected exactly p times, whatever the order in which the readout interleaves the values of p. A single counter shared by all p would not do that. With p cycling 1, 2, 3, 5, p = 1 would land only on units 0, 4 and 2. Any other p selects no unit, raises bad_p and advances nothing. The outputs come from flip-flops, so sel moves only at the clock edge.

The Icarus testbench ``tests/rtl/dem_sequencer_tb.v`` counts the selections of every unit over six conversions of each p, with p in the order 1, 2, 3, 5 and with p held, and checks the reset, bad_p for 0, 4, 6 and 7 and that sel never moves between edges. ``tests/sequencer.test`` runs it and reads its last line. The same testbench fails on the stuck_sequencer patch and on a copy with one counter shared by all p.

In the benches the sequencer runs in ngspice through d_cosim, set up in ``benches/sequencer.inc``, which both decks include. ``make`` compiles ``build/rtl/dem_sequencer.so`` with Verilator through ngspice's vlnggen script, and the decks load it from ``$ROOT``. An adc_bridge at 0.5 V reads clk, rst_n and p, and a dac_bridge with 1 ns edges drives sel, scaled to vdd by a behavioural source so that sel follows the supply ramp. Both bridges and the sources are bench elements, never part of the cell.

Benches
-------

The ratio and supply benches ramp vdd from 0 V over 10 us with no initial condition and start clocking 20 us after the ramp. The settle bench, which will carry the dead_startup fault, keeps a 10 ms ramp. A core without its start-up branch stays off on the fast ramp as well (see the dead core below), and a first DEM edge at 130 us instead of 30 us moved no ratio figure by more than 0.00001 % (the ss_cold deck of ``signoff sim signoff/frontend.toml ratio --corner ss_cold --schematic --samples 0`` on commit 5447451, run again with tfirst at 130 us). The ``.tran`` card of each deck gives a largest step of 1 us, so the ramp takes about 310 time points. The sequencer takes one edge at 1 us, while vdd is still low, so that p = 5 units carry current into Q1 through the ramp. Without that edge Q1 stays empty until the first DEM step, and ngspice stalled just after that step (timestep too small) in 4 of 30 samples at ss_cold, in ``signoff sim signoff/frontend.toml ratio --corner ss_cold --schematic`` on a copy of commit 5447451 with the edge taken out of ``benches/sequencer.inc``. A breakpoint 10 ns ahead of each edge keeps ngspice from striding into it from a long step.

The ratio bench holds the sampler and runs one unmeasured step at p = 5, then 24 DEM steps with p in the order 1, 2, 3, 5, so each p goes once round its own rotation. Each step is one 2 us conversion, and the bench averages the qe current over its last 100 ns, up to the next DEM edge, which is where the readout samples Q1. Each steering edge pumps charge into vcasc, and the divider drains it with a time constant near 1 us, so a shorter step would average inside that transient. error_pN_pct is the mean of the p = N steps over N times the mean of the p = 1 steps, less one. iu_ua is the first measured step, unit 0 alone.

The supply bench holds sample high through the ramp, so that Chold rises with the Q1 node, and then runs one unmeasured conversion and six 2 us conversions at p = 5. The first track from an empty Chold stalled ngspice at ss_cold. The sampler tracks the last 500 ns of each conversion, and clk rises 20 ns after sample falls. idd_ua is the vdd current averaged from the first measured DEM edge to the seventh, and iu_ua is the qe current before the first measured track, over five.

Windows. ngspice writes ``$&var`` with six significant digits, so a window handed to ``meas`` that way lands on a 100 ns grid once the run is 10 ms long. Both benches therefore take their windows from the time vector. The running integral of the current (``integ``) is read at the time points that bound the window, which breakpoints put exactly at its ends, and its difference over the window's length is the average. Each bench prints its windows as a table (window_from, window_until) with twelve digits. ``tests/windows.test`` runs both benches on a stand-in frontend whose figures are known by construction (iu_ua 6.00 uA, and -0.1, -0.2 and -0.4 % for p = 2, 3 and 5) and holds every window within 1 ns of the intended one, also with the first DEM edge moved to 10.0301234 ms. There the ``$&`` form (the planted ``tests/cases/ratio_six_digits.patch``) misses each window by 23 ns and fails. A log that says failed or insertnumber fails the same check. ``tests/frontend.test`` applies it to the benches' runs on the frontend netlist.

Neither bench stops on a dead bias. With ``tests/faults/dead_startup.patch`` applied to a copy, the ratio bench at ss_cold (``signoff sim ... ratio --corner ss_cold --schematic --samples 0``, commit 22312c6) printed iu_ua = 3.7e-6 uA and a p = 5 error of -84 %, and the supply bench iu_ua = 1.6e-6 uA, which fail the bias_ratio, bias_supply and ratio rows. Our own rows bias_ratio and bias_supply hold iu_ua at 3 uA or more on the same runs as the locked rows.

The settings of the ``.options`` line come from failed and slow runs. Gear integration runs through the npn13G2's self-heating node, which gives NaN at sub-femtoampere currents when cold. reltol 1e-3 and chgtol 1e-15 move the figures by under 0.001 %, and gmin 1e-15 let a dead core run to the end at ss_cold where the default stalled on the ramp.

Step length
~~~~~~~~~~~

The first ratio bench ran 24 steps of 250 ns and averaged 140 ns to 240 ns into each, inside the vcasc transient. Both benches were run at ss_cold with no mismatch on the schematic (``signoff sim``, the 2 us bench of commit 22312c6 and the 250 ns one as it stood in commit b401cd0, with its 10 ms ramp).

==============================================  ===============  ===============  ===============
bench                                           p = 2 (%)        p = 3 (%)        p = 5 (%)
==============================================  ===============  ===============  ===============
250 ns steps, 140 ns to 240 ns into each step   +0.0125          +0.0500          +0.0010
2 us steps, last 100 ns of each step            -0.0010          -0.0097          -0.0333
==============================================  ===============  ===============  ===============

The short steps read up to 0.06 % off, and at p = 5 they read kinder than the readout would.

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/frontend.toml`` on the tree of commit 22312c6, on the schematic netlist, with 2 us ratio steps. Each ratio row is the mean less and plus 3 sigma of 30 samples, and every row is met.

=========  ====================  ====================  ====================  ===================
corner     ratio p = 2 (%)       ratio p = 3 (%)       ratio p = 5 (%)       iu_ua over samples
=========  ====================  ====================  ====================  ===================
tt         -0.0028 to -0.0020    -0.0072 to -0.0057    -0.0169 to -0.0139    5.61 to 6.63
ss_cold    -0.0018 to -0.0003    -0.0119 to -0.0078    -0.0396 to -0.0278    3.77 to 4.45
ff_hot     -0.0208 to -0.0168    -0.0296 to -0.0245    -0.0401 to -0.0340    8.46 to 10.00
=========  ====================  ====================  ====================  ===================

Among the corners of the ratio rows the worst is p = 5 at ff_hot, -0.040 % against 0.1 %. At 1.08 V and -40 C, crossings of the ranges, p = 5 fails the 0.1 % row at ff (even with no mismatch) and at sf with crossed passives, because the steering switches run out of headroom there, and the case is listed under the crossings study. The spread over mismatch is small, because DEM cancels the units' mismatch. What is left is mostly the static error from the units' output conductance, which grows with the change of Vbe between p and 1, so every figure is negative and p = 5 is the largest. ratio_p5_cold, the same figure over the first 10 samples at ss_cold, gives -0.0398 % to -0.0285 %. Before Mbypass the 250 ns bench gave +0.116 % at p = 5 at tt with no mismatch at all (see the Bias cell document).

=========  ==========  ======
corner     idd_ua      iu_ua
=========  ==========  ======
tt         54.91       6.006
ss_cold    37.26       4.033
ss_hot     65.25       7.175
ff_cold    48.35       5.225
ff_hot     82.58       9.073
sf_hot     72.56       7.993
fs_cold    43.28       4.658
=========  ==========  ======

The supply current is worst at ff_hot, 82.6 uA against 100 uA. It follows the unit current, which is PTAT and highest with the bcs rppd.

In the fault run of the same signoff run, with the stuck_sequencer patch, whose counters never advance, ratio_p5_cold fails at -1.35 % (mean less 3 sigma of 10 samples at ss_cold), because each p then always takes the same units and their mismatch no longer cancels. The fault runs only those 10 runs.

Hand checks
-----------

``tests/frontend.test`` holds the benches against calculations made from operating points of the same mismatch sample (seed 7 at tt) on the same netlist.

DEM average. Operating points give each unit's current alone and the current of each of the six windows of p = 2, 3 and 5, as the sequencer selects them. The error that DEM should give at p is the mean of the windows over p times the mean of the units, less one, which keeps the static error from output conductance. With vcasc held by an ideal source at 0.35 V, the bench's first step matches unit 0's operating point to 0.01 %, and each of its three errors matches the one from operating points within 0.005 %. Leaving one window or one unit out of the operating points' figure moves the p = 5 figure further than that. On the cell as drawn the three also agree within 0.005 %, because the divider has drained the charge that the steering edges pump into vcasc by the end of each 2 us step. A miss on the drawn cell would have to be listed on the row of its p in ``signoff/pending`` as dem_hand, with both figures, and the case then fails once either figure moves by more than 0.002 % from its record, so a listed miss can neither grow nor turn. With the 250 ns steps of commit fc59cbb, the drawn cell gave -0.0072 % against -0.0170 % at p = 5 in its ``make test``, and that case was a listed miss.

=====  =====================  =====================
p      vcasc held, bench/op   drawn, bench/op
=====  =====================  =====================
2      -0.0063 / -0.0060 %    -0.0024 / -0.0061 %
3      -0.0107 / -0.0106 %    -0.0063 / -0.0103 %
5      -0.0174 / -0.0174 %    -0.0152 / -0.0170 %
=====  =====================  =====================

The figures are from ``tclsh tests/frontend.test`` on commit b770a52. On the drawn cell p = 2 and p = 3 lie 0.004 % apart, closer to the tolerance than p = 5.

Supply. The supply bench's iu_ua is a fifth of the operating point of its window's units (2 to 0), 6.0056 uA against 6.0058 uA, within the 0.01 % it is held to. The bench's idd_ua is the p = 5 operating point's vdd current plus the charge that the sampler alone draws from vdd in one clocked conversion, over 2 us, within 10 % at tt. That charge is small (39 fC, some 20 nA against 55 uA), so it is checked on its own. Averaged over three clocked conversions it gives 39.15 fC, and integrated over one track pulse in a second run 39.09 fC, and the two must agree within 5 %.

Planted bugs. Each patch below is applied to a copy of the file it changes, and the check of the case named beside it must then fail on that copy. The planted cases run the copies on the stand-in frontend of ``tests/windows.test``, where a run takes about half a second, and the clock charge on the sampler alone.

===============================  ===================================================  ===============================
patch                            bug                                                  failing case
===============================  ===================================================  ===============================
``ratio_p2_sign.patch``          error_p2_pct with its sign flipped                   frontend-dem-hand-p2
``ratio_p3_doubled.patch``       error_p3_pct doubled                                 frontend-dem-hand-p3
``dem_hand_one_unit.patch``      the p = 1 reference taken from unit 0 alone, with    frontend-dem-drawn
                                 dem_hand listed at -0.0072 / -0.0170 %
``supply_unit_halved.patch``     iu_ua over 2.5 instead of 5                          frontend-supply-unit
``clock_charge_period.patch``    the clock charge taken over 4 us (sampler alone)     frontend-clock-charge
===============================  ===================================================  ===============================

Run times
---------

Each run below was timed alone on one core of an 8-core machine. The times of whole sign-off and CI runs are in the README.

==================================  =====================  ==============================================================
run                                 time                   source
==================================  =====================  ==============================================================
one ratio run                       17.2 to 17.4 core-s    tt and ss_cold sample 1, schematic, commit 22312c6
one ratio run, 250 ns steps         19.9 core-s            ss_cold, no mismatch, the bench of commit b401cd0 (10 ms ramp)
one supply run                      13.1 core-s            tt, schematic, commit 22312c6
one supply run, 10 ms ramp          14.9 core-s            tt, the bench of commit b401cd0
==================================  =====================  ==============================================================

Most of a ratio run goes to its 25 steering edges, so the longer steps cost nothing. The fast ramp saves about 2 s of a supply run (the two supply rows above). A supply run costs about as much as the ratio bench's steps, because of its seven track edges, but it runs only seven times. Both will be slower on the extracted frontend.
