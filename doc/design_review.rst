Design review findings
======================

The first review of the front-end found seven faults in the budgets and benches before any design work. Each was fixed in the design, and each fix is held by a test or a sign-off run. A covering item marked *present* runs in CI today, one marked *to come* belongs to a cell, bench or tool step that is not built yet and has its row in ``signoff/pending``.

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
     - The bootstrap device on vin (Mbottom_in) is a thick-oxide sg13_hv_nmos and the switch sits at its floor (0.2/0.13 um). The leakage bench forces vin at 0.55 V and 0.70 V.
     - leakage row at every corner at 125 C (present); wide_switch fault (present); tool test of each vin device's predicted leakage (to come); leakage agreement within 20 % (to come)
   * - R2
     - Held error at ff_hot with cap bcs and 1.32 V gate drive: uncompensated injection alone is about twice its 40 uV share.
     - high
     - Charge compensation is part of the sampler: Mdummy, a shorted NMOS on vout driven by sample_n. A reservoir capacitor Cin on vin keeps the bootstrap's turn-off kick off the sampled node.
     - sampler_injection stretch row, inject bench on the extracted sampler at every corner (present); held_error row (to come); injection agreement (to come); tool test of injection with and without compensation (to come)
   * - R3
     - Settling at ss_hot: cap wcs and the rppd temperature coefficient give 78 ns and 95 uV for a drawn 6.3 pF.
     - medium
     - C_H is bounded with each corner's cap and rppd factors. The drawn C_H is 4.8 pF.
     - settling row at every corner (to come); tool test of tau at ss_hot with wcs factors (to come)
   * - R4
     - small_boot_cap at a tenth of C_B still passes the settling row, so the fault could not fail.
     - medium
     - The patch shrinks C_B to a hundredth.
     - small_boot_cap fault failing the settling row (to come); tool test of the residue with the shrunken C_B (to come)
   * - R5
     - Per-width scaling from W = 1 um data misreads leakage at W = 0.15 um by 56 % and R_on by 50 %.
     - medium
     - Characterisation sweeps W from 0.15 um to 5 um and the tool interpolates, never scales.
     - table check against direct operating points at W = 0.15 um and 0.2 um (to come); prediction agreement tests (to come)
   * - R6
     - First track phase after the supply ramp at ss_hot, p = 1: C_H starts empty and the benches would measure the start-up.
     - medium
     - Every transient bench runs one unmeasured pass first. The inject bench gives its first track 1.8 us.
     - inject bench (present); settle and hold benches print the step they measure (to come)
   * - R7
     - Ratio bench with the sampler clocked reads ratio_p5 at +0.14 % on a correct design.
     - medium
     - The ratio bench holds the sampler and averages qe over the settled end of each DEM step.
     - ratio rows and stuck_sequencer fault (to come); hand calculation of one DEM average (to come)
