set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at the $corner corner"
    }
    puts $channel [format "%s_slack_%s_ns = %.4f" $check $corner [sta::format_time [$path slack] 4]]
  }
}
close $channel
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report
}
