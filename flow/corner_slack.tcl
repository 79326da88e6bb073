# worst setup and hold paths of each corner, one summary line a path group, on the final parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "\n=========================================================================="
    puts $out "finish $check slack, corner $corner"
    puts $out "--------------------------------------------------------------------------"
    close $out
    report_checks -path_delay $delay -scenes $corner -format summary -digits 4 >> $report
  }
}
