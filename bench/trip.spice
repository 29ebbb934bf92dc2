trip amplitude of the detector and strongarm, driven by a ramped sine at the trim point
.param pgs=1
.param edge=200p
.param tramp=500n

* trim point of each coil: 2.30 GHz unshielded, 2.60 GHz shielded, with the tank side's small-signal
* parallel resistance there (loop gain run at typ)
.param ftank={pgs > 0.5 ? 2.60g : 2.30g}
.param rtank={pgs > 0.5 ? 1250 : 720}
.param vcm={0.75 + (vdd - 1.2) * 2.083}

* source amplitude in V peak differential, about 380 to 450 mV at P and M after the detector's load
.param astart={pgs > 0.5 ? 0.44 : 0.40}
.param astop={pgs > 0.5 ? 0.56 : 0.48}

vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
xmirror iref iref 0 0 sg13_lv_nmos w=20u l=2u ng=4 m=1
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k

* differential sine behind half the tank resistance on each side
vamplitude amplitude 0 pwl(0 {astart} 50n {astart} {50n + tramp} {astop})
vcm cm 0 {vcm}
bdrive_p drive_p 0 v = v(cm) + 0.5 * v(amplitude) * sin(6.283185307 * ftank * time)
bdrive_m drive_m 0 v = v(cm) - 0.5 * v(amplitude) * sin(6.283185307 * ftank * time)
rdrive_p drive_p p {rtank / 2}
rdrive_m drive_m m {rtank / 2}

* detector, comparator and its load, clocked as in the trim run
xdetector p m vref iref det rep vdd 0 amp_detector
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} {12.5n - edge} 25n)
rclk clk_drive clk_pin 200
xclk_buf clk clk_pin vdd 0 sg13g2_buf_2
xcomparator det rep clk above vdd 0 strongarm
xabove_buf above_out above vdd 0 sg13g2_buf_1

.control
save p m above clk vdd
tran 10p 570n 0 10p
meas tran supply find v(vdd) at=100n
let half = 0.5 * supply
meas tran rise_time when v(above)=$&half rise=1 td=60n

* the decision is taken on the falling clock edge before ABOVE rises
let decision = 17.6n + 25n * floor((rise_time - 17.6n) / 25n)
let window_start = decision - 1n
let swing = v(p) - v(m)
meas tran swing_max max swing from=$&window_start to=$&decision
meas tran swing_min min swing from=$&window_start to=$&decision
let trip_mv = 500 * (swing_max - swing_min)
echo "trip_mv = $&trip_mv"
.endc
.end
