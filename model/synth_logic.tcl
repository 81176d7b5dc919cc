#!/usr/bin/env tclsh
# synth_logic.tcl: synthesis check of the logic (rtl/) with Yosys against the kit's typical
# Liberty (sg13g2_stdcell, 1.20 V, 25 C): flattens jetrelock_ctrl, fails on any latch,
# legalises the falling-edge and set flops to the kit's reset flop, maps, checks, and prints
#   cells = N   flops = M   area_um2 = A
# Usage: tclsh model/synth_logic.tcl ?-out DIR?   (log in DIR, default build/synth)
# Exits non-zero on any failure. This is a check while designing, not the OpenROAD flow.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build synth]
if {[lindex $argv 0] eq "-out"} { set out [file normalize [lindex $argv 1]] }
if {![info exists ::env(PDK_ROOT)]} { puts stderr "synth_logic: PDK_ROOT is not set"; exit 1 }
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file exists $lib]} { puts stderr "synth_logic: no Liberty $lib"; exit 1 }
file mkdir $out
set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
set log [file join $out yosys.log]
set script "read_liberty -lib $lib; read_slang [join $srcs] --top jetrelock_ctrl;\
 synth -top jetrelock_ctrl -flatten;\
 select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$sr t:\$_SR_*;\
 dfflegalize -cell \$_DFF_PN0_ 01; dfflibmap -liberty $lib; abc -liberty $lib; opt_clean;\
 hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; check -assert;\
 select -assert-none t:\$_*; tee -o [file join $out stat.txt] stat -liberty $lib"
if {[catch {exec yosys -p $script >& $log}]} {
    puts stderr "synth_logic: yosys failed (see $log)"; exit 1
}
set fh [open [file join $out stat.txt]]; set stat [read $fh]; close $fh
if {![regexp {(\d+)\s+\S+\s+cells} $stat -> cells]} { puts stderr "synth_logic: no cell count in stat"; exit 1 }
set flops 0
foreach {- n} [regexp -all -inline {(\d+)\s+\S+\s+sg13g2_dfrbpq?_\d} $stat] { incr flops $n }
if {![regexp {Chip area for module '\\jetrelock_ctrl': ([0-9.]+)} $stat -> area]} {
    puts stderr "synth_logic: no area in stat"; exit 1
}
if {$flops == 0} { puts stderr "synth_logic: no flops mapped"; exit 1 }
puts "cells = $cells"
puts "flops = $flops"
puts "area_um2 = [format %.0f $area]"
