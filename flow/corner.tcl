# Routed sar_control: timing at one corner

foreach library $::env(CORNER_LIBERTY) {
  read_liberty $library
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Set the 5% derate again, so that the figures keep it whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics after the SDC, because a load set after them is timed wrongly until they are read again
read_spef $::env(ROUTED_SPEF)

# Report the worst paths
set reports $::env(CORNER_REPORTS)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/hold.rpt
report_clock_latency > $reports/clock_latency.rpt
check_setup -verbose > $reports/check_setup.rpt

# Write the figures
set figures [open $::env(FIGURES) w]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $figures
