# worst paths of each corner, for the flow bench
set report $::env(REPORTS_DIR)/6_corners.rpt
sta::redirect_file_begin $report
report_units
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts "corner $corner $delay"
    report_checks -scenes $corner -path_delay $delay -format end
  }
}
sta::redirect_file_end
