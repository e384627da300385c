strongarm offset, power and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/strongarm.spice

.param vdd=1.8
.param vcm=0.8
* ramp of inp - inn: -6 mV to +12 mV over 48 cycles, 0.375 mV a cycle
.param ramp_start=-6m ramp_slope={18m/24u}
* second run: inp - inn = vos + od and vos - od on alternate cycles
.param ramp_on=1 vos=3m od=1m
.csparam vdd_value={vdd}
.csparam vdd_half={vdd/2}

* device under test
xdut inp inn latch dec done vdd vss strongarm
vsupply vdd 0 {vdd}
vground vss 0 0

* logic bridge inputs as loads
cdec dec 0 5f
cdone done 0 5f

* latch from the logic, 2 MHz, raised 10 ns after the clock falls
vlatch latch_drive 0 pulse(0 {vdd} 260n 1n 1n 100n 500n)
rlatch latch_drive latch 1k

* held inputs: 200 fF hold capacitors charged through 10 kohm
valternate alternate 0 pulse(-1 1 0 1n 1n 499n 1000n)
binp inp_source 0 v = {vcm} + 0.5*({ramp_on}*({ramp_start} + {ramp_slope}*time) + (1 - {ramp_on})*({vos} + {od}*v(alternate)))
binn inn_source 0 v = {vcm} - 0.5*({ramp_on}*({ramp_start} + {ramp_slope}*time) + (1 - {ramp_on})*({vos} + {od}*v(alternate)))
rinp inp_source inp 10k
rinn inn_source inn 10k
chold_p inp 0 200f
chold_n inn 0 200f

.control
set num_threads=1
save v(dec) v(done) v(latch) v(inp_source) v(inn_source) vsupply#branch

* run 1: slow ramp across the decision
echo "strongarm: ramp of inp - inn from -6 to +12 mV over 48 cycles"
tran 0.2n 24u
* dec as the logic reads it, at each rising clock edge
let offset_ok = 1
let first_high = -1
let later_low = 0
let cycle = 0
while cycle < 48
  let sample_time = cycle*500n + 495n
  meas tran dec_sample find v(dec) at=sample_time > /dev/null
  if dec_sample > vdd_half
    if first_high < 0
      let first_high = cycle
    end
  else
    if first_high >= 0
      let later_low = 1
    end
  end
  let cycle = cycle + 1
end
if first_high < 1
  echo "strongarm: dec never rose, or was high at -6 mV, no offset"
  let offset_ok = 0
end
if later_low > 0
  echo "strongarm: dec fell again after rising, no offset"
  let offset_ok = 0
end
let vos_found = 3m
if offset_ok > 0
  let decide_time = first_high*500n + 280n
  meas tran diff_p find v(inp_source) at=decide_time > /dev/null
  meas tran diff_n find v(inn_source) at=decide_time > /dev/null
  let vos_found = diff_p - diff_n
  let offset_mv = 1000*vos_found
  echo "strongarm: dec first high in cycle $&first_high"
  echo "offset_mv = $&offset_mv"
end
* keep the verdict across the next run, whose plot is new
set offset_state = "$&offset_ok"
set vos_value = "$&vos_found"

* run 2: 1 mV either side of the offset, dec toggling every cycle
echo "strongarm: alternating 1 mV overdrive around the offset, 10 cycles"
alterparam ramp_on = 0
alterparam vos = $vos_value
reset
tran 0.1n 5u
meas tran supply_current avg vsupply#branch from=1u to=5u > /dev/null
let power_uw = -1e6*supply_current*vdd_value

* delay in cycle 2 (rose) and cycle 3 (fell)
let delay_ok = $offset_state
let latch_up2 = -1
let latch_up3 = -1
let done_up2 = -1
let done_up3 = -1
meas tran latch_up2 when v(latch)=vdd_half rise=3 > /dev/null
meas tran latch_up3 when v(latch)=vdd_half rise=4 > /dev/null
meas tran done_up2 when v(done)=vdd_half rise=3 > /dev/null
meas tran done_up3 when v(done)=vdd_half rise=4 > /dev/null
meas tran dec_rose find v(dec) at=1.45u > /dev/null
meas tran dec_fell find v(dec) at=1.95u > /dev/null
if latch_up2 < 0 | latch_up3 < 0 | done_up2 < 0 | done_up3 < 0
  echo "strongarm: a latch or done edge is missing, no delay"
  let delay_ok = 0
end
if dec_rose < vdd_half | dec_fell > vdd_half
  echo "strongarm: dec did not follow 1 mV overdrive, no delay"
  let delay_ok = 0
end
let delay_rose = done_up2 - latch_up2
let delay_fell = done_up3 - latch_up3
let delay_ns = 1e9*delay_rose
if delay_fell > delay_rose
  let delay_ns = 1e9*delay_fell
end
if delay_ns > 100
  echo "strongarm: done came after latch fell, no delay"
  let delay_ok = 0
end

* figures
if delay_ok > 0
  echo "delay_ns = $&delay_ns"
end
echo "power_uw = $&power_uw"
.endc
.end
