#!/usr/bin/env tclsh
# logic.tcl: the logic's self-checking bench (signoff bench `logic`), closed around the model.
#
# The model cases are runs of the behavioural loop model (model/run_model.tcl: the phase-domain
# DCO and divider, quantising TDC and bang-bang detector, around the logic compiled by
# Verilator) on the design's block figures at the typical corner (model/default.par, then
# model/design_tt.par), the cold start also at the slow and fast corners (design_slow.par,
# design_fast.par), with the logic's own reset gains and D_NOM (read from rtl/jetrelock_ctrl.sv
# by measure.loopsim rtl and given to the model, which would otherwise take its own formula's),
# checked by measure/logiccheck.py, which prints one `ok` or `FAIL` line a check:
#   cold16, cold20, cold24  cold start with band search and gain trim at N = 16, 20, 24 (tt):
#             no cal_fail, the band the sequencer's rule gives for the corner's band table,
#             locked within 10 us, lock high, ring and dividers on at the end
#   cold20_slow, cold20_fast  the same at N = 20 on the slow and fast corners' figures
#   standby   standby and wake, the corner's 10 C change asleep: ring and dividers off, band and
#             code held, relock within 0.5 us with no new search
#   freqerr   a frequency change asleep beyond the wake's frequency check: the model's drift
#             input moved by -290 C (+8.0 % at tt's -2.76e-4 /C, over the check's 6.25 %): back
#             to band search, and lock again
#   lol       loss of lock: a 3 ns phase step of the reference once locked
#   calfail   calibration that can't succeed: every band at 0.55 of its frequency and gain, so
#             that the top band reaches 1.86 GHz at code 255 against 2.0
# and Icarus benches of the same RTL, self-checking with known answers:
#   registers tb/jetrelock_regs_tb.sv, the register port's writes and reads
#   calibrate tb/jetrelock_cal_tb.sv, the band search, preset and trim against an ideal DCO
#   branches  tb/jetrelock_branch_tb.sv, the failure branches (trim count below D_MIN, a scaled
#             gain saturated, a code at its rail twice, the lock timeout twice, each second
#             failure cal_fail) and the integrator, modulator accumulator and band held
#             through standby and the wake
#   corner_C_N tb/jetrelock_corner_tb.sv with corner C's band table (design_C.par) at N (16, 20,
#             24, each corner): the band, the trim count D, the preset and the scaled gains
#             (exactly measure.loopsim's copy of the trim's arithmetic), checked by
#             measure/logiccheck.py corner
# A case that fails is listed and counted, and so is a model run that ends in an error or a
# table that the checks can't read (one failure each); an Icarus bench that can't be built or
# prints no counts fails the bench.
# Prints `cases = N` and `failures = M` (failed checks over all cases), and the failing cases;
# `# CASE: T s, of which ngspice M s` for each model case (M with ngspice's wait for a lock
# file, below), in the order above whatever the order the runs ended in.
# At most two CPU-heavy processes at once: two jobs run at once (the logic's builds, a case:
# its run, or an Icarus bench, then its checks), and every ngspice run, every compile of a
# Verilator build, every Icarus compile and run and every check holds one of two lock files
# while it runs (see "two at once" below), so that the builds' two compile jobs and a case
# never run beside each other.
# Usage: tclsh benches/logic.tcl   (SIGNOFF_DIR, else build/logic_bench)

proc fail {msg} { puts stderr "logic.tcl: $msg"; exit 1 }
set root [pwd]
set dir [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]]
file mkdir $dir
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set t0 [clock milliseconds]

# the logic's reset gains and D_NOM, from the RTL: given to every model run
if {[catch {exec $py -m measure.loopsim rtl 2>@1} rtl]} { fail "the RTL's gains: $rtl" }
set rgen {}
foreach k {KP_ACQ KI_ACQ KP_TRK KI_TRK D_NOM TRIM_M} {
    if {![regexp -line [format {^%s=(\d+)$} $k] $rtl -> v]} { fail "no $k in: $rtl" }
    set R($k) $v
    if {$k ne "TRIM_M"} { lappend rgen $k=$v }
}
# the model builds the logic with TRIM_M 128 (model/run_model.tcl)
if {$R(TRIM_M) != 128} { fail "the RTL's TRIM_M is $R(TRIM_M); the model builds with 128" }
foreach c {tt slow fast} {
    set par($c) [file join $root model design_$c.par]
    if {![file exists $par($c)]} { fail "no $par($c)" }
}
set def [file join $root model default.par]

set tref0 3e-9; set tref 1e-8; set trst 1e-9
# The runs' lengths (tstop) are those the checks need, a window of 45 locked edges (0.45 us)
# beyond each check's bound: the cold starts 10.5 us (the specification's lock within 10 us of
# the reset's release at 1 ns, its 45 edges to 10.45 us); standby 13 us (locked within 0.5 us
# of the wake at 12 us: 12.95); lol 13.5 us (within 2 us of the step at 11 us: 13.45); freqerr
# 21 us, 9 us after the wake, as before (its check has no bound; the new search and lock took
# 6.93 us, so the run ends 2.07 us beyond); calfail 7 us, 1.83 us after cal_fail rose
# (5.17 us), in the sequencer's fail state, which only a register command or a reset leaves.
# Shortened from 12, 14, 14 and 10 us with every verdict and figure the same and each table
# the same rows but its last (the model at tt, slow and fast block figures, 2026-12-21: the
# design-failure note on the logic bench's run time).
# name  corner  run_model arguments  logiccheck arguments
set cases {
    cold16      tt   {-scenario coldstart ndiv=16 ftarget=1.6e9 tstop=10.5e-6} {--ndiv 16}
    cold20      tt   {-scenario coldstart tstop=10.5e-6}                        {}
    cold24      tt   {-scenario coldstart ndiv=24 ftarget=2.4e9 tstop=10.5e-6} {--ndiv 24}
    cold20_slow slow {-scenario coldstart tstop=10.5e-6}                        {}
    cold20_fast fast {-scenario coldstart tstop=10.5e-6}                        {}
    standby     tt   {-scenario relock tstop=13e-6}                             {--sb-on 11e-6 --sb-off 12e-6}
    freqerr     tt   {-scenario relock dtemp=-290 tstop=21e-6}                  {--sb-on 11e-6 --sb-off 12e-6}
    lol         tt   {-scenario coldstart pm_t=11e-6 pm_ns=3 tstop=13.5e-6}    {--pm-t 11e-6}
    calfail     tt   {-scenario coldstart fscale=0.55 tstop=7e-6}               {}
}
# the order the cases start in: the Icarus cases beside the logic's builds (below), then the
# model cases, the longest run first (ngspice time goes by the simulated span, about 2.6 s a
# microsecond), so that the last to end is a short one
set order {corner calibrate branches registers
           freqerr lol standby cold16 cold20 cold24 cold20_slow cold20_fast calfail}
foreach {name corner margs cargs} $cases {
    set C($name) [list $corner $margs $cargs]
    if {$name ni $order} { fail "case $name has no place in the order" }
}

# ---- two at once ----
# Every CPU-heavy step holds one of the lock files slot0, slot1 in the folder slots while it
# runs: model/run_model.tcl's ngspice and model/cosim.tcl's compiles through JETRELOCK_SLOTS,
# the bench's own Icarus steps and checks through `slot` (the same wait: try each file, else
# 0.2 s and again). Verilator's translation, its includer script and the links (under a
# second a build) hold none.
set ::env(JETRELOCK_SLOTS) [file join $dir slots]
file mkdir $::env(JETRELOCK_SLOTS)
proc slot {args} {
    return [list sh -c {while :; do for s in 0 1; do flock -n -E 75 "$JETRELOCK_SLOTS/slot$s" "$@"; rc=$?; [ $rc -ne 75 ] && exit $rc; done; sleep 0.2; done} sh {*}$args]
}
# Each job is a coroutine, and pexec runs one command of it, yielding until the command ends;
# it returns the exit's failure (0 or 1) and the output (stdout and stderr) as exec would give
# it, with "child process exited abnormally" after the output of a command that exits
# non-zero. Two jobs at once.
set jobs 2
set queue {}
set running 0
set ::done 0
proc pexec {args} {
    set fh [open |[concat $args [list 2>@1]] r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [info coroutine]
    set out ""
    while {1} {
        yield
        append out [read $fh]
        if {[eof $fh]} break
    }
    fileevent $fh readable {}
    fconfigure $fh -blocking 1
    set rc [catch {close $fh} msg]
    if {[string index $out end] eq "\n"} { set out [string range $out 0 end-1] }
    if {$rc} { set out [expr {$out eq "" ? $msg : "$out\n$msg"}] }
    return [list $rc $out]
}
proc runjob {job} {
    if {[catch {{*}$job} err]} { set ::joberr([lindex $job 1]) $err }
    incr ::running -1
    after 0 pump
}
proc pump {} {
    while {$::running < $::jobs && [llength $::queue]} {
        set ::queue [lassign $::queue job]
        incr ::running
        coroutine co[incr ::jobn] runjob $job
    }
    if {$::running == 0 && ![llength $::queue]} { set ::done 1 }
}

# ---- the logic's builds ----
# A case's run (model/run_model.tcl -out CASE) builds the logic in its own folder, emptied
# first, through model/cosim.tcl, which takes the library from the cache folder logic_cache
# (JETRELOCK_LOGIC_CACHE) where one was built from the same inputs: a SHA-256 of the
# Verilator and ngspice versions, the build's arguments (N as NSEL_PRESET, the presets,
# CAL_EN, TRIM_EN, the reset gains) and every source's name and content. The library does not
# depend on the corner's vdd, edge and tco (only the include does). So the nine cases ask for
# three libraries (N = 16, 20, 24). They are built first, one after another, by a 20 ns run of
# the first case of each corner and N (a corner and N already built takes the cache's
# library), beside the Icarus cases; the model cases start once they are done, so that no
# two build the same library. The cache and the folders are emptied at the start of every run.
foreach f [glob -nocomplain -directory $dir logic_* build_*] { file delete -force $f }
set ::env(JETRELOCK_LOGIC_CACHE) [file join $dir logic_cache]
set ::built 0
proc builds {name} {
    global cases dir root par rgen T
    set tb0 [clock milliseconds]
    set done {}
    foreach {name corner margs cargs} $cases {
        set n 20
        foreach a $margs { regexp {^ndiv=(\d+)$} $a -> n }
        if {"$corner $n" in $done} continue
        lappend done "$corner $n"
        set bdir [file join $dir build_${corner}_$n]
        lassign [pexec tclsh [file join $root model run_model.tcl] -par $par($corner) -out $bdir \
                -table-only {*}$margs tstop=2e-8 {*}$rgen] rc r
        if {$rc} {
            set T(builds) "the logic's build for $corner, N = $n: [lindex [split [string trim $r] \n] 0]"
            break
        }
    }
    set T(builds,s) [expr {([clock milliseconds] - $tb0) / 1000.0}]
    set ::built 1
}

# ---- the model cases ----
proc model_case {name} {
    global root dir par py rgen def tref0 tref trst C T
    while {!$::built} { after 100 [info coroutine]; yield }
    if {[info exists T(builds)]} return
    lassign $C($name) corner margs cargs
    set out [file join $dir $name]
    file delete -force $out
    set tc [clock milliseconds]
    set T($name,run) [pexec tclsh [file join $root model run_model.tcl] -par $par($corner) -out $out \
            -table-only {*}$margs {*}$rgen]
    if {[lindex $T($name,run) 0]} return
    # the band check reads the run's band table: the calfail case's is scaled (no band check)
    set pargs [expr {$name eq "calfail" ? {} : [list --par $def $par($corner)]}]
    set T($name,check) [pexec {*}[slot $py -m measure.logiccheck [regsub {_(slow|fast)$} $name {}] \
            --table [file join $out loop.wrdata] --t0 $tref0 --tref $tref --trst $trst \
            {*}$pargs {*}$cargs]]
    set T($name,s) [expr {([clock milliseconds] - $tc) / 1000.0}]
}
# ---- the Icarus cases ----
set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
set icarus {registers jetrelock_regs_tb calibrate jetrelock_cal_tb branches jetrelock_branch_tb}
proc icarus_case {name tb} {
    global root dir srcs T
    set vvp [file join $dir $name.vvp]
    set T($name,build) [pexec {*}[slot iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs [file join $root tb $tb.sv]]]
    if {[lindex $T($name,build) 0]} return
    set T($name,run) [pexec {*}[slot vvp -n $vvp]]
}
# the calibration against each corner's band table at N = 16, 20, 24
proc corner_cases {name} {
    global root dir srcs py def par T
    set vvp [file join $dir corner.vvp]
    set T(corner,build) [pexec {*}[slot iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs [file join $root tb jetrelock_corner_tb.sv]]]
    if {[lindex $T(corner,build) 0]} return
    foreach corner {tt slow fast} {
        foreach n {16 20 24} {
            set name corner_${corner}_$n
            set pl [pexec {*}[slot $py -m measure.logiccheck plusargs --par $def $par($corner) --ndiv $n]]
            if {[lindex $pl 0]} { set T($name) $pl; continue }
            set log [file join $dir $name.log]
            lassign [pexec {*}[slot vvp -n $vvp {*}[lindex $pl 1]]] rc r
            set fh [open $log w]; puts -nonewline $fh $r; close $fh
            if {$rc} { set T($name) [list 1 $r]; continue }
            set T($name) [pexec {*}[slot $py -m measure.logiccheck corner --log $log --par $def $par($corner) --ndiv $n]]
        }
    }
}
set queue [list [list builds builds]]
foreach name $order {
    if {[info exists C($name)]} {
        lappend queue [list model_case $name]
    } elseif {$name eq "corner"} {
        lappend queue [list corner_cases corner]
    } else {
        lappend queue [list icarus_case $name [dict get $icarus $name]]
    }
}
set tp0 [clock milliseconds]
pump
if {!$::done} { vwait ::done }
foreach {j e} [array get ::joberr] { fail "case $j: $e" }
if {[info exists T(builds)]} { fail $T(builds) }
puts "# the logic's builds: $T(builds,s) s"
puts "# the builds and cases, two heavy steps at once: [expr {([clock milliseconds] - $tp0) / 1000.0}] s"

# ---- the answers, in the cases' order ----
set ncases 0
set nfail 0
set failed {}
foreach {name corner margs cargs} $cases {
    incr ncases
    # A model run that ends in an error (the simulator stopped, or no table) or a table that
    # the checks can't read fails the case: it is counted as one failure and printed with the
    # first line of its reason.
    lassign $T($name,run) rc r
    if {$rc} {
        puts "FAIL $name: the model run ended with an error: [lindex [split [string trim $r] \n] 0]"
        incr nfail; lappend failed $name
        continue
    }
    if {![regexp -line {^model_wall_s = (\S+)$} $r -> mw]} { set mw ? }
    # each case takes the library of the builds above: one that built its own is shown
    set vlog [file join $dir $name vlnggen.log]
    set own [expr {[file exists $vlog] && ![string match "cosim.tcl: the library of an identical build*" \
            [string trim [read [set fh [open $vlog]]][close $fh]]]}]
    lassign $T($name,check) rc r
    if {$rc} {
        puts "FAIL $name: its checks could not run: [lindex [split [string trim $r] \n] end]"
        incr nfail; lappend failed $name
        continue
    }
    puts $r
    if {![regexp -line {^failures = (\d+)$} $r -> nf]} { fail "case $name: no failure count" }
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
    puts "# $name: $T($name,s) s, of which ngspice $mw s[expr {$own ? " (with a Verilator build of its own)" : ""}]"
}
foreach {name tb} $icarus {
    incr ncases
    lassign $T($name,build) rc r
    if {$rc} { fail "case $name: iverilog: $r" }
    # a failing check ends the bench with $fatal, a non-zero exit: count its FAIL lines
    lassign $T($name,run) rc r
    foreach line [split $r \n] { if {[string match "FAIL*" $line]} { puts "FAIL $name: [string range $line 5 end]" } }
    if {![regexp -line {^checks = (\d+) failures = (\d+)$} $r -> nc nf]} {
        fail "case $name: the bench printed no counts: $r"
    }
    if {$rc && $nf == 0} { fail "case $name: vvp failed with no failed check: $r" }
    puts "ok $name: $nc checks, $nf failures"
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
}
lassign $T(corner,build) rc r
if {$rc} { fail "corner bench: iverilog: $r" }
foreach corner {tt slow fast} {
    foreach n {16 20 24} {
        incr ncases
        set name corner_${corner}_$n
        lassign $T($name) rc r
        if {$rc} {
            puts "FAIL $name: the bench or its checks could not run: [lindex [split [string trim $r] \n] end]"
            incr nfail; lappend failed $name
            continue
        }
        foreach line [split $r \n] { if {![string match "checks = *" $line] && ![string match "failures = *" $line]} { puts [regsub {^(ok|FAIL) corner:} $line "\\1 $name:"] } }
        if {![regexp -line {^failures = (\d+)$} $r -> nf]} { fail "case $name: no failure count" }
        if {$nf > 0} { incr nfail $nf; lappend failed $name }
    }
}
puts "cases = $ncases"
puts "failures = $nfail"
if {[llength $failed]} { puts "# failing cases: [join $failed {, }]" }
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
