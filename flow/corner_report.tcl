# corner_report.tcl: sign-off timing of the routed logic (openroad, after the stock flow's final
# stage; flow/run.tcl runs it twice). The routed database with the flow's final SDC (its 5%
# derate), propagated clocks, the slow and fast Liberty corners, and one SPEF a corner:
#   nominal  both corners with the stock flow's own extraction (6_final.spef, the platform's
#            rules): its worst slacks must agree with the stock final metrics (measure/flow.py),
#            which shows that this session times as the flow's final report did;
#   rc       the slow corner with the kit's maximal interconnect (ihp-sg13g2.max.magic.rules)
#            and the fast corner with its minimal one (ihp-sg13g2.min.magic.rules), each
#            extracted by flow/rc_extract.tcl: the sign-off pairs, which the rows judge.
# Environment: JR_ODB, JR_SDC, JR_SLOW_LIB, JR_FAST_LIB, JR_SPEF_slow, JR_SPEF_fast, JR_RC
# (the label: nom or rc) and JR_RPT (the report to write). Figure lines, one a line (ns):
#   corner NAME RC setup|hold|dac_arrival|gray_setup VALUE
#       worst setup and hold slack, the latest arrival at the DAC lines after the clock edge at
#       clk, and the worst slack of the Gray crossing (its max delay of one feedback period)
#   gray_paths N       paths from fbclk's domain into the Gray synchronisers' D pins (20: ten
#                      bits of each feedback counter, jetrelock_fcnt), each under the SDC's max
#                      delay; cross_other N: other paths from fbclk's domain into clk's (0)
#   max_slew_violations N, max_capacitance_violations N, max_fanout_violations N,
#   min_pulse_width_violations N, unconstrained_endpoints N, unannotated_drivers N
# and, between `section NAME` and `end NAME` lines, the reports each count comes from
# (report_check_types -violators, check_setup -verbose, report_parasitic_annotation), then the
# worst paths in full. Any missing object or path stops the script (exit 1).
proc jr_fail {msg} { puts stderr "corner_report.tcl: $msg"; exit 1 }
foreach v {JR_ODB JR_SDC JR_SLOW_LIB JR_FAST_LIB JR_SPEF_slow JR_SPEF_fast JR_RC JR_RPT} {
    if {![info exists ::env($v)]} { jr_fail "$v is not set" }
}
set corners {slow fast}
define_corners {*}$corners
read_liberty -corner slow $::env(JR_SLOW_LIB)
read_liberty -corner fast $::env(JR_FAST_LIB)
read_db $::env(JR_ODB)
read_sdc $::env(JR_SDC)
set_propagated_clock [all_clocks]
if {$::env(JR_SPEF_slow) eq $::env(JR_SPEF_fast)} {
    read_spef $::env(JR_SPEF_slow)
} else {
    foreach c $corners { read_spef -corner $c $::env(JR_SPEF_$c) }
}
set rc $::env(JR_RC)
set fh [open $::env(JR_RPT) w]

proc capture {script} {
    sta::redirect_string_begin
    if {[catch {uplevel 1 $script} err]} {
        sta::redirect_string_end
        jr_fail "$script: $err"
    }
    return [sta::redirect_string_end]
}
proc section {name text} {
    global fh
    puts $fh "section $name"
    puts -nonewline $fh $text
    if {$text ne "" && [string index $text end] ne "\n"} { puts $fh "" }
    puts $fh "end $name"
}

# electrical checks, pulse width, unconstrained endpoints, parasitics: over both corners
# (sta::max_fanout_violation_count crashes, signal 11, unless report_check_types -max_fanout
# has run first)
# (each count must agree with its report: violators listed where it is above 0, none where 0)
foreach {kind opt} {slew -max_slew capacitance -max_capacitance fanout -max_fanout} {
    set t [capture "report_check_types $opt -violators -digits 3"]
    set n [sta::max_${kind}_violation_count]
    set listed [regexp -all {\(VIOLATED\)} $t]
    if {($n == 0) != ($listed == 0)} { jr_fail "max $kind: count $n, $listed violators listed" }
    section max_$kind $t
    puts $fh "max_${kind}_violations $n"
}
set t [capture {report_check_types -min_pulse_width -violators -digits 3}]
puts $fh "min_pulse_width_violations [regexp -all {\(VIOLATED\)} $t]"
section min_pulse_width $t
set t [capture {check_setup -verbose -unconstrained_endpoints}]
# (its one warning, `There are N unconstrained endpoints.`, then the endpoints; nothing at 0)
if {[regexp {There (?:is|are) (\d+) unconstrained endpoints?} $t -> n]} {
    puts $fh "unconstrained_endpoints $n"
} elseif {[string trim $t] eq ""} {
    puts $fh "unconstrained_endpoints 0"
} else {
    jr_fail "check_setup printed no count of unconstrained endpoints: [string range $t 0 200]"
}
section unconstrained $t
set t [capture {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found (\d+) unannotated drivers} $t -> n]} { jr_fail "report_parasitic_annotation: no count" }
puts $fh "unannotated_drivers $n"
section parasitic_annotation $t

# the Gray synchronisers' D pins (cells u_fcnt.s1[i], u_fcnt_f.s1[i]: the names the flow's
# synthesis gives them, which the flow keeps)
set gray_to {}
foreach c [get_cells *] {
    if {[regexp {^u_fcnt(_f)?\.s1\[[0-9]+\]} [get_full_name $c]]} {
        lappend gray_to [get_pins -of_objects $c -filter "name == D"]
    }
}
if {[llength $gray_to] != 20} { jr_fail "[llength $gray_to] Gray synchroniser flops, 20 wanted" }

foreach corner $corners {
    foreach {kind delay} {setup max hold min} {
        set p [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
        if {$p eq ""} { jr_fail "no $kind path at $corner" }
        puts $fh "corner $corner $rc $kind [format %.4f [get_property $p slack]]"
    }
    set dac [get_ports {band* fine_t* fine_l*}]
    set p [lindex [find_timing_paths -corner $corner -path_delay max -to $dac -sort_by_slack] 0]
    if {$p eq ""} { jr_fail "no path to the DAC lines at $corner" }
    puts $fh "corner $corner $rc dac_arrival [sta::format_time [[$p path] arrival] 4]"
    set p [lindex [find_timing_paths -corner $corner -from [get_clocks fbclk] -to $gray_to \
        -path_delay max -sort_by_slack] 0]
    if {$p eq ""} { jr_fail "no Gray path at $corner" }
    puts $fh "corner $corner $rc gray_setup [format %.4f [get_property $p slack]]"
}
# the crossing: every path from fbclk's domain into clk's ends at a Gray synchroniser
set gp [find_timing_paths -from [get_clocks fbclk] -to $gray_to -path_delay max \
    -group_path_count 1000 -endpoint_path_count 1]
puts $fh "gray_paths [llength $gp]"
set xp [find_timing_paths -from [get_clocks fbclk] -to [get_clocks clk] -path_delay max \
    -group_path_count 1000 -endpoint_path_count 1]
puts $fh "cross_other [expr {[llength $xp] - [llength $gp]}]"

# the paths
foreach corner $corners {
    foreach delay {max min} {
        section "paths_${corner}_$delay" [capture {report_checks -corner $corner -path_delay $delay \
            -format full_clock_expanded -fields {slew cap fanout} -digits 3}]
    }
}
section gray_paths [capture {report_checks -from [get_clocks fbclk] -to $gray_to -path_delay max \
    -format end -group_path_count 20 -endpoint_path_count 1 -digits 3}]
close $fh
puts "corner_report: $::env(JR_RPT)"
