#!/usr/bin/env tclsh
# flow.tcl: the logic through the kit's stock OpenROAD flow and its sign-off checks (signoff
# bench `flow`).
# Usage: tclsh benches/flow.tcl ?-cores N? ?-from STEP?
# Runs flow/run.tcl (rtl/ to a routed, filled layout of jetrelock_ctrl with flow/config.mk and
# flow/jetrelock_ctrl.sdc; then, side by side: extraction at the maximal and minimal
# interconnect and the sign-off timing at slow with the maximal and fast with the minimal; the
# formal equivalence of RTL, synthesis and routed netlist; the logic's gate-level cases on the
# routed netlist; the kit's KLayout DRC deck, its main rules with its antenna and density decks
# in one run and its extra rules in another; its LVS deck on the GDS; into build/flow, emptied
# first unless -from), then reads the reports with measure/flow.py, which prints (one
# `name = value` a line; its header gives each)
#   setup_slack_ns, hold_slack_ns   worst over slow at maximal and fast at minimal interconnect
#                                   (and the nominal extraction), RCX parasitics, 5% derate
#   drc_violations                  the detailed router's final count plus the kit's deck's
#                                   items (both its runs, rule by rule), the minimum-density
#                                   items below their minimum (the chip's fill) dropped by rule
#                                   and printed apart with their measured densities
#   antenna_violations              the router's antenna check plus the kit's antenna deck
#   equiv_fail and each pair's matched and unproven signals, gate_failures, lvs_mismatch, the
#   electrical, pulse-width and unconstrained counts, the Gray crossing's paths and slack,
#   area_um2, cells, power_CORNER_mw
# and this script adds each step's STEP_wall_s, checks_wall_s (the checks side by side),
# threads and wall_s (the whole run). A flow that fails, a report that is missing or a line
# that can't be read exits non-zero.
# -cores N: threads (default 4); -from STEP: flow/run.tcl's, for the later steps on an earlier
# run's database (by hand; the sign-off runs it whole).
proc fail {msg} { puts stderr "flow.tcl: $msg"; exit 1 }
set root [pwd]
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set work [file join $root build flow]
# Four threads: the sign-off schedules this bench last (after the analog benches, at about 40
# minutes into the CI script's run of debd25f, 2026-12-20), where one thread took 48 minutes
# (36 of them in the detailed router) and became the run's critical path; by then most of the
# analog benches have ended.
set cores 4
set extra {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cores { incr i; set cores [lindex $argv $i] }
        -from { incr i; lappend extra -from [lindex $argv $i] }
        default { fail "usage: tclsh benches/flow.tcl ?-cores N? ?-from STEP?" }
    }
}
set t0 [clock milliseconds]
if {[catch {exec tclsh [file join $root flow run.tcl] -work $work -cores $cores {*}$extra 2>@1} out]} {
    fail "the flow failed: $out"
}
if {![regexp -line {^flow_dir = (.+)$} $out -> dir]} { fail "no flow_dir from flow/run.tcl: $out" }
if {[catch {exec $py -m measure.flow $dir 2>@1} figs]} { fail "measure.flow: $figs" }
puts $figs
foreach line [split $out \n] {
    if {[regexp {^\w+_wall_s = } $line] && ![regexp {^run_wall_s} $line]} { puts $line }
}
puts "threads = $cores"
puts "wall_s = [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
