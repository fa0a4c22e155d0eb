# ------------------------------------------------------------------------------
# gincr_int1.tcl  Layout of the first integrator gincr_int1
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/array.tcl
source $here/rows.tcl
source $here/blocks.tcl
source $here/ota.tcl
source $here/floorplan.tcl

drc off
set top_cell gincr_int1
load $top_cell -silent
box values 0 0 0 0

set ports {vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
           p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd vss}

# ------------------------------------------------------------------------------
# Stacks of rows
# ------------------------------------------------------------------------------
# Plans the rows of a stack and adds the taps of the vertical lines that
# cross its channels. lines is a list of {net x}.
proc plan_stack {stack x0 lines} {
    global plan
    foreach row $stack {
        lassign $row name type content
        if {$type eq "cap"} {
            plan_cap_row $name $x0 [uplevel #0 [list subst $content]]
        } else {
            plan_row $name $x0 [uplevel #0 [list subst $content]]
        }
        foreach side {up down} {
            if {$type eq "cap" && $side eq "up"} continue
            set nets [lsort -unique [lmap c $plan($name,$side) {lindex $c 0}]]
            if {[info exists ::env(LAYOUT_DUMP)]} {puts "CHANNEL $name,$side: $nets"}
            foreach line $lines {
                lassign $line net x
                if {$net in $nets} {lappend plan($name,$side) [list $net $x line]}
            }
        }
    }
}

proc stack_width {stack} {
    global plan
    set x1 0
    foreach row $stack {set x1 [expr {max($x1, $plan([lindex $row 0],x1))}]}
    return $x1
}

# Draws the rows from ytop down. Returns {track_y ybottom}, track_y mapping
# each net to the y of its tracks.
proc draw_stack {stack ytop shield_x} {
    global plan tracks
    set y $ytop
    set track_y {}
    foreach row $stack {
        lassign $row name type
        set found {}
        if {$type ne "cap"} {
            set height [channel_height $tracks($name,up)]
            set row_y [expr {$y - $height - 1.0 - $plan($name,height)}]
            set stubs [draw_row $name $row_y $type]
            lappend found [draw_channel $name,up $plan($name,up) [expr {$y - $height}] 1 \
                               $stubs $tracks($name,up) $shield_x]
            set y [expr {$row_y - 1.4}]
        } else {
            set row_y [expr {$y - $plan($name,height)}]
            set stubs [draw_cap_row $name $row_y]
            set y [expr {$row_y - 0.5}]
        }
        lappend found [draw_channel $name,down $plan($name,down) $y -1 \
                           $stubs $tracks($name,down) $shield_x]
        foreach ys $found {
            dict for {net ty} $ys {dict lappend track_y $net $ty}
        }
        set y [expr {$y - [channel_height $tracks($name,down)] - 1.0}]
    }
    return [list $track_y $y]
}

# Metal4 line of a net over all its tracks, and over extra points
proc draw_line {net x track_y extra width} {
    set ys $extra
    if {[dict exists $track_y $net]} {lappend ys {*}[dict get $track_y $net]}
    if {[llength $ys] == 0} {error "line of $net crosses none of its tracks"}
    set ylow  [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    vwire m4 $x [expr {$ylow - 0.3}] [expr {$yhigh + 0.3}] $width
    claim_m4 $net $x [expr {$ylow - 0.3}] [expr {$yhigh + 0.3}] $width
}

# Stack from an upper layer down to Metal4
proc stack_down {layer x y} {
    if {$layer eq "m7"} {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        via via6 $x $y 1.9
    }
    if {$layer in {m7 m6}} {
        rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        via via5 $x $y 1.3
    }
    via via4 $x $y 0.6
}

# ------------------------------------------------------------------------------
# Amplifier stack, left of the array
# ------------------------------------------------------------------------------
set pitch 15.0
set bus_pitch 0.9
foreach net $left_bus index [lsearch -all $left_bus *] {
    set line_x($net) [expr {2.0 + $index * $bus_pitch}]
}
set spine_left [expr {2.0 + [llength $left_bus] * $bus_pitch + 2.0}]
foreach {net offset} $left_spines {set line_x($net) [expr {$spine_left + $offset}]}
set left_lines [concat $left_bus [dict keys $left_spines]]
set ota_x0 [expr {$spine_left + 10.0}]
set ota_center [expr {$ota_x0 + 46.0}]
set ota_right  [expr {$ota_center + 46.0}]
array unset plan
plan_stack $ota_stack $ota_x0 {}
set ax [expr {max([stack_width $ota_stack], $ota_right) + 24.0}]
set ay 0.0
foreach {net offset} $right_lines {set line_x($net) [expr {$ax + $offset}]}

# Local verticals at a device terminal of the net
foreach vertical $ota_verticals {
    lassign $vertical net name role dx
    foreach row $ota_stack {
        foreach side {up down} {
            if {![info exists plan([lindex $row 0],$side)]} continue
            foreach c $plan([lindex $row 0],$side) {
                lassign $c cnet cx kind cname crole
                if {$cname eq $name && $crole eq $role} {set line_x($net) [expr {$cx + $dx}]}
            }
        }
    }
    if {![info exists line_x($net)]} {error "vertical $net: no terminal $name $role"}
}

set ota_lines {}
foreach net [concat $left_lines [dict keys $right_lines] [lmap v $ota_verticals {lindex $v 0}]] {
    lappend ota_lines [list $net $line_x($net)]
}

# ------------------------------------------------------------------------------
# Capacitor array and its exits
# ------------------------------------------------------------------------------
lassign [draw_array $ax $ay] array_lines array_exits
set ota_top [expr {$ay + 8.0}]

# Exits run left to their spine. The p-side spines come down beside the
# array on TopMetal1 or Metal5, the n-side ones at the far left on Metal4.
foreach exit $array_exits {
    lassign $exit net layer x y
    set sx $line_x($net)
    if {$layer eq "m7"} {
        hwire m7 $y [expr {$sx - 1.0}] [expr {$x + 1.0}] 2.0
    } else {
        hwire m4 $y [expr {$sx - 0.5}] $x 1.0
    }
    if {[dict exists $spine_layers $net]} {
        if {$layer eq "m7"} {via via6 $sx $y 1.9} else {via via4 $sx $y 0.6}
        dict lappend spine_ys $net $y
    } else {
        if {$layer eq "m7"} {stack_down m7 $sx $y}
        dict lappend drop_ys $net $y
    }
}
dict for {net layer} $spine_layers {
    set ys [dict get $spine_ys $net]
    set sx $line_x($net)
    vwire $layer $sx [expr {$ota_top - 1.0}] [expr {[tcl::mathfunc::max {*}$ys] + 1.0}] 2.0
    stack_down $layer $sx $ota_top
    dict set drop_ys $net $ota_top
}

# ------------------------------------------------------------------------------
# DAC stack, under the array
# ------------------------------------------------------------------------------
set columns_x {}
for {set c 0} {$c < 8} {incr c} {lappend columns_x [expr {$ax + ($c + 1) * $pitch}]}
set dac_x0 [expr {$ax + 2.0}]
set dac_top [expr {$ay - 7.055 - 4.5}]

# Dummy ring tie, below the corner dummy
set tie_y [expr {$ay - 7.055 - 3.0}]
vwire m5 $ax [expr {$ay - 7.055 + 0.1}] [expr {$tie_y - 1.0}] 2.0
vwire m6 $ax [expr {$ay - 6.255 + 0.1}] [expr {$tie_y - 1.0}] 2.0
via via5 $ax $tie_y 1.3
via via4 $ax $tie_y 0.6

array unset plan
plan_stack $dac_stack $dac_x0 {}
set right_bus_x [expr {[stack_width $dac_stack] + 2.0}]
foreach net $right_bus index [lsearch -all $right_bus *] {
    set dac_x($net) [expr {$right_bus_x + $index * $bus_pitch}]
}
set dac_lines [lmap net $right_bus {list $net $dac_x($net)}]
array unset plan
plan_stack $dac_stack $dac_x0 [concat [lmap l $array_lines {lrange $l 0 1}] $dac_lines]
lappend plan(dac_n,down) [list vss $ax line]
lassign [draw_stack $dac_stack $dac_top $dac_x(vss)] dac_track_y dac_bottom

# Array lines down to their lowest track
foreach line $array_lines {
    lassign $line net x ytop
    set ylow [tcl::mathfunc::min {*}[dict get $dac_track_y $net]]
    vwire m4 $x [expr {$ylow - 0.3}] $ytop 0.6
    claim_m4 $net $x [expr {$ylow - 0.3}] $ytop 0.6
}
vwire m4 $ax [expr {[tcl::mathfunc::min {*}[dict get $dac_track_y vss]] - 0.3}] [expr {$tie_y + 0.3}] 0.6

# ------------------------------------------------------------------------------
# Rows of the amplifier stack
# ------------------------------------------------------------------------------
array unset plan
plan_stack $ota_stack $ota_x0 $ota_lines
lassign [draw_stack $ota_stack $ota_top $line_x(vss)] ota_track_y ota_bottom

# ------------------------------------------------------------------------------
# Bus lines, spines and verticals
# ------------------------------------------------------------------------------
set bottom [expr {min($ota_bottom, $dac_bottom) - 1.0}]
set strap_y [dict create vss [expr {$bottom - 1.0}] vdd [expr {$bottom - 2.5}]]
dict for {net y} $strap_y {
    hwire m3 $y [expr {$line_x($net) - 0.3}] [expr {$dac_x($net) + 0.3}] 0.6
}

foreach {net offset} $right_lines {
    set extra {}
    if {[dict exists $drop_ys $net]} {set extra [dict get $drop_ys $net]}
    draw_line $net $line_x($net) $ota_track_y $extra [expr {[dict exists $drop_ys $net] ? 0.6 : 0.4}]
}
foreach net $left_lines {
    set extra {}
    if {[dict exists $drop_ys $net]} {set extra [dict get $drop_ys $net]}
    if {$net in $ports} {lappend extra [expr {$ota_top + 1.0}]}
    if {[dict exists $strap_y $net]} {
        lappend extra [dict get $strap_y $net]
        via via3 $line_x($net) [dict get $strap_y $net] 0.3
    }
    set width [expr {$net in {v1n vgn rpn} ? 0.6 : 0.4}]
    draw_line $net $line_x($net) $ota_track_y $extra $width
}
foreach vertical $ota_verticals {
    set net [lindex $vertical 0]
    draw_line $net $line_x($net) $ota_track_y {} 0.4
}
foreach net $right_bus {
    set x $dac_x($net)
    set extra {}
    if {$net in $ports} {lappend extra [expr {$dac_top + 1.0}]}
    if {[dict exists $strap_y $net]} {
        lappend extra [dict get $strap_y $net]
        via via3 $x [dict get $strap_y $net] 0.3
    }
    draw_line $net $x $dac_track_y $extra 0.4
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set index 0
foreach net $ports {
    if {$net in $left_lines} {
        label_at $net m4 $line_x($net) [expr {$ota_top + 0.8}]
    } elseif {$net in {v1p}} {
        label_at $net m4 $line_x($net) [expr {$ota_top}]
    } else {
        label_at $net m4 $dac_x($net) [expr {$dac_top + 0.8}]
    }
    select area label
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
check_m4
load $top_cell
select top cell
puts "gincr_int1 bounding box: [box values]"
gds write gincr_int1.gds
quit -noprompt
