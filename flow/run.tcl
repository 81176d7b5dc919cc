#!/usr/bin/env tclsh
# run.tcl: the logic (jetrelock_ctrl, rtl/) through the kit's stock OpenROAD flow, and its
# sign-off checks on the routed layout.
# Usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP? ?-only STEP[,STEP]?
# Steps (each writes below DIR):
#   flow    the stock flow's Makefile ($FLOW_HOME) with flow/config.mk: synthesis (Yosys,
#           slang) to the routed, filled layout and its final report (make finish), then the
#           CDL of the routed netlist for LVS (its 6_final_concat.cdl target, the kit's cells'
#           CDL appended)
# and, after it, the checks on its database, independent of one another and run side by side
# (below), each in its own process:
#   timing  rc then sta:
#     rc    OpenRCX extraction at the maximal and minimal interconnect corners
#           (flow/rc_extract.tcl: the flow's own rules scaled by the spread of the kit's
#           corner rules, $PDK_ROOT's libs.tech/librelane/openrcx)
#     sta   flow/corner_report.tcl twice: nominal extraction at both corners (6_corners_nom.rpt,
#           checked against the stock final metrics), and slow with the maximal, fast with the
#           minimal interconnect (6_corners_rc.rpt, the sign-off figures)
#   equiv   flow/equiv.tcl: RTL, synthesised and routed netlists proved equal (equiv/equiv.rpt)
#   gates   benches/logic_gates.tcl on the routed netlist (gates/, its log gates.log)
#   drc     the kit's KLayout DRC deck (run_drc.py, flat mode) on 6_final.gds without its extra
#           rules: its main rule tables, then its antenna and density decks (drc/)
#   drcmax  the kit's extra rules (run_drc.py's sg13g2_maximal deck, flat mode; run_drc.py runs
#           its forbidden-layer and pin tables with it, which drc/ runs too: measure/flow.py
#           counts a rule found in both once) on 6_final.gds (drc_max/)
#   lvs     the kit's KLayout LVS deck (run_lvs.py, deep mode) on 6_final.gds against the CDL
#           (lvs/)
# `-from STEP` starts at STEP (flow, or one of the checks: then all the checks) on the database
# of an earlier run in DIR, and implies -keep; `-only STEPS` runs those steps alone, one after
# another, in this process (the checks' own processes are these), and implies -keep.
# The build goes to DIR (default build/flow), emptied first unless -keep, -from or -only.
# Threads: -cores N (default 1) for the flow's tools. The checks are six processes of one
# thread each, whatever N. The kit's DRC runner offers deep and flat modes (the same rules);
# on this flat routed block flat mode is the faster: on the routed layout of the flow bench's
# run of 0d51fef (2026-12-21, one thread each, a machine loaded to about 7 on 8 cores) the extra
# rules took 894 s flat against 1,679 s deep, the main rules 390 s against 597 s, both modes
# finding the same items (none but the 8 minimum-density ones). The deck's threads do not
# speed either mode (deep mode, two threads gave one core's worth). So the extra rules and the
# equivalence (about 15 minutes each) set the checks' wall time, and the other four (the rest
# of the DRC deck in one run, LVS, the gate-level cases, the timing) end before them. Prints `flow_dir = DIR`, each step's
# `STEP_wall_s`, `checks_wall_s` (the checks side by side, first start to last end) and
# `run_wall_s` (all);
# exits non-zero when a step fails (its log is named). A step's verdict (an LVS mismatch, an
# equivalence not proved, a DRC item, a failed gate case) is not a failure here:
# measure/flow.py reads and judges each report.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set keep 0
set from flow
# threads for the flow's tools (the detailed router takes most of the time: 36 of 48 minutes
# on one core, 2026-12-20)
set cores 1
set steps {flow rc sta equiv gates drc drcmax lvs}
set checks {timing equiv gates drc drcmax lvs}
set only {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -work { incr i; set work [file normalize [lindex $argv $i]] }
        -keep { set keep 1 }
        -cores { incr i; set cores [lindex $argv $i] }
        -from { incr i; set from [lindex $argv $i]; set keep 1 }
        -only { incr i; set only [split [lindex $argv $i] ,]; set keep 1 }
        default {
            puts stderr "usage: tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP? ?-only STEP[,STEP]?"
            exit 2
        }
    }
}
proc fail {msg} { puts stderr "flow/run.tcl: $msg"; exit 1 }
if {![string is integer -strict $cores] || $cores < 1} { fail "-cores needs a count of at least 1" }
if {$from eq "timing"} { set from rc }
if {[lsearch -exact $steps $from] < 0} { fail "-from takes one of: $steps timing" }
foreach s $only {
    if {[lsearch -exact $steps $s] < 0} { fail "-only takes steps of: $steps" }
}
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
# a step runs where -only names it, or (without -only) the flow where -from is flow; the checks
# run through the side-by-side launcher below, not here
proc step {name script} {
    global from steps only
    if {[llength $only]} {
        if {[lsearch -exact $only $name] < 0} { return }
    } elseif {$name ne "flow" || $from ne "flow"} {
        return
    }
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
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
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
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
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
# the kit's DRC runner in one folder; its exit on violations (1, the log naming the rules) is a
# verdict, read by measure/flow.py from the merged report; any other end is a failure
proc kit_drc {what dir args} {
    global py kit res
    set gds [file join $res 6_final.gds]
    need $gds
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir run.log]
    set rc [catch {exec $py [file join $kit klayout tech drc run_drc.py] --path=$gds \
        --topcell=jetrelock_ctrl --run_dir=$dir --run_mode=flat {*}$args >& $log} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { fail "$what could not run: $msg" }
        set code [lindex $ec 2]
    }
    set fh [open $log]; set dlog [read $fh]; close $fh
    set done [regexp {Total DRC Run time} $dlog]
    if {!($code == 0 || ($code == 1 && [regexp {Violated rules are} $dlog])) || !$done} {
        fail "$what failed (exit $code, see $log)"
    }
    if {[llength [glob -nocomplain -directory $dir *_full.lyrdb]] != 1} {
        fail "$what wrote no merged report (see $log)"
    }
}
# one thread each (see the header)
step drc {
    kit_drc "the kit's DRC deck (main rules, density, antenna)" [file join $work drc] \
        --disable_extra_rules --antenna --mp=1 --density_thr=1
}
step drcmax {
    kit_drc "the kit's extra DRC rules" [file join $work drc_max] --no_feol --no_beol \
        --no_density --no_offgrid --no_angle --mp=1 --density_thr=1
    # run_drc.py keeps the merged report and each deck's log (its own report is merged and
    # removed): the extra rules' log must say the deck ended
    set l [glob -nocomplain -directory [file join $work drc_max] *_sg13g2_maximal.log]
    if {[llength $l] != 1} { fail "the kit's extra DRC rules left no log of their own" }
    set fh [open [lindex $l 0]]; set t [read $fh]; close $fh
    if {![regexp {KLayout DRC run for maximum ruleSet completed} $t]} {
        fail "the kit's extra DRC rules did not end (see [lindex $l 0])"
    }
}
step lvs {
    set gds [file join $res 6_final.gds]
    set cdl [file join $obj 6_final_concat.cdl]
    need $gds
    need $cdl
    set lvsdir [file join $work lvs]
    file delete -force $lvsdir
    file mkdir $lvsdir
    # run_lvs.py's exit on a mismatch is a verdict (measure/flow.py reads its log)
    catch {exec $py [file join $kit klayout tech lvs run_lvs.py] --layout=$gds --netlist=$cdl \
        --topcell=jetrelock_ctrl --run_dir=$lvsdir --run_mode=deep >& [file join $lvsdir run.log]}
    need [file join $lvsdir run.log]
}

# the checks, side by side: each its own `run.tcl -only` process, its output in DIR/part_NAME.log
# and its exit code in DIR/part_NAME.rc; all are waited for, then each is judged
if {![llength $only]} {
    set run [list]
    # (-from a check runs all the checks)
    foreach c $checks { lappend run $c [expr {$c eq "timing" ? "rc,sta" : $c}] }
    set t [clock milliseconds]
    set sh ""
    foreach {c s} $run {
        set log [file join $work part_$c.log]
        set rcf [file join $work part_$c.rc]
        file delete -force $rcf
        append sh "(tclsh [file join $root flow run.tcl] -work $work -cores $cores -only $s > $log 2>&1; echo \$? > $rcf) &\n"
    }
    append sh "wait\n"
    if {[catch {exec sh -c $sh} msg]} { fail "the checks could not be started: $msg" }
    set bad {}
    foreach {c s} $run {
        set log [file join $work part_$c.log]
        set rcf [file join $work part_$c.rc]
        if {![file exists $rcf]} { lappend bad "$c (no exit code; see $log)"; continue }
        set fh [open $rcf]; set code [string trim [read $fh]]; close $fh
        set fh [open $log]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {[regexp {^\w+_wall_s = } $line]} { puts $line }
        }
        if {$code ne "0"} { lappend bad "$c (exit $code; see $log)" }
    }
    puts "checks_wall_s = [format %.0f [expr {([clock milliseconds] - $t) / 1000.0}]]"
    if {[llength $bad]} { fail "checks failed: [join $bad {; }]" }
}
puts "flow_dir = $work"
if {![llength $only]} {
    puts "run_wall_s = [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
}
