band bank lsb capacitance and all-on q at 2.3 GHz

.param rsrc=10

vsupply vdd 0 dc {vdd}
vhigh high 0 dc {vdd}

* three banks: all bits off, code 1 and all bits on, bits through a gate-driver impedance
rlow0 0 off 1k
rhigh0 high on 1k

* differential drive at the tank common mode
vdrvp drvp 0 dc {vdd/2} ac 0.5
vdrvm drvm 0 dc {vdd/2} ac -0.5

vsense0 drvp sp0 0
rp0 sp0 p0 {rsrc}
rm0 drvm m0 {rsrc}
xbank0 p0 m0 off off off off off vdd 0 band_bank

vsense1 drvp sp1 0
rp1 sp1 p1 {rsrc}
rm1 drvm m1 {rsrc}
xbank1 p1 m1 on off off off off vdd 0 band_bank

vsense31 drvp sp31 0
rp31 sp31 p31 {rsrc}
rm31 drvm m31 {rsrc}
xbank31 p31 m31 on on on on on vdd 0 band_bank

.control
option num_threads=1
ac lin 1 2.3e9 2.3e9
let w = 2 * pi * 2.3e9
let y0 = i(vsense0) / (v(p0) - v(m0))
let y1 = i(vsense1) / (v(p1) - v(m1))
let y31 = i(vsense31) / (v(p31) - v(m31))
let c_off = imag(y0) / w * 1e15
let c_on = imag(y31) / w * 1e15
let lsb = (imag(y1) - imag(y0)) / w * 1e15
let q_on = imag(y31) / real(y31)
let q_off = imag(y0) / real(y0)
echo c_off_ff = $&c_off
echo c_on_ff = $&c_on
echo lsb_ff = $&lsb
echo q_on = $&q_on
echo q_off = $&q_off
.endc
.end
