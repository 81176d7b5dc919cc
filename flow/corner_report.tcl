# corner_report.tcl: after the stock flow's final report (POST_FINAL_REPORT_TCL), in the same
# session, on the routed layout with its extracted parasitics (RCX), the SDC's 5% derate and
# propagated clocks: the worst setup and hold slack at each corner, their paths, and the
# latest arrival at the DAC lines, into REPORTS_DIR/6_corners.rpt. Each figure line is
# "corner NAME KIND VALUE" (ns).
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set fh [open $rpt w]
foreach corner $::env(CORNERS) {
    foreach {kind delay} {setup max hold min} {
        set p [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
        if {$p eq ""} { error "corner_report: no $kind path at $corner" }
        puts $fh "corner $corner $kind [format %.4f [get_property $p slack]]"
    }
    set dac [get_ports {band* fine_t* fine_l*}]
    set p [lindex [find_timing_paths -corner $corner -path_delay max -to $dac -sort_by_slack] 0]
    if {$p eq ""} { error "corner_report: no path to the DAC lines at $corner" }
    puts $fh "corner $corner dac_arrival [sta::format_time [[$p path] arrival] 4]"
}
close $fh
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew cap fanout} -digits 3 >> $rpt
    }
}
