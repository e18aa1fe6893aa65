# Worst slack of every path group at each corner, then power, for the flow bench
set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
close $handle

proc section { report title } {
  set handle [open $report a]
  puts $handle "== $title"
  close $handle
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $report "$check $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 2 >> $report
  }
}

foreach corner $::env(CORNERS) {
  section $report "power $corner"
  report_power -scene $corner >> $report
}
