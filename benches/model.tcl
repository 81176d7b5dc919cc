#!/usr/bin/env tclsh
# model.tcl: the behavioural loop model at one corner (signoff bench `model`).
#
# Run by signoff from the project's root, once for each corner, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VCC and SIGNOFF_TEMP set.
# Nothing is read from an earlier run. At most two ngspice runs at once, each on one thread:
#   1. blocks  benches/blocks.tcl (two decks at once) measures the blocks through the corner's
#              header and netlist: the TDC's seven transitions, step, centre and resolve time,
#              the BB-PFD's decision offset, resolve time and reset (its delay after the
#              later edge and its width), the frequency at code 128 and
#              the gain of every band that the logic's calibration can reach at the corner
#              (band_lo .. band_hi; the local gain around the preset codes in the band nearest
#              2.0 GHz), the DCO's drift for a 10 C change, the logic's output delay, the
#              DAC's delay and time constant, the first feedback edge after the dividers'
#              restart. It writes them as the model's parameters (DIR/blocks/blocks.par); a
#              figure it does not print stops the bench here.
#   2. model   two runs of model/run_model.tcl on those parameters, the logic
#              with its own reset gains (rtl/jetrelock_ctrl.sv), its calibration on and its
#              gain trim (one build of the logic for both):
#                relock: reset, band search, trim, lock (coldstart_us, spur_dbc), then standby
#                        from 13 to 14 us with the corner's 10 C change while asleep, wake
#                        (relock_us; a run that does not relock before its end, 16 us, prints
#                        the window from the wake to the end, 2 us, and fails the row, not the
#                        bench);
#                bw:     reset, calibration, lock, then a sinusoidal phase modulation of the
#                        reference, eleven tones from 0.5 to 8 MHz (bw_mhz, peaking_db).
#              Each run's table is checked to keep its band inside band_lo .. band_hi
#              wherever its dividers run (measure.blocks bandcheck): the other bands' lines
#              are not measured.
#   3. noise   benches/noise.tcl: the random-jitter estimate at 2.0 GHz with the logic's
#              tracking gains untrimmed (the specification's jitter row: no trim), rj_ps,
#              marked as an estimate. Its three decks and the two model runs share two places
#              (lock files in DIR/slots): stages 2 and 3 run together.
# Prints every figure as `name = number`, each stage's wall time (stage_blocks_s,
# stage_model_noise_s) and wall_s; exits non-zero when any step fails.

set root [pwd]
source [file join $root benches lib.tcl]
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set dir $::env(SIGNOFF_DIR)
set t0 [clock milliseconds]
set tref 10e-9

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} out]} { fail "$what: $out" }
    return $out
}
proc stage {name t} {
    set s [expr {([clock milliseconds] - $t) / 1000.0}]
    puts "stage_${name}_s = $s"
    return $s
}
source [file join $root model rtl_param.tcl]

# ---- 1. the blocks at this corner ----
set ts [clock milliseconds]
set bdir [file join $dir blocks]
set out [run blocks tclsh [file join $root benches blocks.tcl] -dir $bdir -jobs 2]
foreach line [split $out \n] { if {[string match "# *" $line]} { puts $line } }
array set B {}
figures $out B
set bkeys {step centre tres_tdc bboff tres_bb trst_bb twrst_bb tc dtemp twake tco tdac_delay tdac band code2g drift}
for {set k 1} {$k <= 7} {incr k} { lappend bkeys tq$k }
lappend bkeys band_lo band_hi
need B $bkeys "benches/blocks.tcl"
# the bands measured: the run band_lo .. band_hi that the calibration reaches at this corner;
# blocks.par gives the others as 0 Hz, and each model run is checked below to stay inside it
set blo [expr {int($B(band_lo))}]
set bhi [expr {int($B(band_hi))}]
if {!(0 <= $blo && $blo <= $bhi && $bhi <= 7)} { fail "measured bands $blo .. $bhi" }
set bkeys {}
for {set b $blo} {$b <= $bhi} {incr b} { lappend bkeys fb$b kb$b }
need B $bkeys "benches/blocks.tcl"
for {set b $blo} {$b <= $bhi} {incr b} {
    if {!($B(fb$b) > 0 && $B(kb$b) > 0)} { fail "band $b: fb $B(fb$b) Hz, kb $B(kb$b) Hz per LSB" }
}
set par [file join $bdir blocks.par]
if {![file readable $par]} { fail "benches/blocks.tcl wrote no $par" }
if {!($B(twake) > 0 && $B(twake) < 3 * $tref)} { fail "twake $B(twake) s is not a restart delay" }
note "blocks: step [format %.2f [expr {$B(step) * 1e12}]] ps, centre\
 [format %+.2f [expr {$B(centre) * 1e12}]] ps, BB-PFD offset [format %+.2f [expr {$B(bboff) * 1e12}]] ps;\
 resolve TDC [format %.3f [expr {$B(tres_tdc) * 1e9}]] ns, BB-PFD [format %.3f [expr {$B(tres_bb) * 1e9}]] ns,\
 its reset [format %.0f [expr {$B(trst_bb) * 1e12}]] ps after the later edge for [format %.0f [expr {$B(twrst_bb) * 1e12}]] ps;\
 drift [format %+.3f [expr {$B(drift) * 100}]] % for $B(dtemp) C; first fb edge\
 [format %.2f [expr {$B(twake) * 1e9}]] ns after en_div; tco [format %.0f [expr {$B(tco) * 1e12}]] ps,\
 DAC [format %.0f [expr {$B(tdac_delay) * 1e12}]] ps + [format %.0f [expr {$B(tdac) * 1e12}]] ps pole"
set st(blocks) [stage blocks $ts]

# ---- 2 and 3. the model's two runs and the noise decks, two ngspice runs at once ----
# Every ngspice run of this stage waits for one of two lock files in DIR/slots (run_model.tcl
# and noise.tcl take one through JETRELOCK_SLOTS), so the relock and bw runs and the noise
# budget's three decks share two places and start as places come free. The logic is built
# once, by the bw run, before anything else starts.
set ts [clock milliseconds]
set slots [file join $dir slots]
file delete -force $slots
file mkdir $slots
set ::env(JETRELOCK_SLOTS) $slots
set logic [file join $dir logic]
proc start {what cmd} {
    return [open "|$cmd 2>@1" r]
}
proc finish {what fh} {
    fconfigure $fh -blocking 1
    set r [read $fh]
    if {[catch {close $fh} err]} { fail "$what: $r $err" }
    return $r
}
# the relock run's standby from 13 to 14 us and its end at 16 us (run_model.tcl's own relock
# window is 11 to 12 us, to 14 us): a cold start that ends late, up to 11.7 us, still leaves
# the spur its 128 locked cycles before the standby (at slow the cold start ended at 10.12 us
# with the logic's reset gains, 87 cycles before 11 us)
proc model_cmd {scen} {
    global root par dir logic
    set cmd [list tclsh [file join $root model run_model.tcl] -par $par -logic $logic \
                -out [file join $dir $scen] -scenario $scen]
    if {$scen eq "relock"} { lappend cmd sb_on=13e-6 sb_off=14e-6 tstop=16e-6 }
    return $cmd
}
# the noise budget's set-up: the band whose code-128 frequency lies nearest 2.0 GHz and the
# code of 2.0 GHz in it (the blocks' own choice), the logic's tracking gains as its reset
# leaves them (no trim), the loop delay: one cycle of pipeline, the logic's output delay, the
# DAC's delay and settling, the edge
set best [expr {int($B(band))}]
set code [expr {int(round(128 + (2.0e9 - $B(fb$best)) / $B(kb$best)))}]
if {$code < 0 || $code > 255} { fail "2.0 GHz lies outside band $best's fine range (code $code)" }
set kp_trk [rtl_param KP_TRK]
set ki_trk [rtl_param KI_TRK]
set kp [expr {$kp_trk / 1024.0}]
set ki [expr {$ki_trk / 65536.0}]
set delay [expr {1.0 + ($B(tco) + $B(tdac_delay) + $B(tdac) + 40e-12) / $tref}]
set ncmd [list tclsh [file join $root benches noise.tcl] -dir [file join $dir noise] \
              -band $best -code $code -kdco $B(kb$best) -step $B(step) -kp $kp -ki $ki \
              -delay $delay -png [file join $dir phase_noise.png]]

file delete -force [file join $dir bw loop.cir]
set fbw [start "model bw" [model_cmd bw]]
# the others start once the bw run has built the logic (its deck is written after that)
while {![file exists [file join $dir bw loop.cir]]} {
    if {[eof $fbw]} break
    after 500
}
# the noise budget next: its period run takes the other place, and the ISF run (the longest
# of all, which waits on it) takes the period's; the relock run starts when the bw run ends
set fno [start noise $ncmd]
set rbw [finish "model bw" $fbw]
set frl [start "model relock" [model_cmd relock]]
set rrl [finish "model relock" $frl]
set rno [finish noise $fno]
unset ::env(JETRELOCK_SLOTS)

# each model run's band stayed inside the measured bands wherever its dividers ran (the
# model's en_div above a tenth of its vdd: a stricter test than the DCO's own threshold, half),
# from the calibration's first BIAS state on. Before it, while the logic is in reset, the
# band output rises from 0 to the preset band through the model's band filter with the
# dividers on; BIAS then stops them and the model's DCO holds its phase where their restart
# puts it, whatever it was: the model's table from 50 ns on was the same row for row with
# every band measured and with bands 2 .. 4 alone (tt, 2026-12-20; the design-failure note on
# the model bench's run time).
foreach scen {relock bw} {
    set r [run "band check ($scen)" $py -m measure.blocks bandcheck [file join $dir $scen loop.wrdata] \
               --bands $blo $bhi --vth 0.12]
    array set K {}
    figures $r K
    need K {band_min band_max t_bias} "measure.blocks bandcheck ($scen)"
    note "$scen run: band [format %.3f $K(band_min)] .. [format %.3f $K(band_max)] while the\
 dividers ran from the first BIAS ([format %.2f [expr {$K(t_bias) * 1e9}]] ns) on, inside the\
 measured bands $blo .. $bhi"
}

array set M {}
note [join [lrange [split $rrl \n] 0 0] ""]
foreach line [split $rrl \n] { if {[string match "# *" $line]} { puts $line } }
figures $rrl M
need M {coldstart_us relock_us spur_dbc relocked model_wall_s} "the relock run"
set M(relock_wall_s) $M(model_wall_s)
foreach line [split $rbw \n] { if {[string match "# tone*" $line]} { puts $line } }
figures $rbw M
need M {bw_mhz peaking_db model_wall_s} "the bw run"
set M(bw_wall_s) $M(model_wall_s)
array set N {}
figures $rno N
need N {rj_ps noise_wall_s} "benches/noise.tcl"
foreach line [split $rno \n] { if {[regexp {^rj_\S+_ps = } $line] || [string match "# *" $line]} { puts $line } }
note "noise: band $best code $code, KP_TRK $kp_trk KI_TRK $ki_trk (the logic's, untrimmed)"
note "wall time (s, each from its start, waits for a place included): relock $M(relock_wall_s),\
 bw $M(bw_wall_s) (their ngspice runs), noise $N(noise_wall_s)"
set st(model) [stage model_noise $ts]

puts "coldstart_us = $M(coldstart_us)"
puts "relock_us = $M(relock_us)"
puts "bw_mhz = $M(bw_mhz)"
puts "peaking_db = $M(peaking_db)"
puts "rj_ps = $N(rj_ps)"
puts "spur_dbc = $M(spur_dbc)"
puts "tdc_step_ps = [format %.3f [expr {$B(step) * 1e12}]]"
puts "relocked = $M(relocked)"
puts "relock_wall_s = $M(relock_wall_s)"
puts "bw_wall_s = $M(bw_wall_s)"
puts "noise_wall_s = $N(noise_wall_s)"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
