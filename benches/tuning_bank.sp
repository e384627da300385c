tuning bank capacitance and Q at 900 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tuning_bank.spice

* Supply for plain ngspice runs; signoff sets the corner's vdd
.param vdd=1.8
.param freq=900e6
.csparam vsupply={vdd}
.csparam omega={2 * 3.141592653589793 * freq}

vdd vdd 0 {vdd}

* The off drains and the mid-rail are set by pA leakage, which the default gmin and abstol
* would swamp, so both are lowered for this deck.
.option gmin=1e-15 abstol=1e-16

* Bit levels, each through 1 kohm
rhigh vdd high 1k
rlow 0 low 1k

* One copy of the bank per code: 0, each bit alone (xb0 to xb4), and 31.
* rfrec is driven through 50 ohm by a 1 V AC source, and rfin sees the antenna's 50 ohm.
* The admittance at rfrec is the source current over v(rfrec).
vs0 s0 0 dc 0 ac 1
rs0 s0 r0 50
rin0 f0 0 50
x0 f0 r0 low low low low low vdd 0 tuning_bank

vsb0 sb0 0 dc 0 ac 1
rsb0 sb0 rb0 50
rinb0 fb0 0 50
xb0 fb0 rb0 high low low low low vdd 0 tuning_bank

vsb1 sb1 0 dc 0 ac 1
rsb1 sb1 rb1 50
rinb1 fb1 0 50
xb1 fb1 rb1 low high low low low vdd 0 tuning_bank

vsb2 sb2 0 dc 0 ac 1
rsb2 sb2 rb2 50
rinb2 fb2 0 50
xb2 fb2 rb2 low low high low low vdd 0 tuning_bank

vsb3 sb3 0 dc 0 ac 1
rsb3 sb3 rb3 50
rinb3 fb3 0 50
xb3 fb3 rb3 low low low high low vdd 0 tuning_bank

vsb4 sb4 0 dc 0 ac 1
rsb4 sb4 rb4 50
rinb4 fb4 0 50
xb4 fb4 rb4 low low low low high vdd 0 tuning_bank

vs31 s31 0 dc 0 ac 1
rs31 s31 r31 50
rin31 f31 0 50
x31 f31 r31 high high high high high vdd 0 tuning_bank

* rfin alone for C1, driven the same way with rfrec open to AC
vsc1 sc1 0 dc 0 ac 1
rsc1 sc1 fin 50
rrin rin 0 1g
xin fin rin low low low low low vdd 0 tuning_bank

.control
set num_threads=1
let sentinel = 1e30

* Operating point: the off drains and the mid-rail
op
let middle = v(x0.middle)
let drain_low = v(x0.bottom0)
let drain_high = v(x0.bottom0)
foreach bit 0 1 2 3 4
  let drain = v(x0.bottom{$bit})
  echo "drain{$bit}_v = $&drain"
  if drain < drain_low
    let drain_low = drain
  end
  if drain > drain_high
    let drain_high = drain
  end
end
echo "tuning_bank: middle $&middle V, off drains $&drain_low to $&drain_high V at VDD $&vsupply V"
echo "middle_v = $&middle"
echo "drain_low_v = $&drain_low"
echo "drain_high_v = $&drain_high"

* Admittance at 900 MHz
ac lin 1 900e6 900e6
let y0 = (v(s0) - v(r0)) / 50 / v(r0)
let y31 = (v(s31) - v(r31)) / 50 / v(r31)
let yin = (v(sc1) - v(fin)) / 50 / v(fin)
let c_off = 1e15 * imag(y0) / omega
let c_on = 1e15 * imag(y31) / omega
let c1 = 1e15 * imag(yin) / omega
echo "tuning_bank: rfrec $&c_off fF with every bit off, $&c_on fF with every bit on"
echo "c_off_ff = $&c_off"
echo "c_on_ff = $&c_on"
echo "c1_ff = $&c1"

* Each bit from its own copy against code 0.
* The off Q is the loss of an off bit at rfrec; it counts in the bank's loss beside the on Q.
* The unit capacitors of a bit are the same in both copies, so with a = v(bottom) / v(rfrec)
* the bit's admittance is y_unit (1 - a), and y_unit = (y_bit - y0) / (a_off - a_on).
let sum_on = 0
let sum_off = 0
let q_worst = sentinel
let off_q_worst = sentinel
let ratio_worst = sentinel
let valid = 1
foreach bit 0 1 2 3 4
  let yk = (v(sb{$bit}) - v(rb{$bit})) / 50 / v(rb{$bit})
  let a_off = v(x0.bottom{$bit}) / v(r0)
  let a_on = v(xb{$bit}.bottom{$bit}) / v(rb{$bit})
  let bit_ok = 1
  if mag(a_off - a_on) < 0.05
    let bit_ok = 0
    let a_on = a_off - 1
  end
  let y_unit = (yk - y0) / (a_off - a_on)
  let y_on = y_unit * (1 - a_on)
  let y_off = y_unit * (1 - a_off)
  let bit_on = 1e15 * imag(y_on) / omega
  let bit_off = 1e15 * imag(y_off) / omega
  if real(y_on) <= 0 | bit_off <= 0
    let bit_ok = 0
  end
  if bit_ok > 0.5
    let bit_q = imag(y_on) / real(y_on)
    let bit_ratio = bit_on / bit_off
    echo "tuning_bank: bit $bit on $&bit_on fF, off $&bit_off fF, ratio $&bit_ratio, Q $&bit_q"
    echo "bit{$bit}_on_ff = $&bit_on"
    echo "bit{$bit}_off_ff = $&bit_off"
    echo "bit{$bit}_q = $&bit_q"
    let bit_off_q = imag(y_off) / real(y_off)
    echo "bit{$bit}_off_q = $&bit_off_q"
    if bit_off_q > 0 & bit_off_q < off_q_worst
      let off_q_worst = bit_off_q
    end
    let sum_on = sum_on + bit_on
    let sum_off = sum_off + bit_off
    if bit_q < q_worst
      let q_worst = bit_q
    end
    if bit_ratio < ratio_worst
      let ratio_worst = bit_ratio
    end
  else
    echo "tuning_bank: bit $bit does not switch, or has no loss or no off capacitance"
    let valid = 0
  end
end

* Bank figures, only from a complete and sane set of bits
if valid > 0.5 & q_worst < 1e29
  let bank_ratio = sum_on / sum_off
  let step = c_on - c_off
  echo "bank_ratio = $&bank_ratio"
  echo "bit_ratio_min = $&ratio_worst"
  echo "bank_q = $&q_worst"
  echo "bank_off_q = $&off_q_worst"
  echo "bank_step_ff = $&step"
else
  echo "tuning_bank: no bank figures"
end
.endc
.end
