monitor start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/monitor.spice
.param vdd=1.8
.param ramp=10u
.csparam vdd_level={vdd}

* supply ramps from zero after VREF and VSTORE are present
vsupply vdd 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vvref vref_source 0 0.8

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
  alterparam ramp=$ramp_time
  reset
  save v(ready_low) v(ready_high) @m.xlow.xmrefp2.msky130_fd_pr__pfet_01v8[id]
  if $ramp_time eq 10u
    tran 20n 40u
    let settle = 30u
    let finish = 40u
  else
    tran 1u 1.05m
    let settle = 1.04m
    let finish = 1.05m
  end
  echo "startup: supply ramp $ramp_time done"

  * reference branch current once settled
  let bias = 0
  meas tran bias avg @m.xlow.xmrefp2.msky130_fd_pr__pfet_01v8[id] from=$&settle to=$&finish > /dev/null
  let bias_nanoamps = abs(bias) * 1e9
  if bias_nanoamps > 0
    echo "bias_na = $&bias_nanoamps"
  else
    echo "startup: no bias current measured"
  end

  * READY at the end, for each store level
  let last = length(time) - 1
  let ready_low_end = v(ready_low)[last]
  let ready_high_end = v(ready_high)[last]
  echo "startup: READY $&ready_low_end V at 0.72 V, $&ready_high_end V at 0.90 V"
  if ready_low_end >= 0
    let low_ok = 0
    if ready_low_end < half
      let low_ok = 1
    end
    echo "ready_low_072 = $&low_ok"
  end
  if ready_high_end >= 0
    let high_ok = 0
    if ready_high_end > half
      let high_ok = 1
    end
    echo "ready_high_090 = $&high_ok"
  end
end
.endc
.end
