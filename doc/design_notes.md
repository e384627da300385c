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
