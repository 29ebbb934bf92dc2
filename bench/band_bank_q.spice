band bank differential capacitance and q at 2.3 GHz

.param b0=0 b1=0 b2=0 b3=0 b4=0 rsrc=10

vsupply vdd 0 dc {vdd}

* bits from static levels through a gate-driver impedance
vbit0 l0 0 dc {b0*vdd}
vbit1 l1 0 dc {b1*vdd}
vbit2 l2 0 dc {b2*vdd}
vbit3 l3 0 dc {b3*vdd}
vbit4 l4 0 dc {b4*vdd}
rbit0 l0 bit0 1k
rbit1 l1 bit1 1k
rbit2 l2 bit2 1k
rbit3 l3 bit3 1k
rbit4 l4 bit4 1k

* differential drive at the tank common mode
vdrvp drvp 0 dc {vdd/2} ac 0.5
vdrvm drvm 0 dc {vdd/2} ac -0.5
vsense drvp sp 0
rp sp p {rsrc}
rm drvm m {rsrc}
xbank p m bit0 bit1 bit2 bit3 bit4 vdd 0 band_bank

.control
set num_threads=1
let w = 2*pi*2.3e9
set qmin = 1e9

* every bit alone, then all on, then all off
foreach code 1 2 4 8 16 31 0
  let bits = $code
  let k = 0
  while k < 5
    let bit = floor(bits/2) * 2
    let level = bits - bit
    alterparam b$&k = $&level
    let bits = bits/2 - level/2
    let k = k + 1
  end
  reset
  ac lin 1 2.3e9 2.3e9
  let y = i(vsense)/(v(p) - v(m))
  let cap = imag(y)/w*1e15
  let qual = imag(y)/real(y)
  echo "c_code{$code}_ff = $&cap"
  echo "q_code{$code} = $&qual"
  if $code > 0
    if qual < $qmin
      set qmin = $&qual
    end
  end
  set cap_$code = $&cap
  destroy ac1
end

let lsb = $cap_1 - $cap_0
let bit1 = ($cap_2 - $cap_0)/2
let bit2 = ($cap_4 - $cap_0)/4
let bit3 = ($cap_8 - $cap_0)/8
let bit4 = ($cap_16 - $cap_0)/16
let step = ($cap_16 - $cap_0) - ($cap_1 + $cap_2 + $cap_4 + $cap_8 - 4*$cap_0)
echo "lsb_ff = $&lsb"
echo "unit_bit1_ff = $&bit1"
echo "unit_bit2_ff = $&bit2"
echo "unit_bit3_ff = $&bit3"
echo "unit_bit4_ff = $&bit4"
echo "step_15_16_ff = $&step"
echo "c_off_ff = $cap_0"
echo "c_on_ff = $cap_31"
echo "q_min_on = $qmin"
.endc
.end
