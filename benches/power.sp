power: loop blocks clocked at 2 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/wire_loads.spice

* Store at a steady 1.0 V behind the rectifier's output resistance
vrectifier rectified 0 1.5
rrectifier rectified vstore 50k
cstore vstore 0 2p
rload vstore 0 100k

* Loop blocks on their own supply, bank drivers and logic apart
vloop vdd_loop 0 {vdd}
vlogic vdd 0 {vdd}
vreference reference 0 0.8
rreference reference vref 10k
xdifferentiator vstore vref track_a track_b held_a held_b vdd_loop 0 differentiator
xstrongarm held_b held_a latch dec done vdd_loop 0 strongarm
xmonitor vstore vref ready vdd_loop 0 monitor
xdifferentiator_wires vstore vref held_a held_b 0 differentiator_wires
xstrongarm_wires dec done 0 strongarm_wires
xmonitor_wires vstore vref ready 0 monitor_wires

* Clock and reset with 1 ns edges
vclock clock 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vreset reset 0 pwl(0 {vdd} 5n {vdd} 6n 0 100n 0 101n {vdd})

* Tuner logic
* d_cosim maps the first node of each list to the top bit of its vector.
* A list shorter than the vector shifts every bit without an error, so code_out
* is listed too and left on digital nodes.
* Freeze mode (10) keeps one decision a clock, the loop's highest rate: in run mode
* the flat store reads as falls, and the slow step would decide every eighth clock.
aread [clock reset dec done 0 vdd] [clock_d reset_d dec_d done_d low_d high_d] to_logic
atuner [low_d low_d low_d low_d low_d high_d low_d done_d dec_d reset_d clock_d]
+ [code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d latch_d track_b_d track_a_d b4_d b3_d b2_d b1_d b0_d]
+ tuner
adrive [latch_d track_b_d track_a_d] [latch track_b track_a] from_logic
.model tuner d_cosim simulation="$ROOT/build/cosim/tuner_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.csparam vdd_level={vdd}

.control
set num_threads=1
save i(vloop) v(done) v(latch)
tran 0.2n 5.75u 0 1n
meas tran supply avg i(vloop) from=0.75u to=5.75u
let half = vdd_level / 2
meas tran tenth when v(done)=$&half rise=10
let tenth_us = 1e6 * tenth
let power = -1e6 * supply * vdd_level
echo "tenth_decision_us = $&tenth_us"
echo "power_uw = $&power"
.endc
.end
