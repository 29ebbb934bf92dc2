cml buffer swing into the divider load at 2.3 and 2.6 GHz

.param swing=0.2 rsrc=200

* one buffer per frequency, each with its own supply and bias line
* the reference current has a supply of its own so that current_ma is the buffer alone
.subckt buffer_test outp outm freq=2.3e9
vsupply vdd 0 dc {vdd}
vreference refsupply 0 dc {vdd}
ibias refsupply iref dc 20u
rbias refsupply iref 1meg
xdiode iref iref 0 0 sg13_lv_nmos w=20u l=2u ng=4 m=1
vdrvp drvp 0 dc {vdd/2} sin({vdd/2} {swing} {freq})
vdrvm drvm 0 dc {vdd/2} sin({vdd/2} {-swing} {freq})
vsense drvp sp 0
rp sp p {rsrc}
rm drvm m {rsrc}
xbuffer p m outp outm iref vdd 0 cml_buffer
xloadp outp 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xloadm outm 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
.ends

x23 outp23 outm23 buffer_test freq=2.3e9
x26 outp26 outm26 buffer_test freq=2.6e9

.save v(outp23) v(outm23) v(outp26) v(outm26) v(x23.p) v(x23.m) v(x26.p) v(x26.m)
+ i(v.x23.vsense) i(v.x26.vsense) i(v.x23.vsupply) i(v.x26.vsupply)

.control
set num_threads=1
tran 1p 12n 0 1p
linearize v(outp23) v(outm23) v(outp26) v(outm26) v(x23.p) v(x23.m) v(x26.p) v(x26.m) i(v.x23.vsense) i(v.x26.vsense) i(v.x23.vsupply) i(v.x26.vsupply)
set swing = 1e9
set current = 0

* last ten cycles at each frequency
foreach k 23 26
  let f = $k*1e8
  let w = 2*pi*f
  let i1 = length(time) - 1
  let i0 = i1 - floor(10/f/1e-12)
  let cw = cos(w*time)
  let sw = sin(w*time)

  let vout = v(outp$k) - v(outm$k)
  let window = vout[i0,i1]
  let peak = 1e3*(vecmax(window) - vecmin(window))/2

  let vin = v(x{$k}.p) - v(x{$k}.m)
  let iin = i(v.x{$k}.vsense)
  let vre = mean(vin[i0,i1]*cw[i0,i1])
  let vim = -mean(vin[i0,i1]*sw[i0,i1])
  let ire = mean(iin[i0,i1]*cw[i0,i1])
  let iim = -mean(iin[i0,i1]*sw[i0,i1])
  let gim = (iim*vre - ire*vim)/(vre*vre + vim*vim)
  let cin = gim/w*1e15
  let vpk = 2e3*sqrt(vre*vre + vim*vim)

  let supply = -1e3*mean(i(v.x{$k}.vsupply)[i0,i1])

  echo "swing_{$k}_mv = $&peak"
  echo "vin_{$k}_mv = $&vpk"
  echo "cin_{$k}_ff = $&cin"
  echo "current_{$k}_ma = $&supply"
  if peak < $swing
    set swing = $&peak
  end
  if supply > $current
    set current = $&supply
  end
end

echo "swing_mv = $swing"
echo "current_ma = $current"
.endc
.end
