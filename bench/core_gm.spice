vco_core differential conductance at the start-up frequency and the code-0 tail current

.param itail=200u ibias=20u

vsupply vdd 0 dc {vdd}
xcore p m tail vbn ibn vdd 0 vco_core

* bias as the tail DAC gives it at code 0: 10 units into TAIL, one unit into the replica
itail tail 0 dc {itail}
ibias ibn 0 dc {ibias}

* holds P and M together at DC like the coil, open at the test frequency
lhold p m 1
itest m p dc 0 ac 1

.control
option num_threads=1
op
let tail_mv = v(tail) * 1000
let cm_mv = 500 * (v(p) + v(m))
let vbn_mv = v(vbn) * 1000
echo tail_mv = $&tail_mv
echo cm_mv = $&cm_mv
echo vbn_mv = $&vbn_mv
ac lin 1 2.25g 2.25g
let y = 1 / (v(p) - v(m))
let g_ms = -real(y) * 1e3
let c_ff = imag(y) / (2 * pi * 2.25e9) * 1e15
echo neg_g_ms = $&g_ms
echo c_diff_ff = $&c_ff
.endc
.end
