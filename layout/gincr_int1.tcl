# ------------------------------------------------------------------------------
# gincr_int1.tcl  Layout of the first integrator gincr_int1
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/array.tcl

drc off
load gincr_int1 -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set pitch 15.0
set ax    40.0
set ay    150.0
array set spine_x [list vgn [expr {$ax - 10}] vgp [expr {$ax - 14}] \
                        rpn [expr {$ax - 18}] rpp [expr {$ax - 22}]]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
set array_lines [draw_array $ax $ay]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load gincr_int1
select top cell
puts "gincr_int1 bounding box: [box values]"
gds write gincr_int1.gds
quit -noprompt
