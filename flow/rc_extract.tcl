# rc_extract.tcl: OpenRCX extraction of the routed layout at one interconnect corner (openroad,
# after the stock flow's final stage; flow/run.tcl runs it for the maximal and the minimal
# corner). Environment:
#   JR_ODB       the routed database (6_final.odb)
#   JR_RULES     the flow's own rules (the platform's rcx_patterns.rules, equal to the kit's
#                libs.tech/librelane/openrcx/IHP_rcx_patterns.rules): the nominal that the
#                flow's final report extracts with, and that its layer RC was fitted to
#   JR_KIT_NOM, JR_KIT_CORNER   the kit's other rule set of the same folder, nominal and the
#                corner (ihp-sg13g2.nom|max|min.magic.rules)
#   JR_SPEF      the SPEF to write (JR_SPEF.rules: the corner's rules)
# The corner's rules are the flow's, each row's coupling, fringe and resistance columns scaled
# by the median ratio, over the kit's tables, of that column at the corner to its nominal
# (printed: about 1.10 / 1.15 / 1.17 at max, 0.9 / 0.85 / 0.83 at min). The kit's magic set
# is not taken as it stands: its nominal gives 2.6 times the flow's capacitance on this layout
# (139.8 against 54.5 pF over 11,637 nets, 2026-12-21), and its own corners lie +11 % and -12 %
# from that nominal (155.7 and 122.6 pF); the corners here keep the flow's calibration and
# take the kit's spread.
proc jr_fail {msg} { puts stderr "rc_extract.tcl: $msg"; exit 1 }
foreach v {JR_ODB JR_RULES JR_KIT_NOM JR_KIT_CORNER JR_SPEF} {
    if {![info exists ::env($v)]} { jr_fail "$v is not set" }
}
foreach v {JR_ODB JR_RULES JR_KIT_NOM JR_KIT_CORNER} {
    if {![file readable $::env($v)]} { jr_fail "no $::env($v)" }
}
proc lines {f} { set fh [open $f]; set t [read $fh]; close $fh; return [split $t \n] }
proc row4 {line} {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] != 4} { return {} }
    foreach x $w { if {![string is double -strict $x]} { return {} } }
    return $w
}
proc median {l} {
    set l [lsort -real $l]
    set n [llength $l]
    if {$n == 0} { jr_fail "no ratios to take a median of" }
    return [expr {$n % 2 ? [lindex $l [expr {$n / 2}]] :
                  ([lindex $l [expr {$n / 2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}]
}
set nom [lines $::env(JR_KIT_NOM)]
set cor [lines $::env(JR_KIT_CORNER)]
if {[llength $nom] != [llength $cor]} { jr_fail "the kit's nominal and corner rules differ in length" }
set r1 {}; set r2 {}; set r3 {}
foreach a $nom b $cor {
    set p [row4 $a]; set q [row4 $b]
    if {$p eq "" || $q eq "" || [lindex $p 0] != [lindex $q 0]} { continue }
    foreach i {1 2 3} {
        if {[lindex $p $i] > 0} { lappend r$i [expr {[lindex $q $i] / double([lindex $p $i])}] }
    }
}
set k [list 1.0 [median $r1] [median $r2] [median $r3]]
puts [format "rc_extract: scale coupling %.4f fringe %.4f resistance %.4f (%d, %d, %d rows)" \
    [lindex $k 1] [lindex $k 2] [lindex $k 3] [llength $r1] [llength $r2] [llength $r3]]
set out {}
set nscaled 0
foreach line [lines $::env(JR_RULES)] {
    set p [row4 $line]
    if {$p eq ""} { lappend out $line; continue }
    set w {}
    foreach x $p f $k { lappend w [format %.6g [expr {$x * $f}]] }
    lappend out [join $w " "]
    incr nscaled
}
if {$nscaled < 1000} { jr_fail "only $nscaled rows scaled in $::env(JR_RULES)" }
set rules "$::env(JR_SPEF).rules"
set fh [open $rules w]; puts -nonewline $fh [join $out \n]; close $fh

read_db $::env(JR_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $::env(JR_SPEF)
if {![file exists $::env(JR_SPEF)] || [file size $::env(JR_SPEF)] == 0} {
    jr_fail "no SPEF written"
}
puts "rc_extract: $::env(JR_SPEF)"
