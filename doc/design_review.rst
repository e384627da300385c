trotank design review
=====================

The plan was reviewed before any circuit was designed, by hand calculation against the specification, and a second
reading of the plan added three more cases. This table keeps each failing case, how serious it is, what the design
does about it and which bench or test shows it. A row that says "open" names the pending item that holds it.

The first build changed the plan in one place that the review did not see. The rectifier's diode-connected
nfet_01v8_lvt devices need about 0.75 V of RF amplitude at -10 dBm, so the rectifier's input resistance is near 7 kohm
instead of 1.4 kohm. The design as built has an 80 nH coil, an 11 fF bank unit (2.2 um MIM), and a rectifier of
14/0.5 diodes in two slices, each in its own p-well, with 1.28 pF coupling capacitors (doc/design_notes.md, "RF path
chosen again with the wells in"). The cases below are judged against that design. The review of the first build (B1
to B8) and of the plan's second edition (P1 to P6) follow the first review's cases.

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
     - Open: the stress bench at 0 dBm with the load open gives 2.376, 2.481 and 2.249 V on the store and across the
       limiter's shunt at tt, ss_cold and ff_hot (rows limiter_clamp and stress_voltage, pending; see B4). The
       limiter's leakage is inside every sensitivity run.
   * - R2
     - An off bank switch whose drain sits at VDD peaks at 2 to 2.5 V.
     - serious
     - Each off drain is held near the mid-rail less one threshold by a trough clamp, an nfet 0.42/0.15 from the
       bit's select node with its gate on the mid-rail, which only replaces the switch's leakage (doc/design_notes.md,
       "Off drains sank to 0 V; a trough clamp holds them").
     - Row bank_off_drain in signoff/tuning_bank.toml: 0.563, 0.440 and 0.653 V at tt, ss_cold and ff_hot, extracted.
       The stress bench reads every bank device with the loop supply at its corner value and at 0 V; it is open while
       the store itself reaches 2.38 V (pending row stress_voltage).
   * - R3
     - The best code falls at a bank end once the MIM corner and the coil spread are counted.
     - serious
     - The bank has no fixed part. A search that peaks at code 0 or 31, or needs a start code outside the bank, stops
       with an error instead of clamping.
     - Rows bank_range and bank_range_nominal; tests/test_rfpath.py checks that the search never clamps.
   * - R4
     - A store that settles in 10 to 15 us is read from its own precharge and passes falsely.
     - serious
     - The store is held by the bench and every DC node of the rectifier, the store with its seven inner nodes, is
       solved for zero net current by damped Newton steps (trotank/steady.py).
     - Row steady_state_drift (two starts 0.3 V apart); tests/test_steady.py solves known chains from starts far
       apart, at a sharp clamp and with a store that reaches every node, and fails on a swapped sign, an unreadable
       or missing current and an undecided search.
   * - R5
     - The monitor wakes with READY high at 0.72 V when the store charged before the loop supply came up.
     - serious
     - A good signal holds READY low and the hysteresis off until the monitor's bias is up and VREF has been above
       about 0.55 V for a delay of 0.47 to 0.72 ms; the hysteresis then turns on from the comparator's answer.
     - Rows ready_low_at_072 and ready_high_at_090 in the startup bench: VREF before, with and after VDD, 10 us and
       1 ms ramps, at every corner.
   * - R6
     - The -10 dBm link does not close once coil and bank losses are counted.
     - serious
     - The coil, bank unit and rectifier were chosen together in one steady-state sweep of the RF path with the wells
       in; efficiency decided the point.
     - Efficiency bench, and harvest for the whole circuit.
   * - R7
     - A one-code step near the peak is smaller than the comparator's offset, so the loop ends two codes off.
     - serious
     - D is reset to VREF while A tracks, the differentiator time constant is long against the 250 ns step, and the
       StrongARM has a designed offset toward "fell".
     - Rows hold_gain, strongarm_offset and strongarm_offset_corners; row held_step on the loop bench (see S1).
   * - R8
     - At -20 dBm the coil's parallel loss caps RFREC, so each diode must drop very little at 50 nA.
     - serious
     - The coil stays at 80 nH, which the bank range and the efficiency need; RFREC reaches 0.36 V at -20 dBm on the
       schematic.
     - Open: sensitivity bench, which prints rfrec_v beside vout_v (0.293 V at tt, pending with its analysis).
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
     - Rows hold_flat at the corners and hold_flat_mismatch over 30 samples at tt (-0.30 to 0.56 mV).
   * - R11
     - The comparator's ready and the monitor's ready fight on one net.
     - minor
     - The comparator's output is named done.
     - The harvest bench runs past the monitor's trip with done and ready on separate nets.
   * - S1
     - The one-code signal after store settling, decay and hold sharing is below the comparator's worst threshold.
     - serious
     - The differentiator's time constant is above 9 us and B's capacitor is reset to VREF with A. The loop bench
       prints the held B - A of the step from best -+ 2 to best -+ 1 on each start, and row held_step holds every one
       at 6 mV or more. The limit comes from the StrongARM's own 30 samples at tt (bisection bench): the offsets toward
       "fell" ran from 1.37 to 4.71 mV, so a held step must beat 4.71 mV, and 6 mV keeps a quarter of it (about 1.7
       random sigma) above. It is not to be eased.
     - Row held_step on the loop bench, at every corner and both coil limits; every start that ran gave 9.10 to 23.49 mV (CI run at commit 218e8a2); the bench stops at
       tt and ss_cold with the coil at 1.2 times (pending with loop_lock).
   * - S2
     - Capacitance-only extraction hides feed resistance that eats the efficiency margin.
     - serious
     - The bank's feed and ground return are drawn on metal5 and a metal2-to-metal5 bar, 0.12 ohm counted in squares
       and cuts in layout/tuning_bank.tcl. The rectifier is not drawn yet.
     - One extraction of the bank with resistance, outside CI, gave 0.05 ohm on rfrec and showed the switch contacts
       (6.0 ohm on bit 4, 32.7 ohm on bit 0) lowering the lowest bit Q to 34.6 at ss_cold against 44.1 with
       capacitance only. The rectifier's count is pending with its layout.
   * - S3
     - The model of distant starts leaves out store settling and the differentiator, so it reports lock where the
       transistors stall.
     - serious
     - Not built yet: the model must carry the store time constant, the differentiator, the hold sharing and the
       comparator offset.
     - Pending with the model.
   * - B1
     - The -20 dBm state read its own inner-node precharge.
     - serious
     - Every DC node is solved (R4), so starts 0.3 V apart and a 0.3 V precharge error agree within 10 mV.
     - tests/test_store_solution.py (both tests pass: 0.2801 V against 0.2801 V on the first build's rectifier); row
       steady_state_drift on the sensitivity bench.
   * - B2
     - The fixed capacitance at RFREC puts the best code on a bank end at the corners and coil limits.
     - serious
     - One sweep of coil, diode, coupling capacitor and bank unit with the wells in (doc/design_notes.md). No point
       holds codes 4 to 27 in all six runs while keeping 10% at ss_cold: the six runs ask for about 26 codes.
     - Open: row bank_range (best codes 0 at ss_cold and 1 at tt with the coil at 1.2 times) and loop_lock, pending.
       Row bank_range_nominal holds (codes 4 to 13 with the drawn bank).
   * - B3
     - The -20 dBm output needs 63 mV of k V_rfrec - V_d and the first build had 34 mV.
     - serious
     - The sweep weighed the coil and the pump-node load against the range and efficiency, which come first.
     - Open: row sensitivity, 0.293 V at tt, with four attempts on the corrected method and the bound in
       doc/design_notes.md.
   * - B4
     - The limiter lets the store reach about 2.4 to 2.5 V at 0 dBm with the load open.
     - serious
     - Comparator limiters were tried on block benches and in the stress bench: a static two-string comparator settled
       at 1.64 to 1.67 V at every corner but held the store at 1.03 V after a turn-on overshoot, and its fixes failed
       (doc/design_notes.md, "Comparator limiters tried" and "Limiter comparators on the corrected stress bench", with
       the bound). The three-device limiter stays.
     - Open: rows limiter_clamp, stress_voltage, limiter_turn_on and stress_turn_on.
   * - B5
     - The body-on-anode diodes had no wells in the schematic.
     - serious
     - Each diode but MC1 has its well junction to VSTORE and its lateral resistance in the schematic, marked for LVS
       to leave out (make lvs). spice/well_junction.spice carries the kit's junction as two level-1 diodes.
     - Every bench of trotank.toml simulates the wells; the LVS netlist build/xschem/lvs/rectifier.spice has none.
   * - B6
     - The schematics were grids of labels.
     - minor
     - The rectifier, bank and monitor are drawn with wires in signal-flow order.
     - Reading xschem/rectifier.sch, tuning_bank.sch and monitor.sch. The differentiator and StrongARM sheets are still
       label grids.
   * - B7
     - The documents disagreed on the design.
     - minor
     - The README, this table and the design notes state the design as built.
     - Reading the documents.
   * - B8
     - CI was near its 30 minutes before layout and further work.
     - serious
     - The StrongARM's offset comes from a bisection of 16 decisions, the store test is the only simulation in pytest,
       and the bank's layout checks run in their own configuration.
     - Open: the CI runs at commits ffcf058 and 38f0004 took 29 minutes 9 seconds and about 214 CPU-minutes (README,
       pending ci_time).
   * - P1
     - The wells and the feed use up the bank-range budget.
     - serious
     - The sweep put the wells and 60 fF of wiring on RFREC and measured the range instead of budgeting it.
     - Open with B2.
   * - P2
     - A slow limiter lets the store overshoot at turn-on.
     - serious
     - The stress bench switches 0 dBm on with a 1 ns edge from a store at 0 V and at 1.1 V, with the loop supply at
       its corner value and at 0 V, and holds the peaks in rows limiter_turn_on and stress_turn_on.
     - Open with B4: the peak is 2.508, 2.624 and 2.373 V at tt, ss_cold and ff_hot.
   * - P3
     - At -20 dBm the loop reads every step as a fall.
     - serious
     - After four falls in a row the tuner steps only every SLOW_STEP_CLOCKS clocks (8 until the model sizes it),
       holds A from the step and B until the fall of the last clock, and returns to one step a clock on a rise; load,
       freeze, step mode and reset leave the slow step (README, "Tuner logic").
     - The logic bench checks the mode, its window and a slow store from reset at 16 with the best at 13, which the
       tuner reaches and the plain search does not (row logic_bench). On transistors, the loop bench at tt with the
       coil at 0.8 times takes the slow step at its dither and still ends one code off (README, "Tuner logic"). Open:
       N is not yet sized by the model, and no run from reset at -20 dBm has been made, on the model or on
       transistors.
   * - P4
     - The rows ask for most of CI's CPU time.
     - serious
     - Bench times are recorded in the README.
     - Open: about 214 CPU-minutes against about 190 (README, pending ci_time).
   * - P5
     - The done-clocked flag has no reset.
     - minor
     - Reset clears every flop. The done-clocked flag shares the clock's clear, so it is cleared while reset is low.
     - The Icarus reset test (row logic_reset), and the logic bench's reset checks.
   * - P6
     - Each pump-node well's lateral resistance costs efficiency.
     - minor
     - Each diode is two slices, each between tap strips along its long side, and the resistance (159 ohm) is in the
       schematic. At 452 ohm the -20 dBm current fell to 15 nA against 42.5 nA at 1 ohm.
     - The efficiency and sensitivity benches simulate it.
   * - L1
     - The drawn rectifier's wiring and wells put the best code on the bank's end.
     - serious
     - None yet; rf needs less fixed capacitance.
     - Open: pending rectifier_layout; efficiency and harvest hold on the schematic only.
