#!/usr/bin/env tclsh
# cosim.tcl: build the logic for ngspice's d_cosim and write the ngspice include that wires it.
#
# Usage (from the project root, $ROOT):
#   tclsh model/cosim.tcl -out DIR ?-vdd 1.2? ?-edge 40e-12? ?-tco 150e-12? ?-tin 5e-12?
#                         ?-standby NET? ?-drive level|inverter? ?NAME=VALUE ...?
# NAME=VALUE overrides a parameter of jetrelock_ctrl (through tb/jetrelock_cosim.sv), e.g.
#   FINE_PRESET=136 BAND_PRESET=3 KP_TRK=336 KI_TRK=359 NSEL_PRESET=1
# (gains are 12-bit, 0 .. 4095, as `python3 -m measure.loopsim gains` prints them; a value
# outside a parameter's register stops the build). The gains, D_NOM and TRIM_M not given are
# jetrelock_ctrl's own defaults, read from the RTL (`python3 -m measure.loopsim rtl`).
#
# The logic is compiled by Verilator with ngspice's vlnggen script (the model must use
# Verilator by the specification; the transistor loop uses the same build, so both loops run
# the same compiled logic). Writes DIR/jetrelock_cosim.so and DIR/jetrelock_logic.inc.
# The include connects analog nets
#   inputs : ref rstn fb q0 .. q6 up dn            (standby: -standby NET, else held low)
#   outputs: b0 b1 b2 t0 .. t14 l0 .. l3 en_dco en_div s0 s1 lock lol cal_fail
# through adc_bridges (threshold vdd/2, delay -tin) and dac_bridges (0 .. vdd, edges -edge),
# with the logic's output delay -tco. The register port is held inactive (no analog block
# drives it). With -drive inverter the 26 codes and enables (b0 .. s1) are written instead as
# their complements on nets b0_n .. s1_n (dac_bridge levels vdd for 0 and 0 for 1): the inputs
# of the kit inverters through which circuits/pll.spice takes each into its analog block, so the
# analog input carries the code itself; lock, lol and cal_fail stay as they are. The default,
# -drive level, writes every output at its own level (the behavioural model's loop).
# Where the environment names a folder JETRELOCK_LOGIC_CACHE, a library built there from the
# same inputs is taken instead of a new build (see below). Exits non-zero on any failure.

set root [file normalize [file join [file dirname [info script]] ..]]

# tclsh model/cosim.tcl -objcache DIR CXX ARG ...: one compile of a build (see the build
# below), run by make in place of CXX ARG ... (Verilator's OBJCACHE): the object is taken from
# DIR where one was compiled from the same input, else compiled and kept there. The input is
# the compiler's version line, the command line and the source as the compiler's preprocessor
# gives it (every header and macro in it). A command that is no compile to an object (no -c or
# no -o) is run as it is. Where JETRELOCK_SLOTS names a folder (the logic bench sets it), the
# preprocessing and the compile each wait for one of the two lock files slot0, slot1 there, as
# model/run_model.tcl's ngspice does: at most two heavy steps at once among all that share it.
if {[lindex $argv 0] eq "-objcache"} {
    set cmd [lrange $argv 2 end]
    set gate {}
    if {[info exists ::env(JETRELOCK_SLOTS)] && $::env(JETRELOCK_SLOTS) ne ""} {
        set gate [list sh -c {while :; do for s in 0 1; do flock -n -E 75 "$JETRELOCK_SLOTS/slot$s" "$@"; rc=$?; [ $rc -ne 75 ] && exit $rc; done; sleep 0.2; done} sh]
    }
    set oi [lsearch -exact $cmd -o]
    if {"-c" ni $cmd || $oi < 0 || $oi + 1 >= [llength $cmd]} {
        exit [catch {exec {*}$gate {*}$cmd >@stdout 2>@stderr}]
    }
    set obj [lindex $cmd $oi+1]
    # the preprocessor's command: without -c, -o OBJ and the dependency file's -MMD
    set pp {}
    for {set i 0} {$i < [llength $cmd]} {incr i} {
        set a [lindex $cmd $i]
        if {$a eq "-o"} { incr i; continue }
        if {$a in {-c -MMD -MD -MP}} continue
        lappend pp $a
    }
    set ppf $obj.objcache.i
    if {[catch {
        exec {*}$gate {*}$pp -E -o $ppf 2>@stderr
        set kf $obj.objcache.key
        set fh [open $kf w]
        puts $fh [lindex [split [exec [lindex $cmd 0] --version] \n] 0]
        puts $fh $cmd
        puts $fh [lindex [exec sha256sum $ppf] 0]
        close $fh
        set key [lindex [exec sha256sum $kf] 0]
        file delete $ppf $kf
    } err]} {
        puts stderr "cosim.tcl: the object cache's key for $obj: $err"; exit 1
    }
    set cdir [lindex $argv 1]
    set cobj [file join $cdir $key.o]
    if {[file exists $cobj]} {
        file copy -force $cobj $obj
        exit 0
    }
    if {[catch {exec {*}$gate {*}$cmd >@stdout 2>@stderr}]} { exit 1 }
    set tmp $cobj.[pid].tmp
    file copy -force $obj $tmp
    file rename -force $tmp $cobj
    exit 0
}

array set opt {-out "" -vdd 1.2 -edge 40e-12 -tco 150e-12 -tin 5e-12 -standby "" -drive level}
set gen {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[info exists opt($a)]} {
        incr i
        if {$i >= [llength $argv]} { puts stderr "cosim.tcl: $a needs a value"; exit 2 }
        set opt($a) [lindex $argv $i]
    } elseif {[regexp {^([A-Z_][A-Z0-9_]*)=(-?[0-9]+)$} $a -> k v]} {
        lappend gen $k $v
    } else {
        puts stderr "cosim.tcl: unknown argument '$a'"
        exit 2
    }
}
if {$opt(-out) eq ""} { puts stderr "cosim.tcl: -out DIR is required"; exit 2 }
if {$opt(-drive) ni {level inverter}} {
    puts stderr "cosim.tcl: -drive must be level or inverter, got '$opt(-drive)'"; exit 2
}
foreach k {-vdd -edge -tco -tin} {
    if {![string is double -strict $opt($k)] || $opt($k) <= 0} {
        puts stderr "cosim.tcl: $k must be a positive number, got '$opt($k)'"; exit 2
    }
}
set known {BAND_PRESET FINE_PRESET KP_ACQ KI_ACQ KP_TRK KI_TRK NSEL_PRESET GEAR_EN
           SAT_STEPS SAT_I LOCK_N TRK_N LOL_N CAL_EN TRIM_EN D_NOM SEARCH_M TRIM_M}
foreach {k v} $gen {
    if {$k ni $known} { puts stderr "cosim.tcl: no parameter $k (known: $known)"; exit 2 }
}
# The gains, D_NOM and TRIM_M not given are the top's own defaults, read from
# rtl/jetrelock_ctrl.sv (measure.loopsim rtl): the wrapper holds no copy of them.
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set ::env(PYTHONPATH) [expr {[info exists ::env(PYTHONPATH)] ? "$root:$::env(PYTHONPATH)" : $root}]
if {[catch {exec $py -m measure.loopsim rtl 2>@1} rtl]} {
    puts stderr "cosim.tcl: the RTL's defaults: $rtl"; exit 1
}
set given [dict keys $gen]
foreach k {KP_ACQ KI_ACQ KP_TRK KI_TRK D_NOM TRIM_M} {
    if {![regexp -line [format {^%s=(\d+)$} $k] $rtl -> v]} {
        puts stderr "cosim.tcl: no $k in the RTL's defaults: $rtl"; exit 1
    }
    if {$k ni $given} { lappend gen $k $v }
}

set out [file normalize $opt(-out)]
set vl [file join $out vl]
file delete -force $vl
file mkdir $vl

# ---- Verilator build through vlnggen ----
set srcs [lsort [glob -directory [file join $root rtl] *.sv]]
lappend srcs [file join $root tb jetrelock_cosim.sv]
# --x-initial-edge: rstn low from time 0 must still reset the flops (the first evaluation
# would otherwise see no falling edge of rst_n, and every register would start at 0).
set vargs [list --top-module jetrelock_cosim -Wall --x-initial-edge -j 2]   ;# at most 2 jobs
foreach {k v} $gen { lappend vargs -G$k=$v }
set log [file join $out vlnggen.log]
# Where JETRELOCK_LOGIC_CACHE names a folder (the logic bench sets it), a library built there
# from the same inputs is taken in place of a new build: the key is a SHA-256 of the
# Verilator and ngspice versions, the build's arguments (top, flags, parameters) and each
# source's name and content. The library does not depend on -vdd, -edge, -tco or -tin (only
# the include written below does). Without the variable every run builds.
set cached ""
if {[info exists ::env(JETRELOCK_LOGIC_CACHE)] && $::env(JETRELOCK_LOGIC_CACHE) ne ""} {
    set cdir [file normalize $::env(JETRELOCK_LOGIC_CACHE)]
    file mkdir $cdir
    if {[catch {
        set keytext "[exec verilator --version]\n[lindex [split [exec ngspice --version] \n] 1]\n$vargs\n"
        foreach f $srcs { append keytext "[file tail $f] [lindex [exec sha256sum $f] 0]\n" }
        set kf [file join $out vl_key.txt]
        set fh [open $kf w]; puts -nonewline $fh $keytext; close $fh
        set key [lindex [exec sha256sum $kf] 0]
    } err]} {
        puts stderr "cosim.tcl: the build's cache key: $err"; exit 1
    }
    set cached [file join $cdir $key.so]
}
# With the cache, each compile of a build goes through the object cache in its folder obj
# (Verilator's OBJCACHE, the -objcache mode above): the Verilator runtime's objects
# (verilated.o, verilated_threads.o), the shim's and main's, the same for every parameter set,
# are compiled once, and only the design's own (Vlng__ALL.o) for each set. By hand, 2026-12-21,
# the machine loaded: the first build 13.4 s wall and 21.2 s of CPU, the next two (N = 16, 24)
# 7.2 and 8.1 s wall, 7.0 and 7.6 s of CPU; each library the same file as without the cache.
if {$cached ne "" && [file exists $cached]} {
    file copy -force $cached [file join $out jetrelock_cosim.so]
    set fh [open $log w]; puts $fh "cosim.tcl: the library of an identical build ($cached)"; close $fh
} else {
    if {$cached ne ""} {
        set odir [file join $cdir obj]
        file mkdir $odir
        # make splits OBJCACHE at spaces: none of its words may hold one
        set ocmd [list [info nameofexecutable] [file normalize [info script]] -objcache $odir]
        foreach w $ocmd {
            if {[regexp {\s} $w]} { puts stderr "cosim.tcl: the object cache's path holds a space: $w"; exit 1 }
        }
        set ::env(OBJCACHE) [join $ocmd " "]
        # the compiles run in the build's own folder: the lock files' folder by its full name
        if {[info exists ::env(JETRELOCK_SLOTS)] && $::env(JETRELOCK_SLOTS) ne ""} {
            set ::env(JETRELOCK_SLOTS) [file normalize $::env(JETRELOCK_SLOTS)]
        }
    }
    set cwd [pwd]
    cd $vl
    set rc [catch {exec ngspice -- vlnggen {*}$vargs {*}$srcs >& $log} err]
    cd $cwd
    set logtext [read [set fh [open $log]]][close $fh]
    # vlnggen names the library after the first argument ending in ".v"; with SystemVerilog
    # sources there is none and it writes a file named ".so".
    set so [file join $vl .so]
    if {$rc || [regexp -line {^%Error} $logtext] || ![file exists $so]} {
        puts stderr "cosim.tcl: Verilator build failed (see $log)"
        exit 1
    }
    file rename -force $so [file join $out jetrelock_cosim.so]
    if {$cached ne ""} {
        file copy -force [file join $out jetrelock_cosim.so] $cached.[pid].tmp
        file rename -force $cached.[pid].tmp $cached
    }
}

# ---- ngspice include ----
set in_nets  [list ref rstn fb q0 q1 q2 q3 q4 q5 q6 up dn]
set out_nets [list b0 b1 b2]
for {set i 0} {$i < 15} {incr i} { lappend out_nets t$i }
lappend out_nets l0 l1 l2 l3 en_dco en_div s0 s1 lock lol cal_fail
if {[llength $out_nets] != 29} { puts stderr "cosim.tcl: output list"; exit 1 }
# din order: ref rstn fb q0..q6 up dn standby reg_en reg_we reg_addr[3:0] reg_wdata[7:0]
set dins {}
foreach n $in_nets { lappend dins lg_d_$n }
lappend dins lg_d_standby
for {set i 0} {$i < 14} {incr i} { lappend dins lg_d_zero }
if {[llength $dins] != 27} { puts stderr "cosim.tcl: input list"; exit 1 }
set douts {}
foreach n $out_nets { lappend douts lg_q_$n }

set vdd $opt(-vdd)
set vth [expr {$vdd / 2.0}]
set f [open [file join $out jetrelock_logic.inc] w]
puts $f "* jetrelock logic (jetrelock_ctrl through tb/jetrelock_cosim.sv) for d_cosim, Verilator."
puts $f "* Generated by model/cosim.tcl: do not edit."
puts $f "* Overrides: [expr {[llength $gen] ? $gen : {none}}]"
puts $f "* Inputs : [join $in_nets] (threshold $vth V, delay $opt(-tin) s)"
if {$opt(-drive) eq "inverter"} {
    # the 26 driven nets as complements (see the header); the status outputs at their level
    set drv_q [lrange $douts 0 25]
    set drv_n {}
    foreach n [lrange $out_nets 0 25] { lappend drv_n ${n}_n }
    puts $f "* Outputs: [join $drv_n] as complements (0 V for 1, $vdd V for 0), [join [lrange $out_nets 26 end]]\
 (0 .. $vdd V); edges $opt(-edge) s, logic delay $opt(-tco) s"
} else {
    puts $f "* Outputs: [join $out_nets] (0 .. $vdd V, edges $opt(-edge) s, logic delay $opt(-tco) s)"
}
puts $f "a_lg_in \[[join $in_nets]\] \[[join [lrange $dins 0 11]]\] lg_adc"
if {$opt(-standby) ne ""} {
    puts $f "a_lg_stby \[$opt(-standby)\] \[lg_d_standby\] lg_adc"
} else {
    puts $f "a_lg_stby \[0\] \[lg_d_standby\] lg_adc"
}
puts $f "a_lg_zero \[0\] \[lg_d_zero\] lg_adc"
puts $f "a_lg_logic \[[join $dins]\] \[[join $douts]\] null lg_cosim"
if {$opt(-drive) eq "inverter"} {
    puts $f "a_lg_outn \[[join $drv_q]\] \[[join $drv_n]\] lg_dacn"
    puts $f "a_lg_out \[[join [lrange $douts 26 end]]\] \[[join [lrange $out_nets 26 end]]\] lg_dac"
    puts $f ".model lg_dacn dac_bridge (out_low=$vdd out_high=0 out_undef=$vth input_load=1e-15"
    puts $f "+ t_rise=$opt(-edge) t_fall=$opt(-edge))"
} else {
    puts $f "a_lg_out \[[join $douts]\] \[[join $out_nets]\] lg_dac"
}
puts $f ".model lg_adc adc_bridge (in_low=$vth in_high=$vth rise_delay=$opt(-tin) fall_delay=$opt(-tin))"
puts $f ".model lg_dac dac_bridge (out_low=0 out_high=$vdd out_undef=$vth input_load=1e-15"
puts $f "+ t_rise=$opt(-edge) t_fall=$opt(-edge))"
puts $f ".model lg_cosim d_cosim simulation=\"[file join $out jetrelock_cosim.so]\" delay=$opt(-tco)"
close $f
puts "cosim.tcl: wrote [file join $out jetrelock_cosim.so] and [file join $out jetrelock_logic.inc]"
