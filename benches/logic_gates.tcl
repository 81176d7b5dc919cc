#!/usr/bin/env tclsh
# logic_gates.tcl: the logic bench's Icarus cases on gates: the routed netlist of the stock
# OpenROAD flow (6_final.v), with the kit's Verilog cell models, zero delay (`make logic-gates`,
# after `make flow`; not a sign-off bench).
#
# The same testbenches as the logic bench (tb/*.sv, unchanged) are compiled against a wrapper
# module named jetrelock_ctrl, written here into the run folder (never committed), instead of
# rtl/*.sv. The wrapper has the RTL top's parameters and ports (copied from the header of
# rtl/jetrelock_ctrl.sv at each run) and instantiates the netlist whose build matches the
# parameters it is given:
#   - the product's build (every parameter at the RTL's value): the routed netlist;
#   - a testbench that builds the logic with other parameters (the register and unit benches
#     and the reset test's first instance build it without the calibration at reset, with
#     other presets or gains) gets the stock flow's own synthesis (its `make synth`, the same
#     Yosys script and cell mapping as the routed netlist's, with those parameters given as
#     VERILOG_TOP_PARAMS): gates, but not placed, buffered or routed, since the flow routes the
#     product's build alone;
#   - any other parameters: the case fails at time 0 (no netlist of that build).
# Testbenches that read registers inside the logic by hierarchical name (the calibration and
# corner benches: the sequencer's state, the trim count, the scale ratio, the gains in use) get
# them from the routed netlist's own flip-flops, found by the instance names that the flow's
# synthesis gives them (REG[i]$_TYPE_); a flop that resets to 1 is a kit reset flop between two
# inversions, so its register bit is its Q inverted. Two of the values read are output
# functions of those registers in the RTL (the trim count's clamp, d_meas; the gains in use, a
# choice between the trimmed and the written gain by `trimmed` and trim_en); the wrapper applies the RTL's
# expression to the netlist's flops (written out below). The enum constants are the RTL's
# order (rtl/jetrelock_seq.sv, state_t). A register bit the netlist has no flop for stops the
# run.
#
# Cases (each an Icarus run, zero delay: the flow writes no SDF):
#   calibrate   tb/jetrelock_cal_tb.sv, routed netlist
#   corner_C_N  tb/jetrelock_corner_tb.sv with corner C's band table at N = 16, 20, 24 (the
#               logic bench's nine), routed netlist, checked by measure.logiccheck corner
#   reset       tb/jetrelock_reset_tb.sv: its calibrating instance on the routed netlist, its
#               first (CAL_EN 0, other presets) on the flow's synthesis at those parameters;
#               fails on any unknown output bit, as the RTL's
#   registers   tb/jetrelock_regs_tb.sv, the flow's synthesis at its parameters (CAL_EN 0)
#   unit        tb/jetrelock_unit_tb.sv, the flow's synthesis at its parameters (CAL_EN 0, the
#               bench's acquisition gains); its first section tests the decoder module alone
#               (rtl/jetrelock_perr.sv, an instance of the bench's own, compiled as RTL); the
#               decoder inside the logic is the netlist's and sections 2 to 5 run through it
# Not run on gates: the model cases (Verilator around the behavioural loop in ngspice) and
# tb/jetrelock_branch_tb.sv, whose checks read the sequencer's new-search decision (recal, a
# combinational term that the netlist keeps no net for) and the loop filter's table register
# ti[0], whose low bits the synthesis merges with other table registers and whose high bits it
# removes as constants.
# No-reset flops (the detector's three sampling flops and the loop filter's gain tables) start
# unknown in the cell models and are left so: the tables load on every rising edge and the
# sampling flops on every falling edge of clk, also while reset is held, and the reset test
# checks every output for unknowns from 2 ns, before the first clock edge. Nothing is forced
# or initialised.
#
# Each Icarus log is read by measure.gatelog (its counts, its FAIL lines; a log without them,
# or garbled, fails the case), and each case is run again on the RTL (rtl/*.sv, the same
# bench and plusargs): the gates' log must equal the RTL's line for line (one more check a
# case; a difference is a mismatch between the netlist and the RTL). Both runs of a case
# compile one more top module beside the bench (written here, jr_trace): at every rising and
# every falling edge of the logic's clk, 3.217 ns after it (off the benches' own event times),
# it prints one `trace` line of every output of each logic instance of the bench (band,
# fine_t, fine_l, en_dco, en_div, nsel, lock, lol, cal_fail, reg_rdata, in binary: an unknown
# bit shows as x), so that the comparison is of the outputs' per-cycle trace, not only of the
# bench's summary lines. Prints the `ok` and
# `FAIL` lines, `netlist = PATH`, `netlist_md5 = H`, `netlist_mtime`, `cases = N`,
# `failures = M` (failed checks over all cases, a case that could not run counting one), and
# `wall_s`; exits 1 on any failure.
# Usage: tclsh benches/logic_gates.tcl ?-netlist 6_final.v? ?-out DIR?
#   (default netlist: build/flow/results/ihp-sg13g2/jetrelock_ctrl/base/6_final.v, from
#   `make flow`; default DIR build/logic_gates)
proc fail {msg} { puts stderr "logic_gates.tcl: $msg"; exit 1 }
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set netlist [file join $root build flow results ihp-sg13g2 jetrelock_ctrl base 6_final.v]
set dir [file join $root build logic_gates]
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlist { incr i; set netlist [file normalize [lindex $argv $i]] }
        -out     { incr i; set dir [file normalize [lindex $argv $i]] }
        default  { fail "usage: tclsh benches/logic_gates.tcl ?-netlist FILE? ?-out DIR?" }
    }
}
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
foreach v {PDK_ROOT FLOW_HOME} { if {![info exists ::env($v)]} { fail "$v is not set" } }
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cellsrc [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
foreach f $cellsrc { if {![file readable $f]} { fail "no $f" } }
if {![file readable $netlist]} { fail "no routed netlist $netlist (make flow writes it; or give -netlist)" }
set t0 [clock milliseconds]
file delete -force $dir
file mkdir $dir

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# ---- the RTL top's header: parameters (name, value text) and port lines ----
set rtl [slurp [file join $root rtl jetrelock_ctrl.sv]]
if {![regexp {module\s+jetrelock_ctrl\s*#\((.*?)\n\)\s*\((.*?)\n\);} $rtl -> phead ports]} {
    fail "rtl/jetrelock_ctrl.sv: no module header `module jetrelock_ctrl #( ... ) ( ... );`"
}
set params {}
foreach {- name val} [regexp -all -inline -line {^\s*parameter\s+(?:logic\s*\[[^\]]*\]\s*|int\s+|bit\s+)?(\w+)\s*=\s*([^,/]+?)\s*,?\s*(?://.*)?$} $phead] {
    lappend params $name $val
}
set nparam [regexp -all -line {^\s*parameter\s} $phead]
if {$nparam == 0 || [llength $params] != 2 * $nparam} {
    fail "rtl/jetrelock_ctrl.sv: read [expr {[llength $params] / 2}] of $nparam parameters"
}
# the sequencer's state encoding, in the enum's order from 0
set seq [slurp [file join $root rtl jetrelock_seq.sv]]
if {![regexp {typedef\s+enum\s+logic\s*\[3:0\]\s*\{([^\}]*)\}\s*state_t} $seq -> enums]} {
    fail "rtl/jetrelock_seq.sv: no state_t enum"
}
set states [regexp -all -inline {S_\w+} $enums]

# ---- the builds: the product's (routed) and those the benches ask for (synthesis) ----
# name  {parameter value ...} (others at the RTL's values); the testbenches' overrides
set builds {
    routed {}
    nocal_regs  {CAL_EN 0 BAND_PRESET 5 FINE_PRESET 136}
    nocal_unit  {CAL_EN 0 KP_ACQ 307 KI_ACQ 328}
    nocal_reset {BAND_PRESET 5 FINE_PRESET 137 NSEL_PRESET 2 CAL_EN 0}
}
dict for {b over} $builds {
    dict for {k v} $over { if {![dict exists $params $k]} { fail "build $b: no parameter $k in the RTL" } }
}
# the routed netlist, its module renamed
set md5 [lindex [exec md5sum $netlist] 0]
set nl [slurp $netlist]
if {[regsub -line {^(\s*module\s+)jetrelock_ctrl\M} $nl {\1jetrelock_ctrl__routed} nl] != 1} {
    fail "$netlist: not one module jetrelock_ctrl"
}
spit [file join $dir routed.v] $nl
set netfiles [list [file join $dir routed.v]]
# the synthesis builds (the stock flow's `make synth`, one at a time)
dict for {b over} $builds {
    if {$b eq "routed"} continue
    set work [file join $dir synth_$b]
    set cmd [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work JETRELOCK_ROOT=$root NUM_CORES=1 VERILOG_TOP_PARAMS=$over synth]
    if {[catch {exec {*}$cmd >& [file join $dir synth_$b.log]}]} {
        fail "build $b: the flow's synthesis failed (see [file join $dir synth_$b.log])"
    }
    set f [file join $work results ihp-sg13g2 jetrelock_ctrl base 1_2_yosys.v]
    if {![file readable $f]} { fail "build $b: no $f" }
    set t [slurp $f]
    if {[regsub -line {^(\s*module\s+)jetrelock_ctrl\M} $t "\\1jetrelock_ctrl__$b" t] != 1} {
        fail "$f: not one module jetrelock_ctrl"
    }
    spit [file join $dir $b.v] $t
    lappend netfiles [file join $dir $b.v]
}

# ---- the routed netlist's flip-flops, by the register bit they hold ----
# instance names REG[i]$_TYPE_ (or REG$_TYPE_); TYPE's reset value 1 marks the inverted store
array set flop {}
foreach {- cell inst} [regexp -all -inline {(sg13g2_\w+)\s+(\\\S+)\s*\(} $nl] {
    if {![regexp {^\\(.+?)(?:\[(\d+)\])?\$_(\w+)_$} $inst -> reg bit type]} continue
    if {![string match sg13g2_dfrbp* $cell]} {
        if {[string match sg13g2_*df* $cell]} { fail "flop $inst is a $cell, not a kit reset flop" }
        continue
    }
    if {$bit eq ""} { set bit 0 }
    set inv [regexp {^DFFE?_[PN][PN]1} $type]
    set flop($reg,$bit) [list $inst $inv]
}
proc probe {reg width} {
    global flop
    set bits {}
    set missing {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        if {![info exists flop($reg,$i)]} { lappend missing $i; continue }
        lassign $flop($reg,$i) inst inv
        lappend bits "[expr {$inv ? {~} : {}}]b.g.$inst .Q"
    }
    if {[llength $missing]} { fail "the routed netlist has no flop of $reg bit(s) $missing" }
    return "\{[join $bits {, }]\}"
}

# ---- the wrapper ----
set w "// generated by benches/logic_gates.tcl from rtl/jetrelock_ctrl.sv's header and\n"
append w "// $netlist (md5 $md5); see that script's header\n`timescale 1ns/1ps\n"
append w "module jetrelock_ctrl #(\n$phead\n) (\n$ports\n);\n"
append w "    localparam int D_NOM_W = D_NOM;\n"
set first 1
dict for {b over} $builds {
    set conds {}
    dict for {k v} $params {
        set want [expr {[dict exists $over $k] ? [dict get $over $k] : $v}]
        lappend conds "($k == $want)"
    }
    append w "    localparam bit B_$b = [join $conds { && }];\n"
}
dict for {b over} $builds {
    append w "    [expr {$first ? {if} : {end else if}}] (B_$b) begin : b\n"
    append w "        jetrelock_ctrl__$b g (.*);\n"
    set first 0
}
append w "    end else begin : b\n"
append w "        initial begin\n"
append w "            \$display(\"FAIL gates: no netlist of this build's parameters (%m)\");\n"
append w "            \$fatal(1, \"no netlist of this build\");\n"
append w "        end\n    end\n"
# the registers the benches read by name, from the routed netlist's flops
append w "    logic \[11:0\] kp_acq_r, ki_acq_r, kp_trk_r, ki_trk_r, kp_acq, ki_acq, kp_trk, ki_trk;\n"
append w "    if (B_routed) begin : u_seq\n"
set n 0
foreach s $states { append w "        localparam logic \[3:0\] $s = 4'd$n;\n"; incr n }
append w "        localparam int D_NOM = D_NOM_W;\n"
append w "        logic \[3:0\] st;\n        logic \[10:0\] dcnt;\n        logic \[15:0\] ratio;\n"
append w "        logic trimmed, trim_en;\n        logic \[47:0\] kt_flat;\n        logic \[7:0\] d_meas;\n"
append w "        assign st = [probe u_seq.st 4];\n"
append w "        assign dcnt = [probe u_seq.dcnt 11];\n"
append w "        assign ratio = [probe u_seq.ratio 16];\n"
append w "        assign trimmed = [probe u_seq.trimmed 1];\n"
append w "        assign trim_en = [probe u_regs.trim_en 1];\n"
append w "        assign kt_flat = [probe u_seq.kt 48];\n"
append w "        // the RTL's output functions of those registers (jetrelock_seq: d_meas, the gains in use)\n"
append w "        assign d_meas = dcnt\[10\] ? 8'd0 : (dcnt\[9:8\] != 0) ? 8'hFF : dcnt\[7:0\];\n"
append w "    end\n"
append w "    if (B_routed) begin : u_gains\n"
foreach {g r} {kp_acq u_regs.kp_acq ki_acq u_regs.ki_acq kp_trk u_regs.kp_trk ki_trk u_regs.ki_trk} {
    append w "        assign ${g}_r = [probe $r 12];\n"
}
# kt (logic [11:0] kt [4]) is flattened with element 0 at the top: element k is bits
# [12 (3 - k) +: 12] of kt[0..47]
set k 0
foreach g {kp_acq ki_acq kp_trk ki_trk} {
    append w "        assign $g = (u_seq.trimmed && u_seq.trim_en) ? u_seq.kt_flat\[[expr {12 * (3 - $k)}] +: 12\] : ${g}_r;\n"
    incr k
}
append w "    end\nendmodule\n"
set wrap [file join $dir jetrelock_gates.sv]
spit $wrap $w

# ---- compile and run: each case on gates, then the same bench on the RTL ----
set ncases 0
set nfail 0
set failed {}
set rtlsrc [lsort [glob -directory [file join $root rtl] *.sv]]
proc case_fail {name why} {
    global nfail failed
    puts "FAIL $name: $why"
    incr nfail; lappend failed $name
}
# the trace module of bench TB (see the header): its logic instances by name
proc trace_module {tb} {
    global dir
    set insts [expr {$tb eq "jetrelock_reset_tb" ? {dut dut2} : {dut}}]
    set outs {band fine_t fine_l en_dco en_div nsel lock lol cal_fail reg_rdata}
    set f [file join $dir trace_$tb.sv]
    set w "`timescale 1ns/1ps\n// written by benches/logic_gates.tcl: the outputs' trace of $tb\nmodule jr_trace;\n"
    foreach i $insts {
        set p $tb.$i
        set fmt "trace %0t $i[string repeat { %b} [llength $outs]]"
        set args [join [lmap o $outs {string cat $p.$o}] {, }]
        append w "    always @(posedge $p.clk) begin #3.217; \$display(\"$fmt\", \$realtime, $args); end\n"
        append w "    always @(negedge $p.clk) begin #3.217; \$display(\"$fmt\", \$realtime, $args); end\n"
    }
    append w "endmodule\n"
    set fh [open $f w]; puts -nonewline $fh $w; close $fh
    return $f
}
# compile tb (tb/TB.sv) on gates (the cell models, the netlists, the wrapper, EXTRA) or on
# the RTL, each with its trace module; returns {vvp ""} or {"" reason}
proc compile {name tb extra mode} {
    global dir root cellsrc netfiles wrap rtlsrc
    set vvp [file join $dir $name.$mode.vvp]
    set srcs [expr {$mode eq "gates" ? [concat $cellsrc $netfiles [list $wrap] $extra] : $rtlsrc}]
    lappend srcs [trace_module $tb]
    # the kit's models print one `sorry: ifnone ...` line per edge-sensitive path they
    # declare (their specify blocks, ignored: zero delay); anything else is shown
    set rc [catch {exec iverilog -g2012 -I [file join $root tb] -o $vvp {*}$srcs \
        [file join $root tb $tb.sv] 2>@1} r]
    set msgs [lsearch -all -inline -not -regexp [split $r \n] {sorry: ifnone with an edge-sensitive path|^\s*$}]
    if {$rc || ![file exists $vvp]} { return [list "" "iverilog ($mode): [join [lrange $msgs 0 5] {; }]"] }
    if {[llength $msgs]} { puts "# $name ($mode): iverilog: [join [lrange $msgs 0 3] {; }]" }
    return [list $vvp ""]
}
# run a compiled bench; its log (a non-zero exit is the bench's own $fatal on a failed check,
# which the log's reader counts; a log without counts fails there)
proc run_vvp {name mode vvp args} {
    global dir
    set log [file join $dir $name.$mode.log]
    set t [clock milliseconds]
    catch {exec vvp -n $vvp {*}$args > $log 2>@1}
    return [list $log [expr {([clock milliseconds] - $t) / 1000.0}]]
}
# the gates' log against the RTL's: one more check of the case
proc compare_rtl {name glog rlog} {
    global py nfail failed
    if {[catch {exec $py -m measure.gatelog compare --rtl $rlog --log $glog --name $name 2>@1} r] ||
        ![regexp -line {^failures = (\d+)$} $r -> nf]} {
        case_fail $name "the comparison with the RTL could not run: [lindex [split [string trim $r] \n] end]"
        return
    }
    puts [lindex [split $r \n] 0]
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
}
# the benches with their own counts
foreach {name tb extra} [list \
        calibrate jetrelock_cal_tb {} \
        registers jetrelock_regs_tb {} \
        unit jetrelock_unit_tb [list [file join $root rtl jetrelock_perr.sv]] \
        reset jetrelock_reset_tb {}] {
    incr ncases
    lassign [compile $name $tb $extra gates] vvp why
    if {$vvp eq ""} { case_fail $name $why; continue }
    lassign [run_vvp $name gates $vvp] log secs
    set kind [expr {$name eq "reset" ? "reset" : "bench"}]
    if {[catch {exec $py -m measure.gatelog $kind --log $log --name $name 2>@1} r] ||
        ![regexp -line {^failures = (\d+)$} $r -> nf]} {
        case_fail $name "[lindex [split [string trim $r] \n] end] ($log)"
        continue
    }
    foreach line [split $r \n] { if {[regexp {^(FAIL|ok) } $line]} { puts $line } }
    puts "# $name: $secs s on gates"
    if {$nf > 0} { incr nfail $nf; lappend failed $name }
    lassign [compile $name $tb {} rtl] rvvp why
    if {$rvvp eq ""} { case_fail $name $why; continue }
    lassign [run_vvp $name rtl $rvvp] rlog -
    compare_rtl $name $log $rlog
}
# the calibration against each corner's band table at N = 16, 20, 24
set def [file join $root model default.par]
lassign [compile corner jetrelock_corner_tb {} gates] vvp why
lassign [compile corner jetrelock_corner_tb {} rtl] rvvp rwhy
foreach corner {tt slow fast} {
    foreach n {16 20 24} {
        incr ncases
        set name corner_${corner}_$n
        if {$vvp eq ""} { case_fail $name $why; continue }
        set par [file join $root model design_$corner.par]
        if {[catch {exec $py -m measure.logiccheck plusargs --par $def $par --ndiv $n} pl]} {
            case_fail $name "no plusargs: $pl"; continue
        }
        lassign [run_vvp $name gates $vvp {*}$pl] log secs
        if {[catch {exec $py -m measure.logiccheck corner --log $log --par $def $par --ndiv $n 2>@1} r] ||
            ![regexp -line {^failures = (\d+)$} $r -> nf]} {
            case_fail $name "its checks could not run: [lindex [split [string trim $r] \n] end] ($log)"
            continue
        }
        foreach line [split $r \n] {
            if {[regexp {^(ok|FAIL) corner:(.*)$} $line -> s rest]} { puts "$s $name:$rest" }
        }
        puts "# $name: $secs s on gates"
        if {$nf > 0} { incr nfail $nf; lappend failed $name }
        if {$rvvp eq ""} { case_fail $name $rwhy; continue }
        lassign [run_vvp $name rtl $rvvp {*}$pl] rlog -
        compare_rtl $name $log $rlog
    }
}
puts "netlist = $netlist"
puts "netlist_md5 = $md5"
puts "netlist_mtime = [clock format [file mtime $netlist] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}]"
puts "cases = $ncases"
puts "failures = $nfail"
if {[llength $failed]} { puts "# failing cases: [join [lsort -unique $failed] {, }]" }
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
exit [expr {$nfail > 0}]
