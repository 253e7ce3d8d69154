# worst slack of each corner, in the final session with the extracted parasitics
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
        puts $report [format "%s %s %.4f" $corner $check $slack]
    }
}
close $report
