# ----------------------------------------------------------------------------
# corner_slack.tcl   Worst setup and hold slack at each corner
# ----------------------------------------------------------------------------

# The stock finish report gives the worst over all corners only, so each
# corner is written out here from the same extracted, derated session.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $report [format "%-8s %12.4f %12.4f" $corner $setup $hold]
}
close $report
