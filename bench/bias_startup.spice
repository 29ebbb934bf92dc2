rictanktrim bias start-up, tail current after a supply ramp from every node at zero
.param pgs=0
.param ramp=100n
.csparam ramp_end={ramp}
.include ../spice/coil.spice
.include ../spice/vco.spice

* supply ramp and references
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 1.0
rvtune_source vtune_drive vtune 1k

* EN high and tail code 0 through kit buffers on the ramping supply, band code 31
rhigh vdd high_pin 200
vlow low_drive 0 0
rlow low_drive low_pin 200
xen_buf en high_pin vdd 0 sg13g2_buf_1
xband_buf0 b0 high_pin vdd 0 sg13g2_buf_1
xband_buf1 b1 high_pin vdd 0 sg13g2_buf_1
xband_buf2 b2 high_pin vdd 0 sg13g2_buf_1
xband_buf3 b3 high_pin vdd 0 sg13g2_buf_1
xband_buf4 b4 high_pin vdd 0 sg13g2_buf_1
xtail_buf0 t0 low_pin vdd 0 sg13g2_buf_1
xtail_buf1 t1 low_pin vdd 0 sg13g2_buf_1
xtail_buf2 t2 low_pin vdd 0 sg13g2_buf_1
xtail_buf3 t3 low_pin vdd 0 sg13g2_buf_1
xtail_buf4 t4 low_pin vdd 0 sg13g2_buf_1
xclk_buf clk low_pin vdd 0 sg13g2_buf_2

* The tank side as in vco, with the tail current brought out. The coil is replaced by 50 ohm, which
* keeps the DC path between P and M and takes the loop gain to about 0.1, so the tank stays still and
* the run needs no microsecond of oscillation.
rstill p m 50
xload p m vtune iref vref b0 b1 b2 b3 b4 clk above outp outm vdd 0 vco_load
xcore p m tail vbn ibn vdd 0 vco_core
vtail tail tail_dac 0
xdac tail_dac ibn iref vbn en t0 t1 t2 t3 t4 b3 b4 vdd 0 tail_dac
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

.control
save vtail#branch vdd
tran 1n 1400n uic
meas tran final avg vtail#branch from=1300n to=1400n
* the last time point outside 2% of the final current; a current that approaches from one side
* never crosses the far bound, so the band is tested point by point rather than by crossings
let outside = abs(vtail#branch - final) gt (0.02 * abs(final))
let last_outside = vecmax(time * outside)
let settled = ramp_end
if last_outside gt settled
  let settled = last_outside
end
let settle_ns = (settled - ramp_end) * 1e9
let tail_ua = final * 1e6

* a bias stuck off would also sit still, so the final current must be the base current's
if tail_ua lt 100
  echo "Error: tail current $&tail_ua uA at the end, the bias did not start"
  quit 1
end
echo "tail_ua = $&tail_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
