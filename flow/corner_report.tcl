# WORST SLACK AT EACH CORNER, DERATES IN FORCE
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $report

# WORST PATHS
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {slew cap fanout} \
    > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -fields {slew cap fanout} \
    > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}

# CONSTRAINTS AS READ
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corner.sdc
