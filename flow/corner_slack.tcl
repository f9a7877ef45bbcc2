# judged paths per corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $corner_report
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -group_path_count 5 -digits 4 \
      -format full_clock_expanded >> $corner_report
  }
}
