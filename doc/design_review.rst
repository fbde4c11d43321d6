Design review findings
======================

The hazards of this frontend are leakage into the Q1 node, charge moved at the hold edge, settling through r_e of Q1, and benches that can pass on a broken design. Four reviews of the plan found a failing case for each. The tables give the case, the fix in the design and the test or run that covers it. A cover marked *today* runs in CI. One marked *to come* belongs to a cell, bench or tool step that is not built yet, and that step has its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Leakage at ff, 125 C with a thin-oxide device on the bootstrap's vin side as well as the switch: two floors of 1.4 nA break the 2 nA row, and 0.88 V is not a vin the Q1 node reaches at 125 C.
     - high
     - The bootstrap device on vin (Mbottom_in) is a thick-oxide sg13_hv_nmos. The leakage bench forces vin at 0.55 V and 0.70 V. The switch itself is now a series pair (C1).
     - leakage row at every corner at 125 C (today); wide_switch fault (today, a listed miss since C1); the tool's hold leakage, the sum over every device on vin, against ngspice on the schematic at ff_hot (today, ``tests/sampler.test``) and on the extracted sampler at every corner (today, leakage_agreement)
   * - R2
     - Held error at ff_hot with cap bcs and 1.32 V gate drive: uncompensated injection alone is about twice its 40 uV share.
     - high
     - Charge compensation is part of the sampler: Mdummy, a shorted NMOS on vout driven by sample_n. A reservoir capacitor Cin on vin keeps the bootstrap's turn-off kick off the sampled node.
     - sampler_injection stretch row on the extracted sampler at every corner (today); the switch's own charge against ngspice with the dummy gate held at vss, and the net charge printed beside it (today, injection_agreement and ``tests/sampler.test``); held_error row (to come)
   * - R3
     - Settling at ss_hot: cap wcs and the rppd temperature coefficient give 78 ns and 95 uV for a drawn 6.3 pF.
     - medium
     - C_H is bounded with each corner's cap and rppd factors. The plan aimed at 4.8 pF. The sizer takes the largest C_H whose time constant at ss_hot, with cap wcs and rppd wcs, stays within 60 ns, and that size is in the sizes file.
     - the tool's tau at ss_hot against a fit to an ngspice transient of the sized schematic (today, ``sampler-settling-second-simulation`` in ``tests/sampler.test``); settling row at every corner (to come)
   * - R4
     - small_boot_cap at a tenth of C_B still passes the settling row, so the fault could not fail.
     - medium
     - The patch shrinks C_B to a hundredth.
     - the tool's residue at ss_hot with C_B at a hundredth, above 50 uV (today, ``sampler-small-boot-cap`` in ``tests/sampler.test``); small_boot_cap fault failing the settling row (to come)
   * - R5
     - Per-width scaling from W = 1 um data misreads leakage at W = 0.15 um by 56 % and R_on by 50 %.
     - medium
     - Characterisation sweeps W from 0.15 um to 5 um and the tool interpolates, never scales.
     - table check against direct operating points at W = 0.15 um and 0.2 um (today, ``tests/characterise.test``); prediction agreement on the schematic and on the extracted sampler (today)
   * - R6
     - First track phase after the supply ramp at ss_hot, p = 1: C_H starts empty and the benches would measure the start-up.
     - medium
     - Every transient bench runs one unmeasured pass first. The inject bench gives its first track 1.8 us.
     - inject bench (today); settle and hold benches print the step they measure (to come)
   * - R7
     - Ratio bench with the sampler clocked reads ratio_p5 at +0.14 % on a correct design.
     - medium
     - The ratio bench holds the sampler and averages qe over the settled end of each DEM step.
     - ratio rows and stuck_sequencer fault (to come); hand calculation of one DEM average (to come)

Second review: the series switch
--------------------------------

The first sampler confirmed C1 and C2 in simulation, and the switch was redrawn as a series pair. C1 to C4 came from reading the plan, S1 to S5 from a reading of the series-switch plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Leakage over mismatch at ff, 125 C, vout at 0 V. A single thin-oxide switch at its floor leaks 1.24 nA at nominal, and a Vth only 12 mV low takes it past 2 nA. Thirty samples of the first sampler reached mean + 3 sigma of 3.35 nA, and no size of one thin-oxide device cures it.
     - high
     - Series pair Mswitch_in and Mswitch_out on the boosted gate, with the middle node pulled to vdd in hold, so Mswitch_in sits at Vgs = -vin. The leakage row is also taken over 30 mismatch samples (leakage_mismatch).
     - leakage_mismatch row at ff_hot (today); wide_switch fault run, listed as a miss with its figure (today)
   * - C2
     - Tracking at ff, 125 C. The thin-oxide NMOS that grounds the Cboost bottom plate in hold sees vin at Vgs = 0 while tracking and draws 2.4 nA from the Q1 node. No bench compared the vin current in track.
     - high
     - Mbottom_off is a thick-oxide sg13_hv_nmos. Mgate_off was one already, and the middle-node pull-up is a stack of two sg13_hv_pmos.
     - track_leakage row at every corner at 125 C (today); the tool's track leakage against ngspice on the schematic at ff_hot (today, ``tests/sampler.test``)
   * - C3
     - A reader that resets vout to 0 V. At p = 1 the Q1 node then charges C_H with I_u alone. For the plan's 4.8 pF that takes about 570 ns at tt, longer than the 500 ns track.
     - medium
     - The stage that reads vout is high-impedance and never resets Chold or shares charge with it. vout at 0 V stays a leakage condition for power-up.
     - Ports section of the Sampler document (today)
   * - C4
     - A bias cell whose start-up branch is dead. A 1 V/us supply ramp couples enough current into the PMOS gate line to start the core, so every bench passes, while on a 1 ms to 10 ms supply the core may stay off at ss_cold.
     - medium
     - Every bench of a binding frontend row ramps vdd over 10 ms with the clocks still and fails on an unbiased Q1. A startup bench repeats the slow ramp on the bias cell over mismatch.
     - startup and startup_mismatch rows, met on the schematic and on the extracted layout (today); ``tests/faults/dead_startup.patch`` applied with patch and run on the startup bench, where the core stayed off at ss_cold with a 10 ms ramp and with a 1 us ramp and started at tt with both (today, see the Bias cell document); a fault entry against our bias_settle row (to come with the frontend's settle bench)
   * - S1
     - Track leakage measured with a source on vout. Current entering the middle node splits between the vin and vout sources, so a thin-oxide pull-up read 1.79 nA at vin while Q1 carried 3.64 nA.
     - high
     - The leakage bench leaves vout on Chold with no source and averages the vin current over the settled end of a track phase.
     - track_leakage row (today); bench test with a known current injected at a stand-in's middle node (today, ``tests/benches.test``)
   * - S2
     - Injection of a symmetric pair of 0.4 um devices with a 0.15 um dummy: -129 uV at ff_hot, -194 uV without the dummy.
     - high
     - Only Mswitch_out injects onto Chold, so it stays narrow while the wider Mswitch_in sets less of the on-resistance. Mdummy is sized for Mswitch_out. The sizing tool picks the three widths.
     - sampler_injection row at every corner (today); the tool picks both widths and the dummy together, and its switch charge is held to ngspice (today); held_error row (to come)
   * - S3
     - Pull-up timing. Driven from the existing delayed hold signal, the pull-up turned on 83 ps before the boosted gate fell through vin + Vth at ff, 125 C.
     - medium
     - The pull-up is a stack. Mpullup turns off as soon as sample rises, and Mpullup_late turns on only after a further delay (Mdelay3 at L = 2 um and Mdelay4) in hold.
     - pullup_on_margin and pullup_off_margin rows at every corner (today); held_error row (to come)
   * - S4
     - A dead start-up with only a stretch start-up row would land, because the fast ramps of the other benches start the core.
     - medium
     - As in C4, the binding benches ramp slowly and fail on an unbiased Q1.
     - ratio rows under the start-up fault patch (to come with the frontend)
   * - S5
     - track_leakage, startup and startup_mismatch were written as binding, while the specification binds only its own rows.
     - medium
     - They are stretch rows. leakage_mismatch stays binding, because it is the leakage row taken over mismatch.
     - the locked limits file (today, ``signoff lock``)

Third review: the frontend phase
--------------------------------

The third round read the plan for the sequencer, the top cell, its slowly ramped benches, the faults that need them and the CI budget. F1 to F5 are its findings, and the frontend carries them out. Our own runs added the cascode bypass (B1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - One rotation step shared by all p, with p interleaved 1, 2, 3, 5. p = 1 lands only on units 0, 4 and 2, and p = 5 carries part of the odd-even mismatch.
     - high
     - One counter for each p, advanced only when that p is used.
     - the sequencer's testbench, also on a planted shared counter (today, ``tests/sequencer.test``); ratio rows with p interleaved, 30 samples at tt, ss_cold and ff_hot (today, on the schematic)
   * - F2
     - A DEM edge at the hold edge moves the held value by tens to hundreds of uV at ss_hot, and default bridges hide it.
     - medium
     - clk rises 20 ns after sample falls, through bridges with 1 ns edges.
     - supply bench (today); hold and settle benches and the one-off run with the edge at the hold edge (to come)
   * - F3
     - Faults that can't be caught: a bench that stops on a dead bias, a probe of an unlabelled node, a library compiled before the patch.
     - medium
     - The benches print their figures on a dead bias, and iu_ua from qe is held by our own rows. The stuck_sequencer fault compiles the patched Verilog again.
     - bias_ratio and bias_supply rows (today, on the schematic); a dead core in ``tests/frontend.test`` (today); stuck_sequencer fails ratio_p5 at -1.27 % (today); dead_startup on bias_settle (to come)
   * - F4
     - A tran line with no largest step crosses the 10 ms ramp in millions of points.
     - medium
     - Every ramped bench gives its largest step (1 us on the fast ramps).
     - ramp points counted against 400 on the 10 us ramps (today, ``tests/frontend.test``, 317 and 310 measured)
   * - F5
     - The hold and ratio runs alone would fill the two-core CI.
     - high
     - 24 interleaved steps after one unmeasured step. The budget is now kept on the whole CI run (E1).
     - the run times in the Frontend document (today); the extracted frontend (to come)
   * - B1
     - The steering edges dump gate charge into vcasc, whose divider is some 90 kOhm. The ratio bench gave +0.116 % at p = 5 at tt with no mismatch.
     - high
     - Mbypass holds vcasc, sized by the tool for a 25 mV step when all six units switch.
     - ratio rows (today, on the schematic); the tool's cascode_kick check (today); the DEM hand check on the drawn cell, which agrees with 2 us steps (today, ``tests/frontend.test``)

Fourth review: the bias cell and the frontend schematic
-------------------------------------------------------

The fourth round read the bias cell, the sequencer and the frontend schematic with their benches and ran ngspice on the schematic netlist at nominal values (D1 to D4). A reading of the changed plan and its CI budget followed (E1 to E4). D3, D4, E2 and E4, on the voltages across devices, belong to the stress bench and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The ratio bench averaged 140 ns to 240 ns into 250 ns steps, inside the 1 us in which the divider drains the charge that each steering edge pumps into vcasc. At ss_cold it read +0.013, +0.050 and +0.001 % for p = 2, 3 and 5, where the readout's timing gives -0.001, -0.010 and -0.033 %.
     - high
     - Each ratio step is one 2 us conversion, averaged over its last 100 ns before the next DEM edge.
     - ratio rows on the changed bench (today, on the schematic); both step lengths at ss_cold in the Frontend document
   * - D2
     - ``$&var`` in a control section is written with six significant digits, so at 10 ms every window handed to ``meas`` that way moves to a 100 ns grid.
     - high
     - Windows come from the time vector (running integral read at the window's time points), and the benches print them with twelve digits.
     - ``tests/windows.test``: every window within 1 ns on a stand-in, also at 10.03 ms, where the planted ``$&`` form fails (today); the same check on the benches' runs in ``tests/frontend.test`` (today)
   * - E1
     - The whole CI took 56 minutes on two cores before the hold, settle and stress benches and the extracted frontend, and stuck_sequencer alone ran 90 ratio runs.
     - high
     - stuck_sequencer names our own row ratio_p5_cold (ratio_p5 at ss_cold, 10 samples), which shares the main run's first ten ss_cold runs. The ratio and supply benches ramp vdd over 10 us.
     - the fault caught at -1.35 % (today); ratio_p5_cold held to the locked ratio_p5 row (today, ``tests/spec.test``); the two-core CI time in the Frontend document
   * - E3
     - A ``.meas`` card with parameter expressions prints its value and then 'failed' when ngspice evaluates the cards again at the end of a batch run, which voids the run.
     - medium
     - No bench uses such cards. The windows are taken in the control section.
     - a log that says failed or insertnumber fails the window check (today, ``tests/windows.test`` and ``tests/frontend.test``)
