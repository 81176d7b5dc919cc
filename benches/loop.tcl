#!/usr/bin/env tclsh
# loop.tcl: the closed loop of jetrelock on transistors at one corner (signoff bench `loop`).
#
# Run by signoff from the project's root, once for each corner, with SIGNOFF_HEADER (the corner's
# model lines and parameters), SIGNOFF_NETLIST (the listed blocks' subcircuits) and SIGNOFF_DIR
# (this run's folder). Everything below is simulated at that corner, each ngspice run on one
# thread: the TDC deck beside the tuning search and then beside the pre-run, the model's block
# decks beside the closed-loop run (two at once), the rest one after the other; nothing is read
# from an earlier run or a cache:
#   1. tdc      the TDC deck of the tdc bench (benches/tdc.sp) with a shorter sweep and the
#               loop deck's surroundings of the TDC: mean step and centre here; it runs while
#               the tuning search (2.) and then the pre-run (4.) run.
#   2. tune     the tuning search: the DCO and DAC deck of the tuning bench (benches/tuning.sp)
#               with its point list replaced: two codes of band 3, then two codes 24 apart around
#               the preset frequency in the band that centres it (a secant step on the DAC's
#               unit count, measure/loopbench.py), then, only where the preset lies more than 8
#               codes outside them or off that band, up to two more such pairs. The preset is
#               the fine code 0.3% above the target there, and the oscillator gain is that
#               pair's slope. Its solver is the tuning bench's (KLU at tt and fast, Sparse
#               at slow).
#   2b. trim    the same tuning deck at fine codes 32 and 224 of the chosen band, the two codes
#               the logic's trim counts at (jetrelock_seq, TRIM), run once the TDC deck has
#               ended, beside the pre-run: the trim's count D from those two frequencies.
#   3. logic    the logic built for d_cosim (model/cosim.tcl) with those presets and with the
#               loop gains that the logic's trim sets from its reset gains at that count D
#               (measure/loopsim.py gains --trimmed --f-lo --f-hi: the trim's arithmetic).
#   4. pre      the transistor deck with the logic held in reset (codes at the presets) and the
#               TDC reduced to its inputs' loads (prerun_netlist: in reset the logic ignores the
#               detector), started as soon as the tuning search has given the band and the
#               preset, with the logic built from the presets alone (in reset its gains play no
#               part), 42 ns: the DCO's frequency at the preset after the start-up has settled (20 to
#               42 ns, from the divider output pair), and the feedback edge after 30 ns that the
#               reference is phased against. Where the frequency misses the preset frequency by
#               more than half an LSB, the preset is moved by the oscillator gain and the edge by
#               the frequency ratio; only a miss of more than 6 LSB runs the pre-run again.
#   5. run      the whole transistor deck (the whole TDC in it) with the reference phased so
#               that the first compared edge has a phase error of about +100 ps, the logic
#               released just before it, and 45 reference cycles after it.
#   5b. blocks  beside the run, the model bench's decks (benches/blocks.tcl's procs) for the
#               figures of the model that the stages above do not give: the BB-PFD's offset,
#               resolve time, reset delay and width (bbpfd), the logic's output delay (tco),
#               the DAC's delay and pole (step, in this run's band); the TDC's resolve time
#               from the TDC deck (1.).
#   6. model    the behavioural model from the same start (model/run_model.tcl, scenario step: the
#               same logic build, the preset's frequency and oscillator gain, the corner's TDC, the
#               block figures of 5b., the transistor run's start error), compared cycle by cycle
#               (measure/agreement.py).
# The loop deck uses KLU (.options klu; Sparse at the slow corner, where KLU's operating point
# fails) and saves only the vectors it writes; the dco in it is
# the extraction of the drawn block (the merged-finger netlist of `make extract` is not signed
# off: docs/failures/dco-merged-extraction-op.md).
# The log notes each stage's wall time (`stage`).
# It prints lock_cycles, hold_err_steps, power_mw (only where the phase error stayed within +-2
# TDC steps over the whole power window, the last 15 cycles), start_error_ps (measure/loop.py,
# measure/power.py), model_error_pct, the block figures it used (the model's of 5b. in ps:
# bboff_ps, tres_bb_ps, trst_bb_ps, twrst_bb_ps, tco_ps, tdac_delay_ps, tdac_ps, tres_tdc_ps)
# and its own wall time, wall_s;
# it exits non-zero when any step fails.
#
# Usage: tclsh benches/loop.tcl ?-cycles 45? ?-perr0 100e-12? ?-foff 0.003?

source [file join [file dirname [info script]] lib.tcl]
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vcc [expr {[info exists ::env(SIGNOFF_VCC)] ? $::env(SIGNOFF_VCC) : 2.5}]

array set opt {-cycles 45 -perr0 100e-12 -foff 0.003 -ftarget 2.0e9 -ndiv 20 -tref 10e-9}
foreach {k v} $argv {
    if {![info exists opt($k)]} { fail "unknown option $k" }
    if {![string is double -strict $v]} { fail "$k needs a number" }
    set opt($k) $v
}
set t0 [clock milliseconds]
# The loop deck's solver: KLU in place of the default Sparse 1.3 (the same matrix and Newton
# steps, the LU factor and solve faster) at tt and fast; Sparse at the slow corner, where KLU's
# operating point of the whole loop fails (dynamic gmin and source stepping end in NaN, "trouble
# with xpll.xbgr.xq3"; Sparse converges by dynamic gmin stepping), as in the tuning bench
# (docs/failures/loop-klu-operating-point-slow.md).
if {$::env(SIGNOFF_CORNER) eq "slow"} {
    set solver "* Sparse 1.3 at the slow corner: KLU's operating point of this deck fails there\n.options sparse"
} else {
    set solver "* KLU in place of the default Sparse 1.3: the same matrix and Newton steps, the LU factor\n* and solve faster\n.options klu"
}
# Each stage's wall time in the log: `stage NAME` notes the time since the previous stage ended.
set t_stage $t0
proc stage {name} {
    global t_stage
    set now [clock milliseconds]
    note "stage $name: [format %.1f [expr {($now - $t_stage) / 1000.0}]] s wall"
    set t_stage $now
}

# TDC step and centre: the tdc bench's deck with a shorter sweep (6 ps a cycle from -132 ps at
# the sources, 45 cycles to +132 ps; cycles 0 and 1 are start-up), which crosses all seven
# transitions at every corner (the tdc bench's own sweep gives the centre and step at each corner;
# with a step near 20 ps the seven transitions span about 120 ps around a centre near zero), and
# with the TDC's surroundings as the loop deck has them: ref from a kit sg13g2_buf_4 through
# 50 ohm, the wire estimates of pll.spice on ref (10.8 fF) and fb (15.3 fF), the real BB-PFD on
# both in place of the tdc bench's two inverters, and on q0..q6, up and dn the logic's input pins
# (16 fF, loop_body) with their wire estimates (5.4 and 4.5 fF) in place of the bench's
# inverters. The centre depends on them: at slow -3.03 ps with the tdc bench's surroundings and
# -15.55 ps with these (the same deck by hand, 2026-12-19), which had set the transistor loop
# 0.8 steps off the model's lock point there.
proc tdc_start {} {
    set subs [list \
        {^vfs fsrc .*$} {vfs fsrc 0 pulse(0 {vdd} 0.868n 60p 60p 4.94n 10.006n)} \
        {^tran .*$} {tran 10p 0.45u 0 100p} \
        {^rrs rsrc rdrv 100$} {rrs rsrc rdrv 50} \
        {^xdr ref rdrv vdd 0 sg13g2_buf_2$} {xdr ref rdrv vdd 0 sg13g2_buf_4} \
        {^Cwref ref 0 3f$} {Cwref ref 0 10.8f} \
        {^Cwfb fb 0 3f$} {Cwfb fb 0 15.3f} \
        {^xbbr bbr ref vdd 0 sg13g2_inv_1$} "xbb vdd 0 ref fb vdd up dn bbpfd\nCup up 0 20.5f\nCdn dn 0 20.5f" \
        {^xbbf bbf fb vdd 0 sg13g2_inv_1$} {* (the BB-PFD above loads fb)}]
    for {set i 0} {$i < 7} {incr i} {
        lappend subs "^xl$i l$i q$i vdd 0 sg13g2_inv_1\$" "* (q$i: the logic's pins, below)" \
            "^Cwq$i q$i 0 2f\$" "Cwq$i q$i 0 21.4f"
    }
    return [ngspice_start [deck tdc [bench_text tdc.sp $subs]]]
}
proc tdc_figures {job} {
    global py root
    ngspice_wait $job
    set d [lindex $job 1]
    set out [python -m measure.tdc [file join $d tdc.txt]]
    array set A {}
    figures $out A
    foreach k {step_ps centre_ps monotonic} {
        if {![info exists A($k)]} { fail "measure.tdc printed no $k: $out" }
    }
    if {$A(monotonic) != 1} { fail "the TDC code is not monotonic at this corner: $out" }
    return [list step_ps $A(step_ps) centre_ps $A(centre_ps)]
}

# ---- the tuning search ----
# The DAC's itune share is a count of unit currents: band b adds b x 201 units and fine code c
# adds c units (circuits/dco_dac.spice: bands of 201, 402 and 804 units, one unit a fine LSB).
set band_units 201
# One tuning deck for a list of (band, code) points: the tuning bench's deck with its control
# block replaced by one transient a point (10 ns, the frequency read after 5 ns). Its solver is
# the tuning bench's: KLU at tt and fast (`option klu` after each reset, which returns ngspice to
# Sparse), Sparse at the slow corner, where KLU's operating point of that deck fails
# (benches/tuning.sp, its header's solver paragraph).
proc tune_points {tag pts} {
    global root py
    set klu [expr {$::env(SIGNOFF_CORNER) eq "slow" ? "" : "option klu\n"}]
    set ctl ".save v(divp) v(divn)\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    foreach p $pts {
        lassign $p b c
        append ctl "alterparam band = $b\nalterparam code = $c\nreset\n${klu}save v(divp) v(divn)\ntran 10p 10n 0 10p\n"
        append ctl "let vd = v(divp) - v(divn)\nwrdata tune_b${b}_c${c}.dat vd\ndestroy all\n"
    }
    append ctl ".endc"
    set d [deck tune_$tag [bench_control tuning.sp $ctl]]
    ngspice $d
    set out {}
    foreach p $pts {
        lassign $p b c
        set r [python -m measure.loopbench freq [file join $d tune_b${b}_c${c}.dat] \
                   --vector vd --after-ns 5]
        array set F {}
        figures $r F
        if {![info exists F(f_hz)]} { fail "tuning point band $b code $c: no f_hz: $r" }
        lappend out [list $b $c $F(f_hz)]
        note "tuning point band $b code $c: [format %.6g [expr {$F(f_hz) / 1e9}]] GHz"
    }
    return $out
}
proc write_points {pts} {
    global dir
    set f [file join $dir tune_points.txt]
    set fh [open $f w]
    puts $fh "# band code f_hz (benches/loop.tcl tuning search)"
    foreach p $pts { puts $fh [join $p " "] }
    close $fh
    return $f
}
proc search {f_preset} {
    global band_units
    set pts [tune_points 1 {{3 64} {3 192}}]
    for {set round 2} {$round <= 4} {incr round} {
        set out [python -m measure.loopbench next [write_points $pts] --target-hz $f_preset \
                     --band-units $band_units]
        array set N {}
        figures $out N
        foreach k {band code_lo code_hi} {
            if {![info exists N($k)]} { fail "measure.loopbench next printed no $k: $out" }
        }
        # the pair's codes that are not measured yet
        set known {}
        foreach p $pts { lappend known [lrange $p 0 1] }
        set todo {}
        foreach c [list $N(code_lo) $N(code_hi)] {
            if {[list $N(band) $c] ni $known} { lappend todo [list $N(band) $c] }
        }
        if {[llength $todo]} { lappend pts {*}[tune_points $round $todo] }
        lassign [python_try -m measure.loopbench preset [write_points $pts] --band $N(band) \
                     --target-hz $f_preset] rc out
        if {$rc} {
            # the pair's slope puts the preset off this band's fine range: the next round's
            # secant starts from this pair
            note "round $round: $out; once more"
            continue
        }
        array set P {}
        figures $out P
        foreach k {preset kdco_mhz extrapolated_codes} {
            if {![info exists P($k)]} { fail "measure.loopbench preset printed no $k: $out" }
        }
        if {$P(extrapolated_codes) <= 8} {
            return [list band $N(band) preset $P(preset) kdco_mhz $P(kdco_mhz) points [llength $pts]]
        }
        note "preset $P(preset) lies $P(extrapolated_codes) codes outside the measured pair: once more"
    }
    fail "tuning search: no pair of codes brackets the preset after four rounds"
}

# ---- the transistor deck ----
# ref: a 100 MHz square wave with 50 ps edges (below) through 50 ohm into a kit buffer on a
# bench supply (its power is the bench's, not the IP's); each phase output loaded by 20 fF (its
# next stage).
# The detector outputs q0..q6, up and dn carry the logic's input pins beside the co-simulation's
# bridges: in the synthesised netlist (model/synth_logic.tcl) they drive the decoder's first
# gates (jetrelock_perr, ahead of the sampling flops), one to four kit-cell input pins a net,
# 2.6 to 16.2 fF a net in the typical Liberty (OpenSTA report_net, the larger of rise and fall,
# 2026-12-19 synthesis). Each net gets a capacitance of 16 fF to ground, the largest of them:
# one bound for all nine, as a placed netlist's buffering may move the pins between nets.
# Time step: at most 8 ps. The DCO's frequency in this deck depends on the step (12 ns runs of
# the pre-run deck of the CI script's run of 2026-12-19, by hand): at tt 2.00309, 2.00113 and
# 2.00027 GHz at 10, 7 and 5 ps (about +0.19, +0.09 and +0.05 % from the h-squared limit); at
# fast 1.99713, 1.99755, 1.99411 and 1.98815 GHz at 10, 8, 7 and 5 ps. At 10 ps the fast
# corner's truncation-error control rejected 290 of 1,042 points in 12 ns (2,329 in a 42 ns run),
# at 8 ps 6, at 7 ps none; Newton iterations in those 12 ns: 9,697, 7,697 and 8,521. reltol 2e-3
# at 10 ps moved the fast corner's frequency by another +0.5 %, so the default tolerances stay.
# The loop is closed in this same deck (the pre-run reads the preset's frequency in it), so the
# error left is a frequency offset that the integrator takes up, not a change of the loop's
# dynamics (docs/failures/loop-step-frequency-error.md).
# The reference source is a smooth square wave (tanh of a sine: about 50 ps from 10 to 90 %,
# its mid-level rising crossing 25 ps after tdel, as the 50 ps edges of a pulse from tdel), not
# a PULSE: ngspice 45 ended this deck's transient without a message at one of the PULSE's
# breakpoints (at 7 ps with 16 fF on the detector outputs, a ref falling edge at 71.6 ns at tt,
# the same with the old logic; at 6.5, 8 and 10 ps, or with the edges 1 ps shorter, the same
# 80 ns passed); the smooth source has no breakpoints and that deck ran through
# (docs/failures/loop-pulse-breakpoint-abort.md).
# Only the vectors written are saved.
proc loop_body {inc tdel trel tstop vectors {extra ""}} {
    global root vdd opt solver
    set clks {}
    set loads {}
    for {set i 0} {$i < 8} {incr i} {
        lappend clks clk$i
        append loads "Cload$i clk$i 0 20f\n"
    }
    # the decoder's input pins on the detector outputs (see above)
    set flops ""
    foreach n {q0 q1 q2 q3 q4 q5 q6 up dn} { append flops "Clg_$n $n 0 16f\n" }
    # the logic's codes and enables as their complements, the inputs of pll.spice's output
    # inverters (model/cosim.tcl -drive inverter); the fine code read from them
    set codes "b0_n b1_n b2_n"
    for {set i 0} {$i < 15} {incr i} { append codes " t${i}_n" }
    append codes " l0_n l1_n l2_n l3_n en_dco_n en_div_n s0_n s1_n"
    set fine "(($vdd-v(l0_n))+2*($vdd-v(l1_n))+4*($vdd-v(l2_n))+8*($vdd-v(l3_n))"
    set saves {}
    foreach n {l0 l1 l2 l3} { lappend saves v(${n}_n) }
    for {set i 0} {$i < 15} {incr i} { append fine "+16*($vdd-v(t${i}_n))"; lappend saves v(t${i}_n) }
    append fine ")/$vdd"
    set wr {}
    set sv {}
    set lets {}
    foreach v $vectors {
        switch -- $v {
            fine {
                lappend sv {*}$saves
                append lets "let fine = $fine\n"
            }
            vd {
                lappend sv v(xpll.divp) v(xpll.divn)
                append lets "let vd = v(xpll.divp) - v(xpll.divn)\n"
            }
            default { lappend sv $v }
        }
        lappend wr $v
    }
    return "
.include [file join $root circuits pll.spice]
.include $inc
Vvdd vdd 0 \{vdd\}
Vvcc vcc 0 \{vcc\}
Vbench vddb 0 \{vdd\}
Bref refsrc 0 V=\{vdd\}*(0.5+0.5*tanh(70*sin(2*pi*[expr {1.0 / $opt(-tref)}]*(time-[expr {$tdel + 25e-12}]))))
Rref refsrc refin 50
Xrefdrv ref refin vddb 0 sg13g2_buf_4
Vrst rstn 0 PWL(0 0 $trel 0 [expr {$trel + 50e-12}] \{vdd\})
Xpll vdd vcc 0 ref [join $clks] $codes q0 q1 q2 q3 q4 q5 q6 up dn fb pll
$extra
* operating point: hints for the bias lines (ib_div into three npn diodes, ib_dac one hv-PMOS
* Vgs under vcc, the tail mirrors)
.nodeset v(xpll.ib_div)=0.88 v(xpll.ib_dac)=1.74 v(xpll.itune)=1.0 v(xpll.ineg)=0.8
* start-up: the logic's outputs are 0 at the operating point (before its first evaluation), so
* the ring is disabled there and starts, from its own start-up imbalance, when the logic's reset
* drives en_dco high at its first evaluation
$loads
* the logic's input pins on each detector output: the decoder's gates, as the synthesised logic
* has them (benches/loop.tcl, loop_body)
$flops
* The operating point of the whole loop (about 680 MOSFETs, 70 npn) needs more than the block
* benches: 1 GOhm from every node to ground (2.5 nA at vcc, against microamps of bias) keeps
* the matrix regular while the flops' internal nodes are undecided, and more DC iterations and
* source steps let the stepping finish (docs/failures/loop-operating-point.md).
.options method=trap gmin=1e-10 rshunt=1e9 itl1=400 srcsteps=40
$solver
.save [join $sv]
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p $tstop 0 8p
${lets}wrdata loop.txt [join $wr]
* the analysis time, the time points and the Newton iterations, for the bench's time record
rusage time
rusage tranpoints
rusage traniter
.endc
"
}

# ---- 5b. the model's block figures, measured beside the closed-loop run ----
# The model bench's decks (benches/blocks.tcl), their procs read from that file (every `proc`
# command of it, defined in the namespace blocks so that none meets a proc of this bench; the
# rest of that script is not run) and run here one after the other, in this run's folder at
# this corner, while the closed-loop run's deck runs (two ngspice runs at once):
#   bbpfd  its BB-PFD deck (the bbpfd bench's fine sweep, the detector alone): the decision
#          offset bboff, the resolve time tres_bb, the delayed reset's delay trst_bb and
#          width twrst_bb;
#   tco    its output flop deck: the logic's clock-to-Q delay tco into the code line's inverter;
#   step   its code-step deck in this run's band, as blocks.tcl makes it (at this commit a
#          16-LSB step, fine code 128 to 144 at 10 ns): the DAC's delay tdac_delay and pole tdac.
# (A deck that fails here ends the bench; the closed-loop run's ngspice is then left to end.)
# The TDC's resolve time tres_tdc is read from this bench's own TDC deck (1.) as the model
# bench reads it from its own (measure.blocks detector). The procs take the band from the
# global `band` (set here, so that blocks.tcl's bands_post has nothing to do) and the line
# through the band's codes 32 and 224 for a note (F(kb<band>), from the trim's two codes, 2b.).
# Sets the global array F; every figure missing fails the bench.
proc model_blocks_load {} {
    global root
    set f [file join $root benches blocks.tcl]
    if {[catch {open $f} fh]} { fail "can't read $f" }
    set text [read $fh]
    close $fh
    set cmd ""
    set n 0
    foreach line [split $text \n] {
        append cmd $line \n
        if {![info complete $cmd]} continue
        if {[regexp {^\s*proc\s} $cmd]} {
            namespace eval ::blocks $cmd
            incr n
        }
        set cmd ""
    }
    foreach p {bbpfd_make bbpfd_post tco_make tco_post step_make step_post take} {
        if {[info procs ::blocks::$p] eq ""} { fail "benches/blocks.tcl has no proc $p" }
    }
    return $n
}
proc model_blocks {b f_lo f_hi} {
    global F band tdc_job
    array set F {}
    set band $b
    set F(kb$b) [expr {($f_hi - $f_lo) / 192.0}]
    note "model's block decks: [model_blocks_load] procs of benches/blocks.tcl"
    foreach k {bbpfd tco step} {
        ngspice [blocks::${k}_make]
        blocks::${k}_post
    }
    blocks::take F [python -m measure.blocks detector [file join [lindex $tdc_job 1] tdc.txt]] \
        "measure.blocks detector (this bench's tdc deck)" {tres_tdc}
    foreach k {bboff tres_bb trst_bb twrst_bb tco tdac_delay tdac tres_tdc} {
        if {![info exists F($k)] || ![string is double -strict $F($k)] || !($F($k) == $F($k))} {
            fail "the model's block figure $k was not measured"
        }
    }
}

# ---- 1. TDC step and centre at this corner (its deck runs beside the tuning search) ----
set tdc_job [tdc_start]
# ---- 2. band and preset code at this corner ----
set ftgt [expr {$opt(-ftarget) * (1.0 + $opt(-foff))}]
array set D [search $ftgt]
# The pre-run (4.) starts here, beside the TDC deck, which runs longer than the tuning search
# (277 s against 110 s at tt, the CI script's run of 2026-12-19 by hand; 370 s at fast): it
# holds the logic in reset, where the logic's outputs are the presets and its gains play no
# part, so its logic is built with the presets alone (the gains at the logic's defaults) and
# the run's logic (3.) is built once the TDC's step has given the gains.
set tpre 42e-9
# The pre-run's netlist: the blocks' netlist with the TDC reduced to what its inputs present to
# ref and fb. In reset the logic ignores the detector's outputs, so the TDC's lines and flops act
# on the pre-run's figures (the DCO's frequency, the feedback and reference edges) only through
# the loads of its inputs: the pre-run keeps its two input stages on each side, the fb entry
# resistor, the first cell of each line and those nets' wire estimates (the instances named
# below, taken from the netlist as it is), and holds q0..q6 at vss through 1 kOhm. The other
# 217 of its 241 MOSFETs (the lines' other cells, the dummies, the seven flops and the shared
# reference) are left out of the pre-run only; the closed-loop run (5.) simulates the whole TDC.
# The BB-PFD stays whole: its inputs' gate load depends on its own state.
proc prerun_netlist {} {
    global net dir
    set keep {xir xlr xif xlf xrf Cwrl Cwrin Cwfl Cwfl2 Cwfin xs0 xf0 Cwr0 Cwf0}
    set text [read [set fh [open $net]]][close $fh]
    set head ".subckt tdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6"
    set i0 [string first "\n$head\n" $text]
    if {$i0 < 0 || [string first "\n$head\n" $text [expr {$i0 + 1}]] >= 0} {
        fail "the blocks' netlist has not one '$head'"
    }
    set i1 [string first "\n.ends tdc" $text $i0]
    if {$i1 < 0} { fail "the blocks' netlist: no '.ends tdc' after '$head'" }
    set body [split [string range $text [expr {$i0 + [string length $head] + 2}] $i1] \n]
    set out [list "* the pre-run's TDC: its inputs' loads only (benches/loop.tcl, prerun_netlist)"]
    set found {}
    foreach line $body {
        set name [lindex [split [string trim $line]] 0]
        if {$name in $keep} { lappend out $line; lappend found $name }
    }
    foreach k $keep { if {$k ni $found} { fail "the netlist's tdc has no instance $k" } }
    for {set i 0} {$i < 7} {incr i} { lappend out "Rqhold$i q$i vss 1k" }
    set f [file join $dir cells_prerun.spice]
    set fh [open $f w]
    puts -nonewline $fh "[string range $text 0 [expr {$i0 + [string length $head] + 1}]][join $out \n][string range $text $i1 end]"
    close $fh
    return $f
}
set net_pre [prerun_netlist]
proc prerun_start {tag band preset} {
    global root dir vdd opt tpre net_pre
    set nsel [dict get {16 0 20 1 24 2} [expr {int($opt(-ndiv))}]]
    set ldir [file join $dir logic_pre$tag]
    if {[catch {exec tclsh [file join $root model cosim.tcl] -out $ldir -vdd $vdd -drive inverter \
            BAND_PRESET=$band NSEL_PRESET=$nsel FINE_PRESET=$preset 2>@1} msg]} {
        fail "the pre-run's logic build: $msg"
    }
    note "logic pre$tag (held in reset): BAND_PRESET=$band NSEL_PRESET=$nsel FINE_PRESET=$preset"
    set inc [file join $ldir jetrelock_logic.inc]
    return [ngspice_start [deck pre_$tag [loop_body $inc 0 1 $tpre {vd v(ref) v(fb)}] "" $net_pre]]
}
set pre_job [prerun_start 1 $D(band) $D(preset)]
stage "tuning search"
array set T [tdc_figures $tdc_job]
stage "tdc (after the tuning search)"
note "tdc step $T(step_ps) ps, centre $T(centre_ps) ps; band $D(band), preset $D(preset) for\
 [format %.6g [expr {$ftgt / 1e9}]] GHz, kdco $D(kdco_mhz) MHz/LSB ($D(points) tuning points)"

# ---- 2b. the DCO at the trim's two codes (the slot the TDC deck leaves, beside the pre-run) ----
# The trim counts fb's edges at fine codes 32 and 224 of the chosen band: its D is the secant
# across those codes (about 3 % above the local gain at the preset at tt, 5 % at fast: the
# logic design notes, "The trim's design point"), so the bench measures the same two codes.
set trim_pts [tune_points trim [list [list $D(band) 32] [list $D(band) 224]]]
lassign [lindex $trim_pts 0] - - f_lo
lassign [lindex $trim_pts 1] - - f_hi
stage "trim codes 32, 224"

# ---- 3. the logic with these presets and gains ----
# The gains are those the logic's own trim sets at this corner: the RTL's reset gains (the
# design point's, rtl/jetrelock_ctrl.sv) times D_NOM / D, with D the trim's count from the
# DCO's frequencies at fine codes 32 and 224 of the band (2b.) and the RTL's integer arithmetic
# (measure.loopsim gains --trimmed --f-lo --f-hi; the local kdco only for the printed gain
# ratio). The trim measures the DCO's gain only: the TDC step at this corner is not trimmed
# out, as in the product. The logic runs without calibration here (CAL_EN 0, the presets), so
# the trimmed values are given as its gain registers.
set fref [expr {1.0 / $opt(-tref)}]
set g [python -m measure.loopsim gains --trimmed --kdco [expr {$D(kdco_mhz) * 1e6}] \
          --f-lo $f_lo --f-hi $f_hi \
          --step [expr {$T(step_ps) * 1e-12}] --ndiv $opt(-ndiv) --fref $fref]
set gen {}
foreach line [split $g \n] {
    if {[regexp {^(K[PI]_(?:ACQ|TRK))=([0-9]+)$} $line -> k v]} { lappend gen $k=$v }
}
if {[llength $gen] != 4} { fail "trimmed gains gave '$g'" }
foreach line [split $g \n] { if {[string match "# *" $line]} { note "gain [string range $line 2 end]" } }
set nsel [dict get {16 0 20 1 24 2} [expr {int($opt(-ndiv))}]]
lappend gen BAND_PRESET=$D(band) NSEL_PRESET=$nsel
# (the wake run, benches/loop_wake.tcl, builds it with its standby input on the net stby)
set cosim_extra [expr {[info exists loop_wake] ? {-standby stby} : {}}]
proc build_logic {tag preset} {
    global root dir vdd gen cosim_extra
    set ldir [file join $dir logic_$tag]
    if {[catch {exec tclsh [file join $root model cosim.tcl] -out $ldir -vdd $vdd -drive inverter \
            {*}$cosim_extra {*}$gen FINE_PRESET=$preset 2>@1} msg]} {
        fail "logic build: $msg"
    }
    note "logic $tag: $gen FINE_PRESET=$preset"
    return [file join $ldir jetrelock_logic.inc]
}

# ---- 4. the pre-run: the DCO's frequency at the preset, and the feedback edge to align to ----
stage "gain formula"
# The logic is held in reset (codes at the presets). The frequency is read from the divider
# output pair from 20 ns (the start-up has settled: benches/dco_settle.sp), and the feedback
# edge after 30 ns is the one the reference is phased against (the first 30 ns also let the
# level shifter's AC-coupled bias and the counter settle).
set kdco [expr {$D(kdco_mhz) * 1e6}]
# the pre-run's figures from its deck (job: prerun_start's); inc: the run's logic at this preset
proc prerun_figures {job inc} {
    global opt
    set d [lindex $job 1]
    ngspice_wait $job
    set tab [file join $d loop.txt]
    set out [python -m measure.loopbench freq $tab --vector vd --after-ns 20]
    array set F {}
    figures $out F
    if {![info exists F(f_hz)]} { fail "pre-run: no f_hz: $out" }
    set out [python -m measure.loopbench edge $tab --vector v(fb) --after-ns 30 --no-period]
    array set E {}
    figures $out E
    if {![info exists E(edge_s)]} { fail "pre-run: no feedback edge: $out" }
    # the reference's delay from its source to the detector input (source edges at 0, 10 ns ...)
    set out [python -m measure.loopbench edge $tab --vector v(ref) --after-ns 30 --no-period]
    array set R {}
    figures $out R
    if {![info exists R(edge_s)]} { fail "pre-run: no reference edge: $out" }
    return [list inc $inc f $F(f_hz) fbe $E(edge_s) tref_delay [expr {fmod($R(edge_s), $opt(-tref))}]]
}
set preset $D(preset)
# the run's logic at this preset, built while the pre-run's deck runs
set inc1 [build_logic 1 $preset]
array set PR [prerun_figures $pre_job $inc1]
set dcode [expr {($ftgt - $PR(f)) / $kdco}]
note "pre-run: preset $preset gives [format %.7g [expr {$PR(f) / 1e9}]] GHz,\
 [format %+.2f $dcode] LSB to the preset frequency; feedback edge [format %.5g $PR(fbe)] s"
set step [expr {int(round($dcode))}]
if {abs($step) > 6} {
    # a large miss: the pre-run again at the moved preset
    incr preset $step
    if {$preset < 0 || $preset > 255} { fail "corrected preset $preset is outside the fine range" }
    array set PR [prerun_figures [prerun_start 2 $D(band) $preset] [build_logic 2 $preset]]
    set dcode [expr {($ftgt - $PR(f)) / $kdco}]
    note "pre-run 2: preset $preset gives [format %.7g [expr {$PR(f) / 1e9}]] GHz,\
 [format %+.2f $dcode] LSB to the preset frequency; feedback edge [format %.5g $PR(fbe)] s"
    set step [expr {int(round($dcode))}]
    if {abs($step) > 6} { fail "the preset still misses by $step LSB after its correction" }
}
set inc $PR(inc)
set fpre $PR(f)
set fbe $PR(fbe)
set tref_delay $PR(tref_delay)
if {$step != 0} {
    # A small miss: the preset moves by the oscillator gain and the feedback edge by the
    # frequency ratio. The edge is a fixed count of DCO cycles after the ring starts (about 1 ns
    # after time 0, when the logic's reset enables it), so at f' it comes at
    # t_on + (t - t_on) f / f'. One LSB (0.05 to 0.1% of the frequency) moves the edge by
    # 20 to 40 ps; an error of 2 ns in t_on costs about 1 to 2 ps per LSB, well under a TDC
    # step for the misses of up to 6 LSB that are moved this way.
    incr preset $step
    if {$preset < 0 || $preset > 255} { fail "corrected preset $preset is outside the fine range" }
    set fnew [expr {$fpre + $step * $kdco}]
    set t_on 1e-9
    set fbe [expr {$t_on + ($fbe - $t_on) * $fpre / $fnew}]
    note "preset moved by $step to $preset: expected [format %.7g [expr {$fnew / 1e9}]] GHz,\
 feedback edge moved to [format %.5g $fbe] s"
    set fpre $fnew
    set inc [build_logic 3 $preset]
}
set foff_pct [expr {100.0 * ($fpre / $opt(-ftarget) - 1)}]
# the compared reference edge: phase error t_fb - t_ref - centre = perr0
set tcmp [expr {$fbe - $T(centre_ps) * 1e-12 - $opt(-perr0)}]
set tdel [expr {fmod($tcmp - $tref_delay, $opt(-tref))}]
set trel [expr {$tcmp - 2e-9}]
set tstop [expr {$tcmp + ($opt(-cycles) + 0.6) * $opt(-tref)}]
note "alignment: fb edge [format %.5g $fbe] s, compared ref edge [format %.5g $tcmp] s,\
 reference path delay [format %.3g [expr {$tref_delay * 1e12}]] ps"

stage "pre-run"

# (the wake run, benches/loop_wake.tcl, which sourced this bench: its own run from here on)
if {[info exists loop_wake]} {
    wake_run $inc $tdel $trel $tcmp
    exit 0
}

# ---- 5. the closed-loop run, and beside it the model's block figures (5b.) ----
set d [deck run [loop_body $inc $tdel $trel $tstop {v(ref) v(fb) i(vvdd) i(vvcc) fine}]]
set run_job [ngspice_start $d]
model_blocks $D(band) $f_lo $f_hi
stage "model's block decks (beside the closed-loop run)"
ngspice_wait $run_job
set tab [file join $d loop.txt]
set cyc_tr [file join $dir cycles_transistors.txt]
set out [python -m measure.loop $tab --centre-ps $T(centre_ps) --step-ps $T(step_ps) \
            --t-start-ns [expr {($tcmp - 1e-9) * 1e9}] --cycles [expr {int($opt(-cycles))}] \
            --cycles-out $cyc_tr]
array set L {}
figures $out L
foreach k {lock_cycles hold_err_steps start_error_ps hold_start_ns t_last_ns} {
    if {![info exists L($k)]} { fail "measure.loop printed no $k: $out" }
}
# power from both supplies over the hold window: the last 15 judged reference cycles
set pw [python -m measure.power $tab --supply $vdd=i(vvdd) --supply $vcc=i(vvcc) \
            --t-start-ns $L(hold_start_ns) --t-stop-ns [expr {$L(t_last_ns) + $opt(-tref) * 1e9}]]
array set P {}
figures $pw P
if {![info exists P(power_mw)]} { fail "measure.power printed no power_mw: $pw" }
# the lock transient's picture (not a figure: a failure to draw it is reported, not judged)
if {[catch {exec $py -m measure.plot_lock $tab [file join $dir lock.png] --centre-ps $T(centre_ps) \
           --step-ps $T(step_ps) --t-start-ns [expr {($tcmp - 1e-9) * 1e9}] 2>@1} msg]} {
    note "lock plot not written: $msg"
}
stage "closed-loop run"

# ---- 6. the model from the same start: its agreement with the transistors ----
# The behavioural model (model/run_model.tcl, scenario step) with this run's logic (the same
# presets and gain registers), its DCO at this run's preset frequency and oscillator gain, its
# TDC at this corner's seven transitions and resolve time (this run's TDC deck), the same phase
# error at the first compared edge (the transistor run's start_error_ps), and the BB-PFD's
# offset, resolve time, reset delay and width, the logic's output delay and the DAC's delay and
# pole from this run's block decks (5b.), all given on the command line. The model's other
# parameters are model/default.par's: its own settings (target, N, vdd, edges, time step) and
# block figures that the step scenario does not use (every band's line but the preset band's,
# which kdco, foff and fine_preset replace; the drift tc and dtemp, with no temperature change
# in this scenario; twake, which the step scenario sets to 0: its dividers run from the start).
# Both phase errors per cycle are compared over the 45 cycles (measure/agreement.py).
set mgen {}
foreach g $gen { if {[regexp {^(K[PI]_(ACQ|TRK))=([0-9]+)$} $g -> k - v]} { lappend mgen $k=$v } }
array set TQ {}
figures [python -m measure.tdc [file join [lindex $tdc_job 1] tdc.txt]] TQ
set mtq {}
for {set k 1} {$k <= 7} {incr k} {
    if {![info exists TQ(t${k}_ps)]} { fail "measure.tdc printed no t${k}_ps" }
    lappend mtq tq$k=[expr {$TQ(t${k}_ps) * 1e-12}]
}
set mblk {}
foreach k {bboff tres_bb trst_bb twrst_bb tco tdac_delay tdac tres_tdc} { lappend mblk $k=$F($k) }
note "model's block figures (this run): [join $mblk]"
set mout [file join $dir model]
if {[catch {exec tclsh [file join $root model run_model.tcl] -out $mout -scenario step \
        {*}$mgen {*}$mtq {*}$mblk \
        kdco=$kdco step=[expr {$T(step_ps) * 1e-12}] centre=[expr {$T(centre_ps) * 1e-12}] \
        foff=[expr {$fpre / $opt(-ftarget) - 1}] \
        perr0=[expr {$L(start_error_ps) * 1e-12}] fine_preset=$preset band_preset=$D(band) \
        cycles=[expr {int($opt(-cycles))}] 2>@1} mr]} {
    fail "the model's step run: $mr"
}
note "model: [join [split $mr \n] {; }]"
set ag [python -m measure.agreement $cyc_tr [file join $mout cycles.txt]]
array set AG {}
figures $ag AG
foreach k {model_error_pct model_error_cycle transistor_peak_steps} {
    if {![info exists AG($k)]} { fail "measure.agreement printed no $k: $ag" }
}

puts "lock_cycles = $L(lock_cycles)"
puts "hold_err_steps = $L(hold_err_steps)"
puts "start_error_ps = $L(start_error_ps)"
# the power row is the power of the locked loop: printed only where the phase error stayed
# within +-2 TDC steps over the whole power window (the hold window)
if {$L(hold_err_steps) <= 2.0} {
    puts "power_mw = $P(power_mw)"
} else {
    note "not locked over the power window: power_mw is not printed (it drew $P(power_mw) mW)"
}
puts "preset_offset_pct = [format %.4f $foff_pct]"
puts "fine_preset = $preset"
puts "tdc_step_ps = $T(step_ps)"
puts "tdc_centre_ps = $T(centre_ps)"
puts "kdco_mhz = $D(kdco_mhz)"
puts "band = $D(band)"
puts "model_error_pct = $AG(model_error_pct)"
puts "model_error_cycle = $AG(model_error_cycle)"
# the model's block figures of this run (5b.), in ps
foreach k {bboff tres_bb trst_bb twrst_bb tco tdac_delay tdac tres_tdc} {
    puts "${k}_ps = [format %.4f [expr {$F($k) * 1e12}]]"
}
stage "model and agreement"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
note "wall time [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min, one ngspice run at a time on one thread"
