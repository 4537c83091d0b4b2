# worst setup and hold path of each Liberty corner, one report a corner
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_slack_$corner.rpt
  report_checks -path_delay max -scenes $corner -format full_clock_expanded > $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report
}
