#!/usr/bin/env tclsh
# equiv.tcl: formal equivalence of the logic's RTL, the stock flow's synthesised netlist and its
# routed netlist (flow/run.tcl runs it after the flow).
# Usage: tclsh flow/equiv.tcl -synth 1_2_yosys.v -routed 6_final.v -lib SLOW.lib -out DIR
#            ?-seq K?
# Designs, each read by Yosys and flattened:
#   rtl     rtl/*.sv by the built-in slang frontend as the flow's synthesis reads them
#           (SYNTHESIS defined, the hierarchy kept until the flattening, so that the registers
#           get the names the synthesis gives them; the kit cells that the RTL takes as they
#           are, the clock inversions and the reset buffer, from the Liberty below);
#   synth   the flow's synthesis (1_2_yosys.v), routed: the routed netlist (6_final.v, fillers
#           and taps already left out by the flow), both on the kit's cells;
# the kit's cells by their Liberty functions (the slow corner's file; the functions are the
# same at every corner), the clock gate (sg13g2_lgcp_1, whose Liberty gives no function) by
# the model below, a latch open while CLK is low ANDed with CLK, the same in every design; the
# antenna diodes, which have no function, deleted; multi-bit wires split into bits (NAME[i], as
# the synthesis names them). The clocks (clk, fbclk, their inversions and the gated clock)
# stay signals: clk2fflogic models each flop and latch on one global step with its clock's
# edge, so two designs that clock a flop from different nets or edges differ.
# Method: Yosys's equiv_make pairs the two designs' signals by name (ports, the flops' outputs,
# the nets that keep a name), then equiv_induct proves the pairs by temporal induction over
# -seq K steps (default 2): if every pair agrees for K steps, each agrees at the next. The
# induction's base is the reset: with rst_n low both designs hold every flop that has a reset
# at its reset value, and the three sampling flops without one take the same sample at their
# first edge. A pair of designs is proved only where every one of its pairs of signals is
# proven (equiv_status: 0 unproven), the outputs among them; a pair of signals left unproven
# (by a real difference, or by an induction too short to show it) fails the pair of designs.
# Writes DIR/equiv.rpt: `pair A B proved|failed matched N proven P unproven U seq K` a line
# and `equiv_fail F` (pairs of designs not proved), and exits 1 when a design can't be read or
# the proof gives no count (equiv.rpt then has no equiv_fail line).
proc fail {msg} { puts stderr "equiv.tcl: $msg"; exit 1 }
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-seq 2}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k ni {-synth -routed -lib -out -seq}} {
        fail "usage: tclsh flow/equiv.tcl -synth V -routed V -lib LIB -out DIR ?-seq K?"
    }
    incr i
    set opt($k) [lindex $argv $i]
}
foreach k {-synth -routed -lib -out} {
    if {![info exists opt($k)]} { fail "$k is missing" }
    set opt($k) [file normalize $opt($k)]
}
foreach k {-synth -routed -lib} { if {![file readable $opt($k)]} { fail "no $opt($k)" } }
if {![string is integer -strict $opt(-seq)] || $opt(-seq) < 1} { fail "-seq needs a count of at least 1" }
file mkdir $opt(-out)
set rpt [file join $opt(-out) equiv.rpt]
file delete -force $rpt
set lib $opt(-lib)
source [file join $root flow equiv_designs.tcl]
# The netlists name a flop's output by its register (NAME[i]) only where synthesis kept the
# name on that net, and never for a register that resets to 1, which the synthesis stores
# inverted in a reset-to-0 kit flop (its instance NAME[i]$_DFF_PN1_ and the like, between two
# inversions: its register bit is the flop's Q inverted). So that every register is paired, each
# netlist is read with one more wire for each flop whose register has no wire of its name: the
# register's name, its flop's Q, inverted for a reset-to-1 type. A wrong name can only leave a
# pair unproven, never prove one.
proc named_netlist {src dst} {
    set text [slurp $src]
    set declared {}
    foreach {- n} [regexp -all -inline -line {^\s*(?:wire|input|output)\s+(?:\[\d+:\d+\]\s*)?(\\\S+|\w+)\s*;} $text] {
        dict set declared [string trimleft $n \\] 1
    }
    set add ""
    set k 0
    foreach {- inst body} [regexp -all -inline {sg13g2_\w+\s+\\(\S+\$_\w+_)\s*\(([^;]*)\);} $text] {
        if {![regexp {^(.*)\$_(\w+)_$} $inst -> reg type]} { continue }
        if {![regexp {\.Q\(\s*([^()]*?)\s*\)} $body -> q] || $q eq ""} { continue }
        if {[dict exists $declared $reg]} { continue }
        set inv [regexp {^DFFE?_[PN][PN]1[PN]?$} $type]
        # an escaped identifier ends at white space
        if {[string index $q 0] eq "\\"} { set q "$q " }
        append add "  wire \\$reg ;\n  assign \\$reg  = [expr {$inv ? "~" : ""}]$q;\n"
        dict set declared $reg 1
        incr k
    }
    set i [string last "endmodule" $text]
    if {$i < 0} { fail "no endmodule in $src" }
    spit $dst "[string range $text 0 [expr {$i - 1}]]$add[string range $text $i end]"
    return $k
}
set named {}
foreach {d v} [list synth $opt(-synth) routed $opt(-routed)] {
    set f [file join $opt(-out) $d.named.v]
    dict set named $d [named_netlist $v $f]
    dict set nl $d $f
}
set readers [dict create \
    rtl $rtl_reader \
    synth "read_verilog [dict get $nl synth]" \
    routed "read_verilog [dict get $nl routed]"]
set nfail 0
set out ""
foreach {a b} {rtl synth synth routed} {
    set tag ${a}_$b
    set ys "$cells[dict get $readers $a]\n$prep\nrename jetrelock_ctrl gold\ndesign -stash gold\n"
    append ys "$cells[dict get $readers $b]\n$prep\nrename jetrelock_ctrl gate\ndesign -stash gate\n"
    append ys "design -copy-from gold -as gold gold\ndesign -copy-from gate -as gate gate\n"
    append ys "select -assert-none t:sg13g2_*\ntechmap\nopt_clean\nclk2fflogic\nopt_clean\n"
    append ys "equiv_make gold gate equiv\nhierarchy -top equiv\nequiv_induct -seq $opt(-seq)\n"
    append ys "tee -o [file join $opt(-out) status_$tag.txt] equiv_status\n"
    set f [file join $opt(-out) $tag.ys]
    spit $f $ys
    set log [file join $opt(-out) $tag.yosys.log]
    if {[catch {exec yosys -q -l $log -s $f >& /dev/null} msg]} {
        fail "yosys could not run the proof of $a against $b (see $log)"
    }
    set st [file join $opt(-out) status_$tag.txt]
    if {![file exists $st]} { fail "no equivalence status of $a against $b (see $log)" }
    set text [slurp $st]
    if {![regexp {Found (\d+) \$equiv cells in equiv:} $text -> n] ||
        ![regexp {Of those cells (\d+) are proven and (\d+) are unproven\.} $text -> p u]} {
        fail "the equivalence status of $a against $b gives no counts (see $st)"
    }
    if {$p + $u != $n} { fail "the equivalence status of $a against $b does not add up (see $st)" }
    set v [expr {$n > 0 && $u == 0 ? "proved" : "failed"}]
    if {$v eq "failed"} { incr nfail }
    append out "pair $a $b $v matched $n proven $p unproven $u seq $opt(-seq)\n"
}
append out "equiv_fail $nfail\n"
spit $rpt $out
puts -nonewline $out
