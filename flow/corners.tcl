# Worst setup and hold path at each corner, after the final extraction
set path $::env(REPORTS_DIR)/6_corners.rpt
file delete $path
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set header [open $path a]
    puts $header "\n=== $corner $check"
    close $header
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $path
  }
}
