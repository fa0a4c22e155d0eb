# ------------------------------------------------------------------------------
# gincr_int1.tcl  Layout of the first integrator gincr_int1
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/array.tcl
source $here/rows.tcl
source $here/blocks.tcl
source $here/ota.tcl

drc off
set top_cell gincr_int1
load $top_cell -silent
box values 0 0 0 0

set ports {vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
           p1 p1d p2 p2d int_rst v1p v1n vcmi ibias vdd vss}

# ------------------------------------------------------------------------------
# Rows, top to bottom
# ------------------------------------------------------------------------------
# The first two rows hold the DAC switches, right under the array, so the
# array's Metal4 lines reach them directly.
set rows {
    {dac_n   n   {{vss {[dac_nmos]}}}}
    {dac_p   p   {{vdd {[dac_pmos]}}}}
    {drv_p   p   {{vdd {[concat [driver_pmos] [boot_inverter_pmos xbootp] [boot_inverter_pmos xbootn]]}}
                  {xbootp_top {[boot_pmos xbootp vinp gbp]}}
                  {xbootn_top {[boot_pmos xbootn vinn gbn]}}}}
    {drv_n   n   {{vss {[concat [driver_nmos] [boot_nmos xbootp vinp gbp] [boot_nmos xbootn vinn gbn]]}}}}
    {caps    cap {{xbootp_xcboot 16.33 xbootp_top xbootp_bot}
                  {xbootn_xcboot 16.33 xbootn_top xbootn_bot} [cmfb_caps]}}
    {ota_p   p   {{vdd {[ota_pmos]}}}}
    {ota_n   n   {{vss {[ota_nmos]}}}}
    {ota_r   n   {{vss {[ota_long]}}}}
    {ota_c   cap {[ota_caps]}}
}

proc plan_all {x0} {
    global rows
    foreach row $rows {
        lassign $row name type content
        if {$type eq "cap"} {
            plan_cap_row $name $x0 [subst $content]
        } else {
            plan_row $name $x0 [subst $content]
        }
    }
}

# ------------------------------------------------------------------------------
# Channels and the bus
# ------------------------------------------------------------------------------
# Channel order, top to bottom: each row's drain side above it, its gate side
# below it.
proc channel_list {} {
    global rows plan
    set result {}
    foreach row $rows {
        set name [lindex $row 0]
        if {[lindex $row 1] ne "cap"} {lappend result [list $name up]}
        lappend result [list $name down]
    }
    return $result
}

proc nets_of {connections} {
    return [lsort -unique [lmap connection $connections {lindex $connection 0}]]
}

# Array lines reach the first three channels, the bus every net that goes
# further or is a port.
proc bus_nets {array_lines} {
    global plan ports
    set reach {}
    foreach line $array_lines {dict set reach [lindex $line 0] 1}
    set index 0
    foreach channel [channel_list] {
        lassign $channel row side
        foreach net [nets_of $plan($row,$side)] {
            if {!([dict exists $reach $net] && $index < 3)} {dict lappend seen $net $index}
        }
        incr index
    }
    set result $ports
    dict for {net where} $seen {
        if {$net ni $result && ([llength [lsort -unique $where]] > 1 || [dict exists $reach $net])} {
            lappend result $net
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set pitch 15.0
plan_all 0.0
set array_probe {}
foreach net {vss vgn vgp rpn rpp v1p v1n} {lappend array_probe [list $net 0 0]}
for {set k 0} {$k < 8} {incr k} {lappend array_probe [list lp$k 0 0] [list ln$k 0 0]}
set bus [bus_nets $array_probe]
set bus_left 2.0
set bus_right [expr {$bus_left + [llength $bus] * $bus_pitch}]
foreach net $bus index [lsort -integer [lmap net $bus {lsearch $bus $net}]] {
    set bus_x($net) [expr {$bus_left + $index * $bus_pitch}]
}
set rows_x0 [expr {$bus_right + 2.0}]
set ax [expr {$rows_x0 + 30.0}]
set ay 0.0
array set spine_x [list vgn [expr {$ax - 10}] vgp [expr {$ax - 14}] \
                        rpn [expr {$ax - 18}] rpp [expr {$ax - 22}]]
array unset plan
plan_all $rows_x0

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
set array_lines [draw_array $ax $ay]

# Array lines and bus taps join the channel connections
set index 0
foreach channel [channel_list] {
    lassign $channel row side
    set nets [nets_of $plan($row,$side)]
    if {$index < 3} {
        foreach line $array_lines {
            lassign $line net x
            if {$net in $nets} {lappend plan($row,$side) [list $net $x line]}
        }
    }
    foreach net $nets {
        if {[info exists bus_x($net)]} {lappend plan($row,$side) [list $net $bus_x($net) line]}
    }
    incr index
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
set y [expr {$ay - 7.055 - 4.5}]
set track_y {}
set array_track_y {}
set index 0
foreach row $rows {
    lassign $row name type
    if {$type ne "cap"} {
        set height [channel_height $plan($name,up)]
        set row_y [expr {$y - $height - 1.0 - $plan($name,height)}]
        set stubs [draw_row $name $row_y $type]
        set ys [draw_channel $plan($name,up) [expr {$y - $height}] 1 $stubs]
        set y [expr {$row_y - 1.4}]
    } else {
        set row_y [expr {$y - $plan($name,height)}]
        set stubs [draw_cap_row $name $row_y]
        set y [expr {$row_y - 0.5}]
    }
    set channels [list $ys [draw_channel $plan($name,down) $y -1 $stubs]]
    if {$type eq "cap"} {set channels [lrange $channels 1 1]}
    foreach ys $channels {
        dict for {net ty} $ys {
            dict lappend track_y $net $ty
            if {$index < 3} {dict lappend array_track_y $net $ty}
        }
        incr index
    }
    set y [expr {$y - [channel_height $plan($name,down)] - 1.0}]
}

# Array lines down to their lowest track
foreach line $array_lines {
    lassign $line net x ytop
    if {[dict exists $array_track_y $net]} {
        set ylow [tcl::mathfunc::min {*}[dict get $array_track_y $net]]
        if {$ylow < $ytop} {vwire m4 $x [expr {$ylow - 0.3}] $ytop 0.6}
    }
}

# ------------------------------------------------------------------------------
# Bus and ports
# ------------------------------------------------------------------------------
set bus_top [expr {$ay - 7.055 - 2.0}]
# Ports reach up to their labels, inner nets span their own tracks only
foreach net $bus {
    set ys [expr {[dict exists $track_y $net] ? [dict get $track_y $net] : {}}]
    if {$net in $ports} {lappend ys $bus_top [expr {$bus_top - 1.0}]}
    set ylow  [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    vwire m4 $bus_x($net) [expr {$ylow - 0.3}] [expr {$yhigh + 0.3}] 0.4
}
set index 0
foreach net $ports {
    label_at $net m4 $bus_x($net) [expr {$bus_top - 0.2}]
    select area label
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load $top_cell
select top cell
puts "gincr_int1 bounding box: [box values]"
gds write gincr_int1.gds
quit -noprompt
