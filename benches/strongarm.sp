strongarm offset, power and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/strongarm.spice

.param vdd=1.8
.param vcm=0.8
.csparam vdd_value={vdd}
.csparam vdd_half={vdd/2}
.csparam vcm_value={vcm}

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
* The control section moves these sources between decisions.
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 10k
rinn inn_source inn 10k
chold_p inp 0 200f
chold_n inn 0 200f

.control
set num_threads=1
* Tighten reltol because the default moves the offset by up to 0.1 mV
* with the time step, and each decision turns on tens of microvolts.
option reltol=1e-4
save v(dec) v(done) v(latch) vsupply#branch

* Cycle plan, one decision a cycle, inputs set 100 ns into the cycle
* The run stops there, reads the last decision and moves the inputs.
*   0 and 1: the bracket ends, -6 mV must read fell and +12 mV rose
*   2 to 10: bisection of the bracket, 18 mV over 2^9
*   11 to 15: offset -1, +1, -1, +1, -1 mV for delay and power
let cycles = 16
let period = 500n
let k = 1
while k < cycles
  let stop_time = k*period + 100n
  stop when time = $&stop_time
  let k = k + 1
end
let below = -6m
let above = 12m
let bisect_first = 2
let bisect_last = 10
let toggle_first = 11
let offset_ok = 1
let resolved_ok = 1
let low_level = 0.2*vdd_value
let high_level = 0.8*vdd_value
let offset_found = 0

* Run and steer the inputs cycle by cycle
echo "strongarm: bisection of inp - inn over $&cycles decisions"
let difference = below
let half_difference = difference/2
let plus = vcm_value + half_difference
let minus = vcm_value - half_difference
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 1n 8u 0 0.5n
let k = 1
while k <= cycles
  * Read the previous cycle's decision
  let dec_now = v(dec)[length(v(dec)) - 1]
  let rose = 0
  if dec_now > high_level
    let rose = 1
  else
    if dec_now > low_level
      let resolved_ok = 0
      echo "strongarm: cycle $&k unresolved, dec at $&dec_now V"
    end
  end
  let previous = k - 1
  let difference_mv = 1000*difference
  echo "strongarm: cycle $&previous, inp - inn $&difference_mv mV, rose $&rose"

  * Check the bracket ends
  if previous = 0 & rose = 1
    echo "strongarm: rose at -6 mV, no offset"
    let offset_ok = 0
  end
  if previous = 1 & rose = 0
    echo "strongarm: fell at +12 mV, no offset"
    let offset_ok = 0
  end

  * Narrow the bracket
  if previous >= bisect_first & previous <= bisect_last
    if rose = 1
      let above = difference
    else
      let below = difference
    end
  end
  let offset_found = (below + above)/2

  * Choose the next input
  if k < cycles
    if k = 1
      let difference = above
    end
    if k >= bisect_first & k <= bisect_last
      let difference = (below + above)/2
    end
    if k >= toggle_first
      let difference = offset_found - 1m
      let pair = (k - toggle_first)/2
      if pair - floor(pair) > 0.25
        let difference = offset_found + 1m
      end
    end
    let half_difference = difference/2
    let plus = vcm_value + half_difference
    let minus = vcm_value - half_difference
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    resume
  end
  let k = k + 1
end
let offset_mv = 1000*offset_found
let width_mv = 1000*(above - below)
echo "strongarm: offset bracket $&width_mv mV wide"

* Offset
if offset_ok > 0 & resolved_ok > 0
  echo "offset_mv = $&offset_mv"
else
  echo "strongarm: no offset figure"
end

* Delay in cycle 12 (rose) and cycle 13 (fell), 1 mV overdrive
let delay_ok = offset_ok*resolved_ok
let latch_up12 = -1
let latch_up13 = -1
let done_up12 = -1
let done_up13 = -1
meas tran latch_up12 when v(latch)=vdd_half rise=13 > /dev/null
meas tran latch_up13 when v(latch)=vdd_half rise=14 > /dev/null
meas tran done_up12 when v(done)=vdd_half rise=13 > /dev/null
meas tran done_up13 when v(done)=vdd_half rise=14 > /dev/null
meas tran dec_rose find v(dec) at=6.45u > /dev/null
meas tran dec_fell find v(dec) at=6.95u > /dev/null
if latch_up12 < 0 | latch_up13 < 0 | done_up12 < 0 | done_up13 < 0
  echo "strongarm: a latch or done edge is missing, no delay"
  let delay_ok = 0
end
if dec_rose < vdd_half | dec_fell > vdd_half
  echo "strongarm: dec did not follow 1 mV overdrive, no delay"
  let delay_ok = 0
end
let delay_rose = done_up12 - latch_up12
let delay_fell = done_up13 - latch_up13
let delay_ns = 1e9*delay_rose
if delay_fell > delay_rose
  let delay_ns = 1e9*delay_fell
end
if delay_ns > 100
  echo "strongarm: done came after latch fell, no delay"
  let delay_ok = 0
end
if delay_ok > 0
  echo "delay_ns = $&delay_ns"
end

* Power over four toggling decisions, cycles 12 to 15
meas tran supply_current avg vsupply#branch from=6u to=8u > /dev/null
let power_uw = -1e6*supply_current*vdd_value
echo "power_uw = $&power_uw"
.endc
.end
