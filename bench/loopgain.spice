* loopgain: code-0 loop gain of the core on the real tank side at VTUNE 1.0 V, band code 31 unless set
.param pgs=0
.param band=31
.include ../spice/coil.spice
.include ../spice/vco.spice

vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 1.0
rvtune_source vtune_drive vtune 1k

* band code, tail code 0 and EN through kit buffers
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
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rhigh high_drive high_pin 200
rlow low_drive low_pin 200
xtail_buf t0 low_pin vdd 0 sg13g2_buf_1
xen_buf en high_pin vdd 0 sg13g2_buf_1
xclk_buf clk low_pin vdd 0 sg13g2_buf_2

* whole tank side with the coil
xcoil p m 0 coil
xdut p m vtune iref vref en t0 t0 t0 t0 t0 b0 b1 b2 b3 b4 clk above outp outm vdd 0 vco
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u
itest m p dc 0 ac 1

* the same tank side less the core, to split the admittance. The tail DAC stays for the bias lines with
* its tail off, and 100 Mohm hold P and M at the core's common mode.
xcoil_ref tp tm 0 coil
xload_ref tp tm vtune iref_ref vref b0 b1 b2 b3 b4 clk above_ref toutp toutm vdd 0 vco_load
xdac_ref tail_ref ibn_ref iref_ref vbn_ref low_pin t0 t0 t0 t0 t0 b3 b4 vdd 0 tail_dac
rvbn_ref vbn_ref 0 1g
iref_ref_source 0 iref_ref 20u
riref_ref_source iref_ref 0 1meg
bcm cm 0 v = 0.5 * (v(p) + v(m))
rcm_p tp cm 100meg
rcm_m tm cm 100meg
xload_ref_p toutp 0 cap_cmim w=3.65u l=3.65u
xload_ref_m toutm 0 cap_cmim w=3.65u l=3.65u
itest_ref tm tp dc 0 ac 1

.control
option num_threads=1
ac lin 1001 1.8g 3.0g
let y_total = 1 / (v(p) - v(m))
let y_tank = 1 / (v(tp) - v(tm))
let y_core = y_total - y_tank
let im_total = imag(y_total)
let gain = -real(y_core) / real(y_tank)
let r_tank = 1 / real(y_tank)
let c_core = imag(y_core) / (2 * pi * frequency) * 1e15
meas ac f0 when im_total=0 cross=1
meas ac loop find gain at=f0
meas ac rt find r_tank at=f0
meas ac cc find c_core at=f0
let f_ghz = f0 / 1e9
echo "loop_gain = $&loop"
echo "f_ghz = $&f_ghz"
echo "tank_r_ohm = $&rt"
echo "core_cdiff_ff = $&cc"
.endc
.end
