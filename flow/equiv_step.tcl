#!/usr/bin/env tclsh
# equiv_step.tcl: by hand, not run by the flow: the RTL against the stock flow's synthesised
# netlist with every register paired (the claims below), the base proved and the step as one
# miter for ABC; it gives no verdict on today's design (the design-failure note "flow: the RTL's
# equivalence with the synthesis, not proved": the step through the three multipliers does not
# end). flow/equiv.tcl is the flow's check. The synthesis against the routed netlist here is
# flow/equiv.tcl's method unchanged.
# Usage: tclsh flow/equiv_step.tcl -synth 1_2_yosys.v -routed 6_final.v -lib SLOW.lib -out DIR
#            ?-seq K? ?-pairs rtl_synth,synth_routed?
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
# Method. Yosys's equiv_make pairs the two designs' signals by name (ports, the flops' outputs,
# the nets that keep a name). The synthesis against the routed netlist: equiv_induct over
# -seq K steps, as flow/equiv.tcl. The RTL against the synthesis, two proofs:
#   base    the reset: from any state of both designs (every flop and latch free), with rst_n
#           low at every step and clk toggling (low at the first step, high at the second,
#           and so on; fbclk and the other inputs free), Yosys's sat proves every pair equal
#           over the last K of BASE_STEPS = 8 steps (four rising edges of clk: the flops
#           without a reset, the loop filter's tables and the sampling flops, are loaded);
#   step    one miter for all pairs (equiv_miter), each pair's cut point shared by both
#           designs (its RTL side), its trigger (some pair differs) taken at a step after K
#           steps where none differed; written as an AIG, unrolled over K + 1 steps from any
#           state and proved 0 at the last by yosys-abc (frames, comb, iprove).
#   Base and step together: every pair agrees at every step after the reset's four clk
#   cycles, whatever follows. One miter: all pairs proven, or (step or base not proved) none.
#   The RTL's arithmetic is first brought to the synthesis's form by wreduce, peepopt and
#   alumacc (trusted), and its undefined bits set to 0, as the synthesis sets them.
# Unpaired registers. The synthesis removes registers that are constant and merges duplicate
# ones (the divider's dividend's constant low bits, the loop filter's duplicate table bits, the
# Gray count's top bit, the lock detector's trk), which the RTL keeps; unpaired, their RTL
# copies would be free in the step. For the RTL against the synthesis, Yosys's generic
# synthesis of the RTL (synth -nofsm with its ABC mapping, then opt_dff -sat and opt -full;
# names kept, in a run of its own) tells which of the RTL's registers it finds constant or
# equal to another one; every RTL register that the synthesised netlist does not name gets a
# wire of its name in that netlist: the constant, or the net there of a register it was
# found equal to. These wires are claims, not trusted: each is one more pair, proved (base
# and step) like every other. A wrong claim can only leave a pair unproven, never prove one;
# a register left with no claim stays unpaired, and the pairs that depend on it fail.
# Writes DIR/equiv_step.rpt in flow/equiv.tcl's format (`pair A B proved|failed matched N
# proven P unproven U seq K` a line, `equiv_fail F` the pairs of designs not proved) and exits
# 1 when a design can't be read or a proof gives no verdict (the report then has no
# equiv_fail line). -pairs LIST (by hand)
# proves only the named pairs (rtl_synth, synth_routed) and then writes no equiv_fail line.
proc fail {msg} { puts stderr "equiv_step.tcl: $msg"; exit 1 }
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-seq 2 -pairs rtl_synth,synth_routed}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k ni {-synth -routed -lib -out -seq -pairs}} {
        fail "usage: tclsh flow/equiv_step.tcl -synth V -routed V -lib LIB -out DIR ?-seq K? ?-pairs P,P?"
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
set pairs {}
foreach p [split $opt(-pairs) ,] {
    if {$p ni {rtl_synth synth_routed} || $p in $pairs} { fail "-pairs takes rtl_synth and synth_routed" }
    lappend pairs $p
}
set all [expr {[llength $pairs] == 2}]
# the base's steps: clk low at odd, high at even steps (four rising edges)
set base_steps 8
if {$opt(-seq) >= $base_steps} { fail "-seq must be below the base's $base_steps steps" }
file mkdir $opt(-out)
set rpt [file join $opt(-out) equiv_step.rpt]
file delete -force $rpt
set lib $opt(-lib)
source [file join $root flow equiv_designs.tcl]
proc yosys_run {ys log what} {
    if {[catch {exec yosys -q -l $log -s $ys >& /dev/null} msg]} {
        fail "yosys could not run $what (see $log)"
    }
}

# A netlist's declared names: the wires and ports, a bus by its name and each of its bits
proc declared_names {text} {
    set declared {}
    foreach {- range n} [regexp -all -inline -line {^\s*(?:\(\*[^*]*\*\)\s*)?(?:wire|input|output)\s+(\[\d+:\d+\]\s*)?(\\\S+|\w+)\s*;} $text] {
        set n [string trimleft $n \\]
        dict set declared $n 1
        if {[regexp {\[(\d+):(\d+)\]} $range -> hi lo]} {
            if {$hi < $lo} { lassign [list $lo $hi] hi lo }
            for {set b $lo} {$b <= $hi} {incr b} { dict set declared "$n\[$b\]" bit }
        }
    }
    return $declared
}
# an identifier as Verilog source: escaped, ended by white space; a bus's bit as a bit-select
proc vname {n {kind 1}} { return [expr {$kind eq "bit" ? $n : "\\$n "}] }
# The netlists name a flop's output by its register (NAME[i]) only where synthesis kept the
# name on that net, and never for a register that resets to 1, which the synthesis stores
# inverted in a reset-to-0 kit flop (its instance NAME[i]$_DFF_PN1_ and the like, between two
# inversions: its register bit is the flop's Q inverted). So that every register is paired, each
# netlist is read with one more wire for each flop whose register has no wire of its name: the
# register's name, its flop's Q, inverted for a reset-to-1 type. A wrong name can only leave a
# pair unproven, never prove one. With -rewrite (the synthesis as the RTL's partner), a
# reset-to-1 register's kit flop (sg13g2_dfrbpq_1: Q follows D at CLK's rising edge, RESET_B
# low clears it) is written as the same function on the register itself: the register set by
# RESET_B low and loaded with D inverted at CLK's rising edge, Q its inversion; so the register
# is the flop's state, as in the RTL, and the proof's one-step check cuts there; the added
# wires are then kept (keep attribute: the clean-up would drop an inverted one, which drives
# nothing). Returns {TEXT WIRES}: the netlist's text with the rewritten
# flops and the wires to add; the names they declare are added to the dict variable declv.
proc register_wires {text declv {rewrite 0}} {
    upvar 1 $declv declared
    set add ""
    set out ""
    set at 0
    foreach {whole inst body} [regexp -all -inline -indices {sg13g2_\w+\s+\\(\S+\$_\w+_)\s*\(([^;]*)\);} $text] {
        lassign $whole w0 w1
        set cell [lindex [regexp -inline {^sg13g2_\w+} [string range $text $w0 $w1]] 0]
        set inst [string range $text {*}$inst]
        set body [string range $text {*}$body]
        if {![regexp {^(.*)\$_(\w+)_$} $inst -> reg type]} { continue }
        if {![regexp {\.Q\(\s*([^()]*?)\s*\)} $body -> q] || $q eq ""} { continue }
        if {[dict exists $declared $reg]} { continue }
        set inv [regexp {^DFFE?_[PN][PN]1[PN]?$} $type]
        # an escaped identifier ends at white space
        if {[string index $q 0] eq "\\"} { set q "$q " }
        set pins {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\(\s*([^()]*?)\s*\)} $body] {
            if {[string index $n 0] eq "\\"} { set n "$n " }
            dict set pins $p $n
        }
        if {$rewrite && $inv && $cell eq "sg13g2_dfrbpq_1" && [lsort [dict keys $pins]] eq {CLK D Q RESET_B}} {
            set r [vname $reg]
            append out [string range $text $at [expr {$w0 - 1}]]
            append out "(* keep *) reg $r;\n  always @(posedge [dict get $pins CLK] or negedge [dict get $pins RESET_B])\n"
            append out "    if (![dict get $pins RESET_B]) $r <= 1'b1; else $r <= ~[dict get $pins D];\n"
            append out "  assign $q = ~$r;"
            set at [expr {$w1 + 1}]
        } else {
            append add "  [expr {$rewrite ? "(* keep *) " : ""}]wire [vname $reg];\n  assign [vname $reg] = [expr {$inv ? "~" : ""}]$q;\n"
        }
        dict set declared $reg 1
    }
    append out [string range $text $at end]
    return [list $out $add]
}
proc with_wires {text dst add} {
    set i [string last "endmodule" $text]
    if {$i < 0} { fail "no endmodule in $dst" }
    spit $dst "[string range $text 0 [expr {$i - 1}]]$add[string range $text $i end]"
}

# The claims for the RTL's registers that the synthesised netlist does not name (see the
# header): Yosys's generic synthesis of the RTL, names kept, lists the RTL's registers
# (regs.txt, before it) and writes its result (rtl_opt.v), where a register found constant
# or equal to another is a wire assigned a constant or that other register's net.
proc claims {declared} {
    global opt cells rtl_reader prep
    set dir [file join $opt(-out) claims]
    file mkdir $dir
    set regs [file join $dir regs.txt]
    set optv [file join $dir rtl_opt.v]
    set ys "$cells$rtl_reader\n$prep\n"
    append ys "tee -q -o $regs select -list t:* %x:+\[Q\] w:* %i\n"
    append ys "synth -top jetrelock_ctrl -nofsm\nopt -full\nopt_dff -sat\nopt -full\n"
    append ys "splitnets\nopt_clean\nwrite_verilog -noattr $optv\n"
    set f [file join $dir claims.ys]
    spit $f $ys
    yosys_run $f [file join $dir claims.yosys.log] "the RTL's generic synthesis"
    if {![file exists $regs] || ![file exists $optv]} { fail "the RTL's generic synthesis wrote nothing (see $dir)" }
    # classes of names that the generic synthesis connected (union-find), a constant as 1'b0/1'b1
    set id {(\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?|\d+'h[01])}
    foreach {- a b} [regexp -all -inline -line "^\\s*assign $id\\s*=\\s*$id\\s*;" [slurp $optv]] {
        foreach v {a b} {
            set $v [string trimleft [set $v] \\]
            if {[regexp {^\d+'h([01])$} [set $v] -> c]} { set $v "1'b$c" }
        }
        set ra [find $a]; set rb [find $b]
        if {$ra ne $rb} { set ::uf($ra) $rb }
    }
    set members {}
    foreach n [array names ::uf] { dict lappend members [find $n] $n }
    foreach r [dict keys $members] { if {$r ni [dict get $members $r]} { dict lappend members $r $r } }
    set add ""
    set nconst 0
    set ndup 0
    foreach line [split [slurp $regs] \n] {
        if {![regexp {^[^/]+/(.+)$} [string trim $line] -> reg]} { continue }
        if {[dict exists $declared $reg]} { continue }
        set r [find $reg]
        if {![dict exists $members $r]} { continue }
        set m [lsort [dict get $members $r]]
        set c [lsearch -inline -regexp $m {^1'b[01]$}]
        if {$c ne ""} {
            append add "  (* keep *) wire [vname $reg];\n  assign [vname $reg] = $c;\n"
            incr nconst
        } else {
            set d ""
            foreach n $m { if {[dict exists $declared $n]} { set d $n; break } }
            if {$d eq ""} { continue }
            append add "  (* keep *) wire [vname $reg];\n  assign [vname $reg] = [vname $d [dict get $declared $d]];\n"
            incr ndup
        }
    }
    array unset ::uf
    return [list $add $nconst $ndup]
}
proc find {n} {
    while {[info exists ::uf($n)]} { set n $::uf($n) }
    return $n
}

set nl [dict create]
foreach {d v} [list synth $opt(-synth) routed $opt(-routed)] {
    set text [slurp $v]
    set declared [declared_names $text]
    set decl0 $declared
    lassign [register_wires $text declared] t2 add
    set f [file join $opt(-out) $d.named.v]
    with_wires $t2 $f $add
    dict set nl $d $f
    if {$d eq "synth" && "rtl_synth" in $pairs} {
        set declared $decl0
        lassign [register_wires $text declared 1] t2 add
        lassign [claims $declared] cl nconst ndup
        set f [file join $opt(-out) synth.claims.v]
        with_wires $t2 $f "$add$cl"
        dict set nl synth_claims $f
        spit [file join $opt(-out) claims.txt] "constant $nconst duplicate $ndup\n"
    }
}
set readers [dict create rtl $rtl_reader synth "read_verilog [dict get $nl synth]" \
    routed "read_verilog [dict get $nl routed]"]
if {[dict exists $nl synth_claims]} { dict set readers synth_claims "read_verilog [dict get $nl synth_claims]" }
set nfail 0
set out ""
# The RTL's arithmetic in the synthesis's form (trusted passes): width reduction, the peephole
# patterns and the adders' and multipliers' extraction into $alu and $macc cells, as the
# synthesis's coarse script runs them, so that both sides' multipliers are the same
# carry-save trees after techmap
set rtl_arith "opt_expr\nopt_clean\nwreduce\npeepopt\nopt_clean\nalumacc\nopt_clean\n"
# $equiv as its gold side: the cut point that both designs read (the one-step check)
set equiv_y [file join $opt(-out) equiv_y.v]
spit $equiv_y "(* techmap_celltype = \"\\\$equiv\" *)
module equiv_to_gold (input A, input B, output Y);
  assign Y = A;
endmodule
"
# The step's monitor: the miter's trigger (some pair differs) at a step where no pair differed
# over the seq steps before it: `bad`, the AIG's one output; unrolled over seq + 1 steps from any
# state, its last step's value must be 0 (the inputs: the design's, from the synthesised netlist)
set ports {}
foreach {- range n} [regexp -all -inline -line {^\s*input\s+(\[\d+:\d+\]\s*)?(\w+)\s*;} [slurp $opt(-synth)]] {
    lappend ports [string trim $range] $n
}
if {![llength $ports]} { fail "no inputs in $opt(-synth)" }
set st_text "module step_top ([join [lmap {r n} $ports {set n}] {, }], bad);\n"
foreach {r n} $ports { append st_text "  input $r $n;\n" }
append st_text "  output bad;\n  wire trigger;\n  miter u_m ([join [lmap {r n} $ports {string cat .$n ( $n )}] {, }], .trigger(trigger));\n"
set prev trigger
set cond ""
for {set k 1} {$k <= $opt(-seq)} {incr k} {
    append st_text "  wire t$k;\n  \\\$ff #(.WIDTH(1)) u_t$k (.D($prev), .Q(t$k));\n"
    append cond " & !t$k"
    set prev t$k
}
append st_text "  assign bad = trigger$cond;\nendmodule\n"
set step_top [file join $opt(-out) step_top.v]
spit $step_top $st_text
foreach tag $pairs {
    lassign [split $tag _] a b
    set rtl [expr {$a eq "rtl"}]
    # the RTL's partner: the synthesis with its rewritten flops and the claims
    set rb [expr {$rtl ? "synth_claims" : $b}]
    set ys "$cells[dict get $readers $a]\n$prep\n"
    # the RTL's undefined bits (unused bits of the loop filter's gain table) as the synthesis
    # sets them, 0
    if {$rtl} { append ys "setundef -zero\n$rtl_arith" }
    append ys "rename jetrelock_ctrl gold\ndesign -stash gold\n"
    append ys "$cells[dict get $readers $rb]\n$prep\nrename jetrelock_ctrl gate\ndesign -stash gate\n"
    append ys "design -copy-from gold -as gold gold\ndesign -copy-from gate -as gate gate\n"
    append ys "select -assert-none t:sg13g2_*\ntechmap\nopt_clean\nclk2fflogic\nopt_clean\n"
    # every state free in the proofs: no initial value
    if {$rtl} { append ys "setattr -unset init\n" }
    append ys "design -save pre\n"
    append ys "equiv_make gold gate equiv\nhierarchy -top equiv\n"
    set st [file join $opt(-out) status_$tag.txt]
    set aig [file join $opt(-out) step_$tag.aig]
    set bf [file join $opt(-out) base_$tag.txt]
    file delete -force $st $aig $bf
    if {$rtl} {
        # step: every pair's two sides one step on, as a miter whose cut points (each pair's
        # shared signal) are free; unrolled over seq + 1 steps from any state by ABC, the last
        # step's miter output proved 0 (iprove: SAT sweeping)
        append ys "tee -o $st equiv_status\n"
        append ys "equiv_miter -trigger miter equiv\nread_verilog -icells $step_top\nhierarchy -top step_top\n"
        append ys "techmap -map $equiv_y\nflatten\ntechmap\nopt_clean\naigmap\n"
        append ys "write_aiger -map [file join $opt(-out) step_$tag.map] $aig\n"
        # base: the same pairs as assertions, both designs from any state, rst_n low, clk
        # toggling
        append ys "design -load pre\nequiv_make -make_assert gold gate base\nhierarchy -top base\n"
        set setc ""
        for {set s 1} {$s <= $base_steps} {incr s} { append setc " -set-at $s clk [expr {$s % 2 == 0}]" }
        append ys "tee -o $bf sat -seq $base_steps -set rst_n 0$setc"
        append ys " -prove-asserts -prove-skip [expr {$base_steps - $opt(-seq)}] -show-inputs\n"
    } else {
        append ys "equiv_induct -seq $opt(-seq)\ntee -o $st equiv_status\n"
    }
    set f [file join $opt(-out) $tag.ys]
    spit $f $ys
    set log [file join $opt(-out) $tag.yosys.log]
    set t0 [clock milliseconds]
    yosys_run $f $log "the proof of $a against $b"
    if {![file exists $st]} { fail "no equivalence status of $a against $b (see $log)" }
    set text [slurp $st]
    if {![regexp {Found (\d+) \$equiv cells in equiv:} $text -> n] ||
        ![regexp {Of those cells (\d+) are proven and (\d+) are unproven\.} $text -> p u]} {
        fail "the equivalence status of $a against $b gives no counts (see $st)"
    }
    if {$p + $u != $n} { fail "the equivalence status of $a against $b does not add up (see $st)" }
    set note ""
    if {$rtl} {
        if {![file exists $aig]} { fail "no step miter of $a against $b (see $log)" }
        set alog [file join $opt(-out) step_$tag.abc.log]
        set frames [expr {$opt(-seq) + 1}]
        if {[catch {exec yosys-abc -c "read_aiger $aig; frames -F $frames; comb; cone -O $opt(-seq); strash; print_stats; iprove" >& $alog}]} {
            fail "yosys-abc could not run the step of $a against $b (see $alog)"
        }
        set atext [slurp $alog]
        if {[regexp {Networks are equivalent} $atext]} {
            set step proved
        } elseif {[regexp {NOT EQUIVALENT|[Nn]etworks are not equivalent|UNDECIDED|[Uu]ndecided} $atext]} {
            set step failed
        } else {
            fail "the step of $a against $b gives no verdict (see $alog)"
        }
        if {![file exists $bf]} { fail "no base proof of $a against $b (see $log)" }
        set btext [slurp $bf]
        if {[regexp {SUCCESS!} $btext]} {
            set base proved
        } elseif {[regexp {FAIL!} $btext]} {
            set base failed
        } else {
            fail "the base proof of $a against $b gives no verdict (see $bf)"
        }
        # one miter for all pairs: all proven, or none
        if {$step eq "proved" && $base eq "proved"} {
            set p $n
            set u 0
        } else {
            set p 0
            set u $n
        }
        set note "step $step, base $base, "
    }
    set v [expr {$n > 0 && $u == 0 ? "proved" : "failed"}]
    if {$v eq "failed"} { incr nfail }
    append out "pair $a $b $v matched $n proven $p unproven $u seq $opt(-seq)\n"
    puts stderr "equiv_step.tcl: $a against $b: $note$p of $n pairs proven, [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}
if {$all} { append out "equiv_fail $nfail\n" }
spit $rpt $out
puts -nonewline $out
