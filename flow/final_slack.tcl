# ==============================================================================
# final_slack.tcl             Worst slack of the routed design by corner
# ==============================================================================
# A corner without a timed path is left out, so that run.sh fails on it
# instead of reading an infinite slack.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "constraints [expr {[check_setup -verbose] ? "clean" : "incomplete"}]"

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] $side]]
        if {abs($slack) < 1e20} {
            puts $report [format "%-6s %-5s %.4f" $corner $check $slack]
        }
    }
}
close $report
