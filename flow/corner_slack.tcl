set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach scene {slow fast} {
    puts $report "setup_slack_${scene}_ns = [sta::worst_slack -max -scene $scene]"
    puts $report "hold_slack_${scene}_ns = [sta::worst_slack -min -scene $scene]"
}
close $report
