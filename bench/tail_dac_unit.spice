* tail_dac unit: tail current at codes 0 and 31 in each base step against the reference ratio
.param code=0
.param step=0

vdd vdd 0 {vdd}
vtail tail 0 0.25
xdac tail ibn iref_pin vbn en b0 b1 b2 b3 b4 band3 band4 vdd 0 tail_dac

* reference current with a real source impedance
iref 0 iref 20u
rref iref 0 1meg
viref iref iref_pin 0

* the core's bias replica stands behind IBN, and VBN is only a pin of this cell
ribn vdd ibn 20k
rvbn vbn 0 1meg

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
vband3 band3_drive 0 {(step % 2) >= 1 ? vdd : 0}
vband4 band4_drive 0 {step >= 2 ? vdd : 0}
rband3 band3_drive band3 1k
rband4 band4_drive band4 1k

.control
option num_threads=1
foreach s 0 1 2 3
  foreach c 0 31
    alterparam step=$s
    alterparam code=$c
    reset
    destroy all
    op
    let tail_ua = -i(vtail) * 1e6
    let error_pct = 100 * (-i(vtail) / ((10 + $s + $c / 2) * i(viref)) - 1)
    echo tail_s{$s}_c{$c}_ua = $&tail_ua
    echo tail_error_pct = $&error_pct
  end
end
.endc
.end
