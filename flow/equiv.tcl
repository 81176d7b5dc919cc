#!/usr/bin/env tclsh
# equiv.tcl: formal equivalence of the logic's RTL, the stock flow's synthesised netlist and its
# routed netlist (flow/run.tcl runs it after the flow).
# Usage: tclsh flow/equiv.tcl -synth 1_2_yosys.v -routed 6_final.v -lib SLOW.lib -out DIR
# Each design is read by Yosys and brought to one sequential AIG (AIGER, DIR/NAME.aig):
#   rtl     rtl/*.sv by the built-in slang frontend with SYNTHESIS defined, as the flow's
#           synthesis reads it (its kit cells, the clock inversions and the reset buffer, from
#           the Liberty below);
#   synth   the flow's synthesis (1_2_yosys.v), routed: the routed netlist (6_final.v, fillers
#           and taps already left out by the flow), both on the kit's cells;
# the kit's cells by their Liberty functions (the slow corner's file; the functions are the
# same at every corner), flattened; the antenna diodes, which have no function, deleted. Every
# flip-flop is brought to the kit's one kind of flop (rising edge, reset to 0: a register that
# resets to 1 is stored inverted, as the flow's synthesis does), so that with every flop's
# initial value 0 each design starts in its reset state (the no-reset flops at 0 in both). The
# clocks (clk, fbclk, and their inversions in the logic) stay signals: clk2fflogic models each
# flop's edge on one global step, so two designs that clock a flop from different edges or
# nets differ. Inputs and outputs must be the same bits in the same order in both AIGs (their
# maps are compared). Then yosys-abc's `dsec` (sequential equivalence by induction, its default
# limits) for the pairs rtl-synth and synth-routed; a pair is proved only where dsec says
# "Networks are equivalent"; not equivalent, undecided, a crash or no verdict fail it.
# Writes DIR/equiv.rpt: `pair A B proved|failed DETAIL` a line and `equiv_fail N` (pairs not
# proved), and exits 1 when a design can't be read or written (equiv.rpt then has no
# equiv_fail line).
proc fail {msg} { puts stderr "equiv.tcl: $msg"; exit 1 }
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k ni {-synth -routed -lib -out}} {
        fail "usage: tclsh flow/equiv.tcl -synth V -routed V -lib LIB -out DIR"
    }
    incr i
    set opt($k) [file normalize [lindex $argv $i]]
}
foreach k {-synth -routed -lib -out} { if {![info exists opt($k)]} { fail "$k is missing" } }
foreach k {-synth -routed -lib} { if {![file readable $opt($k)]} { fail "no $opt($k)" } }
file mkdir $opt(-out)
set rpt [file join $opt(-out) equiv.rpt]
file delete -force $rpt
set lib $opt(-lib)
set rtlsrc [lsort [glob -directory [file join $root rtl] *.sv]]

proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

set cells "read_liberty -overwrite -setattr liberty_cell -lib $lib
read_liberty -overwrite -setattr liberty_cell -wb -ignore_miss_func $lib
"
set common {
hierarchy -check -top jetrelock_ctrl
setattr -unset init
delete t:sg13g2_antennanp
proc
flatten -wb
select -assert-none t:sg13g2_*
opt_clean
memory -nomap
memory_map
opt -fast
techmap
opt -fast
dfflegalize -cell $_DFF_PN0_ 0 -cell $_DFF_P_ 0
select -assert-none t:$_DFF_N* t:$_DFF_PP* t:$_DFFE_* t:$_SDFF* t:$_DLATCH* t:$_DFFSR*
clk2fflogic
setundef -undriven -zero
setundef -init -zero
opt_clean
techmap
aigmap
opt_clean
stat
}
# the routed netlist lists its ports in another order than the RTL and the synthesis (the AIGs'
# inputs and outputs go by port order): each netlist is read under a wrapper that declares the
# ports in the synthesised netlist's order, the RTL's, and the AIGs keep the port order (-no-sort)
set decl {}
set conn {}
set names {}
set syn [slurp $opt(-synth)]
if {![regexp {module\s+jetrelock_ctrl\s*\(([^;]*)\);} $syn -> plist]} { fail "no module header in $opt(-synth)" }
foreach {- dir width name} [regexp -all -inline -line {^\s*(input|output)\s*(\[\d+:\d+\])?\s*(\w+)\s*;} $syn] {
    dict set decl $name "$dir $width $name;"
}
foreach name [regexp -all -inline {\w+} $plist] {
    if {![dict exists $decl $name]} { fail "port $name of $opt(-synth) has no declaration" }
    lappend names $name
    lappend conn ".$name\($name\)"
}
set wrap [file join $opt(-out) wrapper.v]
set w "module jetrelock_ctrl([join $names {, }]);\n"
foreach name $names { append w "  [dict get $decl $name]\n" }
append w "  jr_core u ([join $conn {, }]);\nendmodule\n"
spit $wrap $w
proc netlist {v} {
    global wrap
    return "read_verilog $v\nhierarchy -check -top jetrelock_ctrl\nrename jetrelock_ctrl jr_core\nread_verilog $wrap\n"
}
set designs [list \
    rtl "$cells\nread_slang -D SYNTHESIS --compat=vcs --ignore-assertions --top jetrelock_ctrl [join $rtlsrc { }]\n" \
    synth "${cells}[netlist $opt(-synth)]" \
    routed "${cells}[netlist $opt(-routed)]"]
set maps {}
foreach {name reader} $designs {
    set aig [file join $opt(-out) $name.aig]
    set map [file join $opt(-out) $name.map]
    file delete -force $aig $map
    set ys [file join $opt(-out) $name.ys]
    spit $ys "$reader$common\nwrite_aiger -no-sort -zinit -map $map $aig\n"
    if {[catch {exec yosys -q -l [file join $opt(-out) $name.yosys.log] -s $ys >& /dev/null} msg]} {
        fail "yosys could not bring $name to an AIG (see [file join $opt(-out) $name.yosys.log])"
    }
    if {![file exists $aig] || ![file exists $map]} { fail "no AIG of $name" }
    # the map's input and output lines (`input|output INDEX BIT NAME`): latches are internal
    set io {}
    foreach line [split [slurp $map] \n] {
        if {[regexp {^(input|output) (\d+) (\d+) (\S+)$} $line -> kind idx bit nm]} {
            lappend io "$kind $idx $bit $nm"
        }
    }
    if {[llength $io] == 0} { fail "the AIG map of $name lists no inputs or outputs" }
    dict set maps $name $io
}
foreach {a b} {rtl synth synth routed} {
    if {[dict get $maps $a] ne [dict get $maps $b]} {
        fail "the inputs and outputs of $a and $b differ in their AIGs (see the .map files)"
    }
}
set nfail 0
set out ""
foreach {a b} {rtl synth synth routed} {
    set log [file join $opt(-out) dsec_${a}_$b.log]
    set cmd "dsec [file join $opt(-out) $a.aig] [file join $opt(-out) $b.aig]"
    set rc [catch {exec yosys-abc -c $cmd > $log 2>@1} msg]
    set text [slurp $log]
    if {!$rc && [regexp {Networks are equivalent} $text] && ![regexp {NOT|UNDECIDED} $text]} {
        set line [lindex [regexp -inline -line {^.*Networks are equivalent.*$} $text] 0]
        append out "pair $a $b proved [string trim $line]\n"
    } else {
        set v [lindex [regexp -inline -line {^.*Networks are.*$} $text] 0]
        if {$v eq ""} { set v "no verdict (exit $rc)" }
        append out "pair $a $b failed [string trim $v]\n"
        incr nfail
    }
}
append out "equiv_fail $nfail\n"
spit $rpt $out
puts -nonewline $out
