Sampler
=======

The sampler tracks the Q1 node (vin) on the hold capacitor Chold while sample is high, and holds it while sample is low. The switch is two thin-oxide NMOS in series on one bootstrapped gate: Mswitch_in on the vin side and Mswitch_out on the vout side. In hold their middle node is pulled to vdd, so Mswitch_in sees its gate at 0 V and its source at vin, a Vgs of -0.55 V to -0.70 V at 125 C. Its leakage then falls from about 1 nA to a few pA, over mismatch as well as at the corners. Every size is in ``sizes/sampler.tcl``, which hydragate-sizer writes from the specification, and from which both the schematic (``xschem/sampler.sch``) and the layout (``layout/sampler.tcl``) are made. This document gives the rule behind each size. The figures themselves are in the sizes file and in the size report (``build/size/report.txt``), and how the tool applies each rule is in the hydragate-sizer document.

Operation
---------

In hold, Mcharge and Mbottom_off charge Cboost to vdd while Mgate_off holds the switch gate at 0 V. When sample rises, Mpass joins the top plate of Cboost to the gate, Mbottom_in joins its bottom plate to vin, and the gate settles at vin plus vdd (less the share lost to the gate node, under 2 % because Cboost is 50 times the gate load). When sample falls, sample_n turns Mgate_off on and the gate falls. A NOR of sample and a delayed copy (sample_late) turns Mbottom_off on only after that, so the bottom plate is never pulled to ground while Mbottom_in still conducts.

The middle node is pulled up by a stack of two thick-oxide PMOS, Mpullup and Mpullup_late. Mpullup is driven by sample itself, so the stack turns off as soon as a track phase begins and before the gate rises through vin. Mpullup_late is driven by pullup_late, a copy of sample_late delayed by a long-channel inverter (Mdelay3, L = 2 um) and Mdelay4. It turns the stack on 0.6 ns to 1.5 ns after the gate has fallen through vout, so the pull-up never drives vin or vout through a conducting switch device.

Two parts deal with the charge that moves at the hold edge:

* Only Mswitch_out puts channel charge on vout, because the charge of Mswitch_in goes back to vin and its reservoir. Mswitch_out is therefore narrow, and Mswitch_in is two, three or four times wider so that it adds less to the on-resistance. Mdummy, an NMOS with drain and source on vout and its gate on sample_n, takes up the charge that Mswitch_out leaves. Its gate swings by vdd only, not by the boosted swing, so it is wider than half of Mswitch_out. It is sized to cancel Mswitch_out's charge at ff_hot. The charge that Mswitch_out leaves on vout also holds its share of the widths, W_out / (W_in + W_out), of what both devices push into the small middle node while they still conduct. With the width ratios above, that share lies between a fifth and a third.
* Cin on vin is the same square as Cboost, and it absorbs the kick that the bootstrap's turn-off couples into vin through Cboost and Mbottom_in. The Q1 node has a resistance near 4.3 kOhm and carries only tens of fF, so without Cin that kick would be sampled. Cin adds r_e times Cin to the settling time constant.

Every device that touches vin or the Cboost bottom plate while tracking is thick-oxide: Mbottom_in, Mbottom_off, Mgate_off (whose leakage from the boosted gate returns through Cboost from vin) and the pull-up stack. A thin-oxide Mbottom_off drew 2.4 nA from vin in track at ff and 125 C in the first sampler. Mcharge and Mpass sit in a separate n-well, tied to boost_top. The pull-up stack sits in an n-well on vdd.

Ports
-----

================  =========  ===============================================================
port              direction  function
================  =========  ===============================================================
vin               inout      Q1 node, with Cin from here to vss
vout              out        hold node, top plate of Chold
sample            in         high to track and low to hold, 500 ns high in a 2 us conversion
vdd               inout      1.2 V supply (1.08 V to 1.32 V)
vss               inout      ground and substrate
================  =========  ===============================================================

The stage that reads vout must be high-impedance, and it must never reset Chold or share charge with it. Each track phase starts from the previous sample, and the Q1 node could not recover from a reset in time. From 0 V at p = 1 the unit current alone would have to charge Chold to Vbe, which takes about C_H Vbe / I_u. Chold is 4.18 pF at typ, as the sizer prints it. Operating points of the frontend schematic of commit 5447451 with unit 0 alone put the Q1 node at 0.676 V with 6.007 uA at tt and at 0.763 V with 4.036 uA at ss_cold. The charge then takes about 470 ns at tt and 0.79 us at ss_cold, against a 500 ns track that must also leave time to settle. vout at 0 V is still a leakage condition of the benches, because it occurs after power-up.

Devices
-------

================  ============  ===========================================================================
instance          device        role and sizing rule
================  ============  ===========================================================================
Mswitch_in        sg13_lv_nmos  series switch, vin side, two to four times as wide as Mswitch_out
Mswitch_out       sg13_lv_nmos  series switch, vout side, 0.2 um to 0.5 um wide at the least length
Mdummy            sg13_lv_nmos  charge compensation on vout, sized to cancel Mswitch_out's charge at ff_hot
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
Cboost            cap_cmim      boost capacitor, 50 times the capacitance of the boosted gate at tt
Chold             cap_cmim      hold capacitor, 4 units, the largest that keeps tau within 60 ns at ss_hot
Cin               cap_cmim      reservoir on vin, the same square as Cboost
================  ============  ===========================================================================

Each bootstrap device (Mbottom_in, Mbottom_off, Mcharge, Mpass and Mgate_off) takes the least width whose R_on times its load is short enough at the slowest corner. The pull-up stack takes the least thick-oxide width, and the clock and delay logic has fixed sizes.

Results
-------

The leakage bench holds sample low and forces vin at 0.55 V and 0.70 V and vout at 0 V and at vdd (ileak_na, the largest magnitude). It then clocks sample with vin forced at both levels and vout left on Chold with no source, and averages the vin current over the last 95 ns of the second track phase (track_na). The inject bench feeds vin from a diode-connected npn13G2 at 6 uA, tracks for 500 ns after one unmeasured pass, and gives the held vout minus the settled vin. It also gives the pull-up margins at the measured hold edge and the track edge before it, with a PMOS gate within 10 % of vdd counted as off.

The figures below come from ``signoff run signoff/frontend.toml`` on commit 016163c, on the netlist that Magic extracted from the layout. The sizes of that commit were written by hydragate-sizer, which first wrote the sampler's sizes in commit 9a39132. All leakage is taken at 125 C.

=========  ============  ============  ==============  ============  =============
corner     hold (nA)     track (nA)    injection (uV)  pull-up on    pull-up off
                                                       margin (ns)   margin (ns)
=========  ============  ============  ==============  ============  =============
tt         0.017         0.017         6.5             0.92          2.04
ss_cold    0.0042        0.015         10.4            0.95          8.45
ss_hot     0.0042        0.015         11.1            1.52          3.72
ff_cold    0.070         0.159         -6.0            0.60          0.86
ff_hot     0.070         0.159         -5.1            0.92          0.76
sf_hot     0.0083        0.020         10.0            1.08          2.13
fs_cold    0.034         0.038         -3.0            0.70          1.56
=========  ============  ============  ==============  ============  =============

The ss_cold and ss_hot leakage columns agree because both are taken at 125 C with the same models. The worst hold point is vin at 0.70 V with vout at 0 V, and most of it is the open Mbottom_in. The sizer makes Mbottom_in wide enough for Cboost's bottom plate to follow vin within 1 % of the track phase at the slowest corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst (commit 016163c)
     - hand-sized sampler (commit 47ea776)
   * - leakage (ileak_na)
     - 2 nA
     - 0.070 nA at ff
     - 0.044 nA
   * - leakage_mismatch, 30 samples at ff_hot
     - 2 nA
     - 0.105 nA (samples 0.048 to 0.098 nA)
     - 0.111 nA
   * - track_leakage (track_na), stretch
     - 2 nA
     - 0.159 nA at ff (30 samples at ff_hot: 0.10 to 0.25 nA)
     - 0.184 nA
   * - sampler_injection, our stretch row
     - ±40 uV
     - 11.1 uV at ss_hot
     - -14.5 uV
   * - pullup_on_margin and pullup_off_margin, our stretch rows
     - above 0
     - 0.60 ns at ff_cold, 0.76 ns at ff_hot
     - 0.61 ns, 0.65 ns
   * - ron_agreement, leakage_agreement, injection_agreement, stretch
     - 20 %
     - 1.8 %, 50 % at ss_cold, 7.5 % at ff_hot
     -
   * - area
     -
     - 4945 um2 (55.90 um by 88.46 um)
     - 6151 um2
   * - wiring capacitance
     -
     - 73.0 fF
     - 80.9 fF

leakage_agreement misses below 125 C, on hold currents under 0.3 pA. The reason and the tool's other figures against ngspice are in the hydragate-sizer document.

As a second simulation of the track figure, the ff_hot and ss_hot decks of the hand-sized sampler's run (commit 47ea776) were rerun with a 1.5 us second track and the window at its end. They gave 0.192 nA and 0.011 nA against 0.184 nA and 0.008 nA, so the 500 ns track has settled at 125 C. A first version of the bench measured the second track after only 10 ns of hold. Cboost was then still empty in the first track, vout started the second track far from vin, and ss read 0.24 nA from the recovery alone.

The wide_switch fault widens both switch devices ten times. In the same run it reached 0.082 nA of hold leakage at ff against 2 nA, so it does not fail the leakage row. The hold leakage grew by only 0.012 nA, because Mswitch_in sits at negative Vgs at any width. The miss is listed in ``signoff/pending``, and the design is not weakened to catch it.

The same inject bench on the schematic (``signoff sim signoff/frontend.toml inject --schematic``, commit 016163c) gives -8.5 uV to +7.8 uV, so the layout moves the held value by -7 uV to +5 uV.

Device voltages
---------------

signoff does not check voltages across devices. The study deck ``studies/device_voltages.sp`` runs the extracted netlist at ff (vdd 1.32 V, -40 C) with Q1 at 5 uA and reports the largest voltages across the switch pair, its gate and Cboost. It covers those alone and does not probe the delay stage. It is run on its own (``cd studies && ngspice -b device_voltages.sp``) and is not part of CI. On the extracted netlist of commit 016163c, after the first pass, the gate rose at most 1.311 V above vin, vout or the middle node, under the supply, and Cboost held 1.32 V. The middle node stood at most 1.12 V above vout at the start of a track. In the very first track after power-up Chold starts empty, so the gate sits up to 1.73 V above vout until vout has charged. The devices on the boosted nodes are thick-oxide and see up to 2.07 V (boost_top).

The delay stage fails its rating. On the extracted sampler, with sample driven from a standard-cell buffer, node delay3 overshoots both rails at every sample edge, so Mdelay3 and Mdelay4 exceed the 1.65 V thin-oxide rating of the process specification (sections 2.1 and 2.2) at tt and at every 1.32 V corner. This is not mended yet.
