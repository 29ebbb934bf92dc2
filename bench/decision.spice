rictanktrim decision settling: DET less REP at the comparator's decision after a code step, against its settled value
* The sequencer changes the tail code on a rising CLK edge and the comparator decides on the falling edge
* 4.5 clocks later (112.5 ns). Here the tail code steps from 16 to 8, the first trial after a rejected MSB,
* which takes the swing down and leaves the detector's hold node to slew down at its bias current. The
* shielded coil is used, because its higher tank resistance gives the larger swing step. The band point is
* the trim bench's at each corner.
.param pgs=1
.param edge=200p
.include ../spice/coil.spice
.include ../spice/vco.spice

.include ../spice/band_point.spice

* supply and references
vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 {band_vtune}
rvtune_source vtune_drive vtune 1k

* band code through kit buffers
vband1 band1_drive 0 {vdd * band_bit1}
vband2 band2_drive 0 {vdd * band_bit2}
vlow low_drive 0 0
rband1 band1_drive band1_pin 200
rband2 band2_drive band2_pin 200
rlow low_drive low_pin 200
xband_buf0 b0 low_pin vdd 0 sg13g2_buf_1
xband_buf1 b1 band1_pin vdd 0 sg13g2_buf_1
xband_buf2 b2 band2_pin vdd 0 sg13g2_buf_1
xband_buf3 b3 low_pin vdd 0 sg13g2_buf_1
xband_buf4 b4 low_pin vdd 0 sg13g2_buf_1

* enable, and tail code 16 stepping to 8 on the rising CLK edge at 155 ns, through kit buffers
ven en_drive 0 pwl(0 0 2n 0 {2n + edge} {vdd})
vt4 t4_drive 0 pwl(0 {vdd} 155n {vdd} {155n + edge} 0)
vt3 t3_drive 0 pwl(0 0 155n 0 {155n + edge} {vdd})
ren en_drive en_pin 200
rt4 t4_drive t4_pin 200
rt3 t3_drive t3_pin 200
xen_buf en en_pin vdd 0 sg13g2_buf_1
xtail_buf0 t0 low_pin vdd 0 sg13g2_buf_1
xtail_buf1 t1 low_pin vdd 0 sg13g2_buf_1
xtail_buf2 t2 low_pin vdd 0 sg13g2_buf_1
xtail_buf3 t3 t3_pin vdd 0 sg13g2_buf_1
xtail_buf4 t4 t4_pin vdd 0 sg13g2_buf_1

* 40 MHz clock: rising edges at 5 + 25k ns, falling edges at 17.5 + 25k ns
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} {12.5n - edge} 25n)
rclk clk_drive clk_pin 200
xclk_buf clk clk_pin vdd 0 sg13g2_buf_2

* tank side, coil, comparator and divider loads
xcoil p m 0 coil
xdut p m vtune iref vref en t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 clk above outp outm vdd 0 vco
xabove_buf above_out above vdd 0 sg13g2_buf_1
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* start kick, the devices are silent in transient
ikick p m pulse(0 20u 3n 100p 100p 1n 1)

* Trapezoidal integration, as in the trim deck: it leaves the oscillation undamped and takes about half the
* time points of gear on the varactor's non-quasi-static model.
* trtol 20 as in the band deck, where it took a third fewer time points with frequencies within 0.05% and
* steps within 0.015% of the default (design failures); not measured on this deck alone.
.option method=trap trtol=20

.control
save p m xdut.xload.det xdut.xload.rep
tran 10p 495n 0 10p
let sensed = v(xdut.xload.det) - v(xdut.xload.rep)

* DET less REP over the 2 ns before a falling edge (the comparator's input as it decides): before the step,
* at the decision 112.5 ns after it, and 8 and 9 clocks after that
meas tran before avg sensed from=140.2n to=142.2n
meas tran at_decision avg sensed from=265.2n to=267.2n
meas tran later avg sensed from=465.2n to=467.2n
meas tran settled avg sensed from=490.2n to=492.2n
let diff = v(p) - v(m)
meas tran peak max diff from=470n to=495n
meas tran trough min diff from=470n to=495n

let settle_error_mv = 1e3 * abs(at_decision - settled)
let drift_mv = 1e3 * abs(later - settled)
let step_mv = 1e3 * (before - settled)
let swing_mv = 1e3 * (peak - trough) / 2
echo "settle_error_mv = $&settle_error_mv"
echo "drift_mv = $&drift_mv"
echo "step_mv = $&step_mv"
echo "swing_mv = $&swing_mv"
.endc
.end
