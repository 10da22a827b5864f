# Worst paths at each corner

# Report each corner on its own, since the stock report gives only the worse of the two
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -format full -digits 3 >> $report
}
