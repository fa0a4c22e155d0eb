# ------------------------------------------------------------------------------
# power.tcl  Typical power of the routed sequencer from simulated activity
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] design.tcl]

# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
report_activity_annotation > $report
report_power -digits 4 >> $report
