# ------------------------------------------------------------------------------
# draw.tcl  Drawing procedures for the gincr layout
# ------------------------------------------------------------------------------

# Coordinates in um, snapped to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set y [snap $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set x [snap $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Square contact of a via type, centred on a point
proc via {type x y size} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# Kit generator cells, one per parameter set
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return $devices($key)
}

proc place {cell name x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# Metal4 verticals by net, checked for shorts and spacing once drawn
proc claim_m4 {net x y1 y2 width} {
    global m4_claims
    lappend m4_claims [list $net [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] \
                           [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc check_m4 {} {
    global m4_claims
    set count [llength $m4_claims]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $m4_claims $i] net a1 a2 b1 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $m4_claims $j] other c1 c2 d1 d2
            if {$net eq $other} continue
            if {$a1 < $c2 + 0.25 && $c1 < $a2 + 0.25 && $b1 < $d2 + 0.25 && $d1 < $b2 + 0.25} {
                puts "M4 conflict: $net at [format %.2f $a1] [format %.2f $b1]..[format %.2f $b2],\
                      $other at [format %.2f $c1] [format %.2f $d1]..[format %.2f $d2]"
            }
        }
    }
}
