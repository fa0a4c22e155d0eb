# ------------------------------------------------------------------------------
# array.tcl  Common-centroid array of the DAC and Cint1 units
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Unit roles
# ------------------------------------------------------------------------------
# 10 x 8 units, the outer ring dummies. Core rows from the bottom: Cint1 p,
# DAC, Cint1 n, Cint1 n, DAC, Cint1 p. A Cint1 row holds one side only, so
# no plate of one side has a neighbour of the other. The p unit of DAC
# element k and its n unit are point-symmetric about the centre.
proc unit_role {row col} {
    if {$row == 0 || $row == 7 || $col == 0 || $col == 9} {
        return {dummy vss vss}
    }
    set r [expr {$row - 1}]
    set c [expr {$col - 1}]
    set even [expr {$c % 2 == 0}]
    switch $r {
        0 - 5 {return {cint vgp v1p}}
        2 - 3 {return {cint vgn v1n}}
        1 {set element $c}
        4 {set element [expr {7 - $c}]}
    }
    if {$even} {return [list dac rpp lp$element]}
    return [list dac rpn ln$element]
}

# Array rows of the plate exits and the DAC top-plate lines
set exit_rows   {vgp {1 6} v1p {1 6} vgn {3} v1n {3}}
set dac_gaps    {rpp {1.5 5.5} rpn {2.5 4.5}}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Draws the units, the plate joins and the exits. Returns the DAC
# bottom-plate lines as {net x ybottom} and the exits as {net layer x y}.
proc draw_array {ax ay} {
    global pitch exit_rows dac_gaps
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
        join_units $ax $ay $r1 $c1 $r2 $c2 2.0
    }

    # Cint1 rows: plates joined to their row neighbours, the two n rows also
    # to each other
    for {set row 1} {$row < 7} {incr row} {
        for {set col 1} {$col < 9} {incr col} {
            set role [unit_role $row $col]
            if {[lindex $role 0] ne "cint"} continue
            if {$col < 8} {join_units $ax $ay $row $col $row [expr {$col + 1}] 4.0}
            if {$row < 6 && [unit_role [expr {$row + 1}] $col] eq $role} {
                join_units $ax $ay $row $col [expr {$row + 1}] $col 4.0
            }
        }
    }

    # Cint1 exits at the left: top plates on TopMetal2 over the dummy
    # column, bottom plates on Metal4 under it
    set exits {}
    set x1 [expr {$ax + $pitch}]
    foreach {net rows} $exit_rows {
        foreach row $rows {
            set y [expr {$ay + $row * $pitch}]
            if {[string match vg* $net]} {
                via via6 $x1 $y 1.9
                lappend exits [list $net m7 $x1 $y]
            } else {
                # left of the column's DAC line
                set xb [expr {$x1 - 6.0}]
                via via4 $xb $y 0.6
                lappend exits [list $net m4 $xb $y]
            }
        }
    }

    # DAC top plates: a TopMetal2 line in the gap next to each DAC row, on
    # the side of the Cint1 row of its own half, with a stub to every unit
    foreach {net gaps} $dac_gaps {
        foreach gap $gaps {
            set y [expr {$ay + $gap * $pitch}]
            hwire m7 $y $x1 [expr {$ax + 8 * $pitch + 1.0}] 2.0
            lappend exits [list $net m7 $x1 $y]
            foreach row [list [expr {int(floor($gap))}] [expr {int(ceil($gap))}]] {
                set cy [expr {$ay + $row * $pitch}]
                set side [expr {$cy > $y ? -3.5 : 3.5}]
                for {set col 1} {$col < 9} {incr col} {
                    if {[lindex [unit_role $row $col] 1] ne $net} continue
                    set cx [expr {$ax + $col * $pitch}]
                    vwire m7 $cx [expr {min($y, $cy + $side) - 1.0}] [expr {max($y, $cy + $side) + 1.0}] 2.0
                    via via6 $cx [expr {$cy + $side}] 1.9
                }
            }
        }
    }

    # DAC bottom plates: two Metal4 lines under each column down past the
    # array, the left one for the lower DAC row
    set lines {}
    set bottom [expr {$ay - $edge_m5}]
    for {set col 1} {$col < 9} {incr col} {
        set cx [expr {$ax + $col * $pitch}]
        foreach row {2 5} offset {-3.0 3.0} {
            set x [expr {$cx + $offset}]
            set cy [expr {$ay + $row * $pitch}]
            via via4 $x $cy 0.6
            vwire m4 $x $bottom [expr {$cy + 0.5}] 0.6
            lappend lines [list [lindex [unit_role $row $col] 2] $x $bottom]
        }
    }
    return [list $lines $exits]
}

# Joins the Metal5 and TopMetal1 plates of two neighbouring units
proc join_units {ax ay r1 c1 r2 c2 width} {
    global pitch
    set edge_m5  7.055
    set edge_tm1 6.255
    set x1 [expr {$ax + $c1 * $pitch}]
    set y1 [expr {$ay + $r1 * $pitch}]
    set x2 [expr {$ax + $c2 * $pitch}]
    set y2 [expr {$ay + $r2 * $pitch}]
    if {$r1 == $r2} {
        hwire m5 $y1 [expr {min($x1,$x2) + $edge_m5 - 0.1}] [expr {max($x1,$x2) - $edge_m5 + 0.1}] $width
        hwire m6 $y1 [expr {min($x1,$x2) + $edge_tm1 - 0.1}] [expr {max($x1,$x2) - $edge_tm1 + 0.1}] $width
    } else {
        vwire m5 $x1 [expr {min($y1,$y2) + $edge_m5 - 0.1}] [expr {max($y1,$y2) - $edge_m5 + 0.1}] $width
        vwire m6 $x1 [expr {min($y1,$y2) + $edge_tm1 - 0.1}] [expr {max($y1,$y2) - $edge_tm1 + 0.1}] $width
    }
}
