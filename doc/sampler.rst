Sampler
=======

The sampler tracks the Q1 node (vin) on the hold capacitor Chold while sample is high, and holds it while sample is low. The switch is two thin-oxide NMOS in series on one bootstrapped gate: Mswitch_in on the vin side and Mswitch_out on the vout side. In hold their middle node is pulled to vdd, so Mswitch_in sees its gate at 0 V and its source at vin, a Vgs of -0.55 V to -0.70 V at 125 C. Its leakage then falls from about 1 nA to a few pA, over mismatch as well as at the corners. Every size is in ``sizes/sampler.tcl``, from which both the schematic (``xschem/sampler.sch``) and the layout (``layout/sampler.tcl``) are made.

Operation
---------

In hold, Mcharge and Mbottom_off charge Cboost to vdd while Mgate_off holds the switch gate at 0 V. When sample rises, Mpass joins the top plate of Cboost to the gate, Mbottom_in joins its bottom plate to vin, and the gate settles at vin plus vdd (less the share lost to the gate node, about 1 %). When sample falls, sample_n turns Mgate_off on and the gate falls. A NOR of sample and a delayed copy (sample_late) turns Mbottom_off on only after that, so the bottom plate is never pulled to ground while Mbottom_in still conducts.

The middle node is pulled up by a stack of two thick-oxide PMOS, Mpullup and Mpullup_late. Mpullup is driven by sample itself, so the stack turns off as soon as a track phase begins and before the gate rises through vin. Mpullup_late is driven by pullup_late, a copy of sample_late delayed by a long-channel inverter (Mdelay3, L = 2 um) and Mdelay4. It turns the stack on 0.6 ns to 1.5 ns after the gate has fallen through vout, so the pull-up never drives vin or vout through a conducting switch device.

Two parts deal with the charge that moves at the hold edge:

* Only Mswitch_out puts channel charge on vout, because the charge of Mswitch_in goes back to vin and its reservoir. Mswitch_out is therefore narrow (0.3 um), and Mswitch_in is wide (0.9 um), so that it adds little to the on-resistance. Mdummy, an NMOS with drain and source on vout and its gate on sample_n, takes up the charge that Mswitch_out leaves. Its gate swings by vdd only, not by the boosted swing, so it is wider than half of Mswitch_out. Its width of 0.45 um was chosen on the extracted netlist, where 0.40 um held -4.7 uV to -29.2 uV over the corners.
* Cin, about 1 pF on vin, absorbs the kick that the bootstrap's turn-off couples into vin through Cboost and Mbottom_in. The Q1 node has a resistance near 4.3 kOhm and only tens of fF of its own, so without Cin that kick (about 18 mV at tt) would be sampled. Cin adds about r_e times 1.1 pF, some 5 ns, to the settling time constant.

Every device that touches vin or the Cboost bottom plate while tracking is thick-oxide: Mbottom_in, Mbottom_off, Mgate_off (whose leakage from the boosted gate returns through Cboost from vin) and the pull-up stack. A thin-oxide Mbottom_off drew 2.4 nA from vin in track at ff and 125 C in the first sampler. Mcharge and Mpass sit in their own n-well, tied to boost_top. The pull-up stack sits in an n-well on vdd.

Ports
-----

================  =========  ==========================================================
port              direction  function
================  =========  ==========================================================
vin               inout      Q1 node; Cin is tied from here to vss
vout              out        hold node, top plate of Chold
sample            in         high to track, low to hold; 500 ns high in a 2 us conversion
vdd               inout      1.2 V supply (1.08 V to 1.32 V)
vss               inout      ground and substrate
================  =========  ==========================================================

The stage that reads vout must be high-impedance, and it must never reset Chold or share charge with it. Each track phase starts from the previous sample, and the Q1 node could not recover from a reset in time: from 0 V at p = 1 it charges 4.8 pF with the unit current alone, about 570 ns at tt and 1 us at ss_cold, against a 500 ns track. vout at 0 V is still a leakage condition of the benches, because it occurs after power-up.

Devices
-------

================  ============  ===================================================
instance          device        role
================  ============  ===================================================
Mswitch_in        sg13_lv_nmos  series switch, vin side, 0.9/0.13 um
Mswitch_out       sg13_lv_nmos  series switch, vout side, 0.3/0.13 um
Mdummy            sg13_lv_nmos  charge compensation on vout, 0.45/0.13 um
Mpullup           sg13_hv_pmos  middle node to vdd in hold, off with sample
Mpullup_late      sg13_hv_pmos  middle node to vdd in hold, on with pullup_late
Mbottom_in        sg13_hv_nmos  Cboost bottom plate to vin while tracking
Mbottom_off       sg13_hv_nmos  Cboost bottom plate to vss while holding
Mcharge           sg13_hv_pmos  Cboost top plate to vdd while holding
Mpass             sg13_hv_pmos  Cboost top plate to the switch gate while tracking
Mgate_off         sg13_hv_nmos  switch gate to vss while holding
Mclock_p/_n       lv inverter   sample_n
Mdelay1, 2        lv inverters  sample_late, a delayed copy of sample
Mdelay3, 4        lv inverters  pullup_late, sample_late delayed once more
Mnor_pa/pb/na/nb  lv NOR        bottom_off, high only when sample and sample_late are low
Cboost            cap_cmim      boost capacitor, about 1 pF
Chold             cap_cmim      hold capacitor, 4 units, about 4.8 pF
Cin               cap_cmim      reservoir on vin, about 1 pF
================  ============  ===================================================

Results
-------

The figures below come from ``signoff run signoff/frontend.toml`` on commit 47ea776, on the netlist that Magic extracted from the layout. All leakage is taken at 125 C.

The leakage bench holds sample low and forces vin at 0.55 V and 0.70 V and vout at 0 V and at vdd (ileak_na, the largest magnitude). It then clocks sample with vin forced at both levels and vout left on Chold with no source, and averages the vin current over the last 95 ns of the second track phase (track_na). The inject bench feeds vin from a diode-connected npn13G2 at 6 uA, tracks for 500 ns after one unmeasured pass, and gives the held vout minus the settled vin. It also gives the pull-up margins at the measured hold edge and the track edge before it, with a PMOS gate within 10 % of vdd counted as off.

=========  ============  ============  ==============  ============  =============
corner     hold (nA)     track (nA)    injection (uV)  pull-up on    pull-up off
                                                       margin (ns)   margin (ns)
=========  ============  ============  ==============  ============  =============
tt         0.0087        0.033         -2.9            0.93          1.75
ss_cold    0.0020        0.0078        4.6             0.97          6.98
ss_hot     0.0020        0.0078        3.1             1.55          3.00
ff_cold    0.044         0.184         -14.5           0.61          0.79
ff_hot     0.044         0.184         -10.4           0.94          0.65
sf_hot     0.0040        0.039         1.0             1.11          1.77
fs_cold    0.020         0.052         -10.5           0.71          1.39
=========  ============  ============  ==============  ============  =============

The ss_cold and ss_hot leakage columns agree because both are taken at 125 C with the same models. The worst hold point is vin at 0.70 V with vout at 0 V.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - before the series switch (commit 37d50d9 and the first review)
   * - leakage (ileak_na)
     - 2 nA
     - 0.044 nA at ff
     - 1.285 nA
   * - leakage_mismatch, 30 samples at ff_hot
     - 2 nA
     - 0.111 nA (samples 0.019 to 0.101 nA, sigma 0.021 nA)
     - 3.35 nA (samples 0.50 to 3.42 nA)
   * - track_leakage (track_na), stretch
     - 2 nA
     - 0.184 nA at ff (30 samples at ff_hot: 0.14 to 0.26 nA)
     - 2.4 nA at ff, not measured by a bench then
   * - sampler_injection, own stretch row
     - ±40 uV
     - -14.5 uV at ff_cold
     - 20.5 uV
   * - pullup_on_margin and pullup_off_margin, own stretch rows
     - above 0
     - 0.61 ns at ff_cold, 0.65 ns at ff_hot
     -
   * - area
     -
     - 6151 um2 (61.84 um by 99.46 um)
     - 5852 um2
   * - wiring capacitance
     -
     - 80.9 fF
     - 63.3 fF

The track current is drawn from vin at every corner. As a second simulation, the ff_hot and ss_hot decks of this run were rerun with a 1.5 us second track and the window at its end. They gave 0.192 nA and 0.011 nA against 0.184 nA and 0.008 nA, so the 500 ns track has settled. A first version of the bench measured the second track after only 10 ns of hold. Cboost was then still empty in the first track, vout started the second track far from vin, and ss read 0.24 nA from the recovery alone.

The wide_switch fault widens both switch devices ten times. In the same run it reached 0.055 nA of hold leakage at ff against 2 nA, so it no longer fails the leakage row. The hold leakage grew by only 0.011 nA, because Mswitch_in sits at negative Vgs at any width. The miss is listed in ``signoff/pending``, and the design is not weakened to catch it.

The same inject bench on the schematic (``signoff sim signoff/frontend.toml inject --schematic``) gives +11.4 uV to +27.7 uV, so the layout moves the held value by -13 uV to -38 uV, most at ff_hot.

Device voltages
---------------

signoff does not check voltages across devices. The study deck ``studies/device_voltages.sp`` runs the extracted netlist at ff (vdd 1.32 V, -40 C) with Q1 at 5 uA and reports the largest voltages. It is run by hand (``cd studies && ngspice -b device_voltages.sp``) and is not part of CI. On the netlist of the run above, after the first pass, the gate rose at most 1.336 V above vin, vout or the middle node, 16 mV above the supply, for under a nanosecond at each hold edge, and Cboost held 1.32 V. The middle node stood at most 1.10 V above vout at the start of a track. In the very first track after power-up Chold starts empty, so the gate sits up to 1.74 V above vout until vout has charged. The devices on the boosted nodes are thick-oxide and see up to 2.10 V (boost_top).
