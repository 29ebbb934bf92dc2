rictanktrim start-up from tank noise at tail code 0, band code 31, VTUNE 1.0 V
.param pgs=1
.param noise_sigma=0
.param noise_step=10p
.include ../spice/coil.spice
.include ../spice/rictanktrim.spice

* supply and references
vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 1.0
rvtune_source vtune_drive vtune 1k

* enable after the operating point, which the noise analysis uses with the core on
ven en_drive 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd})
ren en_drive en 200

* band code 31, sequencer held in reset at tail code 0
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rband0 high_drive band0 200
rband1 high_drive band1 200
rband2 high_drive band2 200
rband3 high_drive band3 200
rband4 high_drive band4 200
rrst low_drive rst_n 200
rstart low_drive start 200
rsel low_drive tail_sel 200
rset0 low_drive tail_set0 200
rset1 low_drive tail_set1 200
rset2 low_drive tail_set2 200
rset3 low_drive tail_set3 200
rset4 low_drive tail_set4 200
vclk clk_drive 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clk_drive clk 200

* macro, coil and divider loads
xcoil p m 0 coil
xdut vdd 0 p m en band0 band1 band2 band3 band4 vtune iref vref clk rst_n start
+ tail_sel tail_set0 tail_set1 tail_set2 tail_set3 tail_set4 tail0 tail1 tail2 tail3 tail4 done outp outm
+ rictanktrim
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* tank noise, the devices are silent in transient
inoise p m dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.control
* equivalent noise current across the tank near the carrier, from the core's operating point
noise v(p,m) inoise lin 21 2.2g 2.7g
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density / sqrt(2 * 10p)
alterparam noise_sigma = $&sigma
reset

save p m
tran 10p 300n 0 10p
let diff = v(p) - v(m)
meas tran final_peak max diff from=250n to=300n
let threshold = 0.9 * final_peak
meas tran t90 when diff=$&threshold rise=1
let t90_ns = (t90 - 10.1n) * 1e9
let swing_mv = final_peak * 1e3
let density_pa = density * 1e12
echo "noise_density_pa = $&density_pa"
echo "t90_ns = $&t90_ns"
echo "swing_mv = $&swing_mv"
.endc
.end
