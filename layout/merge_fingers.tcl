#!/usr/bin/env tclsh
# merge_fingers.tcl: the DCO's extraction with its parallel MOSFET fingers merged, the netlist
# that the closed loop and the other benches of the whole IP simulate (the dco's `extracted`).
#
# Usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#   IN   the Magic extraction of the drawn DCO (capacitance only) with the schematic's net names
#        and the npn13G2 devices as the kit models them (layout/build.sh writes it with the
#        sign-off tool's extract command into build/layout/extracted/dco.spice)
#   OUT  the same netlist where the MOSFETs that share all four nets, their model and their
#        length are one device: widths and the drain and source areas and perimeters summed
#        (a finger with its drain and source exchanged counts with its areas exchanged too), as
#        Magic's `ext2spice merge` does. Every capacitor, resistor and npn is kept as it is.
#
# Why: the drawn layout splits the wide devices into fingers (the tail switches, the buffers'
# inverters, the start-up devices), 106 MOSFETs in all; each is a PSP103 instance, and the
# device evaluation is most of a transistor transient's time. Merged there are 52, with the same
# nets, the same total width and diffusion, and all of the extraction's capacitance. A finger's
# width here is 2 to 10 um, far above the PSP103 narrow-width range, so one device of the summed
# width carries the same current as its fingers together (the checks of this netlist against the
# schematic merge parallel devices the same way).
if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"; exit 2 }
lassign $argv in out
set fh [open $in]
set text [read $fh]
close $fh
# join continuation lines
regsub -all {\n\+} $text { } text

proc num {s} {
    # a SPICE number with an SI suffix (u, n, p, f, m, k) in SI units
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $s -> v u]} {
        puts stderr "merge_fingers.tcl: can't read the number '$s'"; exit 1
    }
    set m [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    set u [string tolower $u]
    if {![dict exists $m $u]} { puts stderr "merge_fingers.tcl: unknown suffix in '$s'"; exit 1 }
    return [expr {$v * [dict get $m $u]}]
}

set lines {}
set order {}
set nmos 0
set top 0
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^\.subckt\s+dco\s} $line]} { set top 1 }
    if {$top && [llength $w] >= 6 && [regexp -nocase {^x} [lindex $w 0]] &&
            [regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} [lindex $w 5]]} {
        lassign $w name d g s b model
        array unset P
        foreach kv [lrange $w 6 end] {
            if {![regexp {^([a-zA-Z_]+)=(.+)$} $kv -> k v]} {
                puts stderr "merge_fingers.tcl: can't read '$kv' in: $line"; exit 1
            }
            set P([string tolower $k]) $v
        }
        foreach k {w l ad as pd ps} {
            if {![info exists P($k)]} { puts stderr "merge_fingers.tcl: no $k in: $line"; exit 1 }
        }
        set extra {}
        foreach k [lsort [array names P]] {
            if {$k ni {w l ad as pd ps}} { lappend extra $k=$P($k) }
        }
        incr nmos
        # the key: the model, length, gate, bulk, other parameters and the drain/source pair in
        # one order (the first finger's order is kept)
        set key [list $model [num $P(l)] $g $b $extra [lsort [list $d $s]]]
        if {![info exists M($key)]} {
            set M($key) [list $name $d $s [num $P(w)] [num $P(ad)] [num $P(as)] [num $P(pd)] [num $P(ps)] $P(l) $extra 1]
            lappend lines [list dev $key]
        } else {
            lassign $M($key) n0 d0 s0 W AD AS PD PS L0 X0 k
            if {$d eq $d0} {
                set ad [num $P(ad)]; set as [num $P(as)]; set pd [num $P(pd)]; set ps [num $P(ps)]
            } else {
                set ad [num $P(as)]; set as [num $P(ad)]; set pd [num $P(ps)]; set ps [num $P(pd)]
            }
            set M($key) [list $n0 $d0 $s0 [expr {$W + [num $P(w)]}] [expr {$AD + $ad}] [expr {$AS + $as}] \
                             [expr {$PD + $pd}] [expr {$PS + $ps}] $L0 $X0 [incr k]]
        }
        continue
    }
    lappend lines [list text $line]
}
if {!$nmos} { puts stderr "merge_fingers.tcl: no MOSFET in the dco of $in"; exit 1 }
set o [open $out w]
set merged 0
foreach item $lines {
    lassign $item kind v
    if {$kind eq "text"} {
        puts $o $v
        if {[regexp -nocase {^\* dco, extracted by} $v]} {
            puts $o "* (the parallel MOSFET fingers merged by layout/merge_fingers.tcl)"
        }
        continue
    }
    lassign $M($v) n0 d0 s0 W AD AS PD PS L0 X0 k
    lassign $v model - g b
    incr merged
    puts $o [format "%s %s %s %s %s %s ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu w=%.6gu l=%s%s" $n0 $d0 $g $s0 $b \
                 $model [expr {$AD * 1e12}] [expr {$PD * 1e6}] [expr {$AS * 1e12}] [expr {$PS * 1e6}] \
                 [expr {$W * 1e6}] $L0 [expr {[llength $X0] ? " [join $X0]" : ""}]]
}
close $o
puts "merge_fingers.tcl: $nmos MOSFETs of the dco merged into $merged ($out)"
