detector and strongarm trip amplitude on a driven tank at 2.45 GHz

.param pgs=1
.param vdd=1.2
.param ftank=2.45g
.param vcm={0.75 + (vdd - 1.2) * 2.083}
.param istart=0.2m
.param istop=0.7m
.param tramp=1u
.include $ROOT/spice/coil.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vss vss 0 0

* bias lines as the macro gives them
iref vdd iref 20u
xdiode iref iref vss vss sg13_lv_nmos w=20u l=2u ng=4 m=1
vref vref_src 0 0.8
rref vref_src vref 200
cref vref 0 10p

* tank driven by a differential current, common mode through the core's impedance
xcoil p m vss coil
ctankp p 0 820f
ctankm m 0 820f
vcm cm 0 {vcm}
rcmp cm p 3k
rcmm cm m 3k
vramp amp 0 pwl(0 {istart} 150n {istart} {150n + tramp} {istop})
bdrive p m i = v(amp) * sin(6.283185307 * ftank * time)

xdet p m vref iref det rep vdd vss amp_detector

* 40 MHz clock from a kit buffer, decisions on the falling edges at 12.5 ns + k 25 ns
vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
xclkbuf clk clk_src vdd vss sg13g2_buf_2
xcmp det rep clk above vdd vss strongarm
xload load above vdd vss sg13g2_buf_1

.control
set num_threads=1
save p m det rep above clk

* coarse ramp over the whole range
reset
tran 10p 1.15u 0 10p
meas tran tabove when v(above)=0.6 rise=1 td=160n
let edge = 12.5n + 25n * floor((tabove - 12.5n) / 25n)
let icoarse = 0.2m + 0.5m * (edge - 150n) / 1u

let coarse = 1000 * icoarse
echo "coarse_drive_ma = $&coarse"

* fine ramp around the coarse trip, 0.15% of the swing per decision
let ifrom = 0.9 * icoarse
let ito = 1.02 * icoarse
alterparam istart = $&ifrom
alterparam istop = $&ito
alterparam tramp = 2u
reset
tran 8p 2.15u 0 8p
meas tran tabove when v(above)=0.6 rise=1 td=160n
let edge = 12.5n + 25n * floor((tabove - 12.5n) / 25n)
let wstart = edge - 1n
let wstop = edge
let swing = v(p) - v(m)
meas tran vmax max swing from=$&wstart to=$&wstop
meas tran vmin min swing from=$&wstart to=$&wstop
let wdet = edge - 5n
meas tran detlevel avg v(det) from=$&wdet to=$&wstop
meas tran replevel avg v(rep) from=$&wdet to=$&wstop
let trip = 500 * (vmax - vmin)
let detv = detlevel
let repv = replevel
echo "trip_mv = $&trip"
echo "det_v = $&detv"
echo "rep_v = $&repv"
.endc

.end
