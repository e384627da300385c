monitor start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/monitor.spice
.param vdd=1.8
.param ramp=10u
.param vref_start=0.1u vref_end=0.5u
.csparam vdd_level={vdd}

* supply ramps from zero at 1 us
vsupply vdd 0 pwl(0 0 1u 0 {1u + ramp} {vdd})

* reference ramps before, with or after the supply
vvref vref_source 0 pwl(0 0 {vref_start} 0 {vref_end} 0.8)

* store held at 0.72 V: READY must stay low
vlow vin_low_source 0 0.72
rlow vin_low_source vin_low 10k
rvref_low vref_source vref_low 10k
xlow vin_low vref_low ready_low vdd 0 monitor
cready_low ready_low 0 10f

* store held at 0.90 V: READY must rise
vhigh vin_high_source 0 0.90
rhigh vin_high_source vin_high 10k
rvref_high vref_source vref_high 10k
xhigh vin_high vref_high ready_high vdd 0 monitor
cready_high ready_high 0 10f

.control
set num_threads=1
let half = vdd_level / 2
foreach ramp_time 10u 1m
  * Reference order: 1 before the supply, 2 with it, 3 after it
  foreach order 1 2 3
    * Place the reference ramp
    let supply_start = 1u
    let supply_end = 1u + $ramp_time
    if $order = 1
      set order_name = before
      let reference_start = 0.1u
      let reference_end = 0.5u
    end
    if $order = 2
      set order_name = with
      let reference_start = supply_start
      let reference_end = supply_end
    end
    if $order = 3
      set order_name = after
      let reference_start = supply_end + 5u
      let reference_end = reference_start + $ramp_time
    end
    let settled = supply_end
    if reference_end > settled
      let settled = reference_end
    end
    * The monitor holds READY low for its VREF-good delay of up to about 0.7 ms, so the run goes on 1.5 ms
    let finish = settled + 1.5m
    let bias_from = finish - 10u
    let step = $ramp_time / 500
    * Steps of up to 1 us through the long hold; the ramps' corners are breakpoints
    let max_step = 1u
    set start_value = "$&reference_start"
    set end_value = "$&reference_end"
    alterparam ramp=$ramp_time
    alterparam vref_start=$start_value
    alterparam vref_end=$end_value
    reset
    save v(ready_low) v(ready_high) v(vref_low) @m.xlow.xmrefp2.msky130_fd_pr__pfet_01v8[id]
    tran $&step $&finish 0 $&max_step
    echo "startup: supply ramp $ramp_time, reference $order_name the supply, done"

    * Reference branch current once settled
    let bias = 0
    meas tran bias avg @m.xlow.xmrefp2.msky130_fd_pr__pfet_01v8[id] from=$&bias_from to=$&finish > /dev/null
    let bias_nanoamps = abs(bias) * 1e9
    if bias_nanoamps > 0
      echo "bias_na = $&bias_nanoamps"
    else
      echo "startup: no bias current measured"
    end

    * Highest READY at 0.72 V once the supply is up
    let peak_low = -1
    meas tran peak_low max v(ready_low) from=$&supply_end to=$&finish > /dev/null
    echo "startup: READY peaks at $&peak_low V at 0.72 V after the supply settles"

    * Last time READY at 0.90 V was low, against the end of the run
    * A vector search, not a measure, so that a READY that never rises leaves the figures below standing.
    let low_times = time * (v(ready_high) lt half)
    let rise_high = vecmax(low_times)
    let rise_margin_us = (finish - rise_high) * 1e6
    echo "startup: READY at 0.90 V last low at $&rise_high s, $&rise_margin_us us before the end"

    * READY at the end, for each store level
    let last = length(time) - 1
    let end_time = time[last]
    let ready_low_end = v(ready_low)[last]
    let ready_high_end = v(ready_high)[last]
    let reference_final = v(vref_low)[last]
    echo "startup: at $&end_time s VREF $&reference_final V, READY $&ready_low_end V at 0.72 V, $&ready_high_end V at 0.90 V"
    if end_time > 0.999*finish
      let low_ok = 0
      if ready_low_end < half
        let low_ok = 1
      end
      echo "ready_low_072 = $&low_ok"
      let high_ok = 0
      if ready_high_end > half
        let high_ok = 1
      end
      echo "ready_high_090 = $&high_ok"
    else
      echo "startup: the run stopped early, no READY figures"
    end
  end
end
.endc
.end
