# ------------------------------------------------------------------------------
# final_slack.tcl -- worst setup and hold slack at each corner
# ------------------------------------------------------------------------------

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
