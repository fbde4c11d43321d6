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

Both benches ramp vdd from 0 V over 10 ms with no initial condition, and the tran line gives its largest step (10 us), so the ramp takes about 1,080 time points. The sequencer takes one edge at 1 us, before vdd has risen, so that p = 5 units carry current into Q1 through the ramp. With Q1 left empty until the first DEM step, ngspice stalled there in 2 of 30 samples at ss_cold (timestep too small in QD). Clocking starts 20 us after the ramp, and a breakpoint 10 ns ahead of each edge keeps ngspice from striding into it from a long step.

The ratio bench holds the sampler and runs one unmeasured step at p = 5, then 24 DEM steps of 250 ns with p in the order 1, 2, 3, 5, so each p goes once round its own rotation. It averages the qe current from 140 ns to 240 ns into each step, a window bounded by breakpoints so that it always holds time points, and prints each step's average as qe_step1 to qe_step24. error_pN_pct is the mean of the p = N steps over N times the mean of the p = 1 steps, less one. iu_ua is the first measured step, unit 0 alone.

The supply bench holds sample high through the ramp, so that Chold rises with the Q1 node, and then runs one unmeasured conversion and six 2 us conversions at p = 5. The first track from an empty Chold stalled ngspice at ss_cold. The sampler tracks the last 500 ns of each, and clk rises 20 ns after sample falls. idd_ua is the vdd current averaged from the first measured DEM edge to the seventh, and iu_ua is the qe current before the first measured track, over five.

Neither bench stops on a dead bias. A core without its start-up kick prints iu_ua = 2.5e-5 uA and a p = 5 error of -88 % at ss_cold, which fail the bias_ratio and ratio rows. Our own rows bias_ratio and bias_supply hold iu_ua at 3 uA or more on the same runs as the locked rows.

The settings of the ``.options`` line come from failed and slow runs. Gear integration runs through the npn13G2's self-heating node, which gives NaN at sub-femtoampere currents when cold. reltol 1e-3 and chgtol 1e-15 cut a ratio run to about two thirds of its time (13 s against 20 s, with five runs side by side at tt) and move its figures by under 0.001 %, and gmin 1e-15 let a dead core run to the end at ss_cold where the default stalled on the ramp.

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/frontend.toml`` on the tree of commit fc59cbb, on the schematic netlist. Each ratio row is the mean less and plus 3 sigma of 30 samples, and every row is met.

=========  ==================  ==================  ==================  ===================
corner     ratio p = 2 (%)     ratio p = 3 (%)     ratio p = 5 (%)     iu_ua over samples
=========  ==================  ==================  ==================  ===================
tt         0.0060 to 0.0085    0.0168 to 0.0192    -0.0092 to -0.0049  5.60 to 6.62
ss_cold    0.0036 to 0.0186    0.0331 to 0.0643    -0.0087 to 0.0117   3.77 to 4.44
ff_hot     -0.0144 to -0.0116  -0.0165 to -0.0113  -0.0366 to -0.0290  8.46 to 10.00
=========  ==================  ==================  ==================  ===================

The worst is p = 3 at ss_cold, 0.064 % against 0.1 %. The spread over mismatch is small, because DEM cancels the units' mismatch. Most of what is left is the static error from the units' output conductance and the steering edges' charge on vcasc, which the bypass holds down. Before Mbypass the same bench gave +0.116 % at p = 5 at tt with no mismatch at all (see the Bias cell document).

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

With the stuck_sequencer patch, whose counters never advance, the ratio_p5 row fails on the schematic at -1.27 % (mean less 3 sigma at ss_cold), because each p then always takes the same units and their mismatch no longer cancels.

Hand checks
-----------

``tests/frontend.test`` holds the benches against calculations made from operating points of the same mismatch sample (seed 7 at tt) on the same netlist.

DEM average. Operating points give each unit's current alone and the current of each of the six p = 5 windows. The p = 5 error that DEM should give is the mean of the windows over five times the mean of the units, less one, which keeps the static error from output conductance. With vcasc held by an ideal source at 0.35 V, the bench's first step matches unit 0's operating point to 0.01 %, and its p = 5 error matches the hand figure within 0.005 % (-0.0177 % against -0.0171 %). Leaving one window or one unit out of the hand figure moves it further than that. On the cell as drawn the bench gives -0.0072 % and the operating points -0.0170 %. The steering edges pump charge into vcasc, which the divider drains with a time constant near 1 us, and the operating points never see that. This case stays listed as dem_hand in the ratio_p5 row of ``signoff/pending``.

Supply. The p = 5 operating point's vdd current plus the charge that the sampler alone draws from vdd in one clocked conversion, over 2 us, comes within 10 % of the bench's idd_ua at tt.

Run times
---------

==================================  =====================  ====================================================
run                                 time                   source
==================================  =====================  ====================================================
one ratio run                       10.5 to 11.3 core-s    tt and ss_cold sample 1, schematic, commit fc59cbb
one supply run                      7.3 to 8.5 core-s      tt and ss_cold, schematic, commit fc59cbb
building the sequencer's library    13 s                   vlnggen with Verilator and g++
``signoff run`` on 8 cores          7 min 43 s             tree of commit fc59cbb, 41 core-min
``signoff run`` on 2 cores          29 min 34 s            commit 857617e, ``taskset -c 0,1``
whole ``.ci/run`` on 8 cores        15 min 2 s             clean clone of commit fc59cbb, empty HOME
whole ``.ci/run`` on 2 cores        42 min 21 s            clean clone of commit 857617e, ``taskset -c 2,3``
==================================  =====================  ====================================================

A ratio run stays under the 12 core-seconds that the CI budget allows, with little to spare, and most of it goes to the 25 steering edges. The ramp takes about 2.5 s of it. A supply run is longer than the 4 core-seconds planned for the other benches, because its seven track edges cost as much as the ratio bench's steps, but it runs only seven times. Both will be slower on the extracted frontend. The 2-core CI ran while the 2-core signoff run had the two other cores, so it may read a little long.
