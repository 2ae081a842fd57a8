# chott_ctrl -- after the flow's final report (POST_FINAL_REPORT_TCL): worst setup and
# hold slack of the virtual clock's paths at each corner, on the routed, extracted
# design, into reports/.../6_corner_slack.rpt for the flow bench.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $report
  }
}
