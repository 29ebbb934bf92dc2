rictanktrim start-up from tank noise at tail code 0, band code 31 and VTUNE 1.0 V unless set
.param pgs=1
.param band=31
.param vt=1.0
.param noise_sigma=0
.param noise_step=100p
.csparam noise_step={noise_step}
.include ../spice/coil.spice
.include ../spice/vco.spice

* supply and references
vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 {vt}
rvtune_source vtune_drive vtune 1k

* enable after the operating point, which the noise analysis uses with the core on
ven en_drive 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd})
ren en_drive en_pin 200
xen_buf en en_pin vdd 0 sg13g2_buf_1

* band code and tail code 0 through kit buffers, no sequencer in this bench
vband0 band0_drive 0 {(floor(band / 1) % 2) >= 1 ? vdd : 0}
vband1 band1_drive 0 {(floor(band / 2) % 2) >= 1 ? vdd : 0}
vband2 band2_drive 0 {(floor(band / 4) % 2) >= 1 ? vdd : 0}
vband3 band3_drive 0 {(floor(band / 8) % 2) >= 1 ? vdd : 0}
vband4 band4_drive 0 {(floor(band / 16) % 2) >= 1 ? vdd : 0}
rband0 band0_drive band0_pin 200
rband1 band1_drive band1_pin 200
rband2 band2_drive band2_pin 200
rband3 band3_drive band3_pin 200
rband4 band4_drive band4_pin 200
xband_buf0 b0 band0_pin vdd 0 sg13g2_buf_1
xband_buf1 b1 band1_pin vdd 0 sg13g2_buf_1
xband_buf2 b2 band2_pin vdd 0 sg13g2_buf_1
xband_buf3 b3 band3_pin vdd 0 sg13g2_buf_1
xband_buf4 b4 band4_pin vdd 0 sg13g2_buf_1
vlow low_drive 0 0
rlow low_drive low_pin 200
xtail_buf tail low_pin vdd 0 sg13g2_buf_1
vclk clk_drive 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clk_drive clk_pin 200
xclk_buf clk clk_pin vdd 0 sg13g2_buf_2

* tank side, coil, comparator and divider loads
xcoil p m 0 coil
xdut p m vtune iref vref en tail tail tail tail tail b0 b1 b2 b3 b4 clk above outp outm vdd 0 vco
xabove_buf above_out above vdd 0 sg13g2_buf_1
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* Tank noise, because the devices are silent in transient. Each value is held for noise_step, which gives a
* density of 2 sigma^2 noise_step sinc^2(f noise_step); sigma is raised by the sinc at the carrier so that the
* density there equals the core's.
inoise p m dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* Trapezoidal integration, as in the trim deck: it leaves the oscillation undamped and takes about half the
* time points of gear on the varactor's non-quasi-static model.
* trtol 20 as in the band deck, where it took a third fewer time points with frequencies within 0.05% and
* steps within 0.015% of the default (design failures); not measured on this deck alone.
.option method=trap trtol=20

.control
* equivalent noise current across the tank near the carrier, from the core's operating point
noise v(p,m) inoise lin 21 2.2g 2.7g
setplot noise1
let density = mean(inoise_spectrum)
let carrier = pi * 2.45e9 * noise_step
let sigma = density / sqrt(2 * noise_step) * carrier / sin(carrier)
alterparam noise_sigma = $&sigma
reset

save p m
tran 20p 300n 0 20p
let diff = v(p) - v(m)

* noise swing before enable, then the envelope over the two last windows
meas tran noise_peak max diff from=5n to=10n
meas tran late_peak max diff from=250n to=275n
meas tran final_peak max diff from=275n to=300n
meas tran final_trough min diff from=275n to=300n

* ten periods of the final oscillation
let first_rise = -1
let last_rise = -1
meas tran first_rise when diff=0 rise=1 from=275n
meas tran last_rise when diff=0 rise=11 from=275n
let f_ghz = 0
if last_rise > first_rise
  let f_ghz = 10 / (last_rise - first_rise) / 1e9
end

* A start has grown to 30 times the noise swing before enable and to at least 50 mV, where the pairs begin
* to switch, holds its envelope within 5% and runs in the band. Anything else, such as a tank held just above
* a loop gain of one at a few mV, is a failed start, and no time is printed for it.
let growth = final_peak / noise_peak
let drift = abs(final_peak / late_peak - 1)
let swing_mv = 1e3 * (final_peak - final_trough) / 2
let density_pa = mean(noise1.inoise_spectrum) * 1e12
echo "noise_density_pa = $&density_pa"
if growth > 30 and swing_mv > 50 and drift < 0.05 and f_ghz > 1.8 and f_ghz < 3.2
  let threshold = 0.9 * final_peak
  meas tran t90 when diff=$&threshold rise=1
  let t90_ns = (t90 - 10.1n) * 1e9
  echo "t90_ns = $&t90_ns"
  echo "swing_mv = $&swing_mv"
  echo "f_ghz = $&f_ghz"
else
  echo "failed start: swing $&swing_mv mV, growth $&growth, envelope drift $&drift, $&f_ghz GHz"
end
.endc
.end
