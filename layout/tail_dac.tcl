# base source units, which must equal XM34's fingers over 4 in the schematic
set base_units 10

# unit device as finger width, length and fingers
set unit {5 2 4}

# metal3 tracks and metal4 trunks
set track_gap 0.3
set tail_gap 1.5
set wide_nets {TAIL VSS VDD BUS DB IREF}
set ports {TAIL IBN IREF VBN EN B0 B1 B2 B3 B4 BAND3 BAND4 VDD VSS}

# every array row gets this channel height, so that the rows keep one pitch
set array_channel 12.3

cellname rename (UNNAMED) tail_dac
load tail_dac
tech unlock *
snap internal
source [file join [file dirname [info script]] procs drawing.tcl]

proc cut {layer x y {w 0.2} {h 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc pad {layer x y {w 0.3} {h 0.5}} {
    cut $layer $x $y $w $h
}

# the TAIL trunk carries up to 0.8 mA past the taps of the units and of R1
proc net_width {net} {
    if {$net eq "TAIL"} {return 1.5}
    return [expr {$net in $::wide_nets ? 0.6 : 0.3}]
}

# the source returns of a row of units are 1 um wide to keep their drop near 1 mV. IREF and DB are
# as wide, because the 20 uA that each carries past a gate tap would shift the sensed unit's current.
proc track_width {net} {
    if {$net eq "TAIL"} {return 0.6}
    return [expr {$net in {VSS IREF DB} ? 1.0 : 0.3}]
}

# a pin is a metal3 landing at (x, y) that a metal4 stub joins to its track
proc pin {net x y {landing 1}} {
    global row_pins
    if {$landing} {pad metal3 $x $y}
    cut via3 $x $y
    lappend row_pins [list $net $x $y]
}

# place a generated cell with its lower left corner at (x, y); returns its bounds
proc place {name device x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [box values] left bottom right top
    move e [um [expr {$x - $left}]]
    move n [um [expr {$y - $bottom}]]
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# transistor with drain on odd strips, source on even ones and the gate taken out to the right.
# The generator's metal2 gate bar sits 0.1 um from the strips' metal2 (M2.b), so the gate
# is contacted in metal1 only and its via stack is placed beside the device.
proc mos {name type size nets x y} {
    lassign $size w l nf
    lassign $nets drain gate source
    set params [list w $w l $l nf $nf guard 0 viagate 0]
    if {$nf > 1} {lappend params conn_gates 1}
    lassign [place $name sg13_lv_$type $x $y $params] left bottom right top
    set xc [expr {($left + $right) / 2.0}]
    set yc [expr {($bottom + $top) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$xc + ($k - $nf / 2.0) * $pitch}]
    }

    if {$nf == 1} {
        foreach net [list $source $drain] sx $strips {
            pad metal2 $sx $yc 0.3 0.6
            cut via2 $sx $yc
            pad metal3 $sx $yc 0.3 0.6
            pin $net $sx $yc
        }
    } else {
        set offset [expr {$w >= 2 ? $w / 4.0 : 0.21}]
        set height [expr {$w >= 2 ? 0.3 : 0.2}]
        foreach net [list $source $drain] first {0 1} sign {-1 1} {
            set sy [expr {$yc + $sign * $offset}]
            set xs {}
            for {set k $first} {$k <= $nf} {incr k 2} {
                cut via2 [lindex $strips $k] $sy
                lappend xs [lindex $strips $k]
            }
            set x1 [expr {min([lindex $xs 0] - 0.15, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.4)}]
            set x2 [expr {max([lindex $xs end] + 0.15, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.4)}]
            rect metal3 $x1 [expr {$sy - $height / 2}] $x2 [expr {$sy + $height / 2}]
            pin $net [lindex $xs 0] $sy 0
        }
    }

    # the lower gate contact of a single finger is below the minimum metal1 area
    if {$nf == 1} {pad metal1 $xc [expr {$yc - $w / 2.0 - 0.22}] 0.5 0.2}

    # gate
    set gy [expr {$yc + $w / 2.0 + 0.22}]
    set gx [expr {[lindex $strips end] + 0.65}]
    rect metal1 $xc [expr {$gy - 0.105}] $gx [expr {$gy + 0.105}]
    pad metal1 $gx $gy 0.3 0.3
    cut via1 $gx $gy
    pad metal2 $gx $gy
    cut via2 $gx $gy
    pin $gate $gx $gy
    return [list [expr {max($right, $gx + 0.3)}] $top]
}

# poly resistor with its own tie ring; the lower head is carried right to its stub
proc resistor {name type size nets x y} {
    lassign $size w l
    lassign $nets upper lower
    lassign [place $name $type $x $y [list w $w l $l bar 0]] left bottom right top
    set xc [expr {($left + $right) / 2.0}]
    set yc [expr {($bottom + $top) / 2.0}]
    set head [expr {$l / 2.0 + 0.24}]
    pad metal2 $xc [expr {$yc + $head}] 0.4 0.4
    pad metal2 $xc [expr {$yc - $head}] 0.4 0.4
    cut via2 $xc [expr {$yc + $head}]
    pin $upper $xc [expr {$yc + $head}]
    set jog [expr {$right + 0.4}]
    cut via2 $xc [expr {$yc - $head}]
    rect metal3 [expr {$xc - 0.15}] [expr {$yc - $head - 0.15}] $jog [expr {$yc - $head + 0.15}]
    pin $lower $jog [expr {$yc - $head}]

    # ring to the row tie below
    set ring [expr {$yc - $l / 2.0 - 0.99}]
    rect metal1 [expr {$xc - 0.3}] [expr {$::tie_top - 0.5}] [expr {$xc + 0.3}] $ring
    return [list [expr {$jog + 0.3}] $top]
}

# MIM with its top plate brought out on TopMetal1 to a metal5 island
proc mim {name size nets x y} {
    lassign $size w l
    lassign $nets plate_top plate_bottom
    set tab_x [expr {$x + 0.6}]

    # the generator clips a side to 30 um unless told otherwise, and MIM.g allows 75 um
    lassign [place $name cap_cmim [expr {$x + 1.6}] $y [list w $w l $l wmax 75 lmax 75]] left bottom right top
    set xc [expr {($left + $right) / 2.0}]
    set yc [expr {($bottom + $top) / 2.0}]
    set half [expr {$w / 2.0 + 0.6}]

    rect metal5 [expr {$tab_x - 0.6}] [expr {$yc - $half}] [expr {$xc - $half + 0.1}] [expr {$yc - $half + 1.2}]
    cut via4 $tab_x [expr {$yc - $half + 0.6}]
    pin $plate_bottom $tab_x [expr {$yc - $half + 0.6}]

    set island [expr {$xc + $half + 1.7}]
    rect metal6 [expr {$xc + $half - 2.0}] [expr {$yc - 1.0}] [expr {$island + 0.9}] [expr {$yc + 1.0}]
    rect metal5 [expr {$island - 0.8}] [expr {$yc - 1.3}] [expr {$island + 0.8}] [expr {$yc + 0.8}]
    cut via5 $island $yc 0.62 0.62
    cut via4 $island [expr {$yc - 0.95}]
    pin $plate_top $island [expr {$yc - 0.95}]
    return [list [expr {$island + 0.9}] $top]
}

# common-centroid unit array, as groups with drain, gate and unit count
set groups [list \
    [list base TAIL GB $base_units] {step4 TAIL GS4 2} \
    {bit4 TAIL G4 8} {bit3 TAIL G3 4} {bit2 TAIL G2 2}]
set columns 8
set array_rows 4

# the four single units take the middle four slots, the sensed and reference units on one diagonal;
# bit 1 is the code's single unit, and bit 0, half a unit, takes a row-end dummy's place
set centre_x [expr {($columns - 1) / 2.0}]
set centre_y [expr {($array_rows - 1) / 2.0}]
set left [expr {$columns / 2 - 1}]
set low [expr {$array_rows / 2 - 1}]
set slot($left,$low) {DB BUS VSS}
set slot([expr {$left + 1}],[expr {$low + 1}]) {IREF IREF VSS}
set slot([expr {$left + 1}],$low) {D1 IREF VSS}
set slot($left,[expr {$low + 1}]) {TAIL G1 VSS}

# the other slots in pairs mirrored through the centre, nearest first
set pairs {}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $array_rows} {incr j} {
        set mi [expr {$columns - 1 - $i}]
        set mj [expr {$array_rows - 1 - $j}]
        if {[info exists slot($i,$j)] || $i * $array_rows + $j >= $mi * $array_rows + $mj} continue
        lappend pairs [list [expr {($i - $centre_x) ** 2 + ($j - $centre_y) ** 2}] $i $j $mi $mj]
    }
}
set pairs [lsort -real -index 0 $pairs]

set order {}
foreach group $groups {
    lassign $group name drain gate count
    set half [expr {$count / 2}]
    for {set k 0} {$k < $half} {incr k} {
        lappend order [list [expr {($k + 0.5) / $half}] [list $drain $gate VSS]]
    }
}
if {[llength $order] > [llength $pairs]} {error "[llength $order] unit pairs for [llength $pairs] slot pairs"}
foreach pair $pairs entry [lsort -real -index 0 $order] {
    lassign $pair distance i j mi mj
    set nets [expr {$entry eq "" ? {VSS VSS VSS} : [lindex $entry 1]}]
    set slot($i,$j) $nets
    set slot($mi,$mj) $nets
}

# the single unit of BAND3 and the amplifier's bias unit take the outermost free pair; VBP and IBN feed
# only bias lines and are drawn beside the base-step switches
set free {}
foreach pair [lreverse $pairs] {
    lassign $pair distance i j mi mj
    if {$slot($i,$j) eq {VSS VSS VSS}} {lappend free $i $j $mi $mj}
}
if {[llength $free] < 4} {error "no free slot pair for the BAND3 unit"}
foreach nets {{TAIL GS3 VSS} {OT IREF VSS}} {i j} [lrange $free 0 3] {
    set slot($i,$j) $nets
}

# rows, bottom up: row kind (n, p, u for the unit array, rc), then each device's
# name, kind, size and nets (drain, gate and source, or the two ends)
set rows {}
set row {}
for {set bit 0} {$bit < 5} {incr bit} {
    set fingers [expr {2 ** $bit}]
    set first [expr {35 + 5 * $bit}]
    lappend row [list M$first nmos [list 1 0.13 $fingers] [list BUS B$bit H$bit]]
    lappend row [list M[expr {$first + 1}] nmos [list 1 0.13 $fingers] [list H$bit EN G$bit]]
    lappend row [list M[expr {$first + 2}] nmos {1 0.13 1} [list G$bit B${bit}B VSS]]
    lappend row [list M[expr {$first + 3}] nmos {1 0.13 1} [list G$bit ENB VSS]]
}
lappend rows [list n $row]

# base-step switches, and the reference copies that feed bias lines only
set row {}
foreach bit {3 4} fingers {2 4} first {63 68} {
    lappend row [list M$first nmos [list 1 0.13 $fingers] [list BUS BAND$bit HS$bit]]
    lappend row [list M[expr {$first + 1}] nmos [list 1 0.13 $fingers] [list HS$bit EN GS$bit]]
    lappend row [list M[expr {$first + 2}] nmos {1 0.13 1} [list GS$bit BAND${bit}B VSS]]
    lappend row [list M[expr {$first + 3}] nmos {1 0.13 1} [list GS$bit ENB VSS]]
}
lappend row [list M2 nmos $unit {VBP IREF VSS}]
lappend row [list M60 nmos $unit {IBN IREF VSS}]
lappend rows [list n $row]

set row {
    {M7 nmos {5 4 8} {NC NC R2}}
    {M10 nmos {5 4 8} {N1 NC D1}}
    {M32 nmos {1 0.13 13} {BUS EN GB}}
    {M33 nmos {1 0.13 1} {GB ENB VSS}}
}
foreach input {EN B0 B1 B2 B3 B4 BAND3 BAND4} index {2 4 6 8 10 12 14 16} {
    lappend row [list MI$index nmos {0.5 0.13 1} [list ${input}B $input VSS]]
}
lappend rows [list n $row]

set row {}
# the replica sits beside the follower, so that its 80 uA never flows in the BUS wiring of the array
lappend row [list M8 nmos $unit {R2 R2 VSS}]
lappend row {M22 nmos {4 8 1} {XA SB OT}}
lappend row {M23 nmos {4 8 1} {VC SA OT}}
lappend row {M28 nmos {5 2 16} {BUS IREF VSS}}
lappend row {M27 nmos {10 0.13 16} {VDD VC BUS}}
lappend row {M61 nmos {4 0.5 2} {VDD DB VC}}
lappend rows [list n $row]

set row {}
foreach input {EN B0 B1 B2 B3 B4 BAND3 BAND4} index {1 3 5 7 9 11 13 15} {
    lappend row [list MI$index pmos {1 0.13 1} [list ${input}B $input VDD]]
}
lappend row {M3 pmos {4 2 1} {VBP VBP VDD}}
lappend row {M6 pmos {0.5 8 1} {NC VBP VDD}}
lappend row {M16 pmos {5 0.13 4} {VSS TAILF SA}}
lappend row {M19 pmos {5 0.13 4} {VSS DB SB}}
foreach {name nets} {M5 {NC VBP XS} M12 {N1 VBP X1} M14 {DB VBP X2} M18 {SA VBP XA1} M21 {SB VBP XB1}} {
    lappend row [list $name pmos {5 0.5 4} $nets]
}
lappend row [list M4 pmos $unit {XS N1 VDD}]
lappend rows [list p $row]

# the loads are drawn as two halves of 8 fingers, which LVS merges. The sources that must match
# share a row and sit side by side (M17 and M20 for the level shifters, M11 and M13 for DB).
set row [list [list M17 pmos $unit {XA1 N1 VDD}] [list M20 pmos $unit {XB1 N1 VDD}]]
lappend row {M25a pmos {5 4 8} {XA XA VDD}}
lappend row {M25b pmos {5 4 8} {XA XA VDD}}
lappend rows [list p $row]
set row {{M26a pmos {5 4 8} {VC XA VDD}} {M26b pmos {5 4 8} {VC XA VDD}}}
lappend row [list M11 pmos $unit {X1 N1 VDD}]
lappend row [list M13 pmos $unit {X2 N1 VDD}]
lappend rows [list p $row]

# two-finger dummies at the row ends only, M62 in the schematic; bit 0 (M39, half a unit) takes the
# left end of the second row
set end_dummy {5 2 2}
for {set j 0} {$j < $array_rows} {incr j} {
    set row [list [list dummy_[expr {$j + 1}]_0 nmos $end_dummy {VSS VSS VSS}]]
    if {$j == 1} {set row [list [list M39 nmos $end_dummy {TAIL G0 VSS}]]}
    for {set i 0} {$i < $columns} {incr i} {
        lappend row [list unit_[expr {$j + 1}]_[expr {$i + 1}] nmos $unit $slot($i,$j)]
    }
    lappend row [list dummy_[expr {$j + 1}]_[expr {$columns + 1}] nmos $end_dummy {VSS VSS VSS}]
    lappend rows [list u $row]
}

# R1 and R2 are drawn as two halves in series, which LVS joins, so that the row is only as tall as C2
lappend rows {rc {
    {R1a rhigh {0.5 18} {TAIL TAILM}}
    {R1b rhigh {0.5 18} {TAILM TAILF}}
    {R2a rppd {0.5 15} {CZ CZM}}
    {R2b rppd {0.5 15} {CZM DB}}
    {C1 mim {20 20} {TAILF VSS}}
    {C2 mim {26 26} {VC CZ}}
}}

# rows with a tie strip below and a channel of tracks above
set y 0.0
set right_edge 0.0
set rails {}
set mesh_rows {}
foreach entry $rows {
    lassign $entry kind devices
    set row_pins {}
    set gaps {}
    set tie_top [expr {$y + 1.0}]
    set x 0.0
    set row_top $y
    foreach device $devices {
        lassign $device name type size nets
        set base [expr {$tie_top + 0.8}]
        switch $type {
            nmos - pmos {lassign [mos $name $type $size $nets $x $base] right top}
            rhigh - rppd {lassign [resistor $name $type $size $nets $x $base] right top}
            mim {lassign [mim $name $size $nets $x $base] right top}
        }
        set x [expr {$right + 0.8}]
        set row_top [expr {max($row_top, $top)}]
        if {$kind eq "u"} {lappend gaps [expr {$right + 0.4}]}
    }
    set right_edge [expr {max($right_edge, $x)}]

    # tie strip: n-well tap under pmos, substrate tie under the rest
    if {$kind eq "p"} {
        rect nwell -0.5 [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$row_top + 0.3}]
        rect nsd 0 $y $x $tie_top
        rect nsc 0.2 [expr {$y + 0.42}] [expr {$x - 0.2}] [expr {$y + 0.58}]
        lappend rails [list VDD [expr {$y + 0.5}]]
    } else {
        rect psd 0 [expr {$y + 0.25}] $x [expr {$tie_top - 0.25}]
        rect psc 0.2 [expr {$y + 0.42}] [expr {$x - 0.2}] [expr {$y + 0.58}]
        lappend rails [list VSS [expr {$y + 0.5}]]
    }
    rect metal1 0 [expr {$y + 0.35}] $x [expr {$y + 0.65}]

    # one track per net of the row, in order of first use. TAIL goes first and
    # gets a wider gap, because its wiring capacitance loads the core's tail node.
    set y [expr {$row_top + 1.0}]
    set row_pins [concat [lsearch -all -inline -index 0 $row_pins TAIL] \
        [lsearch -all -inline -not -index 0 $row_pins TAIL]]
    foreach pin $row_pins {
        lassign $pin net px py
        if {![info exists track_y($net,[llength $rails])]} {
            set half [expr {[track_width $net] / 2.0}]
            set track_y($net,[llength $rails]) [expr {$y + $half}]
            lappend tracks($net) [list [expr {$y + $half}] $px $px]
            set y [expr {$y + 2 * $half + ($net eq "TAIL" ? $tail_gap : $track_gap)}]
        }
        set ty $track_y($net,[llength $rails])
        rect metal4 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
        cut via3 $px $ty
        lassign [lindex $tracks($net) end] ty x1 x2
        lset tracks($net) end [list $ty [expr {min($x1, $px)}] [expr {max($x2, $px)}]]
    }
    if {$kind eq "u"} {
        lappend mesh_rows $track_y(VSS,[llength $rails])
        set mesh_gaps [lrange $gaps 0 end-1]
        if {$y > $row_top + $array_channel} {error "array channel over $array_channel um"}
        set y [expr {$row_top + $array_channel}]
    }
    set y [expr {$y + 0.6}]
}
set block_top $y

# VSS mesh over the array: metal5 straps in the gaps between units, down to the VSS track of every
# unit row, and a bar across the middle that carries the VSS port
foreach gx $mesh_gaps {
    rect metal5 [expr {$gx - 1.0}] [expr {[lindex $mesh_rows 0] - 0.5}] [expr {$gx + 1.0}] [expr {[lindex $mesh_rows end] + 0.5}]
    foreach ty $mesh_rows {
        cut via3 $gx $ty
        pad metal4 $gx $ty 0.3 0.5
        cut via4 $gx $ty
    }
}
set mesh_middle [expr {([lindex $mesh_rows 0] + [lindex $mesh_rows end]) / 2.0}]
rect metal5 [expr {[lindex $mesh_gaps 0] - 1.0}] [expr {$mesh_middle - 1.0}] [expr {[lindex $mesh_gaps end] + 1.0}] [expr {$mesh_middle + 1.0}]

# trunks on metal4 at the right for ports and nets in more than one channel
set trunk_x [expr {$right_edge + 1.0}]
foreach entry $rails {
    lassign $entry net ry
    lappend tracks($net) [list $ry 0 0 rail]
}
foreach net [lsort [array names tracks]] {
    set width [net_width $net]
    set trunk [expr {[llength $tracks($net)] > 1 || $net in $ports}]
    if {$trunk} {
        set tx [expr {$trunk_x + $width / 2.0}]
        set trunk_x [expr {$trunk_x + $width + 0.3}]
    }
    set ys {}
    foreach track $tracks($net) {
        lassign $track ty x1 x2 rail
        if {$rail eq "rail"} {
            rect metal1 0 [expr {$ty - 0.15}] [expr {$tx + 0.2}] [expr {$ty + 0.15}]
            pad metal1 $tx $ty 0.4 0.4
            cut via1 $tx $ty
            pad metal2 $tx $ty 0.4 0.4
            cut via2 $tx $ty
            pad metal3 $tx $ty 0.4 0.4
            cut via3 $tx $ty
        } elseif {$trunk} {
            set half [expr {[track_width $net] / 2.0}]
            rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $half}] [expr {$tx + $width / 2.0}] [expr {$ty + $half}]
            cut via3 $tx $ty [expr {$width - 0.1}] [expr {2 * $half - 0.1}]
        } else {
            set half [expr {[track_width $net] / 2.0}]
            rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $half}] [expr {$x2 + 0.15}] [expr {$ty + $half}]
        }
        lappend ys $ty
    }
    if {$trunk} {
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $ports} {set high $block_top}
        rect metal4 [expr {$tx - $width / 2.0}] $low [expr {$tx + $width / 2.0}] $high
        set trunk_at($net) $tx
    }
}

# VBN has no device in the schematic, so its port is a metal4 stub of its own
set trunk_at(VBN) [expr {$trunk_x + 0.15}]
rect metal4 $trunk_x [expr {$block_top - 2.0}] [expr {$trunk_x + 0.3}] $block_top

# port labels on the trunk tops. VSS is labelled in the middle of the mesh and TAIL level with it,
# so that the unit currents spread both ways from the pins and R1 sees the mean drain voltage.
set middle_x [expr {([lindex $mesh_gaps 0] + [lindex $mesh_gaps end]) / 2.0}]
box [um [expr {$middle_x - 0.1}]] [um [expr {$mesh_middle - 0.1}]] [um [expr {$middle_x + 0.1}]] [um [expr {$mesh_middle + 0.1}]]
label VSS c metal5
port make
set tx $trunk_at(TAIL)
box [um [expr {$tx - 0.1}]] [um [expr {$mesh_middle - 0.1}]] [um [expr {$tx + 0.1}]] [um [expr {$mesh_middle + 0.1}]]
label TAIL c metal4
port make
foreach net [lsearch -all -inline -not -regexp $ports {^(VSS|TAIL)$}] {
    set tx $trunk_at($net)
    box [um [expr {$tx - 0.1}]] [um [expr {$block_top - 0.5}]] [um [expr {$tx + 0.1}]] [um [expr {$block_top - 0.3}]]
    label $net c metal4
    port make
}

select top cell
gds write tail_dac
quit -noprompt
