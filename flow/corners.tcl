# worst slack at each corner, after the final extraction
set corners_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $corners_report "corner $corner"
  puts $corners_report [format "worst slack max %.4f" [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $corners_report [format "worst slack min %.4f" [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $corners_report
