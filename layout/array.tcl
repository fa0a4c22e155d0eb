# ------------------------------------------------------------------------------
# array.tcl  Common-centroid array of the DAC and Cint1 units
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Unit roles
# ------------------------------------------------------------------------------
# 10 x 8 units, the outer ring dummies. Core rows 2 and 3 hold the DAC: the
# p unit of element k and its n unit are point-symmetric about the centre,
# as are the 16 units of each side of Cint1 in rows 0, 1, 4 and 5.
proc unit_role {row col} {
    if {$row == 0 || $row == 7 || $col == 0 || $col == 9} {
        return {dummy vss vss}
    }
    set r [expr {$row - 1}]
    set c [expr {$col - 1}]
    set even [expr {$c % 2 == 0}]
    switch $r {
        2 {
            if {$even} {return [list dac rpp lp$c]}
            return [list dac rpn ln$c]
        }
        3 {
            set element [expr {7 - $c}]
            if {$even} {return [list dac rpp lp$element]}
            return [list dac rpn ln$element]
        }
        0 - 4 {set p $even}
        default {set p [expr {!$even}]}
    }
    if {$p} {return {cint vgp v1p}}
    return {cint vgn v1n}
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Returns the M4 bottom-plate lines that leave the array downwards, as
# {net x} pairs. Top plates leave on TopMetal1 spines at the left.
proc draw_array {ax ay} {
    global pitch spine_x
    set unit [device cap_cmim w 12.91 l 12.91]
    set edge_m5  7.055
    set edge_tm1 6.255

    for {set row 0} {$row < 8} {incr row} {
        for {set col 0} {$col < 10} {incr col} {
            set cx [expr {$ax + $col * $pitch}]
            set cy [expr {$ay + $row * $pitch}]
            place $unit xc_${row}_$col $cx $cy
        }
    }

    # Dummy ring, plates chained on Metal5 and TopMetal1
    set ring {}
    for {set col 0} {$col < 10} {incr col} {lappend ring [list 0 $col]}
    for {set row 1} {$row < 8} {incr row} {lappend ring [list $row 9]}
    for {set col 8} {$col >= 0} {incr col -1} {lappend ring [list 7 $col]}
    for {set row 6} {$row >= 0} {incr row -1} {lappend ring [list $row 0]}
    set count [llength $ring]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $ring $i] r1 c1
        lassign [lindex $ring [expr {$i + 1}]] r2 c2
        set x1 [expr {$ax + $c1 * $pitch}]
        set y1 [expr {$ay + $r1 * $pitch}]
        set x2 [expr {$ax + $c2 * $pitch}]
        set y2 [expr {$ay + $r2 * $pitch}]
        if {$r1 == $r2} {
            hwire m5 $y1 [expr {min($x1,$x2) + $edge_m5 - 0.1}] [expr {max($x1,$x2) - $edge_m5 + 0.1}] 2.0
            hwire m6 $y1 [expr {min($x1,$x2) + $edge_tm1 - 0.1}] [expr {max($x1,$x2) - $edge_tm1 + 0.1}] 2.0
        } else {
            vwire m5 $x1 [expr {min($y1,$y2) + $edge_m5 - 0.1}] [expr {max($y1,$y2) - $edge_m5 + 0.1}] 2.0
            vwire m6 $x1 [expr {min($y1,$y2) + $edge_tm1 - 0.1}] [expr {max($y1,$y2) - $edge_tm1 + 0.1}] 2.0
        }
    }

    # Ring tie below the corner dummy
    set tie_y [expr {$ay - $edge_m5 - 3.0}]
    vwire m5 $ax [expr {$ay - $edge_m5 + 0.1}] [expr {$tie_y - 1.0}] 2.0
    vwire m6 $ax [expr {$ay - $edge_tm1 + 0.1}] [expr {$tie_y - 1.0}] 2.0
    via via5 $ax $tie_y 1.3
    via via4 $ax $tie_y 0.6
    set lines [list [list vss $ax $tie_y]]

    # Top plates: two TopMetal2 lines a row, TopVia2 on each unit of the net
    for {set row 1} {$row < 7} {incr row} {
        set cy [expr {$ay + $row * $pitch}]
        if {$row == 3 || $row == 4} {set nets {rpp rpn}} else {set nets {vgp vgn}}
        foreach net $nets offset {3.5 -3.5} {
            set y [expr {$cy + $offset}]
            set xend [expr {$ax + 8 * $pitch + 1.5}]
            hwire m7 $y [expr {$spine_x($net) - 1.0}] $xend 2.0
            via via6 $spine_x($net) $y 1.9
            for {set col 1} {$col < 9} {incr col} {
                if {[lindex [unit_role $row $col] 1] eq $net} {
                    via via6 [expr {$ax + $col * $pitch}] $y 1.9
                }
            }
            if {![info exists spine_top($net)] || $y > $spine_top($net)} {
                set spine_top($net) $y
            }
        }
    }

    # TopMetal1 spines, stacked down to Metal4 below the array
    foreach net {vgn vgp rpn rpp} {
        set x $spine_x($net)
        vwire m6 $x [expr {$tie_y - 1.0}] [expr {$spine_top($net) + 1.0}] 2.0
        via via5 $x $tie_y 1.3
        via via4 $x $tie_y 0.6
        lappend lines [list $net $x $tie_y]
    }

    # Bottom plates: four Metal4 lines under each core column
    for {set col 1} {$col < 9} {incr col} {
        set cx [expr {$ax + $col * $pitch}]
        set nets [list v1p v1n [lindex [unit_role 3 $col] 2] [lindex [unit_role 4 $col] 2]]
        foreach net $nets offset {-4.5 -1.5 1.5 4.5} {
            set x [expr {$cx + $offset}]
            set top {}
            for {set row 1} {$row < 7} {incr row} {
                if {[lindex [unit_role $row $col] 2] eq $net} {
                    set cy [expr {$ay + $row * $pitch}]
                    via via4 $x $cy 0.6
                    set top $cy
                }
            }
            vwire m4 $x [expr {$ay - $edge_m5}] [expr {$top + 0.5}] 0.6
            lappend lines [list $net $x [expr {$ay - $edge_m5}]]
        }
    }
    return $lines
}
