# ------------------------------------------------------------------------------
# rows.tcl  Device rows, routing channels and the Metal4 bus
# ------------------------------------------------------------------------------
# Every device terminal drops a Metal2 stub to a Metal3 track of its net in the
# channel next to its row: drains and sources up, gates and taps down. The
# tracks of a channel are listed by net in the floorplan. Nets that leave a
# channel do so on vertical Metal4 lines: the array's plate lines, the spines
# and bus lines, and the verticals named in the floorplan.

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
# {name type w l nf d g s}, {name rppd w l - r1 r2 -} for a resistor, or
# {- at X} to start the next device at X or later.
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
            if {$type eq "at"} {
                set x [expr {max($x, $w)}]
                continue
            }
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
# A track table lists the tracks away from the row, each as the nets that
# share it. The entry shield is a vss track over the span of its neighbours,
# tied to the vss line at shield_x. Nets on one track must not overlap.
proc track_spans {connections} {
    set spans {}
    foreach connection $connections {
        lassign $connection net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

proc draw_channel {channel connections y0 dir stub_y table shield_x} {
    global track_pitch
    set spans [track_spans $connections]
    foreach net [dict keys $spans] {
        set found 0
        foreach track $table {if {$net in $track} {set found 1}}
        if {!$found} {error "channel $channel: no track for $net"}
    }
    set ys {}
    set extents {}
    set index 0
    foreach track $table {
        set y [expr {$y0 + $dir * ($index + 1) * $track_pitch}]
        set pieces {}
        foreach net $track {
            if {$net eq "shield" || ![dict exists $spans $net]} continue
            lassign [dict get $spans $net] low high
            foreach piece $pieces {
                lassign $piece other a b
                if {$low < $b + 0.8 && $high > $a - 0.8} {
                    error "channel $channel: $net and $other overlap on track $index"
                }
            }
            lappend pieces [list $net $low $high]
            hwire m3 $y [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3
            dict set ys $net $y
        }
        lappend extents $pieces
        incr index
    }
    set index 0
    foreach track $table {
        if {$track eq "shield"} {
            set y [expr {$y0 + $dir * ($index + 1) * $track_pitch}]
            set low $shield_x
            set high $shield_x
            foreach side {-1 1} {
                foreach piece [lindex $extents [expr {$index + $side}]] {
                    lassign $piece net a b
                    set low [expr {min($low, $a)}]
                    set high [expr {max($high, $b)}]
                }
            }
            hwire m3 $y [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3
            via via3 $shield_x $y 0.3
        }
        incr index
    }
    foreach connection $connections {
        lassign $connection net x kind name role
        set y [dict get $ys $net]
        if {$kind eq "m2"} {
            vwire m2 $x [dict get $stub_y $name,$role] $y 0.2
            via via2 $x $y 0.3
        } elseif {$kind eq "m4"} {
            vwire m4 $x [dict get $stub_y $name,$role] $y 0.6
            claim_m4 $net $x [dict get $stub_y $name,$role] $y 0.6
            via via3 $x $y 0.3
        } else {
            via via3 $x $y 0.3
        }
    }
    return $ys
}

proc channel_height {table} {
    global track_pitch
    return [expr {([llength $table] + 1) * $track_pitch}]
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
# A capacitor is {name size top bottom}, or {- X} to start the next at X. Both plates leave downwards on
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
        if {$name eq "-"} {
            set x [expr {max($x, $size)}]
            continue
        }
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
