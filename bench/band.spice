rictanktrim band coverage on the tank side, band code stepped at VTUNE 1.0 V and then at 0.2 V
.param pgs=1
.param point=12n
.param first=60n
.param edge=200p
.param vt=1.0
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

* band code counts up one code a point, through kit buffers
vband0 band0_drive 0 pulse(0 {vdd} {first + point} {edge} {edge} {point - edge} {2 * point})
vband1 band1_drive 0 pulse(0 {vdd} {first + 2 * point} {edge} {edge} {2 * point - edge} {4 * point})
vband2 band2_drive 0 pulse(0 {vdd} {first + 4 * point} {edge} {edge} {4 * point - edge} {8 * point})
vband3 band3_drive 0 pulse(0 {vdd} {first + 8 * point} {edge} {edge} {8 * point - edge} {16 * point})
vband4 band4_drive 0 pulse(0 {vdd} {first + 16 * point} {edge} {edge} {16 * point - edge} {32 * point})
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

* tail code 12 and enable through kit buffers
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rhigh high_drive high_pin 200
rlow low_drive low_pin 200
ven en_drive 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_drive en_pin 200
xen_buf en en_pin vdd 0 sg13g2_buf_1
xtail_buf0 t0 low_pin vdd 0 sg13g2_buf_1
xtail_buf1 t1 low_pin vdd 0 sg13g2_buf_1
xtail_buf2 t2 high_pin vdd 0 sg13g2_buf_1
xtail_buf3 t3 high_pin vdd 0 sg13g2_buf_1
xtail_buf4 t4 low_pin vdd 0 sg13g2_buf_1
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} 12.3n 25n)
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

.control
save p m
let codes = 32
let frequency = vector(2 * codes)

* one run at VTUNE 1.0 V, then one at 0.2 V; 8 periods from 6.5 ns into each point, after the
* MSB switch nodes have moved
let run = 0
while run < 2
  if run = 1
    alterparam vt = 0.2
    reset
  end
  tran 10p 444n 0 10p
  let diff = v(p) - v(m)
  let code = 0
  while code < codes
    let start = 60n + code * 12n + 6.5n
    let ta = -1
    let tb = -1
    meas tran ta when diff=0 rise=1 td=$&start
    meas tran tb when diff=0 rise=9 td=$&start
    if tb le ta
      echo "Error: band code $&code has no period"
      quit 1
    end
    let frequency[run * codes + code] = 8 / (tb - ta)
    let code = code + 1
  end
  destroy tran1
  let run = run + 1
end

* frequency against band code at each VTUNE
let tuned_high = frequency[0,31]
let tuned_low = frequency[32,63]
let f_max_ghz = vecmax(tuned_low) / 1e9
let f_min_ghz = vecmin(tuned_high) / 1e9
let step_max_pct = 0
let tuning_min_pct = 100
let code = 0
while code < 32
  let tuning = 100 * (tuned_low[code] - tuned_high[code]) / tuned_high[code]
  if tuning lt tuning_min_pct
    let tuning_min_pct = tuning
  end
  if code < 31
    let step = abs(100 * (tuned_low[code] - tuned_low[code + 1]) / tuned_low[code + 1])
    let step_high = abs(100 * (tuned_high[code] - tuned_high[code + 1]) / tuned_high[code + 1])
    if step_high gt step
      let step = step_high
    end
    if step gt step_max_pct
      let step_max_pct = step
    end
  end
  let code = code + 1
end

echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "step_max_pct = $&step_max_pct"
echo "tuning_min_pct = $&tuning_min_pct"
let low_ghz = tuned_low / 1e9
let high_ghz = tuned_high / 1e9
print low_ghz high_ghz > band_frequencies.txt
.endc
.end
