* Estimated wire loads
* One subcircuit a leaf, on the leaf's own ports, for a leaf simulated as its
* schematic. A drawn leaf's extracted netlist carries its own wiring, so leave
* its estimate out with it.

* RF feed and output strap
.subckt rectifier_wires rf vstore vss
crf rf vss 30f
cstore vstore vss 20f
.ends rectifier_wires

* Store sense and hold nodes
.subckt differentiator_wires vin vref out_a out_b vss
cvin vin vss 5f
cvref vref vss 5f
couta out_a vss 3f
coutb out_b vss 3f
.ends differentiator_wires

* Comparator outputs
.subckt strongarm_wires dec done vss
cdec dec vss 3f
cdone done vss 3f
.ends strongarm_wires

* Monitor sense
.subckt monitor_wires vin vref ready vss
cvin vin vss 5f
cvref vref vss 3f
cready ready vss 3f
.ends monitor_wires
