# worst slack at each corner, derated, on the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
