harvest: whole harvester from reset at -10 dBm into 100 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/harvester.spice
.include spice/coil.spice
.include spice/wire_loads.spice

* Antenna, -10 dBm available from 50 ohm
vantenna antenna 0 dc 0 sin(0 0.2 900e6)
rantenna antenna rfin 50

* Coil off the core
xcoil rfin rfrec coil lscale=1

* Harvester
xtop rfin rfrec vstore vref vdd 0 b0 b1 b2 b3 b4 track_a track_b latch dec done ready harvester

* Store and load
cstore vstore 0 2p
rload vstore 0 100k

* Loop supply and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.8
rreference reference vref 10k

* Clock and reset with 1 ns edges
* Reset is pulsed low after time zero, because the logic sees only edges.
vclock clock 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vreset reset 0 pwl(0 {vdd} 5n {vdd} 6n 0 100n 0 101n {vdd})

* Tuner logic
* d_cosim maps the first node of each list to the top bit of its vector.
* A list shorter than the vector shifts every bit without an error, so code_out
* is listed too and left on digital nodes.
* Run mode, so mode and code_in are held at ground.
aread [clock reset dec done 0] [clock_d reset_d dec_d done_d low_d] to_logic
atuner [low_d low_d low_d low_d low_d low_d low_d done_d dec_d reset_d clock_d]
+ [code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d latch_d track_b_d track_a_d b4_d b3_d b2_d b1_d b0_d]
+ tuner
adrive [latch_d track_b_d track_a_d b4_d b3_d b2_d b1_d b0_d] [latch track_b track_a b4 b3 b2 b1 b0] from_logic
.model tuner d_cosim simulation="$ROOT/build/cosim/tuner_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(vstore) v(b0) v(b1) v(b2) v(b3) v(b4) v(track_a) v(track_b) v(latch) v(dec) v(done)
tran 20p 12.25u 0 20p
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / vdd_level
let square = v(vstore) * v(vstore)
meas tran vmean avg v(vstore) from=10.25u to=12.25u
meas tran vsquare avg square from=10.25u to=12.25u
meas tran code_final find code at=12.2u
let eff = 100 * vsquare / 100k / 100u
echo "vout_v = $&vmean"
echo "final_code = $&code_final"
echo "eff_pct = $&eff"
.endc
.end
