band bank differential capacitance at every code, 2.45 GHz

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
let w = 2*pi*2.45e9
let cap = vector(32)

let code = 0
while code < 32
  let bits = code
  let k = 0
  while k < 5
    let level = bits - 2*floor(bits/2)
    alterparam b$&k = $&level
    let bits = floor(bits/2)
    let k = k + 1
  end
  reset
  ac lin 1 2.45e9 2.45e9
  let c = imag(i(vsense)/(v(p) - v(m)))/const.w*1e15
  setplot const
  let cap[code] = ac1.c
  echo "c_code{$&code}_ff = $&c"
  destroy ac1
  let code = code + 1
end

* steps against the mean step
let step = cap[1,31] - cap[0,30]
let mean = (cap[31] - cap[0])/31
let step_ratio_max = vecmax(step)/mean
let step_ratio_min = vecmin(step)/mean
echo "mean_step_ff = $&mean"
echo "step_ratio_max = $&step_ratio_max"
echo "step_ratio_min = $&step_ratio_min"
.endc
.end
