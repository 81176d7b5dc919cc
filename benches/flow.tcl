#!/usr/bin/env tclsh
# flow.tcl: the logic through the kit's stock OpenROAD flow (signoff bench `flow`).
# Runs flow/run.tcl (rtl/ to a routed, filled layout of jetrelock_ctrl with flow/config.mk and
# flow/jetrelock_ctrl.sdc, then the platform's KLayout DRC; into build/flow, emptied first),
# then reads the flow's reports with measure/flow.py, which prints
#   setup_slack_ns, hold_slack_ns   worst over the slow and fast corners after routing (RCX
#                                   parasitics, 5% derate), and each corner's
#   drc_violations                  the detailed router's final count plus KLayout's, its
#                                   density rules (the chip's fill) printed apart
#   antenna_violations              nets and pins over the antenna rules after routing
#   area_um2, cells, power_mw       the routed logic (reported only)
# and this script adds wall_s (the whole run). A flow that fails, a report that is missing or
# a line that can't be read exits non-zero. The flow's own LVS is not run (it fails as
# installed); the logic's LVS is not part of its sign-off.
proc fail {msg} { puts stderr "flow.tcl: $msg"; exit 1 }
set root [pwd]
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set work [file join $root build flow]
set t0 [clock milliseconds]
# Four threads: the sign-off schedules this bench last (after the analog benches, at about 40
# minutes into the CI script's run of debd25f, 2026-12-20), where one thread took 48 minutes
# (36 of them in the detailed router) and became the run's critical path; by then most of the
# analog benches have ended.
if {[catch {exec tclsh [file join $root flow run.tcl] -work $work -cores 4 2>@1} out]} {
    fail "the flow failed: $out"
}
if {![regexp -line {^flow_dir = (.+)$} $out -> dir]} { fail "no flow_dir from flow/run.tcl: $out" }
if {[catch {exec $py -m measure.flow $dir 2>@1} figs]} { fail "measure.flow: $figs" }
puts $figs
puts "wall_s = [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
