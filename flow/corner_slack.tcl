# judged paths per corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
report_checks -path_delay max -corner slow -group_path_count 5 -digits 4 \
  -format full_clock_expanded > $corner_report
report_checks -path_delay min -corner fast -group_path_count 5 -digits 4 \
  -format full_clock_expanded >> $corner_report
