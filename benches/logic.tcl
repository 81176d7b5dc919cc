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
# `# CASE: T s, of which ngspice M s` for each model case. One case at a time (the bench is
# one core to signoff; the Verilator builds run two compile jobs).
# Usage: tclsh benches/logic.tcl   (SIGNOFF_DIR, else build/logic_bench)

proc fail {msg} { puts stderr "logic.tcl: $msg"; exit 1 }
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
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

# name  corner  run_model arguments  logiccheck arguments
set tref0 3e-9; set tref 1e-8; set trst 1e-9
set cases {
    cold16      tt   {-scenario coldstart ndiv=16 ftarget=1.6e9 tstop=12e-6}  {--ndiv 16}
    cold20      tt   {-scenario coldstart tstop=12e-6}                         {}
    cold24      tt   {-scenario coldstart ndiv=24 ftarget=2.4e9 tstop=12e-6}  {--ndiv 24}
    cold20_slow slow {-scenario coldstart tstop=12e-6}                         {}
    cold20_fast fast {-scenario coldstart tstop=12e-6}                         {}
    standby     tt   {-scenario relock}                                        {--sb-on 11e-6 --sb-off 12e-6}
    freqerr     tt   {-scenario relock dtemp=-290 tstop=21e-6}                 {--sb-on 11e-6 --sb-off 12e-6}
    lol         tt   {-scenario coldstart pm_t=11e-6 pm_ns=3 tstop=14e-6}     {--pm-t 11e-6}
    calfail     tt   {-scenario coldstart fscale=0.55 tstop=10e-6}             {}
}
set ncases 0
set nfail 0
set failed {}
# The logic's builds: one folder a corner and N (model/run_model.tcl -logic), which
# run_model.tcl builds again only where its stamp of the build's parameters (vdd, edge, tco,
# N as NSEL_PRESET, the presets, CAL_EN, TRIM_EN, the reset gains) differs: the N = 20 cases
# at tt (cold20, standby, freqerr, lol, calfail) give the same ones and share one. The
# library itself does not depend on the corner's vdd, edge and tco (only the include does):
# model/cosim.tcl takes it from the cache folder logic_cache where one was built from the
# same Verilator arguments and sources (cold20_slow and cold20_fast take cold20's). So the
# Verilator builds are N = 16, 20 and 24. The folders are emptied at the start of every run.
foreach f [glob -nocomplain -directory $dir logic_*] { file delete -force $f }
set ::env(JETRELOCK_LOGIC_CACHE) [file join $dir logic_cache]
foreach {name corner margs cargs} $cases {
    incr ncases
    set out [file join $dir $name]
    set n 20
    foreach a $margs { regexp {^ndiv=(\d+)$} $a -> n }
    set ldir [file join $dir logic_${corner}_$n]
    set tc [clock milliseconds]
    # A model run that ends in an error (the simulator stopped, or no table) or a table that
    # the checks can't read fails the case: it is counted as one failure and printed with the
    # first line of its reason, and the bench goes on to the next case.
    if {[catch {exec tclsh [file join $root model run_model.tcl] -par $par($corner) -out $out \
            -logic $ldir -table-only {*}$margs {*}$rgen 2>@1} r]} {
        puts "FAIL $name: the model run ended with an error: [lindex [split [string trim $r] \n] 0]"
        incr nfail; lappend failed $name
        continue
    }
    if {![regexp -line {^model_wall_s = (\S+)$} $r -> mw]} { set mw ? }
    # the band check reads the run's band table: the calfail case's is scaled (no band check)
    set pargs [expr {$name eq "calfail" ? {} : [list --par $def $par($corner)]}]
    if {[catch {exec $py -m measure.logiccheck [regsub {_(slow|fast)$} $name {}] \
            --table [file join $out loop.wrdata] --t0 $tref0 --tref $tref --trst $trst \
            {*}$pargs {*}$cargs 2>@1} r]} {
        puts "FAIL $name: its checks could not run: [lindex [split [string trim $r] \n] end]"
        incr nfail; lappend failed $name
        continue
    }
    puts $r
    if {![regexp -line {^failures = (\d+)$} $r -> nf]} { fail "case $name: no failure count" }
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
    puts "# $name: [expr {([clock milliseconds] - $tc) / 1000.0}] s, of which ngspice $mw s"
}
puts "# model cases: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
# the Icarus cases
set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
foreach {name tb} {registers jetrelock_regs_tb calibrate jetrelock_cal_tb branches jetrelock_branch_tb} {
    incr ncases
    set vvp [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs [file join $root tb $tb.sv] 2>@1} r]} {
        fail "case $name: iverilog: $r"
    }
    # a failing check ends the bench with $fatal, a non-zero exit: count its FAIL lines
    set rc [catch {exec vvp -n $vvp 2>@1} r]
    foreach line [split $r \n] { if {[string match "FAIL*" $line]} { puts "FAIL $name: [string range $line 5 end]" } }
    if {![regexp -line {^checks = (\d+) failures = (\d+)$} $r -> nc nf]} {
        fail "case $name: the bench printed no counts: $r"
    }
    if {$rc && $nf == 0} { fail "case $name: vvp failed with no failed check: $r" }
    puts "ok $name: $nc checks, $nf failures"
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
}
# the calibration against each corner's band table at N = 16, 20, 24
set vvp [file join $dir corner.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs [file join $root tb jetrelock_corner_tb.sv] 2>@1} r]} {
    fail "corner bench: iverilog: $r"
}
foreach corner {tt slow fast} {
    foreach n {16 20 24} {
        incr ncases
        set name corner_${corner}_$n
        set pl [exec $py -m measure.logiccheck plusargs --par $def $par($corner) --ndiv $n]
        set log [file join $dir $name.log]
        set rc [catch {exec vvp -n $vvp {*}$pl > $log 2>@1} r]
        if {$rc || [catch {exec $py -m measure.logiccheck corner --log $log --par $def $par($corner) \
                --ndiv $n 2>@1} r]} {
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
