#!/usr/bin/env tclsh
# run.tcl: the logic (jetrelock_ctrl, rtl/) through the kit's stock OpenROAD flow on one core.
# Usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N?
# Calls the stock flow's Makefile ($FLOW_HOME) with flow/config.mk: synthesis (Yosys, slang)
# to the routed, filled layout and its final report (make finish), then the platform's
# KLayout DRC deck on the GDS (make drc). The build goes to DIR (default build/flow), emptied
# first unless -keep. The flow's own `make lvs` fails as installed and is not run: the
# logic's LVS is not part of its sign-off. Prints `flow_dir = DIR` (reports, logs, results
# below it) and `flow_wall_s`; exits non-zero when the flow fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set keep 0
# threads for the flow's tools (the detailed router takes most of the time: 36 of 48 minutes
# on one core, 2026-12-20)
set cores 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -work { incr i; set work [file normalize [lindex $argv $i]] }
        -keep { set keep 1 }
        -cores { incr i; set cores [lindex $argv $i] }
        default { puts stderr "usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N?"; exit 2 }
    }
}
proc fail {msg} { puts stderr "flow/run.tcl: $msg"; exit 1 }
if {![string is integer -strict $cores] || $cores < 1} { fail "-cores needs a count of at least 1" }
foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
if {!$keep} { file delete -force $work }
file mkdir $work
set log [file join $work flow.log]
set t0 [clock milliseconds]
set cmd [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    JETRELOCK_ROOT=$root NUM_CORES=$cores \
    POST_FINAL_REPORT_TCL=[file join $root flow corner_report.tcl] finish drc]
if {[catch {exec {*}$cmd >& $log} msg]} { fail "the stock flow failed (see $log)" }
puts "flow_dir = $work"
puts "flow_wall_s = [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
