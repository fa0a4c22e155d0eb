# ------------------------------------------------------------------------------
# design.tcl  Routed sequencer and parasitics at one corner
# ------------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef
