varactor small-signal capacitance and q at 2.45 GHz, tuning ends

.param rsrc=10

* one varactor at each end of the tuning range, each through its own source impedance
vtune02 vt02 0 dc 0.2
vtune10 vt10 0 dc 1.0
rtune02 vt02 t02 1k
rtune10 vt10 t10 1k

* differential drive at the tank common mode
vdrvp drvp 0 dc {vdd/2} ac 0.5
vdrvm drvm 0 dc {vdd/2} ac -0.5

vsense02 drvp sp02 0
rp02 sp02 p02 {rsrc}
rm02 drvm m02 {rsrc}
xvar02 p02 m02 t02 0 varactor

vsense10 drvp sp10 0
rp10 sp10 p10 {rsrc}
rm10 drvm m10 {rsrc}
xvar10 p10 m10 t10 0 varactor

.control
option num_threads=1
ac lin 1 2.45e9 2.45e9
let w = 2 * pi * 2.45e9
let y02 = i(vsense02) / (v(p02) - v(m02))
let y10 = i(vsense10) / (v(p10) - v(m10))
let c02 = imag(y02) / w * 1e15
let c10 = imag(y10) / w * 1e15
let q02 = imag(y02) / real(y02)
let q10 = imag(y10) / real(y10)

* tuning of the bottom band code, with the rest of the tank capacitance
let cother = 569
let tune = 100 * (sqrt((cother + c10) / (cother + c02)) - 1)
echo c_vt02_ff = $&c02
echo c_vt10_ff = $&c10
echo q_vt02 = $&q02
echo q_vt10 = $&q10
echo tune_bottom_pct = $&tune
.endc
.end
