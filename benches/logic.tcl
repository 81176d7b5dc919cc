#!/usr/bin/env tclsh
# logic.tcl: the logic's self-checking bench (signoff bench `logic`), closed around the model.
#
# Each case but the last two is a run of the behavioural loop model (model/run_model.tcl: the
# phase-domain DCO and divider, quantising TDC and bang-bang detector, around the logic compiled
# by Verilator) with the model's typical-corner parameters (model/default.par), checked by
# measure/logiccheck.py, which prints one `ok` or `FAIL` line a check:
#   cold16, cold20, cold24  cold start with band search and gain trim at N = 16, 20, 24
#   standby   standby and wake, a 10 C change asleep
#   freqerr   a frequency change asleep beyond the held codes (the model's drift input moved
#             by -80 C: +6.8 %): back to band search, and lock again
#   lol       loss of lock: a 3 ns phase step of the reference once locked
#   calfail   calibration that can't succeed: every band at 0.6 of its frequency, so that the
#             top band reaches 1.93 GHz at most against 2.0
# and two Icarus benches of the same RTL, self-checking with known answers:
#   registers tb/jetrelock_regs_tb.sv, the register port's writes and reads
#   calibrate tb/jetrelock_cal_tb.sv, the band search, preset and trim against an ideal DCO
# A case that fails is listed and counted, and so is a model run that ends in an error or a
# table that the checks can't read (one failure each); an Icarus bench that can't be built or
# prints no counts fails the bench.
# Prints `cases = N` and `failures = M` (failed checks over all cases), and the failing cases.
# Usage: tclsh benches/logic.tcl   (SIGNOFF_DIR, else build/logic_bench)

proc fail {msg} { puts stderr "logic.tcl: $msg"; exit 1 }
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $dir
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set t0 [clock milliseconds]

# name  run_model arguments  logiccheck arguments
set tref0 3e-9; set tref 1e-8; set trst 1e-9
set cases {
    cold16  {-scenario coldstart ndiv=16 ftarget=1.6e9 tstop=12e-6}  {}
    cold20  {-scenario coldstart tstop=12e-6}                         {}
    cold24  {-scenario coldstart ndiv=24 ftarget=2.4e9 tstop=12e-6}  {}
    standby {-scenario relock}                                        {--sb-on 11e-6 --sb-off 12e-6}
    freqerr {-scenario relock dtemp=-80 tstop=21e-6}                  {--sb-on 11e-6 --sb-off 12e-6}
    lol     {-scenario coldstart pm_t=11e-6 pm_ns=3 tstop=14e-6}     {--pm-t 11e-6}
    calfail {-scenario coldstart fscale=0.6 tstop=10e-6}              {}
}
set ncases 0
set nfail 0
set failed {}
foreach {name margs cargs} $cases {
    incr ncases
    set out [file join $dir $name]
    # A model run that ends in an error (the simulator stopped, or no table) or a table that
    # the checks can't read fails the case: it is counted as one failure and printed with the
    # first line of its reason, and the bench goes on to the next case.
    if {[catch {exec tclsh [file join $root model run_model.tcl] -out $out -table-only {*}$margs 2>@1} r]} {
        puts "FAIL $name: the model run ended with an error: [lindex [split [string trim $r] \n] 0]"
        incr nfail; lappend failed $name
        continue
    }
    if {[catch {exec $py -m measure.logiccheck $name --table [file join $out loop.wrdata] \
            --t0 $tref0 --tref $tref --trst $trst {*}$cargs 2>@1} r]} {
        puts "FAIL $name: its checks could not run: [lindex [split [string trim $r] \n] end]"
        incr nfail; lappend failed $name
        continue
    }
    puts $r
    if {![regexp -line {^failures = (\d+)$} $r -> nf]} { fail "case $name: no failure count" }
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
}
# the Icarus cases
foreach {name tb} {registers jetrelock_regs_tb calibrate jetrelock_cal_tb} {
    incr ncases
    set vvp [file join $dir $name.vvp]
    set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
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
puts "cases = $ncases"
puts "failures = $nfail"
if {[llength $failed]} { puts "# failing cases: [join $failed {, }]" }
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
