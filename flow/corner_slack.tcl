# worst slack of each path group at each corner, in the final timing session
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $filename a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
