# Routed timing of pll_ctrl at the slow and fast corners, for benches/flow.py
source $::env(SCRIPTS_DIR)/util.tcl

set derate_pct $::env(FLOW_DERATE)
set sdc_file [file join [file dirname [file normalize [info script]]] pll_ctrl.sdc]
set spef_file $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef_file]} {
    error "no routed parasitics in $spef_file"
}

# Design, libraries and constraints
read_db $::env(RESULTS_DIR)/6_final.odb
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_sdc $sdc_file
set_propagated_clock [all_clocks]

# Parasitics
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $spef_file
}

# Derate
set derate [expr {$derate_pct / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Figures
puts "flow_time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts "flow_derate_pct $derate_pct"
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -group_path_count 3 -format end
    report_checks -path_delay max -scenes $corner
    report_checks -path_delay min -scenes $corner -group_path_count 3 -format end
    report_checks -path_delay min -scenes $corner
    puts "flow_slack setup $corner [sta::format_time [sta::worst_slack_scene $corner max] 3]"
    puts "flow_slack hold $corner [sta::format_time [sta::worst_slack_scene $corner min] 3]"
}
check_setup -verbose
exit
