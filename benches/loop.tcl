#!/usr/bin/env tclsh
# loop.tcl: the closed loop of jetrelock on transistors at one corner (signoff bench `loop`).
#
# Run by signoff from the project's root, once for each corner, with SIGNOFF_HEADER (the corner's
# model lines and parameters), SIGNOFF_NETLIST (the listed blocks' subcircuits) and SIGNOFF_DIR
# (this run's folder). Everything below is simulated at that corner; nothing is read from an
# earlier run or a cache:
#   1. tdc      the TDC deck of the tdc bench (benches/tdc.sp): mean step and centre here.
#   2. tuning   the DCO and DAC deck of the tuning bench (benches/tuning.sp): the band and
#               fine code for 2.0 GHz, the code 0.3% above it, and the oscillator gain here.
#   3. logic    the logic built for d_cosim (model/cosim.tcl) with those presets and with the
#               loop gains that the gain formula (measure/loopsim.py) gives for that gain and step.
#   4. pre      the whole transistor deck with the logic held in reset (codes at the presets):
#               32 ns for the DCO's frequency at the preset in this deck (the preset is corrected
#               by the oscillator gain where it misses the target offset by more than a quarter
#               LSB), then 52 ns for the feedback edge to align to.
#   5. run      the same deck with the reference phased so that the first compared edge has a
#               phase error of about +100 ps, the logic released just before it, and 45 reference
#               cycles after it.
# It prints lock_cycles, hold_err_steps, power_mw and start_error_ps (measure/loop.py,
# measure/power.py) and the block figures it used, and exits non-zero when any step fails.
#
# Usage: tclsh benches/loop.tcl ?-cycles 45? ?-perr0 100e-12? ?-foff 0.003?

proc fail {msg} { puts stderr "loop.tcl: $msg"; exit 1 }
proc note {msg} { puts "# $msg" }

set root [pwd]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set (run through signoff)" }
}
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set hdr $::env(SIGNOFF_HEADER)
set net $::env(SIGNOFF_NETLIST)
set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set vcc [expr {[info exists ::env(SIGNOFF_VCC)] ? $::env(SIGNOFF_VCC) : 2.5}]
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

array set opt {-cycles 45 -perr0 100e-12 -foff 0.003 -ftarget 2.0e9 -ndiv 20 -tref 10e-9}
foreach {k v} $argv {
    if {![info exists opt($k)]} { fail "unknown option $k" }
    if {![string is double -strict $v]} { fail "$k needs a number" }
    set opt($k) $v
}
set t0 [clock milliseconds]

# ---- running ngspice ----
# Each step has its own folder with a .spiceinit that loads the kit's compiled device models.
proc spiceinit {d} {
    global kit
    set f [open [file join $d .spiceinit] w]
    foreach m {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi '[file join $kit libs.tech ngspice osdi $m.osdi]'"
    }
    close $f
}

# Compose a deck: title, the corner's header, the blocks, the kit's cells, then the body.
proc deck {name body} {
    global dir hdr net stdcells corner
    set d [file join $dir $name]
    file mkdir $d
    spiceinit $d
    set f [open [file join $d deck.sp] w]
    puts $f "* jetrelock $name at corner $corner (written by benches/loop.tcl)"
    puts $f ".include $hdr"
    puts $f ".include $stdcells"
    puts $f ".include $net"
    puts $f $body
    puts $f ".end"
    close $f
    return $d
}

# Run one deck in its folder; any ngspice error, abort or failed measure fails the bench.
proc ngspice {d} {
    set log [file join $d run.log]
    set cwd [pwd]
    cd $d
    set t [clock milliseconds]
    set rc [catch {exec ngspice -b deck.sp >& $log} err]
    cd $cwd
    set text [read [set fh [open $log]]][close $fh]
    foreach pat {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)timestep too small}
                 {(?i)^\s*meas.*failed} {(?i)no such (vector|file)} {(?i)could not find}
                 {(?i)operating point could not}} {
        if {[regexp -line -- $pat $text line]} { fail "ngspice in $d: $line" }
    }
    if {$rc} { fail "ngspice in $d exited with an error: [string range $err 0 200]" }
    note "[file tail $d]: ngspice [expr {([clock milliseconds] - $t) / 1000.0}] s"
    return $text
}

# Read `name = number` lines printed by a command into an array.
proc figures {text arrName} {
    upvar $arrName A
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} \
                $line -> k v]} { set A($k) $v }
    }
}

proc python {args} {
    global py root
    if {[catch {exec $py {*}$args 2>@1} out]} { fail "$py $args: $out" }
    return $out
}

# The text of a committed bench deck without its title line, with some lines replaced: each
# pattern must match exactly once, so a changed deck fails here rather than running unreduced.
proc bench_text {file subs} {
    global root
    set fh [open [file join $root benches $file]]
    set text [read $fh]
    close $fh
    set text [join [lrange [split $text \n] 1 end] \n]
    foreach {pat rep} $subs {
        set n [regsub -all -line -- $pat $text $rep text]
        if {$n != 1} { fail "benches/$file: '$pat' matched $n times, not once" }
    }
    return $text
}

# TDC step and centre: the tdc bench's deck with a coarser sweep (6 ps a cycle from -150 ps,
# 52 cycles to +160 ps), which still crosses all seven transitions at every corner.
proc tdc_figures {} {
    global py root
    set text [bench_text tdc.sp [list \
        {^vfs fsrc .*$} {vfs fsrc 0 pulse(0 {vdd} 0.85n 60p 60p 4.94n 10.006n)} \
        {^tran .*$} {tran 10p 0.54u 0 100p}]]
    set d [deck tdc $text]
    ngspice $d
    set out [python -m measure.tdc [file join $d tdc.txt]]
    array set A {}
    figures $out A
    foreach k {step_ps centre_ps monotonic} {
        if {![info exists A($k)]} { fail "measure.tdc printed no $k: $out" }
    }
    if {$A(monotonic) != 1} { fail "the TDC code is not monotonic at this corner: $out" }
    return [list step_ps $A(step_ps) centre_ps $A(centre_ps)]
}

# Band, code and preset: the tuning bench's deck as it is (every band at its lowest and highest
# fine code, then two codes 16 apart around the target in the band that centres it best).
proc dco_figures {f_target foff} {
    global py root
    set d [deck tune [bench_text tuning.sp {}]]
    ngspice $d
    set out [python -m measure.loopbench presets $d --target-ghz [expr {$f_target / 1e9}] \
                --foff $foff]
    array set A {}
    figures $out A
    foreach k {band code preset kdco_mhz} {
        if {![info exists A($k)]} { fail "measure.loopbench printed no $k: $out" }
    }
    return [array get A]
}

# ---- 1. TDC step and centre at this corner ----
set tdc [tdc_figures]
# ---- 2. band and codes for the target frequency at this corner ----
set dco [dco_figures $opt(-ftarget) $opt(-foff)]
array set T $tdc
array set D $dco
note "tdc step $T(step_ps) ps, centre $T(centre_ps) ps; band $D(band), code $D(code) for\
 [expr {$opt(-ftarget) / 1e9}] GHz, preset $D(preset), kdco $D(kdco_mhz) MHz/LSB"

# ---- 3. the logic with these presets and gains ----
set fref [expr {1.0 / $opt(-tref)}]
set g [python -m measure.loopsim gains --kdco [expr {$D(kdco_mhz) * 1e6}] \
          --step [expr {$T(step_ps) * 1e-12}] --ndiv $opt(-ndiv) --fref $fref --clamp-acq]
set gen {}
foreach line [split $g \n] {
    if {[regexp {^(K[PI]_(ACQ|TRK))=([0-9]+)$} $line -> k - v]} { lappend gen $k=$v }
}
if {[llength $gen] != 4} { fail "gain formula gave '$g'" }
foreach line [split $g \n] { if {[string match "# clamped*" $line]} { note "gain [string range $line 2 end]" } }
set nsel [dict get {16 0 20 1 24 2} [expr {int($opt(-ndiv))}]]
lappend gen BAND_PRESET=$D(band) NSEL_PRESET=$nsel
proc build_logic {tag preset} {
    global root dir vdd gen
    set ldir [file join $dir logic_$tag]
    if {[catch {exec tclsh [file join $root model cosim.tcl] -out $ldir -vdd $vdd {*}$gen \
            FINE_PRESET=$preset 2>@1} msg]} {
        fail "logic build: $msg"
    }
    note "logic $tag: $gen FINE_PRESET=$preset"
    return [file join $ldir jetrelock_logic.inc]
}

# ---- the transistor deck ----
# ref: a 100 MHz pulse with 50 ps edges through 50 ohm into a kit buffer on a bench supply
# (its power is the bench's, not the IP's); each phase output loaded by 20 fF (its next stage).
proc loop_body {inc tdel trel tstop {vectors {v(ref) v(fb) i(vvdd) i(vvcc) fine}}} {
    global root vdd
    set clks {}
    set loads {}
    for {set i 0} {$i < 8} {incr i} {
        lappend clks clk$i
        append loads "Cload$i clk$i 0 20f\n"
    }
    set codes "b0 b1 b2"
    for {set i 0} {$i < 15} {incr i} { append codes " t$i" }
    append codes " l0 l1 l2 l3 en_dco en_div s0 s1"
    set fine "(v(l0)+2*v(l1)+4*v(l2)+8*v(l3)"
    for {set i 0} {$i < 15} {incr i} { append fine "+16*v(t$i)" }
    append fine ")/$vdd"
    return "
.include [file join $root circuits pll.spice]
.include $inc
Vvdd vdd 0 \{vdd\}
Vvcc vcc 0 \{vcc\}
Vbench vddb 0 \{vdd\}
Vref refsrc 0 PULSE(0 \{vdd\} $tdel 50p 50p 4.95n 10n)
Rref refsrc refin 50
Xrefdrv ref refin vddb 0 sg13g2_buf_4
Vrst rstn 0 PWL(0 0 $trel 0 [expr {$trel + 50e-12}] \{vdd\})
Xpll vdd vcc 0 ref [join $clks] $codes q0 q1 q2 q3 q4 q5 q6 up dn fb pll
* operating point: the bandgap's hints (circuits/bgr.spice), raised gmin as in the block benches
.nodeset v(xpll.xbgr.x)=0.76 v(xpll.xbgr.p)=0.75 v(xpll.xbgr.z)=1.54 v(xpll.xbgr.q)=1.6
.nodeset v(xpll.xbgr.y)=1.52 v(xpll.xbgr.s1)=0.02 v(xpll.xbgr.s2)=0.01
* and the bias lines' (ib_div into three npn diodes, ib_dac one hv-PMOS Vgs under vcc, the tails)
.nodeset v(xpll.ib_div)=0.88 v(xpll.ib_dac)=1.72 v(xpll.itune)=1.0 v(xpll.ineg)=0.8
* start-up: the logic's outputs are 0 at the operating point (before its first evaluation), so
* the ring is disabled there and starts, from its own start-up imbalance, when the logic's reset
* drives en_dco high at its first evaluation
$loads
* The operating point of the whole loop (about 750 MOSFETs, 75 npn) needs more than the block
* benches: 1 GOhm from every node to ground (2.5 nA at vcc, against microamps of bias) keeps
* the matrix regular while the flops' internal nodes are undecided, and more DC iterations and
* source steps let the stepping finish (docs/failures/loop-operating-point.md).
.options method=trap gmin=1e-10 rshunt=1e9 itl1=400 srcsteps=40
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p $tstop 0 10p
let fine = $fine
let vd = v(xpll.divp) - v(xpll.divn)
wrdata loop.txt [join $vectors]
.endc
"
}

# ---- 4. pre-runs: the DCO's frequency at the preset, and the feedback edge to align to ----
# The logic is held in reset (codes at the presets) in both. First 32 ns: the DCO's frequency at
# the tuning deck's preset, in this deck, from the divider output pair after 16 ns. This window
# is too early: the frequency at a code still creeps up by about 1.5% over the next tens of ns
# (docs/failures/loop-preset-settling.md), so the corrected preset overshoots. Where it
# misses the target offset by more than a quarter LSB (the tuning deck's interpolation and the
# loop's own loads move it a little), the preset is corrected by the oscillator gain. Then 52 ns
# with the preset that the run uses: the first 30 ns let the level shifter's AC-coupled bias
# and the counter settle, and the feedback edge after 30 ns is the one the reference is phased
# against; the feedback period there gives the frequency at the preset once more.
set ftgt [expr {$opt(-ftarget) * (1.0 + $opt(-foff))}]
set preset $D(preset)
set inc [build_logic 1 $preset]
set d [deck freq [loop_body $inc 0 1 32e-9 {vd}]]
ngspice $d
set out [python -m measure.loopbench freq [file join $d loop.txt] --vector vd --after-ns 16]
array set F {}
figures $out F
if {![info exists F(f_hz)]} { fail "frequency run: no f_hz: $out" }
set dcode [expr {($ftgt - $F(f_hz)) / ($D(kdco_mhz) * 1e6)}]
note "frequency run: preset $preset gives [format %.6g [expr {$F(f_hz) / 1e9}]] GHz,\
 [format %+.2f $dcode] LSB to the target"
if {abs($dcode) > 0.25} {
    set preset [expr {int(round($preset + $dcode))}]
    if {$preset < 0 || $preset > 255} { fail "corrected preset $preset is outside the fine range" }
    set inc [build_logic 2 $preset]
}
set d [deck pre [loop_body $inc 0 1 52e-9 {v(ref) v(fb)}]]
ngspice $d
set out [python -m measure.loopbench edge [file join $d loop.txt] --vector v(fb) --after-ns 30]
array set E {}
figures $out E
foreach k {edge_s period_s} {
    if {![info exists E($k)]} { fail "pre-run: no $k: $out" }
}
set fbe $E(edge_s)
# the reference's delay from its source to the detector input (source edges at 0, 10, 20 ns ...)
set out [python -m measure.loopbench edge [file join $d loop.txt] --vector v(ref) --after-ns 30]
array set R {}
figures $out R
if {![info exists R(edge_s)]} { fail "pre-run: no reference edge: $out" }
set tref_delay [expr {fmod($R(edge_s), $opt(-tref))}]
set fpre [expr {$opt(-ndiv) / $E(period_s)}]
note "pre-run: preset $preset gives [format %.6g [expr {$fpre / 1e9}]] GHz"
set foff_pct [expr {100.0 * ($fpre / $opt(-ftarget) - 1)}]
# the compared reference edge: phase error t_fb - t_ref - centre = perr0
set tcmp [expr {$fbe - $T(centre_ps) * 1e-12 - $opt(-perr0)}]
set tdel [expr {fmod($tcmp - $tref_delay, $opt(-tref))}]
set trel [expr {$tcmp - 2e-9}]
set tstop [expr {$tcmp + ($opt(-cycles) + 0.6) * $opt(-tref)}]
note "alignment: fb edge [format %.4g $fbe] s, compared ref edge [format %.4g $tcmp] s,\
 reference path delay [format %.3g [expr {$tref_delay * 1e12}]] ps"

# ---- 5. the closed-loop run ----
set d [deck run [loop_body $inc $tdel $trel $tstop]]
ngspice $d
set tab [file join $d loop.txt]
set out [python -m measure.loop $tab --centre-ps $T(centre_ps) --step-ps $T(step_ps) \
            --t-start-ns [expr {($tcmp - 1e-9) * 1e9}] --cycles [expr {int($opt(-cycles))}]]
array set L {}
figures $out L
foreach k {lock_cycles locked hold_err_steps start_error_ps} {
    if {![info exists L($k)]} { fail "measure.loop printed no $k: $out" }
}
# power from both supplies over the last 15 reference cycles of the record
set pw [python -m measure.power $tab --supply $vdd=i(vvdd) --supply $vcc=i(vvcc) --last-cycles 15]
array set P {}
figures $pw P
if {![info exists P(power_mw)]} { fail "measure.power printed no power_mw: $pw" }
# the lock transient's picture (not a figure: a failure to draw it is reported, not judged)
if {[catch {exec $py -m measure.plot_lock $tab [file join $dir lock.png] --centre-ps $T(centre_ps) \
           --step-ps $T(step_ps) --t-start-ns [expr {($tcmp - 1e-9) * 1e9}] 2>@1} msg]} {
    note "lock plot not written: $msg"
}

puts "lock_cycles = $L(lock_cycles)"
puts "hold_err_steps = $L(hold_err_steps)"
puts "start_error_ps = $L(start_error_ps)"
# the power row is the power of the locked loop: printed only where the run locked
if {[info exists L(locked)] && $L(locked) == 1} {
    puts "power_mw = $P(power_mw)"
} else {
    note "not locked: power_mw is not printed (the last 15 cycles drew $P(power_mw) mW unlocked)"
}
puts "preset_offset_pct = [format %.4f $foff_pct]"
puts "fine_preset = $preset"
puts "tdc_step_ps = $T(step_ps)"
puts "tdc_centre_ps = $T(centre_ps)"
puts "kdco_mhz = $D(kdco_mhz)"
puts "band = $D(band)"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
note "wall time [expr {([clock milliseconds] - $t0) / 60000.0}] min on one ngspice thread"
