# trotank datasheet

trotank is a 900 MHz RF energy-harvesting front end in SKY130 for battery-less sensor chips. It turns the power of a
50 ohm antenna into a DC store voltage. A pi-match with an off-core coil and a 5-bit MIM capacitor bank feeds a
four-stage Villard rectifier of diode-connected nfet_01v8_lvt devices. A slope-seeking loop keeps the match at
resonance as the rectifier's input capacitance moves with corner and drive: each 2 MHz clock the tuner steps the
bank code one place, an RC differentiator with a sample-and-hold pair turns the store's answer into a held
difference, and a StrongARM comparator tells the tuner whether the store rose. A hysteretic monitor raises READY once
the store has passed 0.80 V, and a test mode lets a tester load, freeze, step and read back the code.

```
 antenna                coil 80 nH, Q = 20          RFREC
 50 ohm --RFIN--+------ooooo------------------+-----------> rectifier (4 x Villard) --VSTORE--+--> store, load
                |       (off the core)       |                 shunt limiter                |
               === C1 50 fF                 === bank, 5 bits x 11 fF units                  +--> monitor --> READY
                |                            |   code[4:0]                                  |      (VREF)
               gnd                    tuner logic <-- dec, done -- StrongARM <-- A, B -- differentiator + hold pair
                                      code_out, mode, code_in       latch, track_a, track_b -----------^
```

## Using it

You connect the antenna to rfin and the 80 nH coil (Q of 20 or better) from rfin to rfrec, off the core. The store
capacitor and the load go on vstore. The loop needs its supply vdd (1.62 to 1.98 V), a 2 MHz clock with 50% duty on
clk, and a 0.80 V reference on vref through about 10 kohm. VREF may come before, with or after VDD, but it must reach
0.80 V within about 1 ms, because READY stays low until 0.47 to 0.72 ms after VREF passes about 0.55 V.

After rst_n rises the tuner starts at code 16 with its direction up and searches in run mode (mode = 00): every clock
it steps one code, keeps its direction while the store rises, and reverses when it falls or at a bank end. At the best
code it dithers between the best code and one neighbour. After four reversals in a row it steps only every eighth
clock, so that a slow store at low drive has time to answer, and it returns to one step a clock when a step reads as
a rise. The input must stay at or below 0 dBm.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | Antenna, 50 ohm, 0 dBm at most; C1 sits here |
| rfrec | inout | Rectifier input; the coil joins rfin to rfrec off the core |
| vstore | output | Rectified output to the store and the load |
| vdd, vss | supply | Loop supply, 1.62 to 1.98 V, and ground |
| vref | input | 0.80 V reference for the monitor and the differentiator, through 10 kohm |
| clk | input | 2 MHz loop clock, 50% duty |
| rst_n | input | Asynchronous reset, active low: code 16, direction up |
| mode[1:0] | input | 00 run, 01 load, 10 freeze, 11 step |
| code_in[4:0] | input | Start code for load |
| code_out[4:0] | output | The bank's code, for read-back |
| ready | output | High once VSTORE has risen through 0.80 V, low again below about 0.7 V |

## Test mode

You drive mode and code_in on the fall of clk, and each rise takes them. code_out is the bank's code itself.

| mode[1:0] | Mode | At each rise of clk |
|---|---|---|
| 00 | run | The code steps one place in the search's direction; the first run step after another mode keeps the direction without a decision |
| 01 | load | The code takes code_in, and the direction is set up |
| 10 | freeze | The code holds |
| 11 | step | The code steps up by one, from 31 to 0 |

| Signal | When, relative to clk |
|---|---|
| mode[1:0], code_in[4:0] | Change on the fall of clk, 250 ns from either rise |
| code_out[4:0] | Valid from 400 ns after a rise until the next rise (the flow's output budget at its slow and fast corners) |

A typical sequence loads a start code, freezes, steps three times, runs until the loop locks, and reads code_out.
On the whole circuit at typical (-10 dBm into 100 kohm, coil at 1.0 times) that sequence, loading code 3, read back
3, 3, 4, 5, 6, then 7 and 8 in run mode, where 8 is the best code; every read-back was right.

## Performance

Each figure says where it comes from. "Schematic" means the schematic leaves with the drawn bank's extraction
(capacitance only); the drawn rectifier is checked alone, and the harvester's benches simulate its schematic, which
carries the wells' junctions and lateral resistance. "Mismatch" is 30 fixed-seed samples. Rows that are not met are
marked open and stand in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Source |
|---|---|---|---|---|---|---|
| Efficiency at -10 dBm into 100 kohm (efficiency) | at least 10% | 12.32% | 10.62% | 14.07% | not run | rectifier schematic only; open on the drawn rectifier |
| Harvest, whole circuit from reset (harvest) | at least 10% | 12.28% | 10.67% | 14.00% | not run | rectifier schematic only; open on the drawn rectifier |
| DC output at -20 dBm into 10 Mohm (sensitivity) | at least 0.5 V at tt | 0.301 V, open | | | not run | schematic |
| Loop from best -+ 4, 12 cycles (loop_lock), coil x0.8 | at most 1 code | 1 | 1 | 2, open | not run | schematic |
| Loop from best -+ 4, 12 cycles (loop_lock), coil x1.2 | at most 1 code | no start in the bank, open | best code on the bank's end, open | 2, open | not run | schematic |
| Loop from any start, 40 cycles (loop_model) | at most 2 codes | 29, open | 31, open | 25, open | | model |
| Loop from reset at -20 dBm into 10 Mohm, 600 clocks (loop_low_drive) | at most 2 codes | 8, open | 12, open | 1 | | model |
| Model against transistors (model_agreement) | at most 10% | 2.07% | 3.70% | 0.62% | | model and schematic |
| Loop power at 2 MHz (loop_power) | at most 2.0 uW at tt | 1.736 uW | | | not run | schematic |
| Monitor trip, rising (monitor_trip) | 0.74 to 0.86 V | 0.790 to 0.810 V | 0.790 to 0.810 V | 0.790 to 0.810 V | the ranges are over 30 samples | schematic |
| Monitor hysteresis (monitor_hysteresis) | 0.08 to 0.16 V | 0.115 to 0.130 V | 0.106 to 0.121 V | 0.129 to 0.144 V | the ranges are over 30 samples | schematic |
| Monitor bias after start-up (monitor_startup) | at least 20 nA | 49.4 nA | 41.3 nA | 62.8 nA | not run | schematic |
| Store at 0 dBm, load open (limiter_clamp) | at most 1.9 V | 2.376 V, open | 2.481 V, open | 2.251 V, open | | schematic |
| Test-mode read-backs (test_mode_reads) | 0 wrong | 0 of 7 | | | | schematic, tuner RTL |
| Logic bench and reset test (logic_bench, logic_reset) | 0 | 0, 0 | | | | RTL in Icarus |
| Flow (flow_violations, flow_setup, flow_hold) | 0, 0 ns, 0 ns | 0, 8.91 ns, 0.28 ns | | | | routed tuner, slow and fast Liberty corners |
| Bank bit Q (bank_bit_q) | at least 40 | 59.7 | 44.0 | 76.3 | not run | extracted bank |
| Rectifier store at 0.75 V into 100 kohm (rectifier_store) | at least 1.0 V | 1.151 V | 1.022 V | 1.298 V | not run | extracted rectifier |

Every figure in this table comes from one run of .ci/run in a clean clone at commit ac3485d, the model rows and the
test-mode rows included; the run at 3edbbc4 gave the same worst figure for every row. The README's Results section
lists every row of the project with the same sources.

## Curves

Efficiency into 100 kohm and DC output into 10 Mohm against input power, from the model at each corner's best code,
with the transistor points at -10 dBm and -20 dBm. The model leaves out the limiter, so its curves are dotted where the
store would pass 1.9 V.

![Efficiency and output against input power](efficiency.png)

DC output at -10 dBm against load, from the model, with the transistor point at 100 kohm.

![Output against load](load.png)

Time to lock against the start code, from the model at tt. With the coil at 1.0 times the starts above code 28 stay
where the rectifier gives almost nothing, which loop_model holds open.

![Lock time against start code](lock.png)

The loop's code each cycle on the whole circuit (transistors, tuner RTL in Verilator) at tt with the coil at 0.8
times, from code 14 and from code 22. The best code is 18.

![Lock trace](lock_trace.png)

READY against VSTORE on the monitor's schematic at tt, ramped up and down at 10 mV/ms.

![Monitor hysteresis](monitor.png)

## Layout

The bank (left) and the rectifier (right) are drawn by Magic scripts, clean in DRC and matched in LVS.

![Bank layout](tuning_bank_layout.png) ![Rectifier layout](rectifier_layout.png)

## Open items

This release does not meet every row. The efficiency and harvest figures hold on the rectifier's schematic only.
The drawn rectifier's wiring and wells put the best code at -10 dBm on the bank's end, code 0, at tt and ss_cold, and
there the efficiency at ss_cold falls to 9.80%, below 10% (one run of the efficiency bench outside CI on Magic's
netlist of the rectifier with its wells added). From reset at typical the loop does not reach that code: next to its
reset code 16 a one-code step moves the store less than the comparator's offset toward fell, so every step reads as a
fall and the loop stays there. The whole circuit therefore fails to harvest on the drawn cell.

The limiter lets the store reach 2.25 to 2.48 V at 0 dBm with the load open, past the 1.9 V limit, so you must keep
the input below about -5 dBm at light loads. The loop does not lock from codes far from resonance (loop_model), nor
from reset at -20 dBm into 10 Mohm (loop_low_drive), and the bank's range does not reach the coil at 1.2 times at tt
and ss_cold. The output at -20 dBm into 10 Mohm is 0.301 V against 0.5 V.
signoff/pending holds each open item with its best figure and its reason.
