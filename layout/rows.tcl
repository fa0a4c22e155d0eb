# ------------------------------------------------------------------------------
# rows.tcl  Device rows, routing channels and the Metal4 bus
# ------------------------------------------------------------------------------
# Every device terminal drops a Metal2 stub to a Metal3 track of its net in the
# channel next to its row: drains and sources up, gates and taps down. Nets
# that leave a channel do so on vertical Metal4 lines, either the array's
# bottom-plate lines or one bus line a net at the left of the block.

set track_pitch 0.6
set bus_pitch   0.9
set device_gap  0.7

# ------------------------------------------------------------------------------
# Terminal positions of a generated cell
# ------------------------------------------------------------------------------
proc label_xy {cell name} {
    load $cell -silent
    findlabel $name
    lassign [box values] x1 y1
    return [list $x1 $y1]
}

# Returns {bbox terminals}, terminals as {role x y}, relative to the origin
proc cell_terminals {type cell w l nf} {
    global terminal_cache top_cell
    if {[info exists terminal_cache($cell)]} {return $terminal_cache($cell)}
    load $cell -silent
    select top cell
    set bbox [box values]
    set terms {}
    if {$type eq "rppd"} {
        # Placed turned by 90 degrees, the heads to the left and right
        lassign $bbox x1 y1 x2 y2
        set bbox [list $y1 $x1 $y2 $x2]
        set head [expr {[lindex [label_xy $cell R1] 1] - 0.04}]
        lappend terms [list r1 $head 0.0] [list r2 [expr {-$head}] 0.0]
    } elseif {$nf < 0} {
        set nf [expr {-$nf}]
        set y [lindex [label_xy $cell D0] 1]
        set step [expr {$l + 0.38}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend terms [list c$i [expr {($i - $nf / 2.0) * $step}] $y]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend terms [list g$i [expr {($i + 0.5 - $nf / 2.0) * $step}] [expr {[lindex $bbox 1] + 0.1}] [list via]]
        }
    } elseif {$nf == 1 && $w < 0.6} {
        # Narrow devices come without vias, which would break M1.b and V1.b.
        # Their contacts get their own Via1, the drain and source ones moved
        # up on a Metal1 tab, which also meets the Metal1 area rule.
        foreach {role name} {d D s S} {
            lassign [label_xy $cell $name] x y
            lappend terms [list $role $x [expr {$y + 0.25}] [list m1 $y]]
        }
        lassign [label_xy $cell G] x y
        lappend terms [list g $x [expr {$y - 0.05}] [list via]]
    } elseif {$nf == 1} {
        foreach {role name} {d D s S g G} {
            lassign [label_xy $cell $name] x y
            lappend terms [list $role $x $y]
        }
    } else {
        set y [lindex [label_xy $cell D0] 1]
        set step [expr {$l + 0.38}]
        for {set i 0} {$i <= $nf} {incr i} {
            set role [expr {$i % 2 ? "s" : "d"}]
            lappend terms [list $role [expr {($i - $nf / 2.0) * $step}] $y]
        }
        lappend terms [list g 0.0 [expr {[lindex $bbox 1] + 0.03}] [list via]]
    }
    load $top_cell
    set terminal_cache($cell) [list $bbox $terms]
    return $terminal_cache($cell)
}

proc mos_cell {type w l nf} {
    if {$type eq "rppd"} {
        return [device rppd w $w l $l bar 0 guard 0]
    }
    set finger [expr {$w / $nf}]
    if {$nf == 1 && $finger < 0.6} {
        return [device $type w $finger l $l nf 1 topc 0 botc 1 \
                    gate_to_polycont 0.26 viasrc 0 viadrn 0 viagate 0]
    }
    if {$nf > 1} {
        # The kit's gate via pad of a multi-finger device reaches under the
        # outer drain strips (M2.b), so the strap gets its own Via1, set low
        # to clear the centre strip.
        return [device $type w $finger l $l nf $nf topc 0 botc 1 conn_gates 1 viagate 0]
    }
    return [device $type w $finger l $l nf 1 topc 0 botc 1]
}

# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------
# A row is a list of segments {well devices}; a device is
# {name type w l nf d g s}, or {name rppd w l - r1 r2 -} for a resistor.
# Fills plan(ROW,*) with placements and channel connections, x only.
proc plan_row {row x0 segments} {
    global plan device_gap
    set x $x0
    set items {}
    set up {}
    set down {}
    set wells {}
    set height 0
    set bottom 0
    foreach segment $segments {
        lassign $segment well devices
        set left $x
        foreach spec $devices {
            lassign $spec name type w l nf d g s
            if {[llength $d] > 1} {
                set cell [device $type w $w l $l nf $nf topc 0 botc 1 conn_gates 0 viagate 0]
                lassign [cell_terminals $type $cell $w $l -$nf] bbox terms
                set nets {}
                foreach net $d index [lsearch -all $d *] {dict set nets c$index $net}
                foreach net $g index [lsearch -all $g *] {dict set nets g$index $net}
            } else {
                set cell [mos_cell $type $w $l $nf]
                lassign [cell_terminals $type $cell $w $l $nf] bbox terms
                set nets [list d $d g $g s $s r1 $d r2 $g]
            }
            lassign $bbox bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            set orient [expr {$type eq "rppd" ? 90 : 0}]
            lappend items [list $cell $name $ox $by1 $terms $orient]
            set height [expr {max($height, $by2 - $by1)}]
            foreach term $terms {
                lassign $term role tx ty
                set net [dict get $nets $role]
                if {$role in {d s r1} || [string match c* $role]} {
                    lappend up [list $net [expr {$ox + $tx}] m2 $name $role]
                } else {
                    lappend down [list $net [expr {$ox + $tx}] m2 $name $role]
                }
            }
            set x [expr {$ox + $bx2 + $device_gap}]
        }
        lappend wells [list $well $left [expr {$x - $device_gap}]]
        lappend down [list $well [expr {$left - 0.9}] m2 tap_$left tap]
        set x [expr {$x + 4.0}]
    }
    set plan($row,items)  $items
    set plan($row,up)     $up
    set plan($row,down)   $down
    set plan($row,wells)  $wells
    set plan($row,height) $height
    set plan($row,x1)     $x
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Left-edge packing: nets whose spans do not overlap share a track.
proc pack_tracks {connections} {
    foreach connection $connections {
        lassign $connection net x
        if {![info exists low($net)]} {set low($net) $x; set high($net) $x}
        set low($net)  [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set order [lsort -real -index 1 [lmap net [array names low] {list $net $low($net)}]]
    set ends {}
    set result {}
    foreach entry $order {
        set net [lindex $entry 0]
        set index 0
        foreach end $ends {
            if {$end + 0.8 < $low($net)} break
            incr index
        }
        if {$index == [llength $ends]} {lappend ends $high($net)} else {lset ends $index $high($net)}
        dict set result $net [list $index [expr {$low($net) - 0.3}] [expr {$high($net) + 0.3}]]
    }
    return [list [llength $ends] $result]
}

# Draws the tracks, counted from y0 in direction dir (+1 up, -1 down), and
# the stubs and vias. Returns the net-to-track-y dictionary.
proc draw_channel {connections y0 dir stub_y} {
    global track_pitch
    lassign [pack_tracks $connections] count tracks
    set ys {}
    dict for {net track} $tracks {
        lassign $track index x1 x2
        set y [expr {$y0 + $dir * ($index + 1) * $track_pitch}]
        hwire m3 $y $x1 $x2 0.3
        dict set ys $net $y
    }
    foreach connection $connections {
        lassign $connection net x kind name role
        set y [dict get $ys $net]
        if {$kind eq "m2"} {
            vwire m2 $x [dict get $stub_y $name,$role] $y 0.2
            via via2 $x $y 0.3
        } elseif {$kind eq "m4"} {
            vwire m4 $x [dict get $stub_y $name,$role] $y 0.6
            via via3 $x $y 0.3
        } else {
            via via3 $x $y 0.3
        }
    }
    return $ys
}

proc channel_height {connections} {
    global track_pitch
    if {[llength $connections] == 0} {return 0.6}
    return [expr {([lindex [pack_tracks $connections] 0] + 1) * $track_pitch}]
}

# ------------------------------------------------------------------------------
# Row drawing
# ------------------------------------------------------------------------------
# Places the devices with their bottoms on y, paints taps and wells and
# returns the stub start points as name,role -> y.
proc draw_row {row y type} {
    global plan
    set stub_y {}
    set top [expr {$y + $plan($row,height)}]
    foreach item $plan($row,items) {
        lassign $item cell name ox by1 terms orient
        set oy [expr {$y - $by1}]
        place $cell $name $ox $oy $orient
        foreach term $terms {
            lassign $term role tx ty extra
            set tx [expr {$ox + $tx}]
            set ty [expr {$oy + $ty}]
            dict set stub_y $name,$role $ty
            if {[lindex $extra 0] eq "m1"} {
                set contact [expr {$oy + [lindex $extra 1]}]
                rect m1 [expr {$tx - 0.15}] [expr {$contact - 0.08}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
                via via1 $tx $ty 0.3
            } elseif {[lindex $extra 0] eq "via"} {
                via via1 $tx $ty 0.3
            }
        }
    }
    set tap_y [expr {$y - 0.8}]
    foreach well $plan($row,wells) {
        lassign $well net x1 x2
        set left [expr {$x1 - 1.2}]
        if {$type eq "p"} {
            rect nwell [expr {$left - 0.6}] [expr {$tap_y - 0.7}] [expr {$x2 + 0.6}] [expr {$top + 0.4}]
            hwire nsd $tap_y $left $x2 0.5
            hwire nsc $tap_y [expr {$left + 0.1}] [expr {$x2 - 0.1}] 0.3
        } else {
            hwire psd $tap_y $left $x2 0.5
            hwire psc $tap_y [expr {$left + 0.1}] [expr {$x2 - 0.1}] 0.3
        }
        via via1 [expr {$x1 - 0.9}] $tap_y 0.3
        dict set stub_y tap_$x1,tap $tap_y
    }
    return $stub_y
}

# ------------------------------------------------------------------------------
# Capacitor rows
# ------------------------------------------------------------------------------
# A capacitor is {name size top bottom}. Both plates leave downwards on
# Metal4: the bottom plate through Via4 under its own plate, the top plate on
# a TopMetal1 tongue to a stack below the plate.
proc plan_cap_row {row x0 caps} {
    global plan
    set x $x0
    set items {}
    set down {}
    set height 0
    foreach cap $caps {
        lassign $cap name size top bottom
        set half [expr {$size / 2.0 + 0.6}]
        set cx [expr {$x + $half}]
        lappend items [list [device cap_cmim w $size l $size] $name $cx $size]
        lappend down [list $top    [expr {$cx + $size / 4.0}] m4 $name top]
        lappend down [list $bottom [expr {$cx - $size / 4.0}] m4 $name bottom]
        set height [expr {max($height, 2 * $half)}]
        set x [expr {$cx + $half + 1.0}]
    }
    set plan($row,items)  $items
    set plan($row,up)     {}
    set plan($row,down)   $down
    set plan($row,height) [expr {$height + 2.3}]
    set plan($row,x1)     $x
}

proc draw_cap_row {row y} {
    global plan
    set stub_y {}
    set base [expr {$y + 2.3}]
    foreach item $plan($row,items) {
        lassign $item cell name cx size
        set cy [expr {$base + $size / 2.0 + 0.6}]
        place $cell $name $cx $cy
        set xt [expr {$cx + $size / 4.0}]
        set xb [expr {$cx - $size / 4.0}]
        set stack [expr {$base - 1.6}]
        vwire m6 $xt [expr {$stack - 1.0}] [expr {$cy - $size / 2.0 + 0.5}] 2.0
        via via5 $xt $stack 1.3
        via via4 $xt $stack 0.6
        set yb [expr {$base + 0.6}]
        via via4 $xb $yb 0.6
        dict set stub_y $name,top $stack
        dict set stub_y $name,bottom $yb
    }
    return $stub_y
}
