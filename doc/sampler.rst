Sampler
=======

The sampler tracks the Q1 node (vin) on the hold capacitor Chold while sample is high, and holds it while sample is low. The switch Mswitch is a thin-oxide NMOS at its leakage floor (0.2/0.13 um), and its gate is bootstrapped so that it sees vdd above vin over the whole input range. Every size is in ``sizes/sampler.tcl``, from which both the schematic (``xschem/sampler.sch``) and the layout (``layout/sampler.tcl``) are made.

Operation
---------

In hold, Mcharge and Mbottom_off charge Cboost to vdd while Mgate_off holds the switch gate at 0 V. When sample rises, Mpass joins the top plate of Cboost to the gate, Mbottom_in joins its bottom plate to vin, and the gate settles at vin plus vdd (less the share lost to the gate node, about 1 %). When sample falls, sample_n turns Mgate_off on and the gate falls. A NOR of sample and a delayed copy turns Mbottom_off on only after that, so the bottom plate is never pulled to ground while Mbottom_in still conducts.

Two parts deal with the charge that moves at the hold edge:

* Mdummy, an NMOS with drain and source on vout and its gate on sample_n, takes up the channel charge that Mswitch leaves on vout. Its gate swings by vdd only, not by the boosted swing, so it is drawn at 0.15 um (the least width) instead of half the switch.
* Cin, about 1 pF on vin, absorbs the kick that the bootstrap's turn-off couples into vin through Cboost and Mbottom_in. The Q1 node has a resistance near 4.3 kOhm and only tens of fF of its own, so without Cin that kick (about 18 mV at tt) was sampled. One-off runs of an earlier draft of the schematic without Cin and Mdummy, fed through 4.3 kOhm, held +42 to +101 uV of error over the corners. Cin adds about r_e times 1.1 pF, some 5 ns, to the settling time constant.

The thick-oxide devices are Mbottom_in, which touches vin and must add no thin-oxide floor to the leakage, and the three devices on the boosted nodes (Mcharge, Mpass, Mgate_off), whose gates or drains reach vin plus vdd. Mcharge and Mpass sit in their own n-well, tied to boost_top.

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

Devices
-------

================  ============  ===================================================
instance          device        role
================  ============  ===================================================
Mswitch           sg13_lv_nmos  sampling switch, vin to vout
Mdummy            sg13_lv_nmos  charge compensation on vout
Mbottom_in        sg13_hv_nmos  Cboost bottom plate to vin while tracking
Mbottom_off       sg13_lv_nmos  Cboost bottom plate to vss while holding
Mcharge           sg13_hv_pmos  Cboost top plate to vdd while holding
Mpass             sg13_hv_pmos  Cboost top plate to the switch gate while tracking
Mgate_off         sg13_hv_nmos  switch gate to vss while holding
Mclock_p/_n       lv inverter   sample_n
Mdelay1, 2        lv inverters  sample_late, a delayed copy of sample
Mnor_pa/pb/na/nb  lv NOR        bottom_off, high only when sample and sample_late are low
Cboost            cap_cmim      boost capacitor, about 1 pF
Chold             cap_cmim      hold capacitor, 4 units, about 4.8 pF
Cin               cap_cmim      reservoir on vin, about 1 pF
================  ============  ===================================================

Results
-------

The figures below come from ``signoff run signoff/frontend.toml`` on commit 37d50d9, on the netlist that Magic extracted from the layout. The leakage bench holds sample low and forces vin at 0.55 V and 0.70 V and vout at 0 V and at vdd. The inject bench feeds vin from a diode-connected npn13G2 at 6 uA, tracks for 500 ns after one unmeasured pass, and gives the held vout minus the settled vin.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - where
   * - leakage (ileak_na)
     - 2 nA
     - 1.285 nA
     - ff_cold and ff_hot, both at 125 C
   * - leakage with the wide_switch fault
     - 2 nA
     - 10.62 nA, fails
     - ff at 125 C
   * - injection (sampler_injection)
     - ±40 uV
     - 20.5 uV
     - ff_hot (least 5.0 uV at ss_cold)
   * - area
     -
     - 5852 um2
     - 59.80 um by 97.86 um
   * - wiring capacitance
     -
     - 63.3 fF
     - mostly the Chold plates

The sampler_injection row is our own stretch row, a sampler-only view of the injection part of the held-error budget. The same bench on the schematic (``signoff sim signoff/frontend.toml inject --schematic``) gives -13.3 to -1.7 uV, so the layout adds about +20 uV. The extraction puts 0.04 fF between sample_n and vout, which alone accounts for about 12 uV.

The leakage at every corner moved to 125 C, in nA: tt 0.217, ss_cold and ss_hot 0.0195, ff_cold and ff_hot 1.285, sf_hot 0.0669, fs_cold 0.532. The worst point is vin at 0.70 V with vout at 0 V, where Mswitch sees Vgs = 0 and Vds = vin.

Device voltages
---------------

signoff does not check voltages across devices. A one-off transient run outside the benches (not part of CI), on the netlist extracted in the run above, at ff_cold (vdd 1.32 V), Q1 at 5 uA, after the first pass, gave a switch gate at most 1.36 V above vin or vout, 40 mV above the supply, for under a nanosecond at each hold edge, and 1.32 V across Cboost. In the very first track after power-up Chold starts empty, so the gate sits up to about 2 V above vout until vout has charged. The PMOS that passes the boosted voltage (Mpass) and the devices on the boosted nodes are thick-oxide devices with up to about 2.2 V across them.
