* loopgain: small-signal loop gain of vco_core at tail code 0, bottom of the band
.param pgs=0
.include spice/coil.spice
.include tank_standin.spice

vdd vdd 0 {vdd}
xcore p m tail vbn ibn vdd 0 vco_core
xdac tail ibn iref vbn en 0 0 0 0 0 vdd 0 tail_dac
xcoil p m 0 coil
xtank p m 0 tank_standin
itest m p dc 0 ac 1

* the same tank alone, to split the admittance
xcoil_ref tp tm 0 coil
xtank_ref tp tm 0 tank_standin
itest_ref tm tp dc 0 ac 1

iref 0 iref 20u
rref iref 0 1meg
ven en_drive 0 {vdd}
ren en_drive en 1k

.control
option num_threads=1
foreach shield 0 1
  alterparam pgs=$shield
  reset
  destroy all
  ac lin 2001 1.5g 3.5g
  let y_total = 1 / (v(p) - v(m))
  let y_tank = 1 / (v(tp) - v(tm))
  let y_core = y_total - y_tank
  let im_total = imag(y_total)
  let gain = -real(y_core) / real(y_tank)
  let r_tank = 1 / real(y_tank)
  let c_core = imag(y_core) / (2 * pi * frequency) * 1e15
  meas ac f0 when im_total=0 cross=1
  meas ac lg find gain at=f0
  meas ac rt find r_tank at=f0
  meas ac cc find c_core at=f0
  let f_ghz = f0 / 1e9
  if $shield = 0
    echo loopgain = $&lg
    echo f_ghz = $&f_ghz
    echo tank_r_ohm = $&rt
    echo core_cdiff_ff = $&cc
  else
    echo loopgain_pgs1 = $&lg
    echo f_pgs1_ghz = $&f_ghz
    echo tank_r_pgs1_ohm = $&rt
  end
end
.endc
.end
