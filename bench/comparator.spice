strongarm offset and decision time at the detector common mode

.param vdd=1.2
.param vcm=0.35
.param vdiff=0
.param vstep=0.5m
.param vpre=-6m

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vss vss 0 0

* detector operating point sets the input common mode
iref vdd iref 20u
xdiode iref iref vss vss sg13_lv_nmos w=20u l=2u ng=4 m=1
vref vref_src 0 0.8
rref vref_src vref 200
vtank tank 0 {vdd*0.625}
xdet tank tank vref iref det rep vdd vss amp_detector

* inputs through the hold impedance of the detector
vinp inp_src 0 dc {vcm+vdiff/2} pwl(0 {vcm+vpre/2} 14n {vcm+vpre/2} 15n {vcm+vdiff/2+vstep/2})
vinm inm_src 0 {vcm-vdiff/2}
rinp inp_src inp 2k
rinm inm_src inm 2k
cinp inp 0 1p
cinm inm 0 1p

* 40 MHz clock from a kit buffer, high first so the comparator resets
vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
xclkbuf clk clk_src vdd vss sg13g2_buf_2

vsa vdd vdd_sa 0
xdut inp inm clk out vdd_sa vss strongarm
xload load out vdd vss sg13g2_buf_1

.control
set num_threads=1
op
let cm = v(rep)
echo "detector_rep_v = $&cm"
alterparam vcm = $&cm

* bisection on the differential input, same mismatch draw every pass
set lowv = -10m
set highv = 10m
alterparam vstep = 0
repeat 16
  let mid = ($lowv + $highv) / 2
  set midv = "$&mid"
  alterparam vdiff = $midv
  alterparam vpre = $midv
  reset
  tran 20p 60n 0 50p
  meas tran outlate find v(out) at=58n
  meas tran supply find v(vdd) at=58n
  if outlate > supply / 2
    set highv = "$midv"
  else
    set lowv = "$midv"
  end
end
let offset = 500 * ($lowv + $highv)
echo "offset_mv = $&offset"

* 0.5 mV beyond the offset, after a low decision
let start = ($lowv + $highv) / 2
alterparam vdiff = $&start
alterparam vstep = 0.5m
alterparam vpre = -6m
reset
tran 10p 62n 0 20p
meas tran supply find v(vdd) at=60n
meas tran tclk when v(clk)=0.6 fall=2
meas tran tout when v(out)=0.6 rise=1 td=30n
meas tran isa avg i(vsa) from=12.5n to=37.5n
let decide = (tout - tclk) * 1e9
let power = 1e6 * isa * supply
echo "decide_ns = $&decide"
echo "power_uw = $&power"
.endc

.end
