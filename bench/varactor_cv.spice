varactor large-signal c-v and q at 2.45 GHz, 200 mV per side

.param freq=2.45e9 swing=0.2 rsrc=10

* three varactors, one per tuning voltage
vtune02 vt02 0 dc 0.2
vtune06 vt06 0 dc 0.6
vtune10 vt10 0 dc 1.0
rtune02 vt02 t02 1k
rtune06 vt06 t06 1k
rtune10 vt10 t10 1k

vdrvp drvp 0 dc {vdd/2} sin({vdd/2} {swing} {freq})
vdrvm drvm 0 dc {vdd/2} sin({vdd/2} {-swing} {freq})

vsense02 drvp sp02 0
rp02 sp02 p02 {rsrc}
rm02 drvm m02 {rsrc}
xvar02 p02 m02 t02 0 varactor

vsense06 drvp sp06 0
rp06 sp06 p06 {rsrc}
rm06 drvm m06 {rsrc}
xvar06 p06 m06 t06 0 varactor

vsense10 drvp sp10 0
rp10 sp10 p10 {rsrc}
rm10 drvm m10 {rsrc}
xvar10 p10 m10 t10 0 varactor

.save v(p02) v(m02) v(p06) v(m06) v(p10) v(m10) i(vsense02) i(vsense06) i(vsense10)

.control
set num_threads=1
tran 1p 10.7n 0 1p
linearize v(p02) v(m02) v(p06) v(m06) v(p10) v(m10) i(vsense02) i(vsense06) i(vsense10)
let w = 2*pi*2.45e9
let i0 = floor(16/2.45e9/1e-12)
let i1 = floor(26/2.45e9/1e-12)
let cw = cos(w*time)
let sw = sin(w*time)
let qmin = 1e9

* fundamental phasors by correlation over ten whole cycles
foreach k 02 06 10
  let vd = v(p$k) - v(m$k)
  let id = i(vsense$k)
  let vdc = vd*cw
  let vds = vd*sw
  let idc = id*cw
  let ids = id*sw
  let vre = mean(vdc[i0,i1])
  let vim = -mean(vds[i0,i1])
  let ire = mean(idc[i0,i1])
  let iim = -mean(ids[i0,i1])
  let gre = (ire*vre + iim*vim)/(vre*vre + vim*vim)
  let gim = (iim*vre - ire*vim)/(vre*vre + vim*vim)
  let cap = gim/w*1e15
  let qual = gim/gre
  let vpk = 2e3*sqrt(vre*vre + vim*vim)
  if qual < qmin
    let qmin = qual
  end
  echo "c_vt{$k}_ff = $&cap"
  echo "q_vt{$k} = $&qual"
  echo "vdiff_vt{$k}_mv = $&vpk"
  let cap_$k = cap
end

* bottom-code tuning with the rest of the tank
let cother = 569
let delta = cap_10 - cap_02
let tune = 100*(sqrt((cother + cap_10)/(cother + cap_02)) - 1)
echo "delta_c_ff = $&delta"
echo "tune_bottom_pct = $&tune"
echo "q_min = $&qmin"
.endc
.end
