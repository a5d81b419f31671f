# Worst slack at each corner

# Write the worst setup and hold slack of each corner after the final extraction,
# because the flow's own metrics give only the worst over all corners.
set report_path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4]"
  }
}
close $report
puts "Corner slacks written to $report_path"
