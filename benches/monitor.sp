monitor trip and hysteresis
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/monitor.spice
.param vdd=1.8
.csparam vdd_level={vdd}

* supply up in 2 us
vsupply vdd 0 pwl(0 0 2u {vdd})

* vin: 0.6 V for 1 ms while the bias starts and the monitor's VREF-good delay (up to about 0.75 ms)
* runs out, 0.5 mV/us up through 0.70 to 0.90 V, held at 0.95 V,
* then 0.2 mV/us down through 0.78 to 0.58 V. The falling trip is slower to resolve,
* since the vin branch carries only 1/21 of the tail there, so it gets the slower ramp.
vvin vin_source 0 pwl(0 0.6 1030u 0.6 1040u 0.70 1440u 0.90 1450u 0.95 1480u 0.95 1490u 0.78 2490u 0.58)
rvin vin_source vin 10k
vvref vref_source 0 0.8
rvref vref_source vref 10k
xdut vin vref ready vdd 0 monitor
cready ready 0 10f

.control
set num_threads=1
save v(vin) v(ready) v(xdut.good) i(vsupply)
echo "monitor: triangle on vin after a 1 ms settle, 2.5 ms"
tran 50n 2500u
let half = vdd_level / 2

* READY must be low and the monitor enabled before the rising crossing
let ready_start = 2 * vdd_level
let good_start = 0
meas tran ready_start find v(ready) at=1030u > /dev/null
meas tran good_start find v(xdut.good) at=1030u > /dev/null
let started_low = 0
if ready_start < half
  if good_start > half
    let started_low = 1
  else
    echo "monitor: the monitor is not enabled at 0.6 V before the ramp, no trip figures"
  end
else
  echo "monitor: READY is not low at 0.6 V before the ramp, no trip figures"
end

* trip points at the cell's input pin
let trip_rise = -1
let trip_fall = -1
meas tran trip_rise find v(vin) when v(ready)=$&half rise=1 from=1035u > /dev/null
meas tran trip_fall find v(vin) when v(ready)=$&half fall=1 from=1485u > /dev/null
echo "monitor: rising trip $&trip_rise V, falling trip $&trip_fall V"
if started_low > 0
  if trip_rise > 0
    echo "trip_rise_v = $&trip_rise"
    if trip_fall > 0
      let hyst = trip_rise - trip_fall
      echo "hyst_v = $&hyst"
    else
      echo "monitor: READY never fell, no hysteresis figure"
    end
  else
    echo "monitor: READY never rose, no trip figure"
  end
end

* idle supply power, below and above the trip
let idle_low = 1
let idle_high = 1
meas tran idle_low avg i(vsupply) from=1020u to=1030u > /dev/null
meas tran idle_high avg i(vsupply) from=1460u to=1480u > /dev/null
if idle_low < 0
  if idle_high < 0
    let power_low = -idle_low * vdd_level * 1e6
    let power_high = -idle_high * vdd_level * 1e6
    echo "monitor: idle power $&power_low uW below the trip, $&power_high uW above"
    let power = power_low
    if power_high > power_low
      let power = power_high
    end
    echo "power_uw = $&power"
  end
end
.endc
.end
