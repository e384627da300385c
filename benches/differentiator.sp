differentiator bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/differentiator.spice

* Cycle plan, 2 MHz, clk rises at 100 ns + 500 ns * k
*   clk rise: track_a falls, the code steps 3 ns later, track_b rises 5 ns later
*   clk fall at 250 ns: track_b falls; the comparator reads A and B at 260 ns
*   done at about 262 ns: track_a rises at 265 ns, the cell delays it
* Cycle 0 is flat from rest, cycle 1 steps up 10 mV, cycle 2 is flat,
* cycle 3 steps down 10 mV.

* Supply for plain ngspice runs; signoff sets the corner's vdd
.param vdd=1.8
.param vstore=1.01
.param dvs=10.1m
.csparam vsupply={vdd}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Reference through 10 kohm, shared with the monitor
vref vref_src 0 0.8
rref vref_src vref 10k

* Store: 2 pF store and 1.5 pF of the rectifier behind 1 kohm, 100 kohm load
* The source ramps 10 mV in 100 ns, so the store completes each step inside
* the 250 ns window and step_up_mv / 10 mV is the gain of the cell.
* 1.01 V and 10.1 mV at the source are 1.00 V and 10 mV on the store.
vsrc src 0 pwl(0 {vstore} 603n {vstore} 703n {vstore+dvs} 1603n {vstore+dvs} 1703n {vstore})
rsrc src vin 1k
cstore vin 0 2p
crect vin 0 1.5p
rload vin 0 100k

* Phases from the logic, 1 ns edges through 1 kohm
vta ta_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 365n 0 366n {vdd}
+ 600n {vdd} 601n 0 865n 0 866n {vdd}
+ 1100n {vdd} 1101n 0 1365n 0 1366n {vdd}
+ 1600n {vdd} 1601n 0 1865n 0 1866n {vdd})
rta ta_src ta 1k
vtb tb_src 0 pwl(0 0 105n 0 106n {vdd} 350n {vdd} 351n 0
+ 605n 0 606n {vdd} 850n {vdd} 851n 0
+ 1105n 0 1106n {vdd} 1350n {vdd} 1351n 0
+ 1605n 0 1606n {vdd} 1850n {vdd} 1851n 0)
rtb tb_src tb 1k

* Cell under test, comparator gates as load
xdut vin vref ta tb out_a out_b vdd vss differentiator
cina out_a 0 30f
cinb out_b 0 30f

* Time constant: a second cell, A holds from 50 ns and B tracks D,
* a fast 10 mV step on its vin at 100 ns, own supply
vdd2 vdd2 0 {vdd}
vref2 vref2_src 0 0.8
rref2 vref2_src vref2 10k
vin2 vin2_src 0 pwl(0 1.0 100n 1.0 101n 1.01)
rin2 vin2_src vin2 1k
vta2 ta2_src 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rta2 ta2_src ta2 1k
xtau vin2 vref2 ta2 vdd2 tau_a tau_b vdd2 vss differentiator
cina2 tau_a 0 30f
cinb2 tau_b 0 30f

.save v(out_a) v(out_b) v(ta) v(xdut.sa) i(vdd) v(tau_b) v(vref2)

.control
set num_threads=1
let sentinel = 1e30
tran 0.1n 2100n

* Run check: the transient reached its end
let runok = 0
let tend = sentinel
meas tran tend max time
let vrest = sentinel
meas tran vrest find v(out_a) at=99n
if tend < 1e29 & vrest < 1e29
  if tend > 2.099e-6 & vrest > 0.75 & vrest < 0.85
    let runok = 1
  end
end
if runok < 0.5
  echo "differentiator: the transient did not finish or A does not rest at VREF, no figures"
end

if runok > 0.5
  echo "supply $&vsupply V"

  * Held B - A, read at 260 ns into each cycle
  let up_a = sentinel
  let up_b = sentinel
  let flat_a = sentinel
  let flat_b = sentinel
  let down_a = sentinel
  let down_b = sentinel
  meas tran up_a find v(out_a) at=860n
  meas tran up_b find v(out_b) at=860n
  meas tran flat_a find v(out_a) at=1360n
  meas tran flat_b find v(out_b) at=1360n
  meas tran down_a find v(out_a) at=1860n
  meas tran down_b find v(out_b) at=1860n
  if up_a < 1e29 & up_b < 1e29
    let step_up = 1000 * (up_b - up_a)
    echo "step_up_mv = $&step_up"
  end
  if flat_a < 1e29 & flat_b < 1e29
    let step_flat = 1000 * (flat_b - flat_a)
    echo "step_flat_mv = $&step_flat"
  end
  if down_a < 1e29 & down_b < 1e29
    let step_down = 1000 * (down_b - down_a)
    echo "step_down_mv = $&step_down"
  end

  * Rising delay of track_a inside the cell, cycle 2
  let half = vsupply / 2
  let tdel = sentinel
  meas tran tdel trig v(ta) val=$&half rise=1 td=1200n targ v(xdut.sa) val=$&half rise=1 td=1200n
  if tdel < 1e29 & tdel > 0
    let track_a_delay = 1e9 * tdel
    echo "track_a_delay_ns = $&track_a_delay"
  end

  * Supply power over cycles 1 to 3
  let iavg = sentinel
  meas tran iavg avg i(vdd) from=600n to=2100n
  if iavg < 1e29
    let power = -1e6 * iavg * vsupply
    echo "power_uw = $&power"
  end

  * Time constant of D from the decay of the tracked step
  let tau1 = sentinel
  let tau2 = sentinel
  let ref1 = sentinel
  let ref2 = sentinel
  meas tran tau1 find v(tau_b) at=300n
  meas tran tau2 find v(tau_b) at=2000n
  meas tran ref1 find v(vref2) at=300n
  meas tran ref2 find v(vref2) at=2000n
  if tau1 < 1e29 & tau2 < 1e29 & ref1 < 1e29 & ref2 < 1e29
    let ratio = (tau1 - ref1) / (tau2 - ref2)
    if ratio > 1
      let tau = 1.7 / ln(ratio)
      echo "tau_us = $&tau"
    end
  end
end
.endc
.end
