# trotank

trotank is a 900 MHz RF energy-harvesting front end on SKY130 for battery-less sensor chips. A 50 ohm antenna drives
a pi-match whose rectifier-side arm is a 5-bit MIM capacitor bank, and a four-stage Villard rectifier of
diode-connected nfet_01v8_lvt devices charges the store. A slope-seeking loop keeps the match at resonance: each 2 MHz
clock it steps the bank code one place, an RC differentiator with a sample-and-hold pair turns the store's response
into a voltage, a StrongARM comparator says whether the store rose, and the tuner logic reverses on a fall. A
hysteretic monitor raises READY once the store has passed 0.80 V.

```
 antenna                coil 80 nH, Q = 20          RFREC
 50 ohm --RFIN--+------ooooo------------------+-----------> rectifier (4 x Villard) --VSTORE--+--> store 2 pF, load
                |       (off the core)       |                 shunt limiter                |
               === C1 50 fF                 === bank, 5 bits x 11 fF units                  +--> monitor --> READY
                |                            |   code[4:0]                                  |      (VREF)
               gnd                    tuner logic <-- dec, done -- StrongARM <-- A, B -- differentiator + hold pair
                                      (SystemVerilog)     latch, track_a, track_b -----------------^
```

## Using it

You need the kit under `PDK_ROOT` (sky130A), ngspice 45, xschem, Verilator, Icarus Verilog 12 or 13 (the tuner's
testbenches), Magic (which draws the two cells), GNU Make, Python 3 with pytest and numpy (requirements.txt), and
`signoff`, the project's sign-off tool, which runs KLayout, Magic and netgen for the drawn cells. Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off. A run that ends in `SIGNOFF OPEN` has failures that all stand in
signoff/pending.

| Command | What it does |
|---|---|
| `make harvest` | Netlists the leaves, draws the bank and the rectifier, builds the tuner for d_cosim and runs the whole harvester from reset at typical |
| `make test` | The same build, then `signoff run` whole on every configuration in signoff/, with pytest and the drawn cells' configurations beside the harvester's; their logs are in build/test/ |
| `python3 doc/plots.py PLOT` | Draws one of the datasheet's plots into doc/: efficiency, load and lock from the model, trace from a loop bench's log (`--log`), monitor from a run of the monitor's schematic |
| `python3 flow/run.py` | Takes the tuner through the stock OpenROAD flow on sky130hd to a routed, DRC-checked layout in build/flow/ and prints its violations and worst slacks (the bench `flow`) |

`make` alone only builds: the xschem leaves go to build/xschem/ (and their LVS netlists to build/xschem/lvs/), the
drawn bank to build/layout/ and the tuner library to build/cosim/. The bank's picture doc/tuning_bank_layout.png is
made from that GDS by `$PYTHON_EXE layout/png.py build/layout/tuning_bank.gds doc/tuning_bank_layout.png 900`.

## Design

| Cell | Source | Contents |
|---|---|---|
| rectifier | xschem/rectifier.sch, layout/rectifier.tcl | Four Villard stages of 14/0.5 nfet_01v8_lvt diodes in two slices, bodies on the anodes, each but the first in its own p-well in a deep n-well on VSTORE (the well junction and lateral resistance are in the schematic); 1.28 pF MIM coupling capacitors with the top plate on RF, 0.8 pF stage stores, and a three-device shunt limiter on VSTORE. Drawn in Magic, checked alone; the benches simulate its schematic |
| tuning_bank | xschem/tuning_bank.sch, layout/tuning_bank.tcl | C1 (50 fF) at RFIN, and five binary bits of an 11 fF MIM unit (2.2 um) at RFREC, each switched to ground by a 3.3 um-per-unit nfet_01v8 with its own input inverter and driver, and each off drain held up by a trough clamp (an nfet from the bit's select node, gate on a mid-rail divider). Drawn in Magic: bits 4 and 3 about the array's centre, switches beside their bits, feed and return on top metal (0.12 ohm). Every bench simulates its extracted netlist |
| differentiator | xschem/differentiator.sch | 1.4 pF from VSTORE to D, 7.3 Mohm of res_xhigh_po from D to VREF, D reset to VREF while A tracks, 200 fF hold capacitors behind equal transmission gates with half-size dummies |
| strongarm | xschem/strongarm.sch | StrongARM with an NMOS input pair, NAND SR latch, done gate and output inverters, and an inverter delay before evaluation |
| monitor | xschem/monitor.sch | Weak-inversion hysteretic comparator on VSTORE against VREF, beta-multiplier reference with start-up, and a good signal that holds READY low and the hysteresis off until the bias is up and VREF has been up for 0.47 to 0.72 ms |
| harvester | spice/harvester.spice | The analog top: the five leaves and the estimated wire loads of the leaves simulated as schematics (spice/wire_loads.spice). rectifier_wires goes with the rectifier's schematic; leave it out when you simulate the drawn rectifier's extracted netlist, which carries its own wiring |
| well_junction | spice/well_junction.spice | The kit's p-well to deep n-well junction as two level-1 diodes, which ngspice can run in a transient |
| coil | spice/coil.spice | 80 nH times lscale with the series resistance of Q = 20 at 900 MHz, off the core |
| tuner | rtl/tuner.sv, rtl/tuner_cosim.sv | Search logic with its slow step, test mode and phases, every flop cleared by reset; the wrapper has one input and one output vector for d_cosim, with code_out in the output's top five bits |

### Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | Antenna, 50 ohm, 0 dBm at most |
| rfrec | inout | Rectifier input; the coil joins rfin to rfrec off the core |
| vstore | output | Rectified output to the store and the load |
| vdd, vss | supply | Loop supply, 1.62 to 1.98 V, and ground |
| vref | input | 0.80 V reference for the monitor and the differentiator, through 10 kohm, before, with or after VDD |
| clk | input | 2 MHz loop clock, 50% duty |
| rst_n | input | Asynchronous reset: code 16, direction up |
| mode[1:0] | input | 00 run, 01 load code_in, 10 freeze, 11 step the code up by one each clock, wrapping from 31 to 0 |
| code_in[4:0] | input | Start code for load |
| code_out[4:0] | output | The present code, for read-back by a tester |
| ready | output | High once VSTORE has risen through 0.80 V. It stays low until 0.47 to 0.72 ms after VREF passes about 0.55 V, so VREF must ramp to 0.80 V within about 1 ms |

### Loop cycle

| Event | Action |
|---|---|
| clk rises | track_a falls and A holds. The tuner takes dec, steps the code (a fall reverses it, and so does a bank end) and raises track_b |
| clk falls | track_b falls and B holds. latch rises, and the comparator starts after its own inverter delay |
| done rises | latch falls, the SR latch keeps dec, and track_a rises after the differentiator's own 40 to 70 ns delay, holding D at VREF |

In the slow step (below) the cycle spans N clocks. A holds as the step's clock rises and stays held; track_b stays
high through the falls of the first N - 1 clocks and falls only with the Nth, so B holds N - 0.5 periods after A.
latch rises once, at that last fall, and track_a rises only when the comparator answers it.

### Tuner logic

The tuner steps the code once a clock in run mode. A step that follows a run step keeps its direction if dec says
the store rose, and reverses if it fell. The first run step after reset, load, freeze or step mode has no decision
behind it, so it keeps the direction. A step that would pass 0 or 31 reverses instead, as a fall would.

When the store is too slow to answer in half a period, every step reads as a fall (review case P3), so the tuner
slows down. It counts falls: a run step whose decision says the store fell. A rise clears the count, and so does a
run step with no decision behind it. A turn at a bank end after a rise is not counted, so that the dither at a bank
end stays at one step a clock. After four falls in a row the tuner takes the slow step: it steps only every
SLOW_STEP_CLOCKS clocks (N) and holds B at the fall of the last of them, as the loop cycle above describes. A fall in
the slow step reverses the direction and keeps the slow step; the first step that reads as a rise returns the tuner to
one step a clock, and that step's own window is one clock again. Load, freeze, step mode and reset leave the slow
step at the clock edge that takes them. The step enable `advance` is low on the clocks that the slow step skips.

At -10 dBm the whole circuit's dither next to the best code reads as a fall both ways, so the loop takes the slow step
there too. One run of the loop bench at tt with the coil at 0.8 times (`signoff sim signoff/trotank.toml loop --corner
tt --at lscale=0.8`, schematic leaves, extracted bank) went 15 16 17 18 19 18 19 18 19 from code 14 and held 19 over
cycles 10 to 12, and 23 22 21 20 19 18 17 18 17 from 22, holding 17. Both end one code off the best code 18, so
loop_lock gives 1 code against its limit of 1, where the CI run at ffcf058 ended on the best code in the dither's
phase at cycle 12. The held steps were 10.65 and 16.98 mV, as in the CI run.

| Parameter | Default | Meaning |
|---|---|---|
| SLOW_STEP_CLOCKS | 8 | Clocks a slow step, 1 or more. The loop model sizes it; 1 gives the plain search |

| Register | Reset | Meaning |
|---|---|---|
| code[4:0] | 16 | The bank code, also read back on code_out |
| up | 1 | Direction of the next run step |
| primed | 0 | The last step was a run step and no other mode has come since, so dec judges it |
| reversals[2:0] | 0 | Falls in a row, counted up to 4; at 4 the tuner takes the slow step. A rise or any mode but run clears it |
| elapsed | 0 | Clocks since the slow step's last step, 0 to N - 1, ceil(log2 N) bits (one bit for N up to 2) |
| decided | 0 | The comparator has answered in this low phase. It is clocked by done and cleared while clk is high, while the slow step holds B, or while reset is low |

In reset, track_a is high and track_b and latch are low. After reset's release with the clock low, latch is high
until the comparator answers.

You run the tuner's benches with `signoff sim signoff/trotank.toml rtl`, or alone with `python3 benches/rtl.py`.
Both compile with `iverilog -g2012` and run with vvp. benches/tuner_tb.sv places the tuner in a model of the store
(a level that peaks at a chosen best code, 10 mV a code, following the code 20 ns late), the hold pair and a
comparator that needs a 3 mV rise to say "rose". For the slow step's own cases the comparator gives scripted answers,
and the slow store case settles the store with a time constant of 40 clocks (20 us) toward a level 100 mV a code,
which holds 1.2 mV in half a period for a one-code step, as at -20 dBm. It reads N from the tuner, checks every clock
against a reference model of the search, the slow step and the modes, and checks these cases on their own:

| Case | What must happen |
|---|---|
| Climb | From 16 after reset and from loaded codes below and above the best, the code reaches the best within the distance plus two steps, moves one code a clock and then stays within one code of it |
| Bank ends | With the best at 31 or 0 the code turns back at the end and never wraps; loaded at 31, the first run step goes to 30 |
| Modes | Load follows code_in every clock, freeze holds the code, step counts up from 27 through 31 to 3, a run step after a step keeps the direction, and all 16 ordered pairs of modes (three clocks each) match the reference model |
| Phases | Outside a slow window track_b follows clk, latch rises as clk falls and falls when done rises, and track_a rises with done and falls as clk rises; no two of them are high together, a done while clk is high changes nothing, and with no done latch stays high until clk rises |
| Slow step | Three falls and a rise keep one step a clock; four falls in a row enter the slow step. Over each window track_a is low and track_b high until the fall of the Nth clock, B holds N - 0.5 periods after the step, latch rises once, and a done pulse inside the window changes nothing. A fall keeps the slow step and reverses; a rise returns to one step a clock, and four more falls enter it again |
| Leaving the slow step | Load, freeze and step mode, each for one clock inside a window, and reset inside a window leave the slow step: that clock's low phase decides, and the next four run steps come one a clock, the fourth fall in a row entering the slow step again |
| Slow store | From reset at 16 with the best at 13 and the store settled, the tuner reaches 13 within 200 clocks and stays within one code of it over the last 128 of 320 clocks. A second tuner with N = 1 beside it, on its own store, must never reach 13 and dithers between 16 and 17 |
| Reset | In reset the code is 16, track_a is high, track_b and latch are low; after the release latch is high; no output is x or z after the first reset |

benches/tuner_reset_tb.sv is the reset test. It starts three tuners from Icarus's unknown power-up state (clock low at
the release, clock high at the release, and done pulsing in and after reset), applies reset after time zero, and samples
every output bit each nanosecond from reset to the first clock edge, and for the high case on to the second. The reset
test needs no case of its own for the slow step: reversals sets the slow window, so a count left unreset shows as an
unknown track_b and latch (tests/test_logic.py plants one), and elapsed is known from the first clock edge on. The bench
prints `failures` and `unknown_outputs`. A compile error or warning, a missing tool, a simulation that stops early or a
final line that it can't read fails the bench and prints neither figure.

tests/faults/tuner_top_end.patch is the planted logic fault: the search no longer turns at the top of the bank, so
code 31 steps to 0. logic_bench must catch it (38 failures).

### Test mode

A tester loads a start code, freezes the loop, steps the code one place a clock, lets the loop run until it locks and
reads the code back on code_out. You drive mode[1:0] and code_in[4:0] on clk's fall, and each rise of clk takes them.
code_out is the bank's code itself, so what you read is what the bank holds.

| mode[1:0] | Mode | At each rise of clk | up | primed |
|---|---|---|---|---|
| 00 | run | The code steps one place in the search's direction | From dec | 1 |
| 01 | load | The code takes code_in | 1 | 0 |
| 10 | freeze | The code holds | Held | 0 |
| 11 | step | The code steps up by one, from 31 to 0 | Held | 0 |

Because load sets the direction up and freeze and step clear primed, the first run clock after the sequence steps up
with no decision behind it, and the comparator judges each run step after that.

| Signal | Direction | When, relative to clk |
|---|---|---|
| clk | input | 2 MHz, 50% duty, 1 ns edges. Each rise takes mode and code_in |
| mode[1:0] | input | Change it on clk's fall, 250 ns from either rise; the flow times it from the fall. Before the first rise after reset, hold it from reset |
| code_in[4:0] | input | As mode; it matters only on a rise in load mode |
| code_out[4:0] | output | Changes just after clk's rise, with the bank's bits: 1.52 ns in the whole-circuit run, which is the delay of the XSPICE bridges, not of the routed gates. The flow holds every output, code_out among them, to 400 ns after the rise at its slow and fast corners, so read it from 400 ns after a rise until the next rise; the bench reads it 450 ns after the rise |

The bench test_mode (`signoff sim signoff/trotank.toml test_mode --corner tt`, benches/test_mode.py with
trotank/testmode.py) runs this sequence on the whole circuit at -10 dBm into 100 kohm with the coil at 1.0 times. It
finds the best code by the rectifier current at a store of 0.9 V, loads five codes below it, precharges the whole
circuit to that code's steady state and runs seven clocks. Reset is released at 101 ns, before the first rise.

| Clock | Rise | mode[1:0] | code_in | code_out expected | code_out read, 450 ns after the rise |
|---|---|---|---|---|---|
| 1 | 250 ns | 01 load (from reset) | 3 | 3 | 3 |
| 2 | 750 ns | 10 freeze (from 500 ns) | 3 | 3 | 3 |
| 3 | 1250 ns | 11 step (from 1000 ns) | 3 | 4 | 4 |
| 4 | 1750 ns | 11 step | 3 | 5 | 5 |
| 5 | 2250 ns | 11 step | 3 | 6 | 6 |
| 6 | 2750 ns | 00 run (from 2500 ns) | 3 | the bank's code | 7, first run step, no decision |
| 7 | 3250 ns | 00 run | 3 | the bank's code, within 1 of the best code 8 | 8, climbed on the comparator's decision |

A read-back is wrong if code_out differs from the expected code or from the bank's bits, or if any bit lies more than
a tenth of the supply from a rail. The start code sits five codes below the best code, since a start that wraps from
31 to 0 would need about ten more run clocks to reach the best code; the wrap is checked in the logic bench
(Modes case). The current search's code is the steady-state search's at typical: both gave code 8 (11.96 uA at 0.9
V against 11.88 uA at code 7; 1.1098 V in steady state against 1.1046 V at code 9 and 1.0950 V at code 7), and the
current search saves about 3.5 CPU-minutes.

| Row | Figure | Limit | tt | Source |
|---|---|---|---|---|
| test_mode_reads | test_reads_wrong | 0 | 0 of 7 | schematic rectifier and loop blocks, extracted bank, tuner RTL in Verilator |
| test_mode_lock | lock_code_error | at most 1 code | 0 (code 8 read back, best code 8) | same |
| | code_out_delay_ns | none | 1.52 ns | XSPICE bridge models |

These figures come from one `signoff sim` run at tt outside CI; the corners, the extracted rectifier and mismatch
are not run for this bench.

## Logic flow

The tuner goes through the stock OpenROAD flow (OpenROAD-flow-scripts under `FLOW_HOME`) on sky130hd with
`python3 flow/run.py`, which is the bench `flow` of signoff/trotank.toml. You need OpenROAD, Yosys with its built-in
read_slang, and KLayout. The script empties build/flow/, runs synthesis, floorplan, placement, clock tree, routing,
finishing and KLayout's DRC with progress lines, and reads its three figures from the flow's own reports. A failed
step, a missing report, an unparsed line or its 15-minute time-out ends it with exit 1. `--rtl FILE` runs another copy
of the RTL and `--build DIR` puts it elsewhere. The flow's own LVS target fails as installed, so the script leaves it
out.

| File | Contents |
|---|---|
| flow/config.mk | The design, the corners, a 60 um die, a hold margin of 0.05 ns and two threads |
| flow/tuner.sdc | clk at 2 MHz, done as a clock of its own, 5% derates, port delays, drivers and loads |
| flow/corners.tcl | The worst setup and hold slack at each corner, written after extraction in the flow's last step |
| flow/run.py | The run and the report parsing; tests/test_flow.py tests the parsing |

The flow repairs and times two corners: slow is sky130_fd_sc_hd__ss_n40C_1v60 and fast is
sky130_fd_sc_hd__ff_n40C_1v95, both with a 5% derate on cells and nets, early and late. The flag `decided` is clocked
by the comparator's done and cleared while clk is high or reset is low. done is a clock of its own on the loop's
period, with its rising edge 10 ns after clk falls: the comparator can't answer sooner, since its inverter delay keeps
done at least 15 ns behind latch. The flow so times the flag's recovery from its clear against the earliest done, and
that path sets the setup slack. dec is timed from done, and mode, code_in and rst_n from clk's fall, so whoever drives
them must change them away from clk's rise. The SDC stops the flow if a port that it names is missing.

| Figure | Limit | Result | Worst path |
|---|---|---|---|
| violations | 0 | 0 (routing 0, antenna 0, KLayout DRC 0) | |
| setup_slack_ns | at least 0 | 8.91 ns at slow (9.70 ns at fast) | rst_n's release to decided's clear, recovery against done |
| hold_slack_ns | at least 0 | 0.28 ns at fast (0.94 ns at slow) | elapsed[0] to itself, clk to clk |

These figures come from `python3 flow/run.py` on rtl/tuner.sv with the slow step (N = 8). The run took 73 seconds of
wall time and 1.5 CPU-minutes. Synthesis gives 127 cells in 1085 um2, and the placed block fills 1423 um2, 60% of its
core. Before the slow step, at commit 0d0ab02 and in the CI run at ffcf058, the figures were 0 violations, 9.00 ns and
0.33 ns (clk's rise to latch), with 993 um2 placed, 42% of the core.

## Layout

The bank is drawn by layout/tuning_bank.tcl, one Magic script with the unit side, the switch finger and C1's side as
variables at its top. The 31 units sit in one array with bits 4 and 3 about its centre, each bit's switch fingers
under its own column, rfrec on metal5 over the array and the ground return on a metal2-to-metal5 bar; the script's
comment table counts 0.12 ohm of feed and return in the RF current's path. signoff/tuning_bank.toml checks it alone
(DRC in KLayout and Magic, LVS in netgen, rows bank_bit_q and bank_off_drain on the extracted cell, and a planted missing via on bit 1
that LVS must catch), and trotank.toml simulates its extracted netlist in every bench.

![Bank layout](doc/tuning_bank_layout.png)

The rectifier is drawn by layout/rectifier.tcl: the four coupling capacitors in a row under the rf bus on metal5, the
diodes below them, each in its own p-well with two 7 um slices between three anode tap strips, one deep n-well a
column with n-taps on vstore along both long sides of every p-well, and the stage stores on a vss plate below. The
script's comment table counts 0.21 ohm of feed and return. signoff/rectifier.toml checks it alone against the LVS
netlist from `make lvs` (every body on its anode, the schematic's well junctions and resistors left out), with row
rectifier_store on the extracted cell and a planted loss of one column's deep n-well that LVS must catch. The
harvester's benches still simulate the rectifier's schematic, because Magic's extraction keeps only about a quarter
of each well junction and none of its lateral resistance (signoff/pending). The efficiency and harvest rows are
therefore met on the schematic only. The drawn cell's wiring and wells put the best code at -10 dBm on the bank's end,
code 0, at tt and ss_cold, where the efficiency at ss_cold is 9.80%, below 10% (one run of the efficiency bench
outside CI on Magic's netlist with the wells added, doc/design_notes.md, "Extracted rectifier with its wells moved the
best code to the bank's end"). From reset at typical the loop does not reach that code: next to its reset code 16 a
one-code step moves the store less than the comparator's offset toward fell, every step reads as a fall, and the loop
stays there, so the whole circuit fails to harvest on the drawn cell.

![Rectifier layout](doc/rectifier_layout.png)

Both pictures are made by layout/png.py from the GDS files.

## Results

Every figure below comes from one run of .ci/run in a clean clone with an empty HOME, at commit ac3485d (`make test`,
which runs `signoff run` on signoff/trotank.toml, signoff/tuning_bank.toml and signoff/rectifier.toml). In
trotank.toml the bank is its extracted layout (capacitance only) and the rectifier and the loop blocks are
schematics: the rectifier's schematic carries its wells, and its drawn cell is checked alone. "Mismatch" is 30
fixed-seed samples. Rows that miss stand in signoff/pending with their reasons. The run before it, at ffd14ae, gave
the same figures but failed loop_power, whose bench lost its decisions to the tuner's slow step (doc/design_notes.md,
"Loop power bench lost its decisions to the slow step"). The run at 3edbbc4 gave the same figure for every row
that signoff reports, which is each row's worst corner or sample.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Source |
|---|---|---|---|---|---|---|
| harvest_typical | at least 10% | 12.28% | | | not run | schematic rectifier, extracted bank; open on the drawn rectifier |
| harvest | at least 10% | 12.28% | 10.67% | 14.00% | not run | same; open on the drawn rectifier |
| efficiency | at least 10% | 12.32% (code 8) | 10.62% (code 4) | 14.07% (code 14) | not run | same; open on the drawn rectifier, 9.80% at code 0 at ss_cold |
| sensitivity | at least 0.5 V at tt | 0.301 V, pending | | | not run | schematic rectifier, extracted bank |
| sensitivity_stretch | at least 1.0 V, stretch | 0.301 V | | | not run | schematic rectifier, extracted bank |
| loop_lock | at most 1 code | 1 and 1 (lscale 0.8, slow step at the dither); no start at 1.2, pending | 1 and 0 (0.8); best code 0 at 1.2, pending | 2 (0.8 and 1.2), pending | not run | schematic, extracted bank |
| loop_power | at most 2.0 uW at tt | 1.736 uW (freeze mode, one decision a clock) | | | not run | schematic |
| monitor_trip | 0.74 to 0.86 V | 0.790 to 0.810 V | 0.790 to 0.810 V | 0.790 to 0.810 V | the ranges are 30 samples | schematic |
| monitor_hysteresis | 0.08 to 0.16 V | 0.115 to 0.130 V | 0.106 to 0.121 V | 0.129 to 0.144 V | the ranges are 30 samples | schematic |
| monitor_startup | at least 20 nA | 49.4 nA | 41.3 nA | 62.8 nA | not run | schematic |
| loop_model | at most 2 codes | 29, pending | 31, pending | 25, pending | | model |
| model_agreement | at most 10% | 2.07% | 3.70% | 0.62% | | model against schematic rectifier, extracted bank |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | | RTL in Icarus |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0 violations, 8.91 ns, 0.28 ns over the flow's slow and fast corners | | | | routed layout, OpenRCX parasitics, slow and fast Liberty |

The project's own rows sit beside these, from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Source |
|---|---|---|---|---|---|---|
| bank_range | best code 4 to 27, lscale 1.2 and 0.8 | 2 and 18, pending | 0 and 12, pending | 5 and 25 | | schematic rectifier, extracted bank |
| bank_range_nominal | best code 4 to 27 | 8 | 4 | 14 | | same |
| held_step | at least 6 mV | 10.65 and 16.98 mV (0.8); none at 1.2 | 14.44 and 11.74 mV (0.8); none at 1.2 | 15.48, 12.06 (0.8), 25.28, 18.50 mV (1.2) | not run | schematic, extracted bank |
| loop_low_drive | at most 2 codes | 8, pending | 12, pending | 1 | | model |
| test_mode_reads, test_mode_lock | 0; at most 1 code | 0 of 7; 0 | | | not run | schematic, extracted bank, tuner RTL |
| steady_state_drift | at most 10 mV | 0.033 mV | 0.105 mV | 0.054 mV | | same |
| strongarm_offset | 1 to 5 mV at tt | | | | 1.37 to 4.71 mV | schematic |
| strongarm_offset_corners | 1 to 5 mV | 3.23 mV | 2.60 mV | 3.33 mV | | schematic |
| hold_flat | -1 to 1 mV | -0.002 mV | 0.043 mV | -0.114 mV | | schematic |
| hold_gain | at least 8 mV for 10 mV | 8.33 mV | 8.43 mV | 8.16 mV | | schematic |
| hold_flat_mismatch, hold_gain_mismatch | -1 to 1 mV; at least 8 mV | | | | -0.30 to 0.56 mV; 8.02 to 8.89 mV | schematic |
| ready_low_at_072, ready_high_at_090 | 1 | 1, 1 | 1, 1 | 1, 1 | not run | schematic; VREF before, with and after VDD, 10 us and 1 ms ramps |
| limiter_clamp | at most 1.9 V | 2.376 V, pending | 2.481 V (code 0), pending | 2.251 V, pending | | schematic |
| stress_voltage | at most 1.95 V | 2.376 V (limiter shunt), pending | 2.481 V, pending | 2.251 V, pending | | schematic |
| limiter_turn_on | at most 1.9 V | 2.507 V, pending | 2.624 V, pending | 2.374 V, pending | | schematic |
| stress_turn_on | at most 1.95 V | 2.507 V (limiter shunt), pending | 2.624 V, pending | 2.374 V, pending | | schematic |
| bank_bit_q (tuning_bank.toml) | at least 40 | 59.7 | 44.0 | 76.3 | not run | extracted bank, capacitance only |
| bank_off_drain (tuning_bank.toml) | at least 0.3 V | 0.563 V | 0.440 V | 0.653 V | not run | extracted bank, capacitance only |
| rectifier_store (rectifier.toml) | at least 1.0 V | 1.151 V | 1.022 V | 1.298 V | not run | extracted rectifier, capacitance only |

Both drawn cells pass DRC (KLayout and Magic) and LVS, and each configuration's planted layout fault is caught by LVS.

## Crossings

Each block's shortest bench ran once at the corners between the locked ones, outside CI, on the schematic leaves and
the extracted bank: `make crossings`, which runs `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER`
(slow_hot is ss at 1.62 V and 125 C with high R and C, fast_cold ff at 1.62 V and -40 C with low R and C, sf and fs
at 1.8 V and 27 C, slow_cap_low ss at 1.62 V and 0 C with low R and C, fast_cap_high ff at 1.98 V and 70 C with high
R and C).

| Figure | slow_hot | fast_cold | sf | fs | slow_cap_low | fast_cap_high |
|---|---|---|---|---|---|---|
| StrongARM offset (1 to 5 mV) | 4.28 mV | 2.38 mV | 3.54 mV | 2.98 mV | 2.10 mV | 4.53 mV |
| Monitor trip (0.74 to 0.86 V) | 0.802 V | 0.801 V | 0.801 V | 0.801 V | 0.801 V | 0.801 V |
| Monitor hysteresis (0.08 to 0.16 V) | 0.160 V | 0.095 V | 0.126 V | 0.117 V | 0.113 V | 0.136 V |
| READY at 0.72 V and 0.90 V, every VREF order | low, high | low, high | low, high | low, high | low, high | low, high |
| Held step for 10 mV, flat hold | 8.45, 0.08 mV | 8.31, 0.03 mV | 8.42, 0.08 mV | 8.29, -0.04 mV | 8.37, 0.08 mV | 8.26, -0.10 mV |
| track_a delay (40 to 70 ns planned) | 50.0 ns | 37.6 ns | 38.6 ns | 63.0 ns | 53.7 ns | 50.4 ns |
| Differentiator time constant (above 9 us planned) | 15.3 us | 9.30 us | 12.4 us | 12.4 us | 9.30 us | 16.0 us |
| Lowest bit Q, extracted (at least 40) | 31.7 | 85.3 | 62.5 | 56.8 | 61.8 | 54.4 |
| Lowest off-drain level, extracted (at least 0.3 V) | 0.387 V | 0.534 V | 0.624 V | 0.503 V | 0.440 V | 0.653 V |
| Efficiency at -10 dBm (at least 10%), best code | 11.97%, 2 | 12.73%, 15 | 13.83%, 12 | 10.30%, 4 | 10.45%, 8 | 13.81%, 8 |

Two cases break: the bank's lowest bit Q at slow_hot and its best code there (2, against 4 to 27 for
bank_range_nominal). The track_a delay at fast_cold and sf falls just under its planned 40 ns. All three are listed in
signoff/pending. The bank's two rows were taken after its trough clamps went in (doc/design_notes.md, "Off drains
sank to 0 V; a trough clamp holds them"); the other bank figures are from before.

## Model

trotank/model.py is a Python model of the harvester and its loop (numpy and scipy). It solves the charge balance of
one rectifier stage with fsolve, using the short-channel law of N. Shahshahan, "Resonant Circuit Topology for Radio
Frequency Energy Harvesting" (section 2.4) on a smooth overdrive so that it also holds in weak inversion. Each pump
node carries the share k = Cc / (Cc + C_pump) of the RFREC amplitude. R_in = Vin^2 / (2 P_in) comes from the power
balance (section 2.3), and C_in from the coupling capacitors in series with their pump nodes. The match is the pi
network of section 3.3 with C1, the Q = 20 coil and the bank, and the RFREC amplitude is the one at which the network
and the rectifier's R_in agree. The store settles with tau = C_store (R_out || R_load), where every inner capacitor
counts with the square of its share of VSTORE.

The loop model follows the store's first-order answer to each code through the differentiator, d(D - VREF)/dt =
dV_store/dt - (D - VREF) / tau_d, holds B - A with the hold pair's gain and flat offset, and lets the comparator say
"rose" when B - A with its noise passes its designed offset toward "fell". Its tuner is the run mode of rtl/tuner.sv
with the slow step: one step a clock, a fall or a bank end reverses, and after four reversals in a row it steps every
eighth clock with B held half a clock before the next step, until a step reads as a rise. Noise is drawn from a
seeded generator.

### Parameters

The model bench (`signoff sim signoff/trotank.toml model --corner CORNER`, benches/model.py with trotank/blocks.py)
runs these block simulations on the cells of the configuration at each corner, fits the model to them, and writes the
parameter file into its run folder. model/CORNER.toml are copies of those files, generated by the bench; the hand
values that stay (coil, C1, coupling and stage capacitors, wells and wire loads) are carried through from the
design.

| Block run | Parameters |
|---|---|
| DC sweep of one rectifier diode, body on its anode (sizes from the netlist) | threshold, slope factor and current scale of the diode law, fitted in log current |
| Rectifier alone at 0.75 V of RF into 100 kohm, two starts 0.3 V apart, fundamental of the input current | C_in, which sets the pump-node capacitance; the store level, to which the current scale is refitted |
| Bank AC admittance at rfrec at code 0 and each bit alone | base capacitance and conductance, and each bit's step |
| The differentiator's own bench | held gain (held B - A over a 10 mV step), flat hold, tau_d |
| The StrongARM's own bench | designed offset toward "fell", decision delay |
| .noise of the hold pair tracking, and of the StrongARM's input pair and tail | noise of B - A: the pair over 1 MHz to 10 GHz, the comparator's pair at 10 MHz over a band of 1 / (4 delay). ngspice has no periodic noise analysis, so this is an estimate |

The bench then finds the model's best code at -10 dBm into 100 kohm, solves the transistors' steady state at that
code from two starts 0.3 V apart, and prints error_pct (model_agreement). It runs the loop from every start code
with the coil at 0.8 and 1.2 times for 40 clocks (settle_error, loop_model), and from reset (code 16, store at 0 V)
at -20 dBm into 10 Mohm for 600 clocks (low_drive_error, loop_low_drive).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Diode threshold, slope factor | 0.427 V, 1.127 | see model/ss_cold.toml | see model/ff_hot.toml | DC sweep, schematic |
| C_in at 0.75 V, R_in measured and modelled | 183.8 fF, 4145 and 4189 ohm | | | rectifier schematic |
| Best code at -10 dBm, lscale 1 | 9 | 5 | 14 | model |
| DC output at that code | 1.1274 V | 1.0672 V | 1.1934 V | model |
| DC output at that code | 1.1045 V | 1.0292 V | 1.1861 V | schematic rectifier, extracted bank |
| model_agreement (at most 10%) | 2.07% | 3.70% | 0.62% | model against transistors |
| loop_model (at most 2 codes) | 29, pending | 31, pending | 25, pending | model |
| loop_low_drive (at most 2 codes) | 8, pending | 12, pending | 1 | model |

These figures come from `signoff sim signoff/trotank.toml model` at each corner at commit 7a04e31, before the
comparator's pair noise was added to the estimate (0.170 mV of hold-pair noise at tt). With the coil at 0.8 times
every start ends within 1 code of the best code at every corner. With the coil at 1.2 times the far codes leave the
store under 10 mV, and from reset at -20 dBm the store at code 16 answers too slowly for any slow step, so both rows
stay open (doc/design_notes.md, "Loop model: far starts and low drive"). The model leaves out the limiter and
mismatch, and it reads 0.353 V at -20 dBm into 10 Mohm at tt against 0.301 V on transistors.

You run one operating point, and with `--search` the best of all 32 codes, with

```
python3 -m trotank.model --corner tt --dbm -10 --load 100e3 --lscale 1.0 --code 9 --search
```

It prints vout_v, eff_pct, rin_ohm, cin_ff, rfrec_v, rout_ohm, tau_ns and the power budget, and then best_code. A
best code on a bank end, a parameter file that is missing or not valid TOML, a missing, unknown or non-positive
value, and a diode whose law conducts the wrong way stop it with an error. `--loop START` runs the loop from a start
code and prints each decision.

## Bench times

Each bench was timed once at one corner with `signoff sim signoff/trotank.toml BENCH --corner CORNER`, as CPU time
on one core a simulation.

| Bench | CPU time at one corner |
|---|---|
| harvest | 13.8 minutes at ss_cold (12 us of the whole circuit from reset) |
| loop | 25.8 minutes at tt with the coil at 0.8 times, 13.8 minutes of wall time with the two starts side by side (search, two steady states, two 6.5 us runs of the whole circuit); a coil limit whose start code falls outside the bank stops after its search |
| test_mode | 6.4 minutes at tt: 1.3 for the current search (15 runs), 0.9 for the loaded code's steady state (10 runs) and 4.2 for 3.71 us of the whole circuit |
| sensitivity | 11.1 minutes at tt |
| efficiency | 3.7 minutes at tt, 5.8 minutes at ss_cold |
| stress | 2.8 minutes of wall time at tt: the search, the steady state and two device runs, then the four 600 ns turn-on runs side by side (about 25 seconds each) |
| strongarm | 3.0 minutes for the 30 samples and the typical run at tt |
| monitor | 3.3 minutes for the 30 samples at one corner |
| differentiator | 11 seconds, and 4.9 minutes for the 30 samples at tt |
| power | 10 seconds |
| startup | 7 seconds |
| rtl | 7 seconds (Icarus), with the slow step's cases |
| flow | 73 seconds of wall time and 1.5 CPU-minutes (OpenROAD on two threads) |
| tuning_bank.toml, rectifier.toml | 0.3 and 2.3 minutes for the spec checks (signoff's own report) |
| model | 3.4 minutes at tt: the block runs, one steady state from two starts, and the model's loop runs |
| pytest | 12.8 minutes in the CI run at ac3485d, nearly all of it the store test's three -20 dBm solves (the two tests share one) |

The CI run at ac3485d took 38 minutes 16 seconds on eight cores and 273.5 CPU-minutes (`time .ci/run`, user time),
and the one at ffd14ae 37 minutes 50 seconds and 267.9 CPU-minutes, against 29 minutes 9 seconds and about 214 CPU-minutes at ffcf058 and 38f0004, before the model bench, the test-mode
bench and the slow step. That is over the plan's 30 minutes and 190 CPU-minutes, and signoff/pending lists it. With
more work than cores the benches stretch: the loop bench spanned 34 minutes of wall time and the sensitivity bench
24, against about 14 and 11 when each ran alone.

The benches now take 1.5 to 1.7 times longer than when the table above was taken: alone at tt, harvest took 26.2
minutes, power 15.6 seconds and startup 8.4 seconds. The CI run at ec42662 timed out the harvest bench at every corner
after its 40 minutes and the sensitivity bench after its 30, so signoff/trotank.toml doubles every time-out
(patience = 2). The CI run at 3edbbc4 then took 68 minutes 12 seconds and 484.9 CPU-minutes, with pytest 20.1
minutes, and ended SIGNOFF OPEN with every failure pending.

## Documents

doc/design_review.rst keeps the review's failing cases and what covers them, and doc/design_notes.md the design
failures met on the way. doc/datasheet.md is the user's datasheet, with its plots made by doc/plots.py. The design draws on two references: N. Shahshahan, "Resonant Circuit Topology for Radio
Frequency Energy Harvesting" (sections 1.1, 2.3 and 3.3 on the Villard doubler, diode charge balance and the pi-match),
and M. Stoopman, W. A. Serdijn and K. Philips, "A Robust and Large Range Optimally Mismatched RF Energy Harvester with
Resonance Control Loop" (section IV.B on the slope-seeking loop and the capacitor-bank switches).
