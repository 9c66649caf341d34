# worst slack at each corner, beside the flow's own worst over both
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts $report "$corner $side [format %.4f [sta::worst_slack -corner $corner -$side]]"
  }
}
close $report
