# ============================================================================
# corner_slack.tcl    Worst derated slack of each corner
# ============================================================================
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $delay]
        puts $report [format "%-6s %-6s %.4f" $corner $check $slack]
    }
}
close $report
