# device sizes as in the schematic, with w per finger
set pair        {w 5 l 0.13 nf 10}
set mirror_in   {w 5 l 1 nf 2}
set mirror_out  {w 5 l 1 nf 8}
set replica     {w 2.5 l 0.13 nf 24}
set coupling    {w 31 l 31}
set bias_res    {w 0.5 l 16 nx 5}
set replica_res {w 1 l 9.5}

# pair gate taps: A units (M1, M3) take their gate from the top, B units (M2, M4) from the bottom
set pmos_gate_side {A top B bottom}
set nmos_gate_side {A top B bottom}

cellname rename (UNNAMED) vco_core
load vco_core
tech unlock *
snap internal

source [file join [file dirname [info script]] procs drawing.tcl]

# a multi-finger unit with joined gates; strips are numbered from the left, odd ones are drains
proc mos_unit {name device x y params {extra {}}} {
    set w [size $params w]
    set l [size $params l]
    set nf [size $params nf]
    place $name $device $x $y [concat [list w $w l $l nf $nf guard 0 conn_gates 1] $extra]
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend fingers [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create x $x y $y strips $strips fingers $fingers \
        gate_top [expr {$y + $w / 2.0 + 0.22}] gate_bottom [expr {$y - $w / 2.0 - 0.22}] \
        half [expr {$nf * $pitch / 2.0 + 0.15}]]
}

# source strips drawn without metal2 get a pad of two via1 at the tap height
proc source_pads {unit y} {
    set k 0
    foreach x [dict get $unit strips] {
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            cut via1 $x [expr {$y - 0.21}]
            cut via1 $x [expr {$y + 0.21}]
        }
        incr k
    }
}

# via2 on the source (even), drain (odd) or all strips at each height
proc strip_vias {unit kind heights} {
    set k 0
    foreach x [dict get $unit strips] {
        if {$kind eq "all" || ($kind eq "source" && $k % 2 == 0) || ($kind eq "drain" && $k % 2 == 1)} {
            foreach y $heights {
                cut via2 $x $y
            }
        }
        incr k
    }
}

proc gate_vias {unit side} {
    foreach x [dict get $unit fingers] {
        cut via2 $x [dict get $unit gate_$side]
    }
}

# dummy with drain, source and gate joined in metal2
proc dummy_short {unit w} {
    set half [expr {[dict get $unit half] - 0.05}]
    set x [dict get $unit x]
    set y [dict get $unit y]
    rect metal2 [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.3}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.3}]
}

proc tap_ring {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
}

# ring metal1 up to a metal3 bus
proc ring_tie {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via2 $x $y
}

# a via area; Magic's GDS output fills it with an array of cuts
proc via_array {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# pair rows: dummy, A B B A, dummy; sources stay in metal1 to keep the drains' coupling low
set finger_w [size $pair w]
set unit [dict replace $pair nf [expr {[size $pair nf] / 2}]]
set dummy [dict replace $pair nf 2]
set order {A B B A}
set unit_xs {-6.3 -2.1 2.1 6.3}
set span 7.95
set dummy_x 9.48
set ring_x 11.05
set ring_y 3.8
set row_n 0.0
set row_p 10.0
set drain_rows {0.85 1.26 1.67 2.08}

# pmos pair: P bus below, VDD in the middle, M bus above
set pmos_units {}
foreach kind $order x $unit_xs index {0 1 2 3} {
    lappend pmos_units [mos_unit mp$index sg13_lv_pmos $x $row_p $unit {viadrn 0}]
}
foreach side {-1 1} index {0 1} {
    set unit_d [mos_unit mpd$index sg13_lv_pmos [expr {$side * $dummy_x}] $row_p $dummy]
    dummy_short $unit_d $finger_w
    strip_vias $unit_d all $row_p
    ring_tie [expr {$side * $ring_x}] $row_p
}
tap_ring n [expr {-$ring_x}] [expr {$row_p - $ring_y}] $ring_x [expr {$row_p + $ring_y}]

rect metal3 [expr {-$span}] [expr {$row_p - 2.92}] $span [expr {$row_p - 0.75}]
rect metal3 -17.3 [expr {$row_p - 0.45}] [expr {$ring_x + 0.3}] [expr {$row_p + 0.45}]
rect metal3 [expr {-$span}] [expr {$row_p + 0.75}] $span [expr {$row_p + 2.92}]
foreach unit_p $pmos_units kind $order {
    source_pads $unit_p $row_p
    strip_vias $unit_p source [list [expr {$row_p - 0.21}] [expr {$row_p + 0.21}]]
    if {$kind eq "A"} {
        strip_vias $unit_p drain [lmap dy $drain_rows {expr {$row_p - $dy}}]
    } else {
        strip_vias $unit_p drain [lmap dy $drain_rows {expr {$row_p + $dy}}]
    }
    gate_vias $unit_p [dict get $pmos_gate_side $kind]
}

# nmos pair: GP gate, P drain, TAIL, M drain, GM gate
set gate_x 12.45
set nmos_units {}
foreach kind $order x $unit_xs index {0 1 2 3} {
    lappend nmos_units [mos_unit mn$index sg13_lv_nmos $x $row_n $unit {viadrn 0}]
}
foreach side {-1 1} index {0 1} {
    set x [expr {$side * $dummy_x}]
    set unit_d [mos_unit mnd$index sg13_lv_nmos $x $row_n $dummy]
    dummy_short $unit_d $finger_w
    rect metal2 $x [expr {$row_n - 0.25}] [expr {$side * ($ring_x + 0.15)}] [expr {$row_n + 0.25}]
    rect metal1 [expr {$side * $ring_x - 0.15}] [expr {$row_n - 0.25}] [expr {$side * $ring_x + 0.15}] [expr {$row_n + 0.25}]
    cut via1 [expr {$side * $ring_x}] $row_n
}
tap_ring p [expr {-$ring_x}] [expr {$row_n - $ring_y}] $ring_x [expr {$row_n + $ring_y}]

rect metal3 [expr {-$gate_x - 0.3}] [expr {$row_n + 2.53}] $span [expr {$row_n + 3.33}]
rect metal3 [expr {-$span}] [expr {$row_n + 0.75}] $span [expr {$row_n + 2.2}]
rect metal3 [expr {-$span}] [expr {$row_n - 0.45}] $span [expr {$row_n + 0.45}]
rect metal3 [expr {-$span}] [expr {$row_n - 2.2}] $span [expr {$row_n - 0.75}]
rect metal3 [expr {-$span}] [expr {$row_n - 3.33}] [expr {$gate_x + 0.3}] [expr {$row_n - 2.53}]
foreach unit_n $nmos_units kind $order {
    source_pads $unit_n $row_n
    strip_vias $unit_n source [list [expr {$row_n - 0.21}] [expr {$row_n + 0.21}]]
    if {$kind eq "A"} {
        strip_vias $unit_n drain [lmap dy $drain_rows {expr {$row_n + $dy}}]
    } else {
        strip_vias $unit_n drain [lmap dy $drain_rows {expr {$row_n - $dy}}]
    }
    gate_vias $unit_n [dict get $nmos_gate_side $kind]
}

# drain straps in metal4, tank lines in metal5
set line_p 4.5
set line_m 6.7
foreach x $unit_xs kind $order {
    if {$kind eq "A"} {
        rect metal4 [expr {$x - 0.8}] [expr {$row_n + 0.75}] [expr {$x + 0.8}] [expr {$row_p - 0.75}]
        via_array via3 $x [expr {$row_n + 1.475}] 1.5 1.35
        via_array via3 $x [expr {$row_p - 1.835}] 1.5 2.07
        via_array via4 $x $line_p 1.5 1.5
    } else {
        rect metal4 [expr {$x - 0.8}] [expr {$row_n - 2.2}] [expr {$x + 0.8}] [expr {$row_p + 2.92}]
        via_array via3 $x [expr {$row_n - 1.475}] 1.5 1.35
        via_array via3 $x [expr {$row_p + 1.835}] 1.5 2.07
        via_array via4 $x $line_m 1.5 1.5
    }
}

# coupling capacitors: C1 (GP over M) on the left, C2 (GM over P) on the right
set cap_half [expr {[size $coupling w] / 2.0 + 0.6}]
set cap_x [expr {$ring_x + 3.0 + $cap_half}]
set cap_y 12.0
set cap_params [list w [size $coupling w] l [size $coupling l] wmax 40 lmax 40]
place c1 cap_cmim [expr {-$cap_x}] $cap_y $cap_params
place c2 cap_cmim $cap_x $cap_y $cap_params
set plate_edge [expr {$cap_x - $cap_half + 0.5}]
rect metal5 [expr {-$plate_edge}] [expr {$line_m - 0.8}] [expr {[lindex $unit_xs 2] + 0.8}] [expr {$line_m + 0.8}]
rect metal5 [expr {[lindex $unit_xs 0] - 0.8}] [expr {$line_p - 0.8}] $plate_edge [expr {$line_p + 0.8}]

# bias resistors: each 80 um rppd is drawn as five 16 um segments in series, which LVS merges
set seg_l [size $bias_res l]
set segments [size $bias_res nx]
set head [expr {$seg_l / 2.0 + 0.28}]
set seg_step [expr {[size $bias_res w] + 0.48}]
set res_half [expr {0.99 + ($segments - 1) * $seg_step / 2.0}]
set res_x [expr {$cap_x + $cap_half + 1.0 + $res_half}]
set res_y [expr {2.72 - $head}]
set vbn_y -17.5
place r1 rppd [expr {-$res_x}] $res_y [list w [size $bias_res w] l $seg_l nx $segments bar 0]
place r2 rppd $res_x $res_y [list w [size $bias_res w] l $seg_l nx $segments bar 0]

foreach side {-1 1} gate_y {2.72 -2.72} {
    set gx [expr {$side * $gate_x}]

    # gate line up to the capacitor's top plate; the riser is held at y = 2.5 so that its metal5 pad
    # clears the P line where that line passes over the right-hand riser
    set riser_y 2.5
    rect metal3 [expr {$gx - 0.8}] [expr {$gate_y - 0.8}] [expr {$gx + 0.8}] [expr {$gate_y + 0.8}]
    via_array via3 $gx $gate_y 1.5 1.5
    rect metal4 [expr {$gx - 0.8}] [expr {min($gate_y, $riser_y) - 0.8}] [expr {$gx + 0.8}] [expr {max($gate_y, $riser_y) + 0.8}]
    rect metal5 [expr {$gx - 0.8}] [expr {$riser_y - 0.83}] [expr {$gx + 0.8}] [expr {$riser_y + 0.83}]
    via_array via4 $gx $riser_y 1.5 1.5
    via_array via5 $gx $riser_y 1.46 1.46
    rect metal6 [expr {$side * ($cap_x - $cap_half + 1.0)}] [expr {$riser_y - 1.05}] [expr {$gx - $side * 1.05}] [expr {$riser_y + 1.05}]

    # gate to the inner segment, under the capacitor in metal4
    set inner [expr {$side * ($res_x - ($segments - 1) * $seg_step / 2.0)}]
    set outer [expr {$side * ($res_x + ($segments - 1) * $seg_step / 2.0)}]
    rect metal4 $gx 2.42 [expr {$inner + $side * 0.3}] 3.02
    rect metal2 [expr {$inner - 0.2}] 2.47 [expr {$inner + 0.2}] 2.97
    cut via2 $inner 2.72
    cut via3 $inner 2.72
    rect metal3 [expr {$inner - 0.2}] 2.47 [expr {$inner + 0.2}] 2.97

    # segment joints alternate between the bottom and top heads
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x1 [expr {$inner + $side * $k * $seg_step}]
        set x2 [expr {$x1 + $side * $seg_step}]
        if {$k % 2 == 0} {set y [expr {$res_y - $head}]} else {set y [expr {$res_y + $head}]}
        rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.185}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.185}]
    }

    # far end down to the vbn line
    set end_y [expr {$res_y - $head}]
    rect metal2 [expr {$outer - 0.2}] [expr {$end_y - 0.25}] [expr {$outer + 0.2}] [expr {$end_y + 0.25}]
    cut via2 $outer $end_y
    cut via3 $outer $end_y
    rect metal3 [expr {$outer - 0.2}] [expr {$end_y - 0.2}] [expr {$outer + 0.2}] [expr {$end_y + 0.2}]
    rect metal4 [expr {$outer - 0.3}] [expr {$vbn_y - 0.3}] [expr {$outer + 0.3}] [expr {$end_y + 0.3}]
}
rect metal4 [expr {-$res_x - 2.3}] [expr {$vbn_y - 0.3}] [expr {$res_x + 2.3}] [expr {$vbn_y + 0.3}]

# resistor guard rings join the pair's ground ring in metal1
foreach side {-1 1} {
    rect metal1 [expr {$side * $ring_x}] [expr {-$ring_y - 0.15}] [expr {$side * ($res_x - $res_half + 0.26)}] [expr {-$ring_y + 0.15}]
}

# vbn replica: mirror in its own well, diode nmos and its resistor
set row_q -11.0
set in_x -14.5
set out_x -6.5
# at l = 1 um full-length strip vias end 0.15 um from the gate bar (M2.b), so they cover 80%
set in_unit [mos_unit mq0 sg13_lv_pmos $in_x $row_q $mirror_in {viasrc 80 viadrn 80}]
set out_unit [mos_unit mq1 sg13_lv_pmos $out_x $row_q $mirror_out {viasrc 80 viadrn 80}]
set well_left [expr {$in_x - [dict get $in_unit half] - 0.9}]
set well_right [expr {$out_x + [dict get $out_unit half] + 0.9}]
tap_ring n $well_left [expr {$row_q - $ring_y}] $well_right [expr {$row_q + $ring_y}]

rect metal3 [expr {$well_left - 0.3}] [expr {$row_q - 0.25}] [expr {$out_x + [dict get $out_unit half]}] [expr {$row_q + 0.25}]
rect metal3 [expr {$in_x - [dict get $in_unit half]}] [expr {$row_q + 0.55}] [expr {$out_x + [dict get $out_unit half]}] [expr {$row_q + 2.92}]
rect metal3 [expr {$out_x - [dict get $out_unit half]}] [expr {$row_q - 1.9}] [expr {$out_x + [dict get $out_unit half]}] [expr {$row_q - 0.55}]
strip_vias $in_unit source $row_q
strip_vias $out_unit source $row_q
strip_vias $in_unit drain [list [expr {$row_q + 0.9}] [expr {$row_q + 1.5}]]
strip_vias $out_unit drain [list [expr {$row_q - 0.9}] [expr {$row_q - 1.5}]]
gate_vias $in_unit top
gate_vias $out_unit top
ring_tie $well_left $row_q

# replica supply rises to the pair's supply in metal3, outside the pair ring
rect metal3 -17.3 $row_q -16.7 $row_p

set replica_x 8.4
set rep_unit [mos_unit mq2 sg13_lv_nmos $replica_x $row_q $replica]
set rep_half [dict get $rep_unit half]
set rep_ring [expr {$rep_half + 0.9}]
tap_ring p [expr {$replica_x - $rep_ring}] [expr {$row_q - 2.6}] [expr {$replica_x + $rep_ring}] [expr {$row_q + 2.6}]
rect metal3 [expr {$replica_x - $rep_half}] [expr {$row_q + 0.4}] [expr {$replica_x + $rep_half}] [expr {$row_q + 1.67}]
rect metal3 [expr {$replica_x - $rep_half}] [expr {$row_q - 1.0}] [expr {$replica_x + $rep_ring + 3.0}] [expr {$row_q - 0.3}]
strip_vias $rep_unit drain [expr {$row_q + 0.8}]
gate_vias $rep_unit top
strip_vias $rep_unit source [expr {$row_q - 0.6}]

# replica resistor from REP to ground, its ground end tied to the rings in metal
set r3_x [expr {$replica_x + $rep_ring + 2.4}]
set r3_head [expr {[size $replica_res l] / 2.0 + 0.28}]
place r3 rppd $r3_x $row_q [list w [size $replica_res w] l [size $replica_res l] bar 0]
rect metal3 [expr {$r3_x - 0.2}] [expr {$row_q - 1.0}] [expr {$r3_x + 0.2}] [expr {$row_q + $r3_head + 0.2}]
cut via2 $r3_x [expr {$row_q + $r3_head}]
set r3_bottom [expr {$row_q - $r3_head}]
rect metal2 [expr {$replica_x + $rep_ring - 0.15}] [expr {$r3_bottom - 0.185}] [expr {$r3_x + 0.18}] [expr {$r3_bottom + 0.185}]
rect metal1 [expr {$replica_x + $rep_ring - 0.15}] [expr {$r3_bottom - 0.25}] [expr {$replica_x + $rep_ring + 0.15}] [expr {$row_q - 2.6}]
cut via1 [expr {$replica_x + $rep_ring}] [expr {$r3_bottom}]
rect metal1 10.35 [expr {$row_q + 2.6}] 10.65 [expr {$row_n - $ring_y}]

# vbn from the mirror and the diode down to the vbn line
foreach x [list $out_x $replica_x] y [list [expr {$row_q - 1.2}] [expr {$row_q + 1.0}]] {
    cut via3 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$vbn_y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# ports
label_at P metal5 [expr {[lindex $unit_xs 0]}] $line_p
label_at M metal5 -10.0 $line_m
label_at TAIL metal3 0 $row_n
label_at VBN metal4 0 $vbn_y
label_at IBN metal3 $in_x [expr {$row_q + 1.8}]
label_at VDD metal3 0 $row_p
label_at VSS metal1 0 [expr {$row_n - $ring_y}]

select top cell
gds write vco_core
quit -noprompt
