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

# clocks and endpoints that no constraint reaches
set checks $::env(REPORTS_DIR)/6_checks.rpt
sta::redirect_file_begin $checks
puts "check_setup"
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock
puts "end"
sta::redirect_file_end
