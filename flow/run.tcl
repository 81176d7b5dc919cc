#!/usr/bin/env tclsh
# run.tcl: the logic (jetrelock_ctrl, rtl/) through the kit's stock OpenROAD flow, and its
# sign-off checks on the routed layout.
# Usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP?
# Steps, in order (each writes below DIR; `-from STEP` starts there, on the database of an
# earlier run in DIR, and implies -keep):
#   flow    the stock flow's Makefile ($FLOW_HOME) with flow/config.mk: synthesis (Yosys,
#           slang) to the routed, filled layout and its final report (make finish), then the
#           CDL of the routed netlist for LVS (its 6_final_concat.cdl target, the kit's cells'
#           CDL appended)
#   rc      OpenRCX extraction at the maximal and minimal interconnect corners
#           (flow/rc_extract.tcl: the flow's own rules scaled by the spread of the kit's
#           corner rules, $PDK_ROOT's libs.tech/librelane/openrcx)
#   sta     flow/corner_report.tcl twice: nominal extraction at both corners (6_corners_nom.rpt,
#           checked against the stock final metrics), and slow with the maximal, fast with the
#           minimal interconnect (6_corners_rc.rpt, the sign-off figures)
#   equiv   flow/equiv.tcl: RTL, synthesised and routed netlists proved equal (equiv/equiv.rpt)
#   gates   benches/logic_gates.tcl on the routed netlist (gates/, its log gates.log)
#   drc     the kit's KLayout DRC deck (run_drc.py: its main and extra rules, density and
#           antenna decks, deep mode) on 6_final.gds (drc/), and beside it
#   lvs     the kit's KLayout LVS deck (run_lvs.py, deep mode) on 6_final.gds against the CDL
#           (lvs/); both on the threads given, LVS on one of them
# The build goes to DIR (default build/flow), emptied first unless -keep or -from. Threads:
# -cores N (default 1) for the flow's tools, and N - 1 parts of the DRC deck beside the LVS
# (one part where N is 1). Prints `flow_dir = DIR`, `flow_wall_s` and each step's
# `STEP_wall_s`; exits non-zero when a step fails (its log is named). A step's verdict
# (an LVS mismatch, an equivalence not proved, a DRC item, a failed gate case) is not a
# failure here: measure/flow.py reads and judges each report.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set keep 0
set from flow
# threads for the flow's tools (the detailed router takes most of the time: 36 of 48 minutes
# on one core, 2026-12-20)
set cores 1
set steps {flow rc sta equiv gates drc}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -work { incr i; set work [file normalize [lindex $argv $i]] }
        -keep { set keep 1 }
        -cores { incr i; set cores [lindex $argv $i] }
        -from { incr i; set from [lindex $argv $i]; set keep 1 }
        default {
            puts stderr "usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP?"
            exit 2
        }
    }
}
proc fail {msg} { puts stderr "flow/run.tcl: $msg"; exit 1 }
if {![string is integer -strict $cores] || $cores < 1} { fail "-cores needs a count of at least 1" }
if {$from eq "lvs"} { set from drc }
if {[lsearch -exact $steps $from] < 0} { fail "-from takes one of: $steps lvs" }
foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
if {!$keep} { file delete -force $work }
file mkdir $work
set sub [file join ihp-sg13g2 jetrelock_ctrl base]
set res [file join $work results $sub]
set rep [file join $work reports $sub]
set obj [file join $work objects $sub]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set slow_lib [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
set rcx [file join $kit librelane openrcx]
set t0 [clock milliseconds]
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work JETRELOCK_ROOT=$root NUM_CORES=$cores]
proc need {f} { if {![file exists $f]} { fail "no $f" } }
proc step {name script} {
    global from steps
    if {[lsearch -exact $steps $name] < [lsearch -exact $steps $from]} { return }
    set t [clock milliseconds]
    uplevel 1 $script
    puts "${name}_wall_s = [format %.0f [expr {([clock milliseconds] - $t) / 1000.0}]]"
}

step flow {
    set log [file join $work flow.log]
    if {[catch {exec {*}$make finish >& $log} msg]} { fail "the stock flow failed (see $log)" }
    if {[catch {exec {*}$make [file join $obj 6_final_concat.cdl] >> $log 2>@1} msg]} {
        fail "the CDL of the routed netlist failed (see $log)"
    }
}
step rc {
    need [file join $res 6_final.odb]
    foreach {c r} {max max min min} {
        set ::env(JR_ODB) [file join $res 6_final.odb]
        set ::env(JR_RULES) [file join $platform rcx_patterns.rules]
        set ::env(JR_KIT_NOM) [file join $rcx ihp-sg13g2.nom.magic.rules]
        set ::env(JR_KIT_CORNER) [file join $rcx ihp-sg13g2.$r.magic.rules]
        set ::env(JR_SPEF) [file join $res 6_final_$c.spef]
        set log [file join $work rc_$c.log]
        if {[catch {exec openroad -no_init -no_splash -threads $cores -exit \
                [file join $root flow rc_extract.tcl] >& $log}]} {
            fail "extraction at the $c interconnect corner failed (see $log)"
        }
        need $::env(JR_SPEF)
    }
}
step sta {
    set ::env(JR_ODB) [file join $res 6_final.odb]
    set ::env(JR_SDC) [file join $res 6_final.sdc]
    set ::env(JR_SLOW_LIB) $slow_lib
    set ::env(JR_FAST_LIB) $fast_lib
    foreach {label sslow sfast} [list nom 6_final.spef 6_final.spef rc 6_final_max.spef 6_final_min.spef] {
        set ::env(JR_SPEF_slow) [file join $res $sslow]
        set ::env(JR_SPEF_fast) [file join $res $sfast]
        set ::env(JR_RC) $label
        set ::env(JR_RPT) [file join $rep 6_corners_$label.rpt]
        file delete -force $::env(JR_RPT)
        set log [file join $work sta_$label.log]
        if {[catch {exec openroad -no_init -no_splash -threads $cores -exit \
                [file join $root flow corner_report.tcl] >& $log}]} {
            fail "the corner report ($label) failed (see $log)"
        }
        need $::env(JR_RPT)
    }
}
step equiv {
    set log [file join $work equiv.log]
    if {[catch {exec tclsh [file join $root flow equiv.tcl] -synth [file join $res 1_2_yosys.v] \
            -routed [file join $res 6_final.v] -lib $slow_lib -out [file join $work equiv] >& $log}]} {
        fail "the equivalence check could not run (see $log)"
    }
}
step gates {
    # the bench exits 1 on a failed case; its log (counts, cases) is read by measure/flow.py
    set log [file join $work gates.log]
    catch {exec tclsh [file join $root benches logic_gates.tcl] -netlist [file join $res 6_final.v] \
        -out [file join $work gates] >& $log}
    need $log
}
step drc {
    set gds [file join $res 6_final.gds]
    need $gds
    need [file join $obj 6_final_concat.cdl]
    set drcdir [file join $work drc]
    set lvsdir [file join $work lvs]
    file delete -force $drcdir $lvsdir
    file mkdir $drcdir $lvsdir
    set mp [expr {$cores > 1 ? $cores - 1 : 1}]
    set drc [list $py [file join $kit klayout tech drc run_drc.py] --path=$gds \
        --topcell=jetrelock_ctrl --run_dir=$drcdir --run_mode=deep --antenna \
        --mp=$mp --density_thr=1]
    set lvs [list $py [file join $kit klayout tech lvs run_lvs.py] --layout=$gds \
        --netlist=[file join $obj 6_final_concat.cdl] --topcell=jetrelock_ctrl \
        --run_dir=$lvsdir --run_mode=deep]
    # both at once; each one's exit code into its folder
    set sh "([join $drc { }] > $drcdir/run.log 2>&1; echo \$? > $drcdir/rc) &
([join $lvs { }] > $lvsdir/run.log 2>&1; echo \$? > $lvsdir/rc) &
wait"
    exec sh -c $sh
    foreach {what d} [list DRC $drcdir LVS $lvsdir] {
        if {![file exists [file join $d rc]]} { fail "$what did not finish (see $d/run.log)" }
    }
    # run_drc.py exits 1 where it finds violations (its log then names the rules): that is a
    # verdict, read by measure/flow.py from the merged report; any other end is a failure
    set fh [open [file join $drcdir rc]]; set rc [string trim [read $fh]]; close $fh
    set fh [open [file join $drcdir run.log]]; set dlog [read $fh]; close $fh
    set done [regexp {Total DRC Run time} $dlog]
    if {!($rc eq "0" || ($rc eq "1" && [regexp {Violated rules are} $dlog])) || !$done} {
        fail "the kit's DRC deck failed (exit $rc, see $drcdir/run.log)"
    }
    if {[llength [glob -nocomplain -directory $drcdir *_full.lyrdb *.lyrdb]] == 0} {
        fail "the kit's DRC deck wrote no report (see $drcdir/run.log)"
    }
}
puts "flow_dir = $work"
puts "flow_wall_s = [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
