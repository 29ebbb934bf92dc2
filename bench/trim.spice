rictanktrim amplitude trim, whole circuit with the sequencer in the loop
.param pgs=1
.param edge=200p
.include ../spice/coil.spice
.include ../spice/rictanktrim.spice

* band point of the corner (the decision deck takes the same)
.include ../spice/band_point.spice

* supply and references
vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 {band_vtune}
rvtune_source vtune_drive vtune 1k

* band pins
vband0 band0_drive 0 {vdd * band_bit0}
vband1 band1_drive 0 {vdd * band_bit1}
vband2 band2_drive 0 {vdd * band_bit2}
vband3 band3_drive 0 {vdd * band_bit3}
vband4 band4_drive 0 {vdd * band_bit4}
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
rband3 band3_drive band3 200
rband4 band4_drive band4 200

* enable at 10 ns, reset release at 20 ns, START at 22 ns, 40 MHz clock with rising edges at 5 + 25k ns.
* START is sampled at 30 ns and the sequencer sets code 16 at 80 ns; its first decision, 112.5 ns later, is
* taken above the threshold at every corner (the trimmed codes are 13 or less, and code 16 carries at least 7%
* more tail current than code 13), so it does not wait for the code-0 start-up to finish. DONE rises at 705 ns.
ven en_drive 0 pwl(0 0 10n 0 {10n + edge} {vdd})
vrst rst_drive 0 pwl(0 0 20n 0 {20n + edge} {vdd})
vstart start_drive 0 pwl(0 0 22n 0 {22n + edge} {vdd})
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} {12.5n - edge} 25n)
vlow low_drive 0 0
ren en_drive en 200
rrst rst_drive rst_n 200
rstart start_drive start 200
rclk clk_drive clk 200
rsel low_drive tail_sel 200
rset0 low_drive tail_set0 200
rset1 low_drive tail_set1 200
rset2 low_drive tail_set2 200
rset3 low_drive tail_set3 200
rset4 low_drive tail_set4 200

* macro, coil and divider loads
xcoil p m 0 coil
xdut vdd 0 p m en band0 band1 band2 band3 band4 vtune iref vref clk rst_n start
+ tail_sel tail_set0 tail_set1 tail_set2 tail_set3 tail_set4 tail0 tail1 tail2 tail3 tail4 done outp outm
+ rictanktrim
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* start kick, the devices are silent in transient
ikick p m pulse(0 20u 12n 100p 100p 1n 1)

* Trapezoidal integration in this deck (the configuration's options say gear, and a later .option wins): it
* leaves the oscillation undamped and halved the CPU time of the slowest run, with the trimmed swing within
* 1.2 mV and the code unchanged against gear where the decision was not on the trip. reltol 2e-3 takes 27%
* fewer time points on the extraction with the swing within 0.1%, which the run at slow_cold with the
* shielded coil needs to fit CI (design failures).
* trtol 20 as in the band deck (design failures). ngspice sets trtol to 1 in any circuit that holds an XSPICE
* instance, here the sequencer and its bridges, unless xtrtol is given; at that trtol the first 150 ns took 45,828
* time points against 19,636 with the code held by sources and no XSPICE instance (design failures).
.option method=trap reltol=2e-3 trtol=20 xtrtol=20

.control
save p m tail0 tail1 tail2 tail3 tail4 done outp outm vdd vdd#branch
tran 10p 800n 0 10p
let diff = v(p) - v(m)
let out = v(outp) - v(outm)
let supply_volts = mean(v(vdd))
let half = supply_volts / 2

meas tran done_time when v(done)=$&half rise=1
* swing, output and supply over 40 ns from 55 ns after DONE, once the tank envelope has settled at the last
* code (the same runs read the swing over the last 20 ns alone to within 0.03 mV)
meas tran peak max diff from=760n to=800n
meas tran trough min diff from=760n to=800n
meas tran out_peak max out from=760n to=800n
meas tran supply avg vdd#branch from=760n to=800n
* frequency over the same window, from eight periods of the differential swing
meas tran cross_first when diff=0 rise=1 from=760n
meas tran cross_last when diff=0 rise=9 from=760n
meas tran bit0 find v(tail0) at=800n
meas tran bit1 find v(tail1) at=800n
meas tran bit2 find v(tail2) at=800n
meas tran bit3 find v(tail3) at=800n
meas tran bit4 find v(tail4) at=800n

let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let swing_mv = 1e3 * (peak - trough) / 2
let output_mv = 1e3 * out_peak
let power_mw = -1e3 * supply * supply_volts
let done_ns = 1e9 * done_time
let f_ghz = 8e-9 / (cross_last - cross_first)
echo "code = $&code"
echo "swing_mv = $&swing_mv"
echo "output_mv = $&output_mv"
echo "power_mw = $&power_mw"
echo "done_ns = $&done_ns"
echo "f_ghz = $&f_ghz"
.endc
.end
