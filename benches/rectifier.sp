rectifier alone: store level at 0.75 V of RF into 100 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/rectifier.spice

* Two copies, precharged 0.3 V apart. The store level is a steady state
* only where both agree, so the bench prints no level otherwise.
.param rf_amplitude=0.75
.param low_start=1.0 high_start=1.3

* Ideal 900 MHz drive, no source resistance
vrf rf 0 dc 0 sin(0 {rf_amplitude} 900e6)

* Store and load, each copy
xlow rf store_low 0 rectifier
cstore_low store_low 0 2p
rload_low store_low 0 100k
xhigh rf store_high 0 rectifier
cstore_high store_high 0 2p
rload_high store_high 0 100k

* Precharge
* Stage k at k/4 of the store, and pump node k at the mean of its swing,
* (2k - 1)/8 of the store. The limiter's stack at thirds of the store.
.ic v(store_low)={low_start} v(xlow.stage3)={0.75 * low_start} v(xlow.stage2)={0.5 * low_start}
+ v(xlow.stage1)={0.25 * low_start} v(xlow.pump4)={0.875 * low_start} v(xlow.pump3)={0.625 * low_start}
+ v(xlow.pump2)={0.375 * low_start} v(xlow.pump1)={0.125 * low_start}
+ v(xlow.limit1)={0.67 * low_start} v(xlow.limit2)={0.33 * low_start}
.ic v(store_high)={high_start} v(xhigh.stage3)={0.75 * high_start} v(xhigh.stage2)={0.5 * high_start}
+ v(xhigh.stage1)={0.25 * high_start} v(xhigh.pump4)={0.875 * high_start} v(xhigh.pump3)={0.625 * high_start}
+ v(xhigh.pump2)={0.375 * high_start} v(xhigh.pump1)={0.125 * high_start}
+ v(xhigh.limit1)={0.67 * high_start} v(xhigh.limit2)={0.33 * high_start}

.control
set num_threads=1
save v(store_low) v(store_high)
echo "rectifier: 0.75 V of RF at 900 MHz into 100 kohm and 2 pF, from 1.0 and 1.3 V"
tran 10p 3u 0 10p uic
meas tran low_mean avg v(store_low) from=2.5u to=3u
meas tran high_mean avg v(store_high) from=2.5u to=3u
meas tran low_early avg v(store_low) from=1.5u to=2u
let spread = abs(high_mean - low_mean)
let drift = abs(low_mean - low_early)
let spread_mv = 1000 * spread
let drift_mv = 1000 * drift
echo "rectifier: store $&low_mean V from the low start, $&high_mean V from the high start"
echo "spread_mv = $&spread_mv"
echo "drift_mv = $&drift_mv"
if spread < 0.01
  let level = (low_mean + high_mean) / 2
  echo "store_v = $&level"
else
  echo "rectifier: the two starts disagree by $&spread_mv mV; no store level"
end
.endc
.end
