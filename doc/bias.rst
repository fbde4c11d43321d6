Bias cell
=========

The bias cell is not built yet. It will make a PTAT unit current of 6 uA from an npn13G2 pair (1:N) and an rppd resistor, copy it into six PMOS unit sources and steer p of them into Q1 and the rest into a dump transistor.

Start-up
--------

The self-biased core has a stable state at zero current, so a start-up branch must lift it out. A supply ramp of about 1 V/us couples enough current into the PMOS gate line to start the core on its own, which would hide a dead start-up branch. A real supply rises over 1 ms to 10 ms. These rules therefore bind the cell and its benches:

* The startup bench ramps vdd from 0 V over 10 ms at every corner, and over 30 mismatch samples at tt and ss_cold, with no ``.ic`` or ``.nodeset``. It reads the unit current 100 us after the ramp, and every sample must give at least 3 uA.
* Every bench of a binding frontend row ramps vdd over 10 ms with the sample clock and the DEM sequencer held still, and fails when the Q1 node is outside 0.4 V to 0.95 V or the qe current is under half of p I_u.
* A fault patch that takes the start-up branch out must fail the ratio rows through that slow ramp.

Until the cell exists these rules are carried by the ``plan:cell:bias`` row of ``signoff/pending``.
