# the stock report gives the worst paths over both corners together, so list each corner's own
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -digits 4 -format full_clock_expanded >> $filename
  }
}
