# WORST SLACK AT EACH CORNER
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $corners_report w]
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner"
  puts $handle "worst setup slack [format %.4f [sta::worst_slack -max -corner $corner]] ns"
  puts $handle "worst hold slack [format %.4f [sta::worst_slack -min -corner $corner]] ns"
}
close $handle

# PATHS AT EACH CORNER
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $corners_report
}
