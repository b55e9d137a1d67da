# worst slack at each corner and antenna violations, on the routed design with its extracted parasitics

set report [open $::env(REPORTS_DIR)/6_hesfir_figures.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
    }
}
puts $report "antenna_nets [check_antennas]"
close $report

# the paths behind them
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -corner $corner -path_delay $side -group_path_count 3 \
            >> $::env(REPORTS_DIR)/6_hesfir_paths.rpt
    }
}
