# ----------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $side]
        puts $report [format "%-6s %-5s %.4f" $check $corner $slack]
    }
}
close $report
