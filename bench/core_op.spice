* core_op: vco_core and tail_dac operating point at tail codes 0, 16 and 31
.param pgs=1
.param code=0
.include spice/coil.spice
.include spice/vco.spice

vdd vdd 0 {vdd}
xcore p m tail vbn ibn vdd 0 vco_core
vtail tail tail_dac 0
xdac tail_dac ibn iref_pin vbn en b0 b1 b2 b3 b4 b31 b31 vdd 0 tail_dac
xcoil p m 0 coil

* the rest of the tank side at band code 31 and VTUNE 1.0 V, on a supply and reference of its own so
* that supply_ua is the core and tail DAC alone
xload p m vtune iref_load vref b31 b31 b31 b31 b31 clk above outp outm vdd_load 0 vco_load
vdd_load vdd_load 0 {vdd}
iref_load_source 0 iref_load 20u
riref_load_source iref_load 0 1meg
vvtune vtune 0 1.0
vvref vref 0 0.8
vband b31 0 {vdd}
vclk clk 0 0
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

* reference current with a real source impedance
iref 0 iref 20u
rref iref 0 1meg
viref iref iref_pin 0

* control inputs through 1 kohm
ven en_drive 0 {vdd}
ren en_drive en 1k
vb0 b0_drive 0 {(code % 2) >= 1 ? vdd : 0}
vb1 b1_drive 0 {(floor(code / 2) % 2) >= 1 ? vdd : 0}
vb2 b2_drive 0 {(floor(code / 4) % 2) >= 1 ? vdd : 0}
vb3 b3_drive 0 {(floor(code / 8) % 2) >= 1 ? vdd : 0}
vb4 b4_drive 0 {(floor(code / 16) % 2) >= 1 ? vdd : 0}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
rb4 b4_drive b4 1k

.control
option num_threads=1
foreach c 0 16 31
  alterparam code=$c
  reset
  destroy all
  op
  * the error is taken against the current that reaches the pin, which the 1 Mohm shunt lowers by about 2%;
  * band code 31 puts the base at 13 units
  let vds_mv = v(tail) * 1000
  let error_pct = 100 * (i(vtail) / ((13 + $c) * i(viref)) - 1)
  let vbn_mv = v(vbn) * 1000
  let cm_mv = 500 * (v(p) + v(m))
  let iref_ua = i(viref) * 1e6
  let supply_ua = -i(vdd) * 1e6
  echo tail_vds_c{$c}_mv = $&vds_mv
  echo tail_error_c{$c}_pct = $&error_pct
  echo vbn_c{$c}_mv = $&vbn_mv
  echo tank_cm_c{$c}_mv = $&cm_mv
  echo iref_c{$c}_ua = $&iref_ua
  echo supply_c{$c}_ua = $&supply_ua
end
.endc
.end
