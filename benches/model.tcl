#!/usr/bin/env tclsh
# model.tcl: the behavioural loop model at one corner (signoff bench `model`).
#
# Run by signoff from the project's root, once for each corner, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VCC and SIGNOFF_TEMP set.
# One step after the other, on one thread; nothing is read from an earlier run:
#   1. blocks  benches/blocks.tcl measures the blocks through the corner's header and netlist:
#              the TDC's step and centre, every band's frequency at code 128 and its gain, the
#              DCO's drift for a 10 C change, the divider chain's delay and the first feedback
#              edge after the dividers' restart (DIR/blocks/blocks.par).
#   2. model   those figures into the model's parameters (DIR/corner.par), then two runs of
#              model/run_model.tcl with the logic's calibration on, its gains designed at the
#              typical corner and trimmed by its own gain trim:
#                relock: reset, band search, trim, lock (coldstart_us, spur_dbc), then standby
#                        for 1 us with the corner's 10 C change while asleep, wake (relock_us);
#                bw:     reset, calibration, lock, then a sinusoidal phase modulation of the
#                        reference, eleven tones from 0.5 to 8 MHz (bw_mhz, peaking_db).
#   3. noise   benches/noise.tcl: the random-jitter estimate at 2.0 GHz with the gains untrimmed
#              (the specification's jitter row: no trim), rj_ps, marked as an estimate.
# Prints every figure as `name = number` and wall_s; exits non-zero when any step fails.

set root [pwd]
source [file join $root benches lib.tcl]
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set dir $::env(SIGNOFF_DIR)
set t0 [clock milliseconds]

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} out]} { fail "$what: $out" }
    return $out
}

# ---- 1. the blocks at this corner ----
set bdir [file join $dir blocks]
set out [run blocks tclsh [file join $root benches blocks.tcl] -dir $bdir]
array set B {}
figures $out B
set bkeys {step centre drift dtemp twake}
for {set b 0} {$b < 8} {incr b} { lappend bkeys fb$b kb$b }
need B $bkeys "benches/blocks.tcl"
note "blocks: step [format %.2f [expr {$B(step) * 1e12}]] ps, centre\
 [format %+.2f [expr {$B(centre) * 1e12}]] ps, drift [format %+.3f [expr {$B(drift) * 100}]] %\
 for $B(dtemp) C, first fb edge [format %.1f [expr {$B(twake) * 1e9}]] ns after en_div"

# ---- 2. the model's parameters ----
# the logic's output delay in the model (d_cosim's delay) and the reference period
set tco 150e-12
set tref 10e-9
if {!($B(twake) > 0 && $B(twake) < 3 * $tref)} { fail "twake $B(twake) s is not a restart delay" }
set par [file join $dir corner.par]
set fh [open $par w]
puts $fh "# model parameters at corner $::env(SIGNOFF_CORNER), from benches/blocks.tcl (benches/model.tcl)"
foreach k {step centre} { puts $fh "$k = $B($k)" }
puts $fh "bboff = $B(centre)"
for {set b 0} {$b < 8} {incr b} { puts $fh "fb$b = $B(fb$b)"; puts $fh "kb$b = $B(kb$b)" }
puts $fh "tc = [expr {$B(drift) / $B(dtemp)}]"
puts $fh "dtemp = $B(dtemp)"
puts $fh "twake = $B(twake)"
puts $fh "tco = $tco"
# the DAC's settling as one pole: the measured time constant plus its delay from the buffer input
if {[info exists B(tdac)] && [info exists B(tdac_delay)]} {
    puts $fh "tdac = [expr {$B(tdac) + $B(tdac_delay)}]"
}
close $fh

array set M {}
set r [run "model relock" tclsh [file join $root model run_model.tcl] -par $par \
           -out [file join $dir relock] -scenario relock]
note [join [lrange [split $r \n] 0 0] ""]
figures $r M
need M {coldstart_us relock_us spur_dbc} "the relock run"
set r [run "model bw" tclsh [file join $root model run_model.tcl] -par $par \
           -out [file join $dir bw] -scenario bw]
foreach line [split $r \n] { if {[string match "# tone*" $line]} { puts $line } }
figures $r M
need M {bw_mhz peaking_db} "the bw run"

# ---- 3. the random-jitter estimate, gains untrimmed ----
# the band whose code-128 frequency lies nearest 2.0 GHz, and the code of 2.0 GHz in it
set best -1
for {set b 0} {$b < 8} {incr b} {
    set d [expr {abs($B(fb$b) - 2.0e9)}]
    if {$best < 0 || $d < $bestd} { set best $b; set bestd $d }
}
set code [expr {int(round(128 + (2.0e9 - $B(fb$best)) / $B(kb$best)))}]
if {$code < 0 || $code > 255} { fail "2.0 GHz lies outside band $best's fine range (code $code)" }
set g [run "gain formula" $py -m measure.loopsim gains --kdco 1.2e6 --step 20e-12 --ndiv 20 --fref 1e8]
array set G {}
foreach line [split $g \n] { if {[regexp {^(K[PI]_TRK)=([0-9]+)$} $line -> k v]} { set G($k) $v } }
need G {KP_TRK KI_TRK} "the gain formula"
set kp [expr {$G(KP_TRK) / 1024.0}]
set ki [expr {$G(KI_TRK) / 65536.0}]
# the loop delay: one cycle of pipeline, the logic's output delay, the DAC's settling, the edge
set tdac [expr {[info exists B(tdac)] && [info exists B(tdac_delay)] ? $B(tdac) + $B(tdac_delay) : 0.65e-9}]
set delay [expr {1.0 + ($tco + $tdac + 40e-12) / $tref}]
set r [run noise tclsh [file join $root benches noise.tcl] -dir [file join $dir noise] \
           -band $best -code $code -kdco $B(kb$best) -step $B(step) -kp $kp -ki $ki \
           -delay $delay -png [file join $dir phase_noise.png]]
array set N {}
figures $r N
need N {rj_ps} "benches/noise.tcl"
foreach line [split $r \n] { if {[regexp {^rj_\S+_ps = } $line]} { puts $line } }

puts "coldstart_us = $M(coldstart_us)"
puts "relock_us = $M(relock_us)"
puts "bw_mhz = $M(bw_mhz)"
puts "peaking_db = $M(peaking_db)"
puts "rj_ps = $N(rj_ps)"
puts "spur_dbc = $M(spur_dbc)"
puts "tdc_step_ps = [format %.3f [expr {$B(step) * 1e12}]]"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
