trotank design review
=====================

The plan was reviewed before any circuit was designed, by hand calculation against the specification, and a second
reading of the plan added three more cases. This table keeps each failing case, how serious it is, what the design
does about it and which bench or test shows it. A row that says "open" names the pending item that holds it.

The first build changed the plan in one place that the review did not see. The rectifier's diode-connected
nfet_01v8_lvt devices need about 0.75 V of RF amplitude at -10 dBm, so the rectifier's input resistance is near 7 kohm
instead of 1.4 kohm. The coil therefore grew from 40 nH to 100 nH and the bank unit from 25 fF to 8.1 fF (see
doc/design_notes.md). The cases below are judged against that design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With the sensor asleep the store charges past the 1.95 V rating of the gates on VSTORE.
     - serious
     - The rectifier cell carries a shunt limiter fed from VSTORE alone: a three-device sense stack mirrored 380 times
       into a shunt. 0 dBm is the largest input.
     - Open: the stress bench at 0 dBm with the load open gives 2.39 V on the store and across the limiter's shunt at
       tt (rows limiter_clamp and stress_voltage, pending). The limiter's leakage is inside every sensitivity run.
   * - R2
     - An off bank switch whose drain sits at VDD peaks at 2 to 2.5 V.
     - serious
     - Off drains are biased near VDD/2 from a mid-rail divider through a minimum-size device, which adds about 0.5 fF
       so the on/off ratio stays near 5.
     - The stress bench reads every bank device with the loop supply at 1.8 V and at 0 V. It is open while the store
       itself reaches 2.39 V (pending row stress_voltage). The on/off ratio of 4.9 and the on-state Q of 71 come from
       an AC run of one unit, recorded in doc/design_notes.md.
   * - R3
     - The best code falls at a bank end once the MIM corner and the coil spread are counted.
     - serious
     - The bank has no fixed part. A search that peaks at code 0 or 31, or needs a start code outside the bank, stops
       with an error instead of clamping.
     - Rows bank_range and bank_range_nominal; tests/test_rfpath.py checks that the search never clamps.
   * - R4
     - A store that settles in 10 to 15 us is read from its own precharge and passes falsely.
     - serious
     - The store is held by the bench and the zero of its mean net current is found by a bracketing secant search,
       with every rectifier node precharged to its share.
     - Row steady_state_drift; tests/test_steady.py solves a known store from both precharges and fails on a
       swapped sign, a missing crossing, an unreadable current and an undecided search.
   * - R5
     - The monitor wakes with READY high at 0.72 V when the store charged before the loop supply came up.
     - serious
     - A bias-good signal from the monitor's reference holds READY low and the hysteresis off until the bias is up.
     - Rows ready_low_at_072 and ready_high_at_090 in the startup bench, 10 us and 1 ms ramps. VREF arriving with or
       after VDD is not run yet (pending).
   * - R6
     - The -10 dBm link does not close once coil and bank losses are counted.
     - serious
     - The coil, bank unit and rectifier were chosen together in one steady-state sweep of the RF path.
     - Efficiency bench, and harvest for the whole circuit.
   * - R7
     - A one-code step near the peak is smaller than the comparator's offset, so the loop ends two codes off.
     - serious
     - D is reset to VREF while A tracks, the differentiator time constant is long against the 250 ns step, and the
       StrongARM has a designed offset toward "fell".
     - Rows hold_gain, strongarm_offset and strongarm_offset_corners; the loop bench. The held B - A for a one-code step
       in the whole circuit is not measured yet (pending).
   * - R8
     - At -20 dBm the coil's parallel loss caps RFREC, so each diode must drop very little at 50 nA.
     - serious
     - The coil was raised to 100 nH, which lifts RFREC to about 0.43 V at -20 dBm.
     - Sensitivity bench, which prints rfrec_v beside vout_v.
   * - R9
     - A transient that waits for the store runs past the time limit.
     - serious
     - Steady states are solved, searches use short fixed-level runs, and every bench is timed at tt.
     - Bench times in the README.
   * - R10
     - The two holds taken with the comparator in different states leave a false "fell".
     - serious
     - Both holds are taken with the comparator in reset. The comparator starts evaluating only after an inverter
       delay inside its own cell, once the B switch is off.
     - Row hold_flat.
   * - R11
     - The comparator's ready and the monitor's ready fight on one net.
     - minor
     - The comparator's output is named done.
     - The harvest bench runs past the monitor's trip with done and ready on separate nets.
   * - S1
     - The one-code signal after store settling, decay and hold sharing is below the comparator's worst threshold.
     - serious
     - The differentiator's time constant is at least 3 us and B's capacitor is reset to VREF with A. Holding B 400 ns
       after the step does not fit a 2 MHz clock of 50% duty and was not adopted.
     - Open: held B - A for one-code steps at the worst corner, against the total 3-sigma threshold, is pending.
   * - S2
     - Capacitance-only extraction hides feed resistance that eats the efficiency margin.
     - serious
     - Not built yet: the rectifier and bank are not drawn.
     - Pending with the drawn cells.
   * - S3
     - The model of distant starts leaves out store settling and the differentiator, so it reports lock where the
       transistors stall.
     - serious
     - Not built yet: the model must carry the store time constant, the differentiator, the hold sharing and the
       comparator offset.
     - Pending with the model.
