# device sizes as in the schematic
set varactor    {w 5 l 0.3 nf 1}
set count       12
set coupling    {w 26 l 26}
set tune_res    {w 0.5 l 20 nx 5}

cellname rename (UNNAMED) varactor
load varactor
tech unlock *
snap internal

source [file join [file dirname [info script]] procs drawing.tcl]

# each gate sits in its own n-well tap ring; neighbouring rings share a side
set pitch 1.7
set ring_y 3.09
set half_w [expr {[size $varactor w] / 2.0}]
set gate_y [expr {$half_w + 0.25}]
set via_pitch 0.41
set array_x 14.0
set array_half [expr {($count - 1) * $pitch / 2.0}]
set ring_edge [expr {$array_half + $pitch / 2.0}]

set cap_half [expr {[size $coupling w] / 2.0 + 0.6}]
set cap_y [expr {$ring_y + 0.46 + 1.0 + $cap_half}]

set seg_l [size $tune_res l]
set segments [size $tune_res nx]
set head [expr {$seg_l / 2.0 + 0.28}]
set seg_step [expr {[size $tune_res w] + 0.48}]
set res_half [expr {0.99 + ($segments - 1) * $seg_step / 2.0}]
set res_x [expr {$array_x + $cap_half + 1.0 + $res_half}]
set tune_y [expr {-$head - 2.5}]

foreach side {-1 1} tag {P M} {
    set center [expr {$side * $array_x}]

    # gates, two via2 at the upper end that carries the tank current
    # The lower rail keeps a single row to add no more gate capacitance over the grounded ring.
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$center + ($i - ($count - 1) / 2.0) * $pitch}]
        place var$tag$i sg13_lv_pmos $x 0 [list w [size $varactor w] l [size $varactor l] nf 1 guard 1]
        rect metal2 [expr {$x - 0.2}] [expr {$half_w + 0.075}] [expr {$x + 0.2}] [expr {$gate_y + $via_pitch + 0.25}]
        rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + $via_pitch + 0.1}]
        rect metal2 [expr {$x - 0.2}] [expr {-$half_w - 0.075}] [expr {$x + 0.2}] [expr {-$half_w - 0.5}]
        cut via2 $x [expr {-$gate_y}]
    }

    # source, drain and well joined at mid height
    rect metal2 [expr {$center - $ring_edge - 0.3}] -0.2 [expr {$center + $ring_edge + 0.3}] 0.2
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$center + ($i - $count / 2.0) * $pitch}]
        rect metal1 [expr {$x - 0.15}] -0.25 [expr {$x + 0.15}] 0.25
        cut via1 $x 0
    }

    # gate rails above and below, joined outside the rings
    set outer [expr {$center + $side * ($ring_edge + 0.8)}]
    set rail_inner [expr {$center - $side * ($array_half + 0.3)}]
    rect metal3 $rail_inner [expr {$gate_y - 0.2}] $outer [expr {$gate_y + $via_pitch + 0.2}]
    rect metal3 $rail_inner [expr {-$gate_y - 0.2}] $outer [expr {-$gate_y + 0.2}]
    rect metal3 [expr {$outer - 0.2}] [expr {-$gate_y - 0.2}] [expr {$outer + 0.2}] [expr {$gate_y + $via_pitch + 0.2}]

    # coupling capacitor above, its bottom plate on the upper rail
    # A metal4 sheet with two rows of via3 and via4 across the array carries the tank current, because a
    # single cut is 9 ohm in series with the varactor.
    place c$tag cap_cmim $center $cap_y [list w [size $coupling w] l [size $coupling l]]
    set plate_bottom [expr {$cap_y - $cap_half}]
    set sheet_left [expr {$center - $array_half - 0.3}]
    set sheet_right [expr {$center + $array_half + 0.3}]
    rect metal4 $sheet_left [expr {$gate_y - 0.2}] $sheet_right [expr {$plate_bottom + 1.0}]
    rect via3 [expr {$sheet_left + 0.2}] [expr {$gate_y - 0.1}] [expr {$sheet_right - 0.2}] [expr {$gate_y + $via_pitch + 0.1}]
    rect via4 [expr {$sheet_left + 0.2}] [expr {$plate_bottom + 0.1}] [expr {$sheet_right - 0.2}] [expr {$plate_bottom + $via_pitch + 0.3}]

    # tuning resistor: 100 um of rppd as five 20 um segments in series, gate end at the top inner head
    set rx [expr {$side * $res_x}]
    place r$tag rppd $rx 0 [list w [size $tune_res w] l $seg_l nx $segments bar 0]
    set inner [expr {$rx - $side * ($segments - 1) * $seg_step / 2.0}]
    set far [expr {$rx + $side * ($segments - 1) * $seg_step / 2.0}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x1 [expr {$inner + $side * $k * $seg_step}]
        set x2 [expr {$x1 + $side * $seg_step}]
        if {$k % 2 == 0} {set y [expr {-$head}]} else {set y $head}
        rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.185}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.185}]
    }
    rect metal2 [expr {$inner - 0.2}] [expr {$head - 0.25}] [expr {$inner + 0.2}] [expr {$head + 0.25}]
    cut via2 $inner $head
    rect metal3 [expr {$inner - 0.2}] [expr {$gate_y - 0.2}] [expr {$inner + 0.2}] [expr {$head + 0.2}]
    rect metal3 $outer [expr {$gate_y - 0.2}] $inner [expr {$gate_y + 0.2}]

    rect metal2 [expr {$far - 0.2}] [expr {-$head - 0.25}] [expr {$far + 0.2}] [expr {-$head + 0.25}]
    cut via2 $far [expr {-$head}]
    rect metal3 [expr {$far - 0.2}] [expr {$tune_y - 0.2}] [expr {$far + 0.2}] [expr {-$head + 0.2}]

    # resistor guard ring to the tap rings
    rect metal1 [expr {$center + $side * $ring_edge}] [expr {-$ring_y - 0.15}] [expr {$rx - $side * ($res_half - 0.26)}] [expr {-$ring_y + 0.15}]
}

# tuning line and the ground bridge between the halves
rect metal3 [expr {-$res_x - 2.2}] [expr {$tune_y - 0.3}] [expr {$res_x + 2.2}] [expr {$tune_y + 0.3}]
rect metal1 [expr {-$array_x + $ring_edge - 0.1}] [expr {-$ring_y - 0.15}] [expr {$array_x - $ring_edge + 0.1}] [expr {-$ring_y + 0.15}]

# ports, the tank ones on a top plate patch
foreach x [list [expr {-$array_x}] $array_x] {
    rect metal6 [expr {$x - 1.0}] [expr {$cap_y - 1.0}] [expr {$x + 1.0}] [expr {$cap_y + 1.0}]
}
label_at P metal6 [expr {-$array_x}] $cap_y
label_at M metal6 $array_x $cap_y
label_at VTUNE metal3 0 $tune_y
label_at VSS metal1 0 [expr {-$ring_y}]

select top cell
gds write varactor
quit -noprompt
