set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete $report

foreach {check scene delay} {setup slow max hold fast min} {
  set channel [open $report a]
  puts $channel "check $check $scene"
  close $channel
  report_checks -path_delay $delay -scenes $scene -format end -group_path_count 10 -no_line_splits \
    -digits 4 >> $report
}
