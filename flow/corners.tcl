# SLACK AT EACH CORNER
# The flow's metrics keep only the worst corner, so each corner's worst path
# is written on its own, on the extracted parasitics of the final report.
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -digits 4 > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -digits 4 > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
