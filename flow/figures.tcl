# Worst slack of the routed logic at one corner (TIMING_CORNER, TIMING_LIB),
# with a 5% derate on cells and nets
set results results/sky130hd/nahanni_logic/base
read_db $results/6_final.odb
read_liberty $::env(TIMING_LIB)
read_sdc $results/6_final.sdc
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -global_routing
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "slack_%s_setup_ns = %.4f" $::env(TIMING_CORNER) $setup]
puts [format "slack_%s_hold_ns = %.4f" $::env(TIMING_CORNER) $hold]
