# One corner a session, so that no latency of the other corner enters a path.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(CAVSD2_ROOT)/flow/cavsd2_cal.sdc
set_propagated_clock [all_clocks]

# PARASITICS
extract_parasitics -ext_model_file $::env(RCX_RULES)

# SLACKS
set corner $::env(CORNER)
set report [open $::env(REPORT_FILE) a]
puts $report "setup_slack_ns $corner [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns $corner [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ANTENNAS
puts $report "antenna_violations $corner [check_antennas -report_file $::env(REPORT_FILE).$corner.antenna]"
close $report
exit
