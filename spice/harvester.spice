* trotank analog top
* The coil sits off the core between rfin and rfrec; the bench places it.
.subckt harvester rfin rfrec vstore vref vdd vss b0 b1 b2 b3 b4 track_a track_b latch dec done ready
xrectifier rfrec vstore vss rectifier
xbank rfin rfrec b0 b1 b2 b3 b4 vdd vss tuning_bank
xdifferentiator vstore vref track_a track_b held_a held_b vdd vss differentiator
xstrongarm held_b held_a latch dec done vdd vss strongarm
xmonitor vstore vref ready vdd vss monitor

* Wire loads of the leaves simulated as schematics; an extracted netlist carries its own
xrectifier_wires rfrec vstore vss rectifier_wires
xdifferentiator_wires vstore vref held_a held_b vss differentiator_wires
xstrongarm_wires dec done vss strongarm_wires
xmonitor_wires vstore vref ready vss monitor_wires
.ends harvester
