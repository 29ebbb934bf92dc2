rictanktrim band coverage, band code stepped at VTUNE 0.2 V and 1.0 V
.param pgs=1
.param point=16n
.param first=60n
.param edge=200p
.include ../spice/coil.spice
.include ../spice/rictanktrim.spice

* supply and references
vdd vdd 0 {vdd}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
rvtune_source vtune_drive vtune 1k

* VTUNE starts at 1.0 V and steps to 0.2 V after point 31. The varactor's bias network settles with
* about 45 ns, so points 32 to 44 are left to it and the 32 codes at 0.2 V are taken from points 45 to 76.
vtune_source vtune_drive 0 pwl(0 1.0 {first + 32 * point} 1.0 {first + 32 * point + 1n} 0.2)

* band code counts up one code a point, through the macro's input buffers
vband0 band0_drive 0 pulse(0 {vdd} {first + point} {edge} {edge} {point - edge} {2 * point})
vband1 band1_drive 0 pulse(0 {vdd} {first + 2 * point} {edge} {edge} {2 * point - edge} {4 * point})
vband2 band2_drive 0 pulse(0 {vdd} {first + 4 * point} {edge} {edge} {4 * point - edge} {8 * point})
vband3 band3_drive 0 pulse(0 {vdd} {first + 8 * point} {edge} {edge} {8 * point - edge} {16 * point})
vband4 band4_drive 0 pulse(0 {vdd} {first + 16 * point} {edge} {edge} {16 * point - edge} {32 * point})
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
rband3 band3_drive band3 200
rband4 band4_drive band4 200

* tail code 12 from the stored-code path, sequencer in reset
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
ven en_drive 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_drive en 200
rrst low_drive rst_n 200
rstart low_drive start 200
rsel high_drive tail_sel 200
rset0 low_drive tail_set0 200
rset1 low_drive tail_set1 200
rset2 high_drive tail_set2 200
rset3 high_drive tail_set3 200
rset4 low_drive tail_set4 200
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} 12.3n 25n)
rclk clk_drive clk 200

* macro, coil and divider loads
xcoil p m 0 coil
xdut vdd 0 p m en band0 band1 band2 band3 band4 vtune iref vref clk rst_n start
+ tail_sel tail_set0 tail_set1 tail_set2 tail_set3 tail_set4 tail0 tail1 tail2 tail3 tail4 done outp outm
+ rictanktrim
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* start kick, the devices are silent in transient
ikick p m pulse(0 20u 3n 100p 100p 1n 1)

.control
save p m
let points = 77
let settle = 13
tran 10p 1300n 0 10p
let diff = v(p) - v(m)

* 16 periods in the last 9.5 ns of each point, after the MSB switch nodes have moved
let frequency = vector(points)
let index = 0
while index < points
  let start = 60n + index * 16n + 6.5n
  let ta = -1
  let tb = -1
  meas tran ta when diff=0 rise=1 td=$&start
  meas tran tb when diff=0 rise=17 td=$&start
  if tb le ta
    echo "Error: band point $&index has no period"
    quit 1
  end
  let frequency[index] = 16 / (tb - ta)
  let index = index + 1
end

* frequency against band code at each VTUNE
let tuned_high = frequency[0,31]
let tuned_low = vector(32)
let code = 0
while code < 32
  if code < settle
    let tuned_low[code] = frequency[64 + code]
  else
    let tuned_low[code] = frequency[32 + code]
  end
  let code = code + 1
end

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
