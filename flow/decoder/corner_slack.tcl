# ----------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach side {max min} {
    set worst [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
    if {$worst eq ""} {
      close $report
      error "no $side path is timed at the $corner corner"
    }
    puts $report "worst slack $side [sta::format_time [$worst slack] 4]"
  }
}

close $report
