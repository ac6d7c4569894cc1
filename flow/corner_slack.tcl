# Worst slack of each corner after routing, read by benches/flow.py, and each corner's worst paths

set slack_file [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner [sta::scenes] {
  set scene [sta::find_scene $corner]
  puts $slack_file "corner $corner"
  foreach check {max min} {
    puts $slack_file "worst slack $check [sta::format_time [sta::worst_slack_scene $scene $check] 4]"
  }
}
close $slack_file

set paths $::env(REPORTS_DIR)/6_finish_corner_paths.rpt
file delete $paths
foreach corner [sta::scenes] {
  foreach check {max min} {
    report_checks -scenes $corner -path_delay $check -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $paths
  }
}
