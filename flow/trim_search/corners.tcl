# worst paths at each corner
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set channel [open $report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish $corner report_checks -path_delay $side"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $report
    }
}
