# Design notes

Each note is a failure met while designing trotank, with its cause and the fix. Figures are from the schematic at tt
unless a note says otherwise.

## Rectifier gave 0.05 V at 0.45 V of RF amplitude

The plan expected 0.45 V of RF at the rectifier at -10 dBm, with an input resistance near 1.4 kohm. A four-stage
rectifier of 5 to 100 um nfet_01v8_lvt diodes gave only 0.03 to 0.06 V into 100 kohm at that amplitude. The cause is
the device: at L = 0.15 um and 27 C it passes 25 nA/um at 0.4 V and only reaches 3 uA/um near 0.6 V, so at 10 uA the
diodes need about 0.3 to 0.5 V each. At 0.7 V of amplitude the same rectifier gave 0.77 V and 16% with the bodies tied
to the anodes. The fix is a match that delivers about 0.75 V: the rectifier's input resistance is about 7 kohm, so the
coil must be longer than 40 nH to keep its loss down.

## Bodies on the cathode leaked on every cycle

With the bodies tied to the sources (the cathodes), the body-drain junction of each diode was forward-biased on the
opposite half cycle once the swing passed about 0.6 V, and output fell with wider devices. The bodies now sit on the
anodes, which keeps every junction reverse-biased in the blocking half cycle and lowers the threshold in the
conducting one. Each diode therefore needs its own isolated p-well in the layout.

## Coil and bank chosen again

A sweep of the RF path with an ideal shunt capacitor (-10 dBm, 100 kohm, 20 um diodes, 0.5 pF coupling) peaked at
11.1% with 60 nH, 13.4% with 80 nH and 13.5% with 100 nH. At -20 dBm into 10 Mohm, the store held at 0.5 V drew
41 nA more than the rectifier gave with 70 nH, and 170 nA less with 120 nH, because the coil's parallel loss resistance
sets the RF amplitude there. The coil is 100 nH, which leaves a resonant node of 0.31 pF, of which the rectifier and
wiring take about 0.18 pF.

## Sensitivity against bank range

The -20 dBm row and the coil range pull the coil in opposite directions. Each attempt was run with the sensitivity
bench at tt (steady state into 10 Mohm):

| Attempt | Coil | Diodes | vout_v | rfrec_v | Bank |
|---|---|---|---|---|---|
| 1 | 70 nH | 20 um | 0.14 V | 0.33 V | centred |
| 2 | 100 nH | 20 um | 0.498 V | 0.43 V | best code 13 at lscale 1.0, none left at 1.2 |
| 3 | 100 nH | 28 um | 0.553 V | 0.43 V | best code 7 at lscale 1.0, none left at 1.2 |
| chosen | 80 nH | 28 um | 0.307 V | 0.37 V | best codes 5, 12 and 22 at lscale 1.2, 1.0 and 0.8 |

The rectifier and its wiring load RFREC with about 0.26 pF that no code can remove, while the bank's own off state
adds 31 units over its on/off ratio of 5. With 100 nH the node holds only 0.26 pF at lscale 1.2, less than that fixed
part, so the loop rows could not run there. The coil stays at 80 nH, and the sensitivity row stays open until the
rectifier's input capacitance comes down or the bank's on/off ratio goes up.

## Inner nodes hold their precharge at -20 dBm

The steady-state solver holds the store and precharges the rectifier's inner nodes to their shares of it. A test that
adds 0.3 V to every inner precharge moved the -20 dBm solution at code 13 from 0.31 V to 1.05 V, because at 50 nA the
inner nodes settle in microseconds and their drift swamps the store current in a 60 ns window. With the proportional
precharge the same code gave 0.3086 V and 0.3079 V from different brackets. The fix, holding every inner node and
solving for all of them, is not built yet, and the test is kept as a listed miss.

## Bank on/off ratio was 2.5, set by the bias device

The first bank unit (14.4 fF, 4 um switch) reached an on-state Q of 72 but an on/off ratio of only 2.5. The off
capacitance was 5.6 fF plus 0.7 fF/um of switch, and the fixed part was the off-drain bias device: a 4 um long PMOS
whose gate sat at AC ground. The bias device is now a minimum-size PMOS with its gate on its own source, so it sets the
drain by leakage and adds about 0.5 fF. An AC run of one 8.1 fF unit with a 2.5 um switch now gives 8.08 fF on with
Q = 71 and 1.66 fF off, a ratio of 4.9.

## d_cosim reads the node lists from the top bit down

The first tuner run counted up from 0 instead of 16. The adc_bridge and dac_bridge lists of a d_cosim instance map
their first node to the top bit of the wrapper's vector, so the lists in the benches run from the top bit down.

## Reset at time zero was not seen

Verilator evaluates an asynchronous reset only on an edge, so a reset held low from time zero left the code at 0. The
benches drive reset high, pull it low at 6 ns and release it at 101 ns.

## vlnggen named the library ".so"

`ngspice vlnggen` names its library after the first file ending in .v, and a SystemVerilog wrapper ending in .sv gave
a hidden file called ".so". The Makefile copies the wrapper to build/cosim/tuner_cosim.v first.

## Monitor READY toggled at the rising trip

The hysteresis switch first sat in the source of the hysteresis device and kicked the mirror node as it closed, so
READY toggled several times on one crossing. The switch now sits on the diode side of the mirror.

## Monitor latched READY high at 0.72 V during a slow supply ramp

With a 1 ms ramp at ss_cold and ff_hot, the first stage collapsed to its tail between 0.8 and 1.0 V of VDD, the
second stage read "above", bias-good was already up, and READY latched high at 0.72 V (R5). The polarity is now
inverted so that "above" needs PMOS drive, and the second stage's load follows the mirror current, so a starved first
stage reads "below".

## Monitor start-up node half on at ff_hot

A minimum-length leakage pull-up on the start-up node leaked about 17 nA at ff_hot, left the start-up device half on
and shifted the bias. The pull-up is now 0.42/1.

## Monitor READY held high at 0.72 V when VREF came late

With VREF ramping with or after VDD, the startup bench ended with READY high and the store at 0.72 V, for both the
10 us and the 1 ms ramp. While VREF was still low the comparator saw VIN above VREF. Once the 7 us bias-good delay ran
out, READY rose and switched the hysteresis on. When VREF then reached 0.80 V, the store sat inside the hysteresis band,
above the falling trip near 0.68 V, so READY stayed high (R5). Bias-good could not help, since it watches the monitor's
own bias, not VREF. GOOD now also waits for VREF. A weak NMOS on VREF against an 8 nA load holds the delay node low
until VREF passes 0.51 V (ff_hot) to 0.60 V (ss_cold). After that, five series 1/20 PMOS from VBP charge 0.46 pF at
about 0.6 nA until the node reaches VDD - |Vtp|, which takes 0.47 to 0.72 ms over ff_hot and ss_cold with 30 mismatch
samples each. By then a 1 ms VREF ramp has passed 0.75 V with at least 186 us to spare. READY and the hysteresis stay
off until GOOD, and the hysteresis then turns on from the comparator's present answer. A feedback PMOS latches the
delay node once GOOD rises, and the sense stage's pull-down is a 12 nA copy of the reference, so the slow node draws
no crowbar current. The startup bench now runs 1.5 ms past the last ramp, and the trip bench holds VIN at 0.6 V for
1 ms before its ramp, so that the delay has run out before either bench reads READY.

## Differentiator delay node overshot to 2.4 V

The starved inverter that delays track_a's rising edge first had its starving device between the input NMOS and
ground with its gate on VREF. Its channel charge kicked VREF and dumped onto a 3 fF node that overshot to 2.4 V. The
input NMOS now sits above the starving device, and a 4.5 fF MIM capacitor loads the delay node.

## Differentiator operating point failed at ss

An nfet_01v8 of L = 20 um failed to converge at ss with Vds = 0, on a model bin edge. The device is now L = 15 um.

## Differentiator reset incomplete at ss

A pfet_01v8 at 0.8 V is 2 Mohm at ss, so D was not fully reset and B lagged by 0.9 mV. Every switch is now an LVT
device.

## Differentiator gain 0.75 with 1 pF

With C_d at 1 pF, the 230 fF hold load, about 40 fF of wiring and the R_d decay left a gain of 0.75 to 0.78. C_d is
now 1.4 pF and R_d 7.3 Mohm, so the time constant is above 9 us at every corner and a 10 mV step holds as 8.3 mV.

## StrongARM offset went the wrong way with a wider input device

Widening the inn device moved the offset away from "fell" (33 um gave -0.15 mV, 35 um gave -1.28 mV): the wider
device's channel charge and junction start its side higher. The inputs are now equal and the designed offset comes
from a MIM imbalance on the drains.

## StrongARM hysteresis above 1 mV

The SR latch's NAND inputs loaded each StrongARM output differently depending on the previous decision. Each output
now drives exactly one inverter.

## StrongARM tail drifted in reset

An NMOS follower let the tail creep from 1.08 to 1.16 V during reset, which through the gate overlap puts about
1.4 mV between the A and B holds (R10). A PMOS now holds the tail at VDD in reset.

## StrongARM offset sample under 1 mV

With a 1.6 um drain capacitor the designed offset was 3.04 mV with a sigma of 0.78 mV, and one of 30 samples gave
0.96 mV. The capacitor is now 1.7 um long, and 30 samples at tt gave 1.71 to 4.71 mV.

## StrongARM power over its budget

Alone at 2 MHz with a decision every cycle the StrongARM draws 1.23 uW at tt against its 0.6 uW budget: the tail
holder, the reset devices and the logic and delay take about 0.3 to 0.4 uW each, and the input pair needs about
60 um2 for the 2 mV random offset. In the loop the three blocks together draw 1.72 uW, inside the 2 uW row.

## Limiter too soft at 0 dBm

At 0 dBm with the load open the store settles at 2.39 V at tt, past the 1.9 V that the limiter must hold. The
limiter senses VSTORE through three diode-connected nfet_01v8 in series and mirrors that current 380 times into its
shunt, so the sense current grows by only about a decade for each 0.25 V on the store, while the rectifier delivers
about 80 uA at 1.5 V. The leakage target (under 1 nA at 1.0 V) holds, but the clamp needs a sharper threshold, for
example a comparator-driven shunt. This is not fixed yet.

## Kit well-junction model stopped every transient

The kit's p-well to deep n-well junction, sky130_fd_pr__model__parasitic__diode_pw2dn, is a level-3 diode. In ngspice
its DC current comes in steps and a transient of the RF path stopped with "timestep too small" within a few
nanoseconds. A level-1 copy of its values with the sidewall given as jsw and cjsw on pj, or with a series rs, stopped
the same way at 5.8 ns on the pump-4 well. spice/well_junction.spice now carries the bottom and the edge as two
level-1 diodes with the kit's saturation currents, capacitances, gradings and temperature terms, and the well's
lateral resistance is a resistor of its own. At 100 um2 and 40 um it gives 53.21 fF at 0 V and 38.98 fF at 1 V of
reverse bias, the kit model's AC values. The kit's sw_pw_dnw_cj still moves it with the corner.

## Well resistance halved the -20 dBm current

With each p-well tapped along its short sides (452 ohm for a 28 um diode in four 7 um fingers), the rectifier at
code 7, tt, -20 dBm, store held at 0.2 V, delivered 15 nA. With the same wells at 1 ohm it delivered 42.5 nA, and
with no wells 38 nA at its own best code. The well capacitance swings with its pump node and its current crosses the
well's lateral resistance, which at -20 dBm loads the pump nodes far more than the rectifier does (review case P6).
Each diode is now drawn as single-finger slices, each between two tap strips along its long side: the resistance is
4400 ohm/sq times (half the diffusion plus 0.47 um) over the slice width, halved for the two sides and divided by the
number of slices. The 14/0.5 diode in two 7 um slices has 159 ohm, 36.7 um2 and 24.9 um of well.

## Steady state at a sharp clamp and with the wells

Two changes to trotank/steady.py came from the sweep and the limiter work. A sharp limiter on the store made Newton
steps overshoot from +84 uA to -2 mA and cycle between 1.59 and 1.78 V: a step of more than 20 mV that raises the node
currents is now halved until they fall (test: a limiter knee of 15 mA/V from 0.5 V). With the wells in, a 1 mV move of
the store changed every inner node's current by 1 to 26 nA, since every well junction ends on the store, while the
grouped Jacobian kept only its two neighbours; Newton then cycled around 1.005 V at ss_cold. The store's column is
now taken whole in its own run (test: a chain whose store reaches every node, which the old grouping solved 1.4 mV
off).

## RF path chosen again with the wells in

Each point below was run by a scratch sweep harness outside the project on the schematic with the well junctions and
resistances in, the wire estimates of spice/wire_loads.spice (30 fF on rfrec from each of the rectifier and the bank),
the bank's switch of 3.3 um a unit and C1 4.85 um. Best codes come from the current search at -10 dBm, 0.9 V held,
100 kohm, lscale 1.2 and 0.8 at each corner ("end" is a peak on a bank end); efficiency from the steady-state search
at -10 dBm into 100 kohm at lscale 1; "nc" is a run whose solver did not converge (before the two solver changes
above); the -20 dBm output is the steady state at tt into 10 Mohm. Points base, A and B used a first well geometry
tapped on the short sides (1.2 kohm for 10 um in four fingers), and the rest the sliced geometry.

| Point | Coil | Diode W/L, slices | Coupling side | Unit side | Codes ss_cold 1.2 / 0.8 | tt 1.2 / 0.8 | ff_hot 1.2 / 0.8 | Efficiency ss_cold / tt / ff_hot | -20 dBm out, tt |
|---|---|---|---|---|---|---|---|---|---|
| base | 80 nH | 28/0.15, 4 | 15.66 | 2.2 | end / 12 | end / 17 | 4 / 24 | nc | 0.142 V |
| A | 80 nH | 10/0.5, 4 | 15.66 | 2.5 | 5 / 16 | 7 / 20 | 10 / 26 | 6.64% / - / - | 0.136 V |
| B | 100 nH | 10/0.5, 4 | 12 | 2.2 | 2 / 12 | 3 / 17 | 6 / 23 | 6.93% / - / - | - |
| A1 | 80 nH | 10/0.5, 2 | 15.66 | 2.5 | 3 / 13 | 5 / 18 | 8 / 23 | nc | 0.193 V |
| A2 | 80 nH | 14/0.5, 2 | 15.66 | 2.7 | end / 9 | 1 / 12 | 4 / 16 | nc | 0.210 V |
| A3 | 80 nH | 10/0.15, 2 | 15.66 | 2.5 | 4 / 15 | 7 / 19 | 10 / 26 | nc | 0.136 V |
| A4 | 80 nH | 20/0.5, 4 | 15.66 | 2.7 | end / 6 | end / 9 | end / 13 | nc | 0.223 V |
| B1 | 100 nH | 8/0.5, 2 | 12 | 2.2 | 1 / 12 | 3 / 16 | 6 / 23 | nc | 0.318 V |
| C1 | 70 nH | 20/0.15, 4 | 15.66 | 2.7 | 2 / 12 | 4 / 16 | 7 / 22 | 7.87% / nc / 12.75% | - |
| C2 | 65 nH | 28/0.15, 4 | 15.66 | 3.0 | end / 8 | 1 / 12 | 4 / 16 | 6.76% / 8.73% / - | - |
| C4 | 75 nH | 14/0.15, 2 | 15.66 | 2.7 | 2 / 12 | 4 / 16 | 7 / 21 | - | - |
| E1 | 80 nH | 28/0.15, 4 | 15.66 | 2.2 | end / 7 | end / 12 | end / 19 | best code 0 at ss_cold | - |
| E2 | 80 nH | 20/0.15, 4 | 15.66 | 2.2 | end / 12 | 1 / 18 | 5 / 26 | - | - |
| F2 | 80 nH | 14/0.5, 2 | 22 | 2.5 | end / 10 | 1 / 13 | 4 / 19 | nc | - |
| F3 | 80 nH | 10/0.15, 2 | 22 | 2.5 | 4 / 14 | 6 / 19 | 10 / 25 | - | - |
| G1 | 80 nH | 20/0.15, 4 | 22 | 2.2 | end / 11 | end / 17 | 4 / 25 | 10.19% / 12.13% / 14.58% | - |
| G2 | 75 nH | 20/0.15, 4 | 22 | 2.2 | end / 14 | 2 / 20 | 7 / 29 | 9.81% / 11.86% / 14.57% | - |
| G3 | 75 nH | 16/0.15, 4 | 25 | 2.2 | 3 / 17 | 6 / 23 | 11 / end | 9.29% / 11.40% / 14.33% | - |
| G4 | 80 nH | 16/0.15, 4 | 25 | 2.2 | 1 / 14 | 4 / 20 | 8 / 28 | 9.70% / 11.60% / 14.39% | - |
| G5 | 75 nH | 20/0.15, 4 | 25 | 2.4 | end / 11 | 2 / 16 | 6 / 23 | 9.89% / 11.89% / 14.44% | - |
| G6 | 80 nH | 14/0.5, 2 | 25 | 2.2 | end / 12 | 1 / 18 | 5 / 25 | 10.41% / 12.06% / 14.05% | - |

The efficiency row holds at every corner and is met already, so it decides: G6 is the only point besides G1 with 10%
at ss_cold, and it has the larger margin there and at the nominal coil (best codes 5, 8 and 14 at ss_cold, tt and
ff_hot, against 4, 7 and 13 for G1). The rectifier is G6: an 80 nH coil, 14/0.5 diodes in two slices and 1.28 pF
coupling capacitors (25 um). The 0.5 um length conducts more per micron at the same drop, and the larger coupling
capacitor raises the share of RF on each pump node against the diode and its well.

No point holds the bank range at both coil limits. The points that come closest (A3, F3: codes 4 to 26 and 4 to 25)
hold 8 to 9% at ss_cold. The fixed part moves by about 45 fF between ss_cold and ff_hot and the unit by +20% and -18%
(the MIM corner's 95 nm edge on a 2.35 um unit), so the six runs ask for about 26 codes of the 23 that the margins
leave whenever the diodes are large enough for 10% at ss_cold. bank_range and loop_lock stay open with G6's codes.

The rectifier as built gives, from `signoff sim signoff/trotank.toml efficiency --corner CORNER` on the schematic
rectifier (with its limiter) and the schematic bank: 12.04% at tt (code 8), 10.37% at ss_cold (code 5) and 13.88% at
ff_hot (code 14). With the drawn bank's extracted netlist in place of the bank's schematic and wire estimate, ss_cold
gives 10.51% at code 4.

## Sensitivity on the corrected method

Every figure here is the steady state of every DC node at the best code at tt, -20 dBm into 10 Mohm, from the
sensitivity bench's method (two starts 0.3 V apart within 10 mV), on the schematic. The first build's rectifier
without wells gave 0.280 V at code 13. With the wells in: the first build's 28 um diodes with the short-side well
taps gave 0.142 V (point base above), 100 nH with 8/0.5 diodes gave 0.318 V (B1, which leaves no code at ss_cold and
tt with the coil at 1.2 times), and the rectifier as built (G6) gives 0.289 V at code 9 with the bank's schematic and 0.293 V at code 8 with its
extracted netlist (the CI run at commit 218e8a2). None reaches 0.5 V.

The bound: at -20 dBm the source's open-circuit amplitude is 63 mV, and the coil's series loss caps the RF at RFREC
near 0.39 V at 80 nH (0.46 V at 100 nH); the schematic reaches 0.36 V. The output is about 2N (k V_rfrec - V_d) with
N = 4, so 0.5 V needs k V_rfrec - V_d of at least 63 mV. The built rectifier's 0.293 V means about 37 mV: with k near
0.93, V_d is near 0.30 V at the stage current of 29 nA, the wells' loss included. Lowering V_d by 30 mV takes about
2.5 times the diode width (n V_T ln of the width ratio), whose wells then cost the bank range, and a longer coil
raises V_rfrec by up to 30% and costs the bank range too (B1). The row stays open.

## Comparator limiters tried

A limiter with a sharp threshold was tried in two forms on a block bench of its own, and neither is in the design.
Two strings fed from VSTORE, two diode-connected pfets against two pfets over an nfet diode, compared at one node
that drives an 8 um shunt, held a static trip of 1.647 to 1.671 V over the corners with 0.35 nA of leakage at 1.0 V
at ff_hot. It failed fast: a 90 uA step into 3 pF from 1.1 V peaked at 2.08 V at tt and 2.16 V at ss_cold, because
the sense string runs at about 25 nA at the trip (the leakage row caps it) and its node carries about 100 fF. Below
the trip the compare node discharged through only a few nA, so after an overshoot the shunt pulled the store 100 to
300 mV below the trip for microseconds, and from an empty store the feed-forward capacitor and the shunt's overlap
left the node at 0.74 V with nothing to discharge it, so the store stayed near 1.1 V. A separate slope limiter (0.8
pF onto a second shunt's gate, drained by a string of long nfets) held the turn-on peak to 1.79 to 1.90 V but
floated at low VSTORE. The soft three-device limiter stays in the rectifier, and limiter_clamp and stress_voltage
stay open.

## Extracted wells carry a quarter of the schematic's junction

The drawn rectifier (layout/rectifier.tcl) gives each body-on-anode diode a p-well of 4.37 by 7.68 um (33.6 um2,
24.1 um of edge) inside its column's deep n-well, against the schematic's 36.7 um2 and 24.9 um. Magic's tech file
gives p-well over deep n-well as a linear 0.12 fF/um2 with no edge part, about 4 fF a diode, and the extracted
netlist has 6.5 to 7.1 fF from each pump and stage node to vstore, wiring over the n-well included. It leaves out the
junction's leakage and the well's 159 ohm. The schematic's well_junction gives 23 fF at zero bias (0.38 fF/um2 and
0.37 fF/um). A bench on the extracted rectifier therefore sees lighter wells than the schematic, while its wiring
adds 11 to 16 fF from each pump node to vss. Magic also extracts 53.5 fF between the plates of a bare 25 by 25 um
MIM (a test cell of one MIM alone), on top of the device, so every extracted MIM reads about 4% high.

The row on the rectifier alone drives rf from an ideal 0.75 V, 900 MHz sine into 100 kohm and 2 pF, from two
precharges 0.3 V apart (benches/rectifier.sp):

| Figure | Netlist | tt | ss_cold | ff_hot | Mismatch |
|---|---|---|---|---|---|
| store_v | schematic with wells, build/xschem/rectifier.spice | 1.1727 V | 1.0261 V | 1.3387 V | not run |
| store_v | extracted layout, capacitance only | 1.1506 V | 1.0219 V | 1.2985 V | not run |
| store_v | extracted layout with resistance | 1.1327 V | not run | not run | not run |
| spread_mv, the two precharges | extracted layout, capacitance only | 1.41 | 0.45 | 0.56 | |

## Bank layout: bias device, stale layout, contact resistance, off drains

Four failures met while drawing the bank. At a 3.0 um unit LVS failed because bit 0's bias device did not follow
bit 0's metal2 drop to its switch; the script now places it at the drop. A script that stopped halfway left the
previous GDS in place, so `make` still passed; the layout rule now deletes the GDS before it draws. One extraction
with resistance (outside CI) put 6.0 ohm on bit 4 and 32.7 ohm on bit 0, nearly all of it in the switches' diffusion
contacts (185 ohm a contact in the kit's Magic file), and the lowest bit Q fell from 44.1 to 34.6 at ss_cold; two
contact columns on each source lowered bit 4's part by about 0.8 ohm, and the drains still have one, so this stays
open. The off drains do not sit near VDD/2: the 0.42 um bias device, off with its gate on the mid-rail, supplies less
than the wide switches leak, so bit 4's drain sits at 0.19 V at tt on the schematic and at 0.0003 to 0.03 V at sf,
slow_cap_low and slow_hot (make crossings). This stays open in signoff/pending.

## Off drains sank to 0 V; a trough clamp holds them

The off drains sank towards 0 V: 0.185 V at tt, 9 mV at ss_cold and 0.3 mV at sf with every bit off, extracted. The
cause is the bias device of the previous note: a 0.42 um PMOS, off with its gate on the mid-rail, supplies less
current than the wide switch leaks. With about 0.6 V of RF on an off drain, the drain junction then forward-biases at
the trough. Each bit now has a trough clamp in place of the PMOS: an nfet_01v8 0.42/0.15 from the bit's select node
(the input inverter's output, high while the bit is off) to the switch drain, with its gate on middle and its body on
vss. It sources current only when the drain falls below about middle - Vtn, so it replaces the leakage and no more.
Because it is an nfet like the switch, it tracks the switch's leakage over process and temperature. With the bit on,
select is low and the clamp carries nothing. The mid-rail well now covers MM2 only.

The clamp lowered the off-bit Q, which is set by each driver's pull-down: the off drain couples through the switch's
gate-drain overlap into the pull-down's resistance. You can see this in bit 4, whose off Q was 37 at tt and 30 at
slow_hot with a 1 um pull-down. The pull-downs now grow with the switch: 0.42 um on bits 0 and 1, 1.0 um on bit 2,
2.0 um in two fingers on bit 3 and 4.0 um in four fingers on bit 4. The pull-ups are unchanged.

| Figure | Source | tt | ss_cold | ff_hot | Other six corners |
|---|---|---|---|---|---|
| Lowest off drain, every bit off (row bank_off_drain, at least 0.3 V) | extracted | 0.563 V | 0.440 V | 0.653 V | 0.387 V (slow_hot) to 0.653 V |
| Same, before the clamp | extracted | 0.185 V | 0.009 V | 0.525 V | |
| Lowest on-bit Q (row bank_bit_q, at least 40) | extracted | 59.7 | 44.0 | 76.3 | 31.7 at slow_hot, 54.4 or more elsewhere |
| Lowest off-bit Q | extracted | 200 | 176 | 201 | 129 (slow_hot) or more |
| Lowest off-bit Q | schematic | 107 | 102 | 100 | 78 (slow_hot) or more |
| Bank on/off ratio | extracted | 4.82 | 5.26 | 4.38 | 3.98 (slow_cap_low) to 5.84 |
| Bank on/off ratio, before | extracted | 4.70 | 4.91 | 4.41 | |

The tt, ss_cold and ff_hot figures are from `signoff run -j 2 signoff/tuning_bank.toml`, and the other six corners
from `signoff sim signoff/crossings/crossings.toml tuning_bank --corner CORNER`. The figures before the clamp are from
the same bench on the previous layout. The drain levels are operating points. As a check, a 1 us transient of the
extracted bank at tt, all bits off, with 0.75 V of RF on rfrec, started once from the operating point and once with
every drain at 0.3 V. The two runs agreed within 10 mV and were still rising. The lowest trough was 0.25 V on bit 4,
with the drains' mean at 0.84 to 0.91 V.

The lowest on-bit Q at slow_hot (31.7) was below 40 before this change too (crossing_bank_slow_hot in signoff/pending).
The rows of signoff/trotank.toml that simulate the extracted bank were not rerun with it.

## Rectifier sheet netlisting

Three things broke while the rectifier's sheet gained its wells. Without spice_primitive=true the well junction's
symbol made xschem write an empty `.subckt well_junction` into the netlist, which hid the model; the symbol now has
it. xschem's lvs_ignore would not short two named nets, so the well labels are marked lvs_ignore=open as well and the
LVS netlist puts every body on its anode. netgen could not resolve the sheet's size parameters inside the subcircuit,
so the `.param` block is written ahead of the `.subckt` line.

## Limiter comparators on the corrected stress bench

The stress bench now solves the 0 dBm case at the code that charges the store most, a bank end included, so ss_cold
gets a figure, and it switches 0 dBm on with a 1 ns edge from a store at 0 V and at 1.1 V (600 ns runs). The soft
three-device limiter that stays in the rectifier settles at 2.376 V at tt and peaks at 2.508 V 99 ns after the edge
from 1.1 V (`signoff sim signoff/trotank.toml stress --corner tt`, schematic rectifier, extracted bank).

A two-string comparator limiter was tried again as a cell of its own, in a scratch copy of the project with the soft
limiter taken out of the rectifier. Its sense string of two diode-connected pfets (4/1) pulls the compare node up
through a 1:1 mirror; a reference string of two pfets over an nfet diode (0.42/2) pulls it down through an 80:1
mirror; the node drives an 8/0.15 shunt. Without the earlier feed-forward capacitor, the stress bench settled at
1.661 V (tt), 1.644 V (ss_cold, code 0) and 1.668 V (ff_hot), and the largest device voltage was 1.870, 1.700 and
2.044 V (the bank's off switch X65 at ff_hot, drain to source). It fails the turn-on: from 1.1 V at tt the store
peaked at 2.046 V 63 ns after the edge and then sat at 1.03 V to the end of the run, because the overshoot charges
the compare node and nothing discharges it below the trip, where both mirrors carry picoamperes. The shunt then
holds the store far below the trip for as long as the node keeps its charge. It is not in the design.

Each fix tried on a block bench of its own (the rectifier at 0 dBm as 5.7 V behind 55 kohm into 2.5 pF, 33 mV/ns at
1.1 V) failed:

| Trial | Store at 70 uA of shunt current, tt / ss_cold / ff_hot | Turn-on peak from 1.1 V, tt / ss_cold / ff_hot |
|---|---|---|
| Comparator alone | 1.662 / 1.637 / 1.669 V at 80 uA | no source run; on a forced ramp of 30 mV/ns from 1.1 V the shunt's gate reached 0.6 V at 2.38 / 3.02 / 2.10 V |
| Poly discharge of 20 Mohm on the compare node | 1.846 / 1.953 / 1.739 V | 2.30 / 2.43 / 2.11 V |
| Poly discharge of 80 Mohm, 20 um shunt (11,000 um of poly) | 1.749 / 1.840 / 1.685 V | 2.49 / 2.61 / 2.32 V |
| Slope path: 0.8 pF onto a 20 um shunt's gate, 3.7 Mohm to ground, beside the comparator | 1.696 / 1.749 / 1.674 V | 1.98 / 2.12 / 1.80 V |

The slope path engages only after the store has risen by about one threshold, since its gate rests at 0 V, and once
engaged it limits the slope at every level, so a start from 0 V took 4 us to reach 1.5 V.

The bound: the leakage row (under 1 nA at 1.0 V at ff_hot) caps the sense string, and ss_cold carries 20 to 100
times less at the same voltage. At the trip the sense current is 22 nA at tt, 5.5 nA at ss_cold and 124 nA at ff_hot,
so a compare node of 20 to 100 fF needs hundreds of nanoseconds to swing, while the store passes the 240 mV from the
trip to 1.9 V in about 10 ns. Only displacement current acts in time, and a slope detector cannot tell the turn-on
(20 to 30 mV/ns) from the start-up at -10 dBm (about 5 mV/ns) except by level, which no level detector inside the
leakage budget reads both fast and precisely. A fast path whose threshold a capacitor holds and the slow comparator
trims, with a defined discharge that does not load the comparator at the trip, is the next thing to try. One piece of
it was measured on a block bench: a pfet_01v8 10/0.5 with its source on VSTORE and its gate held at 0.7 V reaches 1 uA
at 1.52, 1.63 and 1.70 V at ff_hot, tt and ss_cold, so as the first of two stages (into a defined discharge, driving
an nfet shunt) it fits the window if its gate node holds within about 30 mV over the corners and over a store of 1.0
to 1.9 V. Neither node tried holds: two nfet diodes fed by a pfet's off-current sat at 0.24 V at tt and 0.08 V at
ff_hot, and the comparator's reference node moved from 0.13 to 0.41 V as the store went from 1.0 to 1.9 V. At ss,
ngspice's BSIM4 parameter check stopped runs with an nfet_01v8 of 0.42/20; keep long devices at 8 um or less. limiter_clamp,
stress_voltage, limiter_turn_on and stress_turn_on stay open.

## Held-gate limiter

A held-gate limiter was tried as a leaf of its own on vstore and vss beside the rectifier, in a scratch copy of the
project, with the rectifier's soft limiter kept. It is not in the design. A pfet M1 (16/0.5) with its source on the store and its gate on a held node, hold, feeds the diode M3
(2/0.5) of a 1:20 mirror into the shunt MS (40/0.5). M2 (0.42/4), with its gate on hold as well, takes M1's first tens
of nanoamperes, so the shunt stays off below the trip. The hold node is a pfet diode MR (1/1) to ground fed by the
leakage of MF (0.42/8, held off), about 0.6 V, with a capacitive divider (CT 0.4 pF from the store, CB 0.6 pF to
ground) that lifts it to 0.4 of the store during a start from 0 V, where the leakage can't charge it in time.

| Figure | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Store at 0 dBm, load open (stress.store_v) | schematic, stress bench | 1.609 V | 1.767 V (code 0) | 1.379 V (code 6) |
| Largest device voltage, settled (stress.device_v) | schematic, stress bench | 1.823 V (bank X40, VGD) | 1.767 V (soft limiter XMLS, VDS) | 1.997 V (bank X59, VDS, supply 1.98 V) |
| Turn-on peak from 0 V | schematic, stress bench | 1.708 V | 1.823 V | 1.543 V |
| Turn-on peak from 1.1 V (stress.turn_on_v) | schematic, stress bench | 1.940 V | 2.180 V | 1.519 V |
| Shunt current 70 uA at | schematic, block bench | 1.604 V | 1.764 V | 1.370 V |
| Limiter current at 1.0 V | schematic, block bench | 0.045 nA | 0.004 nA | 95 nA |
| Limiter current at 1.18 V | schematic, block bench | 2.4 nA | 0.03 nA | 5.5 uA |

The stress figures come from `signoff sim signoff/trotank.toml stress --corner CORNER`; the block bench is the
limiter alone on a swept store (DC), and on 5.7 V behind 55 kohm into 2.5 pF for the turn-on. Nothing here is over
mismatch, and nothing is extracted. limiter_turn_on is missed at tt and ss_cold (the start from 1.1 V), stress_turn_on at ss_cold,
stress_voltage and stress_turn_on at ff_hot by the bank's off switch (its own figure, not the limiter's), and the
leakage requirement at ff_hot, so the limiter does not meet its requirements yet.

Failures met on the way, each with its cause and fix:

- The turn-on from 1.1 V started the limiter's inner nodes at 0 V, since the deck ran with uic and set only the
  rectifier's nodes. With hold at 0 V the shunt drew milliamperes from a store parked at 1.1 V. The trial's turn-on
  deck started from an operating point with the store and the rectifier's nodes forced instead. A limiter with inner
  nodes of its own needs that change in trotank/rfpath.py; the soft limiter's two stack nodes start at their shares.
- A feed of two long pfets with their gates on ground carried 1.5 nA at 1.0 V at tt and 5.7 nA at ff_hot, over the
  leakage row, and lifted hold to 1.4 V. The feed is now one pfet held off, whose leakage puts hold at 0.59 V (tt),
  0.65 V (ss_cold) and 0.49 V (ff_hot) at a store of 1.25 V.
- Fed by leakage, hold comes up in microseconds, so from an empty store the shunt turned on near 1.0 V and held the
  store there. CT and CB lift hold with the store. With a ratio of 0.25 the start from 0 V settled at 1.32 V at tt,
  and with 0.4 at 1.63 V.
- The same divider lifts hold by 0.4 of every fast rise, so from a store parked at 1.1 V the trip moves up by about
  0.3 V: the block bench peaked at 2.08 V (tt) and 2.31 V (ss_cold) with M1 at 4 um. M1 at 16 um and M3 at 2 um cut
  the delay of the shunt's gate and gave 1.96 and 2.19 V; the stress bench gives 1.940 V at tt. A ratio of 0.1 meets
  this start (1.78 V at tt) and fails the start from 0 V (1.11 V at tt). The two starts need a divider that acts only
  below about 0.6 V of hold, which is not built.
- At ff_hot the pfet diode's threshold and M1's fall together, so hold is 0.1 V lower and the trip 0.23 V lower than
  at tt: the limiter carries 5.5 uA at 1.18 V and 95 nA at 1.0 V. Every hold node made here from one kind of device
  moves the same way as M1's threshold over the corners (a pfet diode on leakage 0.59 to 0.75 V, an nfet diode on a
  fixed current 0.28 to 0.42 V, a string of a pfet and two nfet diodes within 4 mV but at two thirds of the store).
  The window that the rows leave for hold is 0.67 to 0.74 V at every corner with an 80 um single shunt, so hold needs
  a reference that rises with temperature against M1's falling threshold, or a trim.

The bound: a hold node that sets the trip within the rows at every corner must hold within about 35 mV from ss_cold to
ff_hot, where every diode or leakage reference built from the kit's devices moves by 0.1 to 0.16 V, and it must also
be right within 30 ns of a start from 0 V, which a node fed by under 1 nA at 1.0 V can't reach without a divider
that then moves it on every fast rise. The trial also showed that at ff_hot the bank's own off switch (X59, drain to source) reaches 1.997 V with the store clamped at 1.379 V and the supply at 1.98 V, so stress_voltage needs a change in the bank as well as a limiter. limiter_clamp, stress_voltage, limiter_turn_on and stress_turn_on stay open.

## Extracted rectifier with its wells moved the best code to the bank's end

A trial outside the project's benches (a scratch generator, not kept) added the well junctions and the 150 ohm
lateral resistance of the drawn wells (33.56 um2 and 24.1 um each; the schematic assumes 36.7 um2 and 159 ohm) to
Magic's netlist of the rectifier, in place of Magic's linear 0.12 fF/um2, and ran benches/efficiency.py on it. The
best code fell to 0, the bank's end, at tt and at ss_cold, so the bench stops; at code 0 the steady state was 1.1304 V
(12.78%) at tt and 0.9900 V (9.80%) at ss_cold. The drawn rf node carries 253 fF, and each pump node carries 82 fF of
wiring, mostly the coupling capacitors' bottom plates, plus about 22 fF of junction at 0 V. Magic's netlist alone
(no junctions) gives 13.57% at code 6 (tt) and 12.22% at code 4 (ss_cold). signoff refuses the project's netlist
("dbottom is no kit device, resistor or capacitor"), so the benches keep the schematic rectifier. Before the extracted
cell can go in, the RF path needs less fixed capacitance on rf: the bank range already fails with the coil at 1.2
times.

## Flow: a second asynchronous clear stops synthesis

Reset on the flag written as a third event, `always_ff @(posedge done or posedge clk or negedge rst_n)`, stops
Yosys's read_slang with "multiple asynchronous loads unsupported", and with it the flow's synthesis step (tried on a
private copy of the RTL). A flop takes one asynchronous clear, so keep the RTL's single clear net,
`clear = clk || !rst_n` (the slow step has since added its hold to it), with `always_ff @(posedge done or posedge clear)`. The flow maps it to one
sky130_fd_sc_hd__dfrtp_1 clocked by done, its RESET_B from one gate on clk and rst_n, and closes with it.

## Flow: the platform's DRC deck replaced the run-time copy

The stock KLayout deck asks for four threads, so flow/config.mk pointed KLAYOUT_DRC_FILE at a copy with one thread.
The report database still named the stock deck: the platform's config.mk sets the variable after the design's. The
copy is now passed on make's command line, which wins over both, and the report names it.

## Flow: the corner report read -250 ns of setup slack

The first corner report took each path's slack through `[$path_end path] slack`, which gave -250.82 ns at the slow
corner, the reset pin's arrival time with its sign turned, while the flow's own report_worst_slack gave 9.65 ns.
The path end's own slack, `[$path_end slack]`, agrees with report_worst_slack to the last digit. This OpenSTA has
no -corner option on report_worst_slack, so the corner report walks find_timing_paths with -scenes.

## Flow: no_corners takes a reason

`no_corners = true` on the flow bench stopped `signoff validate` with "bench[].no_corners must be a string". The key
takes the reason why no corner bears on the bench.

## Logic: the cosim rule passed on a stale library

A wrapper change that Verilator refused (PINMISSING) still left `make cosim` reporting success, because the rule's
`test -s` found the previous build's tuner_cosim.so. The rule now deletes the library before it builds, so a failed
build leaves nothing to find.

## Logic: Icarus called a known concatenation unknown

Icarus 12 and 13 report `$isunknown({code, code_out, track_a, track_b, latch})` as unknown when every part is known
(reproduced with a small bench of its own). The reset test and the logic bench therefore test each output on its
own.

## Loop at ff_hot ends two codes off after the bank's clamps

In the CI run at ffcf058 both loop starts at ff_hot ended 2 codes off the best code at both coil limits, where the
earlier runs ended on it. The loop dithers over codes 24 to 27 around the best code 25 (coil at 0.8 times): the held
steps past the best still read as rises (+5.98 mV for 25 to 26, +3.14 mV for 26 to 27) because the store drifts up by
3 to 7 mV a cycle. Two scratch runs of `signoff sim signoff/trotank.toml loop --corner ff_hot --at lscale=0.8` split
the change: the new tuner RTL with the old bank dithered over the same span and ended on 25 at cycle 12, and the old
RTL with the new bank ended on 27. The clamps move the dither's phase at cycle 12, not its width. The drift is not
fixed; loop_lock stays open in signoff/pending.

## Model: parameters from block runs

The model's first cut took hand values and fitted its diode's current scale and the pump-node capacitance to two
figures, and read 0.735 V at -20 dBm against 0.293 V on transistors. The model bench (benches/model.py) now fits the
diode law's threshold, slope and scale to a DC sweep of one rectifier diode (worst log error 0.072 at tt), takes the
pump-node capacitance from the C_in of the rectifier alone at 0.75 V (183.8 fF at tt), refits only the current scale
to that run's store level (the RF scale is 0.71 times the DC one at tt), and takes the bank's base and bit steps from an
AC run at code 0 and each bit alone. The R_in it then predicts at 0.75 V is 4189 ohm against 4145 ohm measured. At
-10 dBm into 100 kohm it reads 2.07%, 3.70% and 0.62% high at tt, ss_cold and ff_hot against the transistors at its
own best code, and at -20 dBm into 10 Mohm it gives 0.353 V at tt against the sensitivity bench's 0.301 V.

## Loop model: far starts and low drive

The loop model (held B - A from the store's first-order answer through the differentiator, the comparator's offset
and an estimate of the hold pair's noise, and the tuner's run mode with the slow step) shows two cases that the loop
can't find:

- With the coil at 1.2 times, codes 20 and up at tt leave the rectifier below its threshold: the store sits under 10
  mV, a one-code step holds under 0.5 mV, and every step reads as a fall against the 3.2 mV designed offset. The loop
  dithers where it starts, slow step or not (loop_model: 29, 31 and 25 codes at tt, ss_cold and ff_hot).
- From reset at -20 dBm into 10 Mohm the store at code 16 falls by 13 mV a code with a 43 us time constant at tt. The
  differentiator's own 12.4 us time constant holds at most about a sixth of that change, whatever the slow step's
  length, so the loop dithers at 16 and 17 (loop_low_drive: 8, 12 and 1 codes).

Attempt 1, in the model alone: four reversals start a scan of one step a clock that turns at the bank ends, a rise
returns to tracking, and a full sweep without a rise turns to the slow step. It brought tt at 1.2 times to 6 codes but
broke the 0.8 case (14 codes from code 0, where the scan met the flat low end first), and from reset at -20 dBm it
ended on codes 1, 10 and 10 over three noise seeds (best 9). It is not in the RTL. Both rows stay open.

## d_cosim took a short output list without an error

When code_out joined the wrapper's output vector, which grew from 8 to 13 bits, a deck that still listed the old 8
output nodes ran with no error or warning, and its bank read codes 10 and 2 where the logic held 17 and 16. d_cosim
fills the vector from its top bit, so each node took the bit five places above its own. Every deck that instances the
wrapper (trotank/whole.py, benches/harvest.sp, benches/power.sp) now lists all 13 outputs, with code_out left on
digital nodes where nothing reads it, and tests/test_whole.py counts the lists that whole.py writes.

## Test mode: the steady-state search spent half the bench's budget

The first test-mode run at tt took 10.7 CPU-minutes against its 10. The steady-state search took 4.8 of them (the
current search, then three steady states in 40 runs of the RF path), the loaded code's steady state from code 7's
levels took 1.3, and 4.2 us of the whole circuit took 4.7. Both searches gave code 8, so the bench now takes the best
code from the current search alone, starts the loaded code's steady state from the 0.9 V probe level (10 runs, the
same 0.8982 V), and ends after two run clocks, the second of which climbs onto the best code on the comparator's
decision. It takes 6.4 CPU-minutes.

## Logic: bank-end turns counted as reversals slowed the dither at a bank end

The slow step begins after four reversals in a row. A tuner that counted a turn at a bank end as a reversal failed
the logic bench's climbs to 31 and to 0 (4060 failures): there every step is either a fall or a turn at the end, so
the loop took the slow step while the store answered each clock. The tuner counts only falls, and a turn after a rise
clears the count, so the dither at a bank end stays at one step a clock.

## Logic: the window check read the reference model before its step

The logic bench's first check of the slow window found B held 3250 ns after the step instead of 3750 ns, one clock
short, at every window of the slow store case. The window's start was taken by its own `always @(posedge clk)`, which
Icarus may run before the reference model's update on the same edge, so it saw the last clock of the old window and
marked the next clock as the start. The reference model now takes the window's start itself when it steps.

## Logic: the slow step needs a window long enough for the store

With the logic bench's slow store (a time constant of 40 clocks, 100 mV a code, 1.2 mV in half a period for a
one-code step), a tuner built with 2 clocks a slow step never reached the best code 13 from reset at 16 (129
failures), because 1.5 periods hold only 3.7 mV of a settled one-code step and less once the dither has moved the store.
With 3, 4, 8, 16, 24 and 32 clocks it reached 13 after 139, 69, 45, 77, 109 and 141 clocks and the bench passed;
the plain search (1 clock) dithers between 16 and 17. The real store sets N through the loop model.

## Slow step sized in the model

The model's tuner follows rtl/tuner.sv: only a fall counts toward the four that start the slow step, and a rise or a
step with no decision clears the count. The model bench ran the loop for slow steps of 4, 8, 16 and 32 clocks with
the parameters of model/CORNER.toml (largest distance from the best code, every start; from best -+ 4 after 12
cycles; from reset at -20 dBm into 10 Mohm after 600 clocks over three noise seeds):

| Slow step | Coil x0.8, 40 cycles | Coil x1.2, 40 cycles | 12 cycles from best -+ 4 | From reset at -20 dBm |
|---|---|---|---|---|
| 4 clocks | 1, 1, 1 | 29, 31, 25 | 1, 1, 1 | 8, 12, 1 |
| 8 clocks | 1, 1, 1 | 29, 31, 25 | 1, 1, 1 | 8, 12, 1 |
| 16 clocks | 1, 14, 1 | 29, 31, 25 | 1, 1, 1 | 0 to 7, 11, 0 to 1 |
| 32 clocks | 1, 18, 1 | 29, 31, 25 | 1, 1, 1 | 1, 12, 1 |

Each cell gives tt, ss_cold and ff_hot. No length meets every case: 32 clocks brings tt from reset to 1 code but
costs the far starts at ss_cold with the coil at 0.8 times, and ss_cold from reset stays 11 to 12 codes off at every
length, since its store at code 16 answers too little for any window that the differentiator's time constant allows.
The tuner keeps 8 clocks, which holds every case that met before. This is the second recorded attempt on
loop_low_drive.

## Slow step on transistors at -20 dBm

One whole-circuit run outside CI confirmed the held step of the slow step: tt, -20 dBm into 10 Mohm, coil at 1.0
times, loaded at code 7 with the circuit precharged to that code's steady state (0.2640 V), 24 clocks, schematic
leaves with the extracted bank and the tuner with its 8-clock slow step (commit 549beb1, run by a scratch script
around trotank/whole.py, 828 s of simulation). The codes were 8 7 8 7, then the slow step on 8 for eight clocks, 7 for
eight clocks and 8 again. A fast step held 0.21 to 0.57 mV of B - A. Over the slow window from 7 to 8, B - A grew
clock by clock to 3.61 mV at its end, about seven times a fast step but only 0.4 mV above the designed 3.23 mV
offset, and the comparator read it as a fall; the window back to 7 held -1.05 mV. The store ended at 0.2669 V on code
8. The model's best code at -20 dBm is 9, so this run neither confirms nor refutes the lock itself; loop_low_drive
stays open.

## Loop power bench lost its decisions to the slow step

The CI run at ffd14ae failed loop_power: its measure of the tenth decision found nothing. The power bench holds the
store flat, so every decision is a fall, and once the tuner had its slow step it decided only every eighth clock
after the fourth. The bench now runs the tuner in freeze mode, where the phases still run and the comparator decides
every clock, the loop's highest rate; it reads 1.736 uW at tt, as before the slow step.
