# Worst setup and hold slack at each corner, after the final report's extraction
# The stock report gives only the worst over both corners, so the flow sources this at its end.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup_ns [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold_ns [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $report [format "%s setup_ns %.4f hold_ns %.4f" $corner $setup_ns $hold_ns]
}
close $report
