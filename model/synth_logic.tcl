#!/usr/bin/env tclsh
# synth_logic.tcl: synthesis and static timing check of the logic (rtl/), while designing.
#
# Yosys (read_slang) flattens jetrelock_ctrl, fails on any latch, maps adders to Sklansky
# prefix adders, legalises every flop to the kit's reset flop (sg13g2_dfrbpq; the falling-edge
# flops are clocked by the RTL's one inversion of clk, so no flop needs an inverter of its
# own), maps the logic with ABC for delay against the slow Liberty (1.08 V, 125 C) with
# buffering and sizing, checks, and writes the netlist. OpenSTA (`sta`) then times that netlist
# with an ideal clock of 10 ns on clk at the slow and the fast Liberty (1.32 V, -40 C), with a
# 5% derate (late x1.05, early x0.95): every register-to-register path, full-cycle
# (rising to rising edge, 10 ns) and half-cycle (falling to rising edge, 5 ns: the detector's
# sampling flops to the code registers and the reset synchroniser), the detector's inputs
# (2 ns after the compared edge, the bound in lock; the restart's 4.1 ns is the flow's, see
# model/sta_logic.tcl) through the decoder to the sampling flops, setup and
# hold, the feedback counter at the fastest feedback (3.8 ns) and its Gray bus (model/sta_logic.tcl),
# the standby clock gate's enable (the kit's sg13g2_lgcp_1, instantiated in the RTL), and the
# reset's recovery and removal. Prints
#   cells = N   flops = M   area_um2 = A   clock_inverters = K   gated_flops = G (behind the
#   clock gate)
#   setup_slack_ns = S (slow, worst of the register-to-register and the input paths)
#   hold_slack_ns = H (worst of slow and fast, the same paths), and per corner
#   setup_slack_slow_ns (register to register), setup_half_slack_slow_ns and
#   setup_full_slack_slow_ns (the half-cycle and the full-cycle paths alone),
#   setup_in_slack_slow_ns (the input paths), hold_slack_slow_ns, setup_slack_fast_ns,
#   hold_slack_fast_ns, hold_in_slack_fast_ns, recovery_slack_slow_ns, removal_slack_fast_ns
#   setup_fb_slack_slow_ns, hold_fb_slack_fast_ns (the feedback counter's domain, fbclk at
#   3.8 ns: the fastest feedback), gray_bus_slack_slow_ns, gray_bus_slack_fast_ns (the Gray bus
#   against one feedback period; it fails unless the two counters' 20 bits are the only crossing)
#   clock_gate_setup_slack_slow_ns, clock_gate_hold_slack_fast_ns (the gate's enable; both in
#   setup_slack_ns and hold_slack_ns, with the gate's hold at slow)
# Usage: tclsh model/synth_logic.tcl ?-out DIR? ?-plain?   (logs and reports in DIR, default
# build/synth; -plain: ABC maps with no delay target and no buffering, the harder check of the
# half-cycle path's fan-out)
# Exits non-zero on any failure, or on a negative slack. This is a check while designing, not
# the OpenROAD flow: no placement, no wires, no clock tree (ideal clock), and the reset net and
# the clock inversion are left unbuffered for the flow to buffer (the recovery and removal
# figures here are those of an unbuffered reset net).
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build synth]
set plain 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out    { incr i; set out [file normalize [lindex $argv $i]] }
        -plain  { set plain 1 }
        default { puts stderr "synth_logic: unknown argument '[lindex $argv $i]'"; exit 1 }
    }
}
proc fail {msg} { puts stderr "synth_logic: $msg"; exit 1 }
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set libdir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set lib(typ)  [file join $libdir sg13g2_stdcell_typ_1p20V_25C.lib]
set lib(slow) [file join $libdir sg13g2_stdcell_slow_1p08V_125C.lib]
set lib(fast) [file join $libdir sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach c {typ slow fast} { if {![file exists $lib($c)]} { fail "no Liberty $lib($c)" } }
file mkdir $out
set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
set net [file join $out jetrelock_ctrl.v]
set constr [file join $out abc.constr]
set fh [open $constr w]; puts $fh "set_driving_cell sg13g2_buf_2\nset_load 0.01"; close $fh

# ---- Yosys ----
set log [file join $out yosys.log]
set script "read_liberty -lib $lib(slow); read_slang -D SYNTHESIS [join $srcs] --top jetrelock_ctrl;\
 synth -top jetrelock_ctrl -flatten -run :fine;\
 techmap -map +/techmap.v -map +/choices/sklansky.v;\
 synth -top jetrelock_ctrl -flatten -run fine:;\
 select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$sr t:\$_SR_*;\
 select -assert-none t:\$_DFF_N*;\
 dfflegalize -cell \$_DFF_PN0_ 01; dfflibmap -liberty $lib(slow);\
 [expr {$plain ? "abc -liberty $lib(slow)" : "abc -D 9000 -constr $constr -liberty $lib(slow)"}]; opt_clean;\
 hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; check -assert;\
 select -assert-none t:\$_*; tee -o [file join $out stat.txt] stat -liberty $lib(typ);\
 write_verilog -noattr $net"
if {[catch {exec yosys -p $script >& $log}]} { fail "yosys failed (see $log)" }
set fh [open [file join $out stat.txt]]; set stat [read $fh]; close $fh
if {![regexp {(\d+)\s+\S+\s+cells} $stat -> cells]} { fail "no cell count in stat" }
set flops 0
foreach {- n} [regexp -all -inline {(\d+)\s+\S+\s+sg13g2_dfrbpq?_\d} $stat] { incr flops $n }
if {![regexp {Chip area for module '\\jetrelock_ctrl': ([0-9.]+)} $stat -> area]} { fail "no area in stat" }
if {$flops == 0} { fail "no flops mapped" }

# ---- OpenSTA at slow and fast ----
proc sta_run {corner} {
    global lib net out root
    set tcl [file join $out sta_$corner.tcl]
    set rpt [file join $out sta_$corner.rpt]
    set fh [open $tcl w]
    puts $fh "set liberty {$lib($corner)}\nset netlist {$net}"
    puts $fh "source {[file join $root model sta_logic.tcl]}"
    close $fh
    if {[catch {exec sta -no_init -exit $tcl >& $rpt}]} { fail "sta failed at $corner (see $rpt)" }
    set fh [open $rpt]; set t [read $fh]; close $fh
    set R {}
    foreach k {r2r_max r2r_min half_max half_min full_max full_min in_max in_min fb_max fb_min
               gray_max gray_min gray_bits cross_other clock_inverters cg_max cg_min gated_sinks} {
        if {![regexp -line "^$k (-?\[0-9.eE+-\]+)\$" $t -> v]} { fail "no $k in $rpt" }
        dict set R $k $v
    }
    dict set R report $t
    return $R
}
set S [sta_run slow]
set F [sta_run fast]
# recovery and removal slack: the last two path reports of each file are to RESET_B pins
proc last_slacks {t} {
    set v {}
    foreach {- s} [regexp -all -inline {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $t] { lappend v $s }
    return $v
}
set sl [last_slacks [dict get $S report]]
set fl [last_slacks [dict get $F report]]
if {[llength $sl] < 4 || [llength $fl] < 4} { fail "missing path reports" }
set rec_slow [lindex $sl end-1]
set rem_fast [lindex $fl end]
foreach c {S F} { foreach k {r2r_max r2r_min half_max half_min in_max in_min fb_max fb_min gray_max gray_min cg_max cg_min} {
    set v [dict get [set $c] $k]
    if {![string is double -strict $v]} { fail "slack $k is not a number: $v" }
} }
if {[dict get $S gray_bits] != 20 || [dict get $S cross_other] != 0} {
    fail "the Gray buses: [dict get $S gray_bits] constrained paths (20 wanted), [dict get $S cross_other] other crossings"
}
if {[dict get $S gated_sinks] < 1} { fail "the clock gate u_cg drives no flop" }
set setup [expr {min([dict get $S r2r_max], [dict get $S in_max], [dict get $S fb_max], [dict get $S gray_max],
                     [dict get $S cg_max])}]
set hold [expr {min([dict get $S r2r_min], [dict get $F r2r_min], [dict get $S in_min], [dict get $F in_min],
                    [dict get $S fb_min], [dict get $F fb_min], [dict get $S cg_min], [dict get $F cg_min])}]
puts "cells = $cells"
puts "flops = $flops"
puts "area_um2 = [format %.0f $area]"
puts "clock_inverters = [dict get $S clock_inverters]"
puts "gated_flops = [dict get $S gated_sinks]"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "setup_slack_slow_ns = [format %.3f [dict get $S r2r_max]]"
puts "setup_half_slack_slow_ns = [format %.3f [dict get $S half_max]]"
puts "setup_full_slack_slow_ns = [format %.3f [dict get $S full_max]]"
puts "setup_in_slack_slow_ns = [format %.3f [dict get $S in_max]]"
puts "hold_slack_slow_ns = [format %.3f [dict get $S r2r_min]]"
puts "setup_slack_fast_ns = [format %.3f [dict get $F r2r_max]]"
puts "hold_slack_fast_ns = [format %.3f [dict get $F r2r_min]]"
puts "hold_in_slack_fast_ns = [format %.3f [dict get $F in_min]]"
puts "setup_fb_slack_slow_ns = [format %.3f [dict get $S fb_max]]"
puts "hold_fb_slack_fast_ns = [format %.3f [dict get $F fb_min]]"
puts "gray_bus_slack_slow_ns = [format %.3f [dict get $S gray_max]]"
puts "gray_bus_slack_fast_ns = [format %.3f [dict get $F gray_max]]"
puts "clock_gate_setup_slack_slow_ns = [format %.3f [dict get $S cg_max]]"
puts "clock_gate_hold_slack_fast_ns = [format %.3f [dict get $F cg_min]]"
puts "recovery_slack_slow_ns = [format %.3f $rec_slow]"
puts "removal_slack_fast_ns = [format %.3f $rem_fast]"
if {$setup < 0 || $hold < 0} { fail "negative slack: setup $setup ns, hold $hold ns" }
