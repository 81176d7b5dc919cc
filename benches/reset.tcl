#!/usr/bin/env tclsh
# reset.tcl: the logic's reset test in Icarus (signoff bench `reset`).
# Compiles rtl/*.sv with tb/jetrelock_reset_tb.sv in the run folder, runs it, and passes on its
# `outputs_checked = N` and `unknown_outputs = M` lines. Any compile error, simulator failure,
# FAIL line or missing figure exits non-zero.
proc fail {msg} { puts stderr "reset.tcl: $msg"; exit 1 }
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build reset]}]
file mkdir $dir
set srcs [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $srcs]} { fail "no RTL sources in rtl/" }
set vvp [file join $dir reset.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs [file join $root tb jetrelock_reset_tb.sv] 2>@1} msg]} {
    fail "iverilog: $msg"
}
if {[catch {exec vvp -n $vvp 2>@1} out]} { fail "vvp: $out" }
if {[regexp -line {^FAIL.*$} $out line]} { fail $line }
set n 0
foreach k {outputs_checked unknown_outputs} {
    if {![regexp -line "^$k = (\\d+)\$" $out -> v]} { fail "no $k in: $out" }
    puts "$k = $v"
}
