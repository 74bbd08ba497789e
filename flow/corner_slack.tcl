# worst setup and hold slack of each corner on its own, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $path_end == "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path_end slack] 4]"
  }
}
close $report
