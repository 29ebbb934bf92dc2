proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    port make
}

proc size {params key} {
    return [dict get $params $key]
}

# place a kit device centred at (x, y)
proc place {name device x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}
