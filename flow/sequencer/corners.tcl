# Worst setup and hold path at each corner, on the extracted parasitics

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded >> $corner_report
  }
}
