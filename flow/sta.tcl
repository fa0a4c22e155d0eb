# ------------------------------------------------------------------------------
# sta.tcl  Timing and power of the routed sequencer at one corner
# ------------------------------------------------------------------------------
# One corner a session, so that no latency or derate mixes two corners.
source [file join [file dirname [info script]] design.tcl]

# ------------------------------------------------------------------------------
# Slack and clock to sel
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -to [get_ports {sel[*]}] -path_delay max -format end \
  -group_path_count 8 -digits 4 >> $report

# ------------------------------------------------------------------------------
# Delays for the gate-level simulation
# ------------------------------------------------------------------------------
write_sdf -no_timestamp -no_version -include_typ -digits 4 $::env(FLOW_SDF)

# ------------------------------------------------------------------------------
# Propagated power
# ------------------------------------------------------------------------------
# cmp toggles on about every other cycle while mode and rst_n are held. OpenSTA
# propagates this through the logic, which counts no glitches.
set_power_activity -input_ports [get_ports {cmp[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports {mode rst_n}] -activity 0.0 -duty 1.0
report_power -digits 4 >> $report
