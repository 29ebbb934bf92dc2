rictanktrim band coverage on the tank side, band code stepped at VTUNE 1.0 V and then at 0.2 V
* The code counts up from 0 to 31 in one transient per VTUNE. A bit that turns on settles within 4 ns (its
* pull-downs), but a bit that turns off leaves its switch nodes to rise through the 150 kohm bias resistors,
* slower the more slices share them, so each point waits by the highest bit that has just turned off: 16 and
* 56 ns after bits 2 and 3 (codes 8, 24 and 16), which a run at slow_cold with the unshielded coil showed
* settled to 0.01 and 0.03% (codes 7 to 8 and 15 to 16, schematic, in the design failures), 5 and 8 ns after
* bits 0 and 1, scaled from bit 2 by their slice counts, and 4 ns after a code that only turns a bit on. The
* oscillation starts from a kick that gives it about its final swing at once, and the first point is read
* 50 ns later. Each code is read for 6 periods in the 4 ns before the next step. As the bias networks settle
* with the swing, a held code's frequency still rises over the sweep, by 0.36% at typ and 0.86% at slow_cold
* (unshielded coil), which reads a step up to 0.05 and 0.11% low; a sweep after the rise is not built.
.param pgs=1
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

* band code through kit buffers, its steps written by the control section below
vband0 band0_drive 0 pwl(0 0 1 0)
vband1 band1_drive 0 pwl(0 0 1 0)
vband2 band2_drive 0 pwl(0 0 1 0)
vband3 band3_drive 0 pwl(0 0 1 0)
vband4 band4_drive 0 pwl(0 0 1 0)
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
* EN is high in the operating point, so that the tail DAC's start after EN (about 100 ns) does not move the
* first codes
ven en_drive 0 {vdd}
ren en_drive en_pin 200
xen_buf en en_pin vdd 0 sg13g2_buf_1
xtail_high tail_high high_pin vdd 0 sg13g2_buf_1
xtail_low tail_low low_pin vdd 0 sg13g2_buf_1
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} 12.3n 25n)
rclk clk_drive clk_pin 200
xclk_buf clk clk_pin vdd 0 sg13g2_buf_2

* tank side, coil, comparator and divider loads
xcoil p m 0 coil
xdut p m vtune iref vref en tail_low tail_low tail_high tail_high tail_low b0 b1 b2 b3 b4 clk above outp outm vdd 0 vco
xabove_buf above_out above vdd 0 sg13g2_buf_1
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* start kick, the devices are silent in transient: 0.3 pC on about 0.5 pF of tank, near the final swing
ikick p m pulse(0 300u 3n 100p 100p 1n 1)

* Trapezoidal integration, as in the trim deck: it leaves the oscillation undamped and takes about half the
* time points of gear on the varactor's non-quasi-static model.
* trtol 20 (ngspice's factor for how far it overstates the truncation error, 7 by default) takes about a third
* fewer time points in the bursts that the varactor's non-quasi-static network causes; against a reference at
* reltol 1e-4 the band deck then reads frequencies 0.16% low in place of 0.12%, and steps within 0.015% (design
* failures).
.option method=trap trtol=20

.control
save p m
let codes = 32
let frequency = vector(2 * codes)
let vdd_level = @vdd[dc]

* window of each code: it starts when the code is set and is read for 6 periods from window_start; the
* trailing zeros of a code count the bits that its step turns off, and pick its wait
compose settle values 4e-9 5e-9 8e-9 16e-9 56e-9
let window_start = vector(codes)
let step_time = vector(codes)
let window_start[0] = 50e-9
let code = 1
while code < codes
  let step_time[code] = window_start[code - 1] + 4e-9
  let turned_off = 0
  let rest = code
  while rest - 2 * floor(rest / 2) = 0
    let turned_off = turned_off + 1
    let rest = rest / 2
  end
  let window_start[code] = step_time[code] + 200e-12 + settle[turned_off]
  let code = code + 1
end
let stop_time = window_start[codes - 1] + 4e-9

* one piecewise-linear source a bit: the bit of each code, switched in 200 ps at step_time
let bit = 0
while bit < 5
  let steps = vector(2 + 4 * (codes - 1))
  let steps[0] = 0
  let steps[1] = 0
  let code = 1
  while code < codes
    let before = vdd_level * (floor((code - 1) / 2^bit) - 2 * floor((code - 1) / 2^(bit + 1)))
    let after = vdd_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    let steps[4 * code - 2] = step_time[code]
    let steps[4 * code - 1] = before
    let steps[4 * code] = step_time[code] + 200e-12
    let steps[4 * code + 1] = after
    let code = code + 1
  end
  if bit = 0
    let pwl0 = steps
  end
  if bit = 1
    let pwl1 = steps
  end
  if bit = 2
    let pwl2 = steps
  end
  if bit = 3
    let pwl3 = steps
  end
  if bit = 4
    let pwl4 = steps
  end
  let bit = bit + 1
end

* one run at VTUNE 1.0 V, then one at 0.2 V
let run = 0
while run < 2
  if run = 1
    alterparam vt = 0.2
    reset
  end
  alter @vband0[pwl] = pwl0
  alter @vband1[pwl] = pwl1
  alter @vband2[pwl] = pwl2
  alter @vband3[pwl] = pwl3
  alter @vband4[pwl] = pwl4
  tran 10p $&stop_time 0 10p
  let diff = v(p) - v(m)
  let code = 0
  while code < codes
    let start = window_start[code]
    let ta = -1
    let tb = -1
    meas tran ta when diff=0 rise=1 td=$&start
    meas tran tb when diff=0 rise=7 td=$&start
    if tb le ta
      echo "Error: band code $&code has no period"
      quit 1
    end
    let frequency[run * codes + code] = 6 / (tb - ta)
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
