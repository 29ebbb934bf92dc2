# device sizes as in the schematic
# square unit capacitor side of each bit; the lower bits' are larger because their drivers' wiring is a larger
# share of their few units and makes them light when off (bench band_bank_codes)
set unit_side {0 3.37 1 3.26 2 3.19 3 3.16 4 3.16}
set switch    {w 4.5 l 0.13 nf 1}
set pulldown  {w 0.3 l 0.13 nf 1}
set inverter_n {w 0.3 l 0.13 nf 1}
set inverter_p {w 0.6 l 0.13 nf 1}
set pull_res  {w 0.5 l 10 nx 5}

# slice order along the array, MSB far from the drivers and LSB next to them, so that each bit's switch node
# tracks run past about as many slices as the bit holds and every bit sees the same wiring per unit capacitor
set order [concat [lrepeat 16 4] [lrepeat 8 3] [lrepeat 4 2] [lrepeat 2 1] {0}]

cellname rename (UNNAMED) band_bank
load band_bank
tech unlock *
snap internal
source [file join [file dirname [info script]] procs drawing.tcl]

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# small device with metal1 only, its contacts too close for via1 pads
proc small_mos {name device x y params} {
    place $name $device $x $y [concat $params {topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0}]
}

# substrate tie along a rectangle
proc ptap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
}

proc stack {from to x y} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        cut [lindex $layers [expr {$i + 1}]] $x $y
    }
}

# switch node tracks are spread to keep the coupling between bits low
proc sa_y {bit} {return [expr {3.5 + 1.2 * $bit}]}
proc sb_y {bit} {return [expr {-3.5 - 1.2 * $bit}]}
proc b_y {bit} {return [expr {-3.0 - 0.5 * $bit}]}

# slice: P-side capacitor, switch, M-side capacitor
set pitch 4.64
set cap_y 12.5
set island_y 9.3
set strip [expr {([size $switch l] + 0.38) / 2.0}]
# with no top contact the generator centres the cell, so its bottom gate pad sits 0.095 um higher
set gate_y [expr {-[size $switch w] / 2.0 - 0.125}]
set cap_half [expr {[tcl::mathfunc::max {*}[dict values $unit_side]] / 2.0 + 0.6}]
set count [llength $order]
set array_w [expr {$count * $pitch}]

set index 0
foreach bit $order {
    set x [expr {($index + 0.5) * $pitch}]
    place sw$index sg13_lv_nmos $x 0 [list w [size $switch w] l [size $switch l] nf 1 topc 0 botc 1 guard 0 viasrc 0 viadrn 0]
    set side [dict get $unit_side $bit]
    place ca$index cap_cmim $x $cap_y [list w $side l $side]
    place cb$index cap_cmim $x [expr {-$cap_y}] [list w $side l $side]

    # top plates down to the switch, SA on the left strip and SB on the right
    # the strips stay in metal1 with one via each, because full metal2 strips couple SA to SB across the open switch
    foreach sign {1 -1} track [list [sa_y $bit] [sb_y $bit]] {
        set sx [expr {$x - $sign * $strip}]
        set iy [expr {$sign * $island_y}]
        pad metal2 $sx [expr {$sign * 1.0}] 0.3 0.5
        pad metal3 $sx [expr {$sign * 1.0}] 0.3 0.5
        stack metal1 metal4 $sx [expr {$sign * 1.0}]
        rect metal4 [expr {$sx - 0.1}] [expr {$sign * 0.85}] [expr {$sx + 0.1}] [expr {$iy - $sign * 0.15}]
        cut via3 $sx $track
        cut via4 $sx [expr {$iy - $sign * 0.4}]
        pad metal5 $x $iy 0.9 1.2
        cut via5 $x [expr {$iy + $sign * 0.1}] 0.62
        rect metal6 [expr {$x - 0.82}] [expr {$iy - $sign * 0.55}] [expr {$x + 0.82}] [expr {$sign * ($cap_y - 1.15)}]
    }

    # gate down to its bit line
    rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {[b_y 4] - 0.15}]
    cut via1 $x [b_y $bit]

    # substrate tie on the slice's left edge
    set tx [expr {$index * $pitch}]
    ptap [expr {$tx - 0.08}] -2.0 [expr {$tx + 0.08}] 2.4
    rect metal1 [expr {$tx - 0.15}] -2.1 [expr {$tx + 0.15}] 3.1
    incr index
}
ptap [expr {$array_w - 0.08}] -2.0 [expr {$array_w + 0.08}] 2.4
rect metal1 [expr {$array_w - 0.15}] -2.5 [expr {$array_w + 0.15}] 3.1

# tank plates
rect metal5 0 [expr {$cap_y - $cap_half}] $array_w [expr {$cap_y + $cap_half}]
rect metal5 0 [expr {-$cap_y - $cap_half}] $array_w [expr {-$cap_y + $cap_half}]

# bit drivers, one column a bit: pull-downs and inverter in the middle, rhigh pull-ups above and below
set column 7.0
set first [expr {$array_w + 7.5}]
set drivers_end [expr {$first + 4 * $column + 3.5}]
set seg_l [size $pull_res l]
set segments [size $pull_res nx]
set head [expr {$seg_l / 2.0 + 0.28}]
set seg_step [expr {[size $pull_res w] + 0.48}]
set res_y 15.0
set row_n -0.8
set row_p 1.4

foreach bit {0 1 2 3 4} {
    set xc [expr {$first + $bit * $column}]
    set x_sb [expr {$xc - 1.96}]
    set x_sa [expr {$xc - 0.445}]
    set x_bn [expr {$xc + 1.96}]
    set x_gate [expr {$xc + 0.2}]

    # SB pull-down, SA pull-down and inverter nmos; sources down to the ground rail
    foreach name {pdb pda invn} dx {-2.215 -0.7 0.8} params [list $pulldown $pulldown $inverter_n] {
        set x [expr {$xc + $dx}]
        small_mos $name$bit sg13_lv_nmos $x $row_n $params
        rect metal1 [expr {$x - 0.405}] -2.3 [expr {$x - 0.105}] [expr {$row_n - 0.1}]
        rect metal1 [expr {$x + 0.105}] -1.65 [expr {$x + 0.405}] [expr {$row_n - 0.1}]
        pad metal2 [expr {$x + 0.255}] -1.4 0.3 0.5
        stack metal1 metal3 [expr {$x + 0.255}] -1.4
        pad metal3 [expr {$x + 0.255}] -1.4 0.3 0.5
        rect metal1 [expr {$x - 0.15}] [expr {$row_n + 0.195}] [expr {$x + 0.15}] [expr {$row_n + 0.6}]
        cut via1 $x [expr {$row_n + 0.45}]
    }
    rect metal2 [expr {$xc - 2.415}] [expr {$row_n + 0.3}] [expr {$xc + 1.0}] [expr {$row_n + 0.6}]

    # inverter pmos in the shared well; source to the well ring
    set xp [expr {$xc + 0.8}]
    small_mos invp$bit sg13_lv_pmos $xp [expr {$row_p - 0.065}] $inverter_p
    rect metal1 [expr {$xp - 0.385}] 0.3 [expr {$xp - 0.125}] [expr {$row_p - 0.1}]
    rect metal1 [expr {$xp + 0.125}] [expr {$row_p - 0.325}] [expr {$xp + 0.385}] [expr {$row_p + 0.135}]
    cut via1 [expr {$xp + 0.255}] [expr {$row_p - 0.095}]
    rect metal2 [expr {$xp + 0.055}] [expr {$row_p - 0.2}] [expr {$xp + 0.85}] [expr {$row_p + 0.01}]
    cut via2 [expr {$xp + 0.7}] [expr {$row_p - 0.095}]
    rect metal3 [expr {$xp + 0.6}] [expr {$row_p - 0.245}] [expr {$x_bn + 0.15}] [expr {$row_p + 0.055}]
    cut via3 $x_bn [expr {$row_p - 0.095}]
    rect metal1 [expr {$xp - 0.15}] [expr {$row_p + 0.345}] [expr {$xp + 0.15}] [expr {$row_p + 0.75}]
    cut via1 $xp [expr {$row_p + 0.6}]
    rect metal2 [expr {$x_gate - 0.1}] [expr {$row_p + 0.45}] [expr {$xp + 0.15}] [expr {$row_p + 0.75}]

    # gate line from the bit line up to the pmos
    rect metal2 [expr {$x_gate - 0.1}] [expr {[b_y $bit] - 0.15}] [expr {$x_gate + 0.1}] [expr {$row_p + 0.75}]
    cut via1 $x_gate [b_y $bit]

    # drains to SB, SA and BN in metal4
    rect metal4 [expr {$x_sb - 0.15}] [expr {-$res_y + $head - 0.15}] [expr {$x_sb + 0.15}] -1.25
    rect metal4 [expr {$x_sa - 0.15}] -1.55 [expr {$x_sa + 0.15}] [expr {$res_y - $head + 0.15}]
    rect metal3 [expr {$xc + 1.055}] -1.55 [expr {$x_bn + 0.15}] -1.25
    cut via3 $x_bn -1.4
    rect metal4 [expr {$x_bn - 0.15}] [expr {-$res_y - $head - 0.15}] [expr {$x_bn + 0.15}] [expr {$res_y + $head + 0.15}]
    foreach x [list $x_sb $x_sa] y {-1.4 -1.4} {
        cut via3 $x $y
    }
    cut via3 $x_sb [sb_y $bit]
    cut via3 $x_sa [sa_y $bit]

    # pull-ups: 50 um of rhigh as five 10 um segments in series, SA or SB at the near head and BN at the far one
    foreach sign {1 -1} name {rsa rsb} {
        set ry [expr {$sign * $res_y}]
        place $name$bit rhigh $xc $ry [list w [size $pull_res w] l $seg_l nx $segments bar 0]
        set near [expr {$ry - $sign * $head}]
        set far [expr {$ry + $sign * $head}]
        for {set k 0} {$k < $segments - 1} {incr k} {
            set x1 [expr {$xc + ($k - ($segments - 1) / 2.0) * $seg_step}]
            if {$k % 2 == 0} {set y $far} else {set y $near}
            rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.185}] [expr {$x1 + $seg_step + 0.18}] [expr {$y + 0.185}]
        }
        foreach x [list $x_sb $x_bn] y [list $near $far] top [list [expr {$sign > 0 ? "metal3" : "metal4"}] metal4] {
            pad metal2 $x $y 0.4 0.5
            stack metal2 $top $x $y
            pad metal3 $x $y 0.4 0.4
        }

        # guard ring to ground
        set gx [expr {$xc - 2.77}]
        if {$sign > 0} {
            rect metal1 [expr {$gx - 0.15}] 3.0 [expr {$gx + 0.15}] [expr {$ry - 5.91}]
        } else {
            pad metal1 $gx [expr {$ry + 5.99}] 0.3 0.4
            cut via1 $gx [expr {$ry + 5.99}]
            rect metal2 [expr {$gx - 0.1}] [expr {$ry + 5.8}] [expr {$gx + 0.1}] -2.15
            cut via1 $gx -2.35
        }
    }

    # SA reaches its pull-up head beside the SB column
    rect metal3 [expr {$x_sb - 0.2}] [expr {$res_y - $head - 0.2}] [expr {$x_sa + 0.2}] [expr {$res_y - $head + 0.2}]
    cut via3 $x_sa [expr {$res_y - $head}]
}

# tracks from each bit's first slice to its column: SA and SB in metal3, bit lines in metal1
foreach bit {0 1 2 3 4} {
    set xc [expr {$first + $bit * $column}]
    set start [expr {[lsearch $order $bit] * $pitch + 0.3}]
    rect metal3 $start [expr {[sa_y $bit] - 0.1}] [expr {$xc - 0.445 + 0.25}] [expr {[sa_y $bit] + 0.1}]
    rect metal3 $start [expr {[sb_y $bit] - 0.1}] [expr {$xc - 1.96 + 0.25}] [expr {[sb_y $bit] + 0.1}]
    rect metal1 0.3 [expr {[b_y $bit] - 0.125}] [expr {$xc + 0.2 + 0.25}] [expr {[b_y $bit] + 0.125}]
    label_at B$bit metal1 0.6 [b_y $bit]
}

# rails: ground above the switches and below the drivers, supply on the well ring
rect metal1 0 2.8 $drivers_end 3.1
rect metal1 $array_w -2.5 $drivers_end -2.2
ptap [expr {$array_w + 1.0}] -2.43 [expr {$drivers_end - 0.5}] -2.27
box [um [expr {$first - 3.2}]] [um 0.3] [um [expr {$first + 4 * $column + 3.2}]] [um 2.5]
sg13g2::nwell_draw

label_at P metal5 2.2 $cap_y
label_at M metal5 2.2 [expr {-$cap_y}]
label_at VDD metal1 $first 2.5
label_at VSS metal1 1.0 2.95

select top cell
gds write band_bank
quit -noprompt
