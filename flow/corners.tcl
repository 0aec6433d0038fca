# =============================================================================
# corners.tcl                          final slack at each corner
# =============================================================================

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set paths_report $::env(REPORTS_DIR)/6_corner_paths.rpt

# worst slack, read by flow/report.py
set out [open $slack_report w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $out [format "corner %s setup %.4f" $corner $setup]
  puts $out [format "corner %s hold %.4f" $corner $hold]
}
close $out

# worst paths
file delete $paths_report
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
      >> $paths_report
  }
}
