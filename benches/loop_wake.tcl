#!/usr/bin/env tclsh
# loop_wake.tcl: the closed loop of jetrelock on transistors through a standby and a wake at one
# corner, with the behavioural model from the same state beside it (`make loop-wake`: signoff
# sim benches/wake.toml loop_wake --corner tt). Not a sign-off bench: CI does not run it.
#
# It is the loop bench (benches/loop.tcl, sourced: stages 1 to 4, the TDC deck, the tuning
# search, the trim's two codes, the logic, the pre-run, each as that bench makes them, nothing
# read from an earlier run), with the logic built with its standby input on a bench source and
# its own run in place of stages 5 and 6 (wake_run below, which loop.tcl calls after the pre-run):
#   5. run      the whole transistor deck from the loop bench's start (preset codes 0.3 % fast,
#               the first compared edge about +100 ps), the standby input raised -lock cycles
#               after the first compared edge (a quarter cycle after a reference edge), released
#               -sleep cycles later, and the run ended -after cycles after that. The logic
#               (CAL_EN 0, as in the loop bench: no calibration and so no learned restart offset)
#               goes to SLEEP (en_dco, en_div low), and at the release to WAKE (the ring on,
#               WAKE_N = 2 cycles) and WDIV (the dividers on), then RUN: the first fb edge comes
#               twake after en_div, and the loop pulls that offset in.
#   5b. blocks  beside it, the loop bench's block decks for the model (bbpfd, tco, step).
#   6. model    the behavioural model from the same start (model/run_model.tcl, scenario step, the
#               loop bench's parameters of this run) with the same standby window and, as its
#               twake, the transistor run's own (en_div to the first fb edge after the wake): the
#               model from the same state.
# Figures (measure.wake): of the transistor run lock_cycles, before_err_steps, start_error_ps,
# off_ns (en_div low), twake_ns, first_error_steps, relocked, relock_us and relock_cycles; of the
# model the same with model_ in front; relock_diff_us (model less transistors, where both
# relocked); wake_model_error_pct, wake_model_error_cycle and wake_transistor_peak_steps: the
# loop bench's agreement figure (measure.agreement) over the cycles after the wake, cycle 1 the
# first compared edge after it (files wake_cycles_transistors.txt, wake_cycles_model.txt). A
# run that does not relock prints relocked = 0 and its window to the end as relock_us, a lower
# bound, and still runs the model and the comparison. "Locked" after the wake
# is the specification's window (+-2 TDC steps to the end of the run) held for -hold cycles (15,
# the loop bench's hold window; the model bench's relock row holds 45), relock_us counted from the
# standby input's release as the model bench's relock row counts it.
#
# Usage: tclsh benches/loop_wake.tcl ?-lock 20? ?-sleep 12? ?-after 125? ?-hold 15?
#   (cycles of the 100 MHz reference; -sleep 12 keeps the dividers off 14 cycles, 140 ns)
# Simulated time: the sizes above make 157 reference cycles (1.57 us) of the whole deck. With
# CAL_EN 0 there is no learned offset, so the loop pulls in the whole restart offset: at tt the
# first fb edge came 2.8 ns early (twake 7.006 ns after 140 ns off) and the model from that state
# relocked 81 cycles after the wake's first compared edge (96 with the hold), the transistors
# swinging about 10 % wider; -after 125 leaves about 25 cycles for the transistors to take longer
# than the model. The first run, with -after 80 (2026-12-21, tt), did not relock within it
# (docs/states.md, "Wake and relock on transistors"); its 112 cycles took 2,487 s of ngspice.

array set wopt {-lock 20 -sleep 12 -after 125 -hold 15}
foreach {k v} $argv {
    if {![info exists wopt($k)] || ![string is integer -strict $v] || $v < 1} {
        puts stderr "loop_wake.tcl: usage: tclsh benches/loop_wake.tcl ?-lock N? ?-sleep N? ?-after N? ?-hold N?"
        exit 1
    }
    set wopt($k) $v
}
if {$wopt(-sleep) < 10} {
    puts stderr "loop_wake.tcl: -sleep $wopt(-sleep): at least 10 cycles (100 ns asleep)"
    exit 1
}
set loop_wake [array get wopt]
set argv {}

# the wake run: called by benches/loop.tcl after its pre-run with the run's logic include, the
# reference's delay, the logic's release and the first compared reference edge (s)
proc wake_run {inc tdel trel tcmp} {
    global opt wopt T D f_lo f_hi dir vdd root gen fpre kdco preset F t0
    set tref $opt(-tref)
    set t_on [expr {$tcmp + ($wopt(-lock) + 0.25) * $tref}]
    set t_off [expr {$t_on + $wopt(-sleep) * $tref}]
    set tstop [expr {$t_off + ($wopt(-after) + 0.6) * $tref}]
    set stby "* the logic's standby input (synchronised in the logic)
Vstby stby 0 PWL(0 0 $t_on 0 [expr {$t_on + 50e-12}] \{vdd\} $t_off \{vdd\} [expr {$t_off + 50e-12}] 0)"
    note "wake run: standby from [format %.5g $t_on] to [format %.5g $t_off] s, run to\
 [format %.5g $tstop] s ([expr {$wopt(-lock) + $wopt(-sleep) + $wopt(-after)}] cycles after the\
 first compared edge)"
    set d [deck wake [loop_body $inc $tdel $trel $tstop {v(ref) v(fb) v(en_div_n) fine} $stby]]
    set job [ngspice_start $d]
    model_blocks $D(band) $f_lo $f_hi
    stage "model's block decks (beside the wake run)"
    ngspice_wait $job
    stage "wake run"
    wake_figures [file join $d loop.txt] $tcmp $t_on $t_off $tstop
}

# the wake run's figures from its table tab, then the model from the same state and its figures
# (the first compared edge tcmp, the standby window t_on .. t_off and the run's end tstop, s)
proc wake_figures {tab tcmp t_on t_off tstop} {
    global opt wopt T D dir vdd root gen fpre kdco preset F t0
    set tref $opt(-tref)
    set cyc_tr [file join $dir wake_cycles_transistors.txt]
    set out [python -m measure.wake transistors $tab --centre-ps $T(centre_ps) \
                 --step-ps $T(step_ps) --t-start-ns [expr {($tcmp - 1e-9) * 1e9}] \
                 --wake-ns [expr {$t_off * 1e9}] --vdd $vdd --hold $wopt(-hold) \
                 --cycles-out $cyc_tr]
    array set W {}
    figures $out W
    need W {start_error_ps lock_cycles before_err_steps off_ns twake_ns first_error_steps
            relocked relock_us relock_cycles} "measure.wake transistors"

    # the model from the same state: its compared edge 0 at model/run_model.tcl's tref0 (3 ns)
    # where the transistors' is at tcmp; the standby window and the end moved with it
    set m0 3e-9
    set mgen {}
    foreach g $gen { if {[regexp {^(K[PI]_(ACQ|TRK))=([0-9]+)$} $g -> k - v]} { lappend mgen $k=$v } }
    array set TQ {}
    figures [python -m measure.tdc [file join $dir tdc tdc.txt]] TQ
    set mtq {}
    for {set k 1} {$k <= 7} {incr k} {
        if {![info exists TQ(t${k}_ps)]} { fail "measure.tdc printed no t${k}_ps" }
        lappend mtq tq$k=[expr {$TQ(t${k}_ps) * 1e-12}]
    }
    set mblk {}
    foreach k {bboff tres_bb trst_bb twrst_bb tco tdac_delay tdac tres_tdc} { lappend mblk $k=$F($k) }
    set m_on [expr {$m0 + $t_on - $tcmp}]
    set m_off [expr {$m0 + $t_off - $tcmp}]
    set m_stop [expr {$m0 + $tstop - $tcmp}]
    set twake [expr {$W(twake_ns) * 1e-9}]
    note "model: block figures $mblk; twake $twake (this run's transistors)"
    set mout [file join $dir model]
    if {[catch {exec tclsh [file join $root model run_model.tcl] -out $mout -scenario step \
            -table-only {*}$mgen {*}$mtq {*}$mblk \
            kdco=$kdco step=[expr {$T(step_ps) * 1e-12}] centre=[expr {$T(centre_ps) * 1e-12}] \
            foff=[expr {$fpre / $opt(-ftarget) - 1}] perr0=[expr {$W(start_error_ps) * 1e-12}] \
            fine_preset=$preset band_preset=$D(band) sb_on=$m_on sb_off=$m_off tstop=$m_stop \
            dtemp=0 twake=$twake 2>@1} mr]} {
        fail "the model's wake run: $mr"
    }
    note "model: [join [split $mr \n] {; }]"
    set cyc_mo [file join $dir wake_cycles_model.txt]
    set out [python -m measure.wake model [file join $mout loop.wrdata] --t0-ns [expr {$m0 * 1e9}] \
                 --tref-ns [expr {$tref * 1e9}] --sleep-ns [expr {$m_on * 1e9}] \
                 --wake-ns [expr {$m_off * 1e9}] --twake-ns $W(twake_ns) --vdd $vdd \
                 --hold $wopt(-hold) --cycles-out $cyc_mo]
    array set M {}
    figures $out M
    need M {model_before_err_steps model_first_error_steps model_relocked model_relock_us
            model_relock_cycles model_off_ns} "measure.wake model"
    # both phase errors after the wake, cycle by cycle from the first compared edge (the loop
    # bench's agreement figure over those cycles)
    set ag [python -m measure.agreement $cyc_tr $cyc_mo]
    array set AG {}
    figures $ag AG
    need AG {model_error_pct model_error_cycle transistor_peak_steps} "measure.agreement"
    stage "model"

    foreach k {start_error_ps lock_cycles before_err_steps off_ns twake_ns first_error_steps
               relocked relock_us relock_cycles} { puts "$k = $W($k)" }
    foreach k {model_before_err_steps model_off_ns model_first_error_steps model_relocked
               model_relock_us model_relock_cycles} { puts "$k = $M($k)" }
    # (only where both relocked: an unrelocked run's relock_us is a lower bound)
    if {$W(relocked) == 1 && $M(model_relocked) == 1} {
        puts "relock_diff_us = [format %.4f [expr {$M(model_relock_us) - $W(relock_us)}]]"
    } else {
        note "not relocked within the run (transistors $W(relocked), model $M(model_relocked)):\
 relock_us is the window to the run's end, a lower bound; no relock_diff_us"
    }
    puts "wake_model_error_pct = $AG(model_error_pct)"
    puts "wake_model_error_cycle = $AG(model_error_cycle)"
    puts "wake_transistor_peak_steps = $AG(transistor_peak_steps)"
    puts "tdc_step_ps = $T(step_ps)"
    puts "tdc_centre_ps = $T(centre_ps)"
    puts "kdco_mhz = $D(kdco_mhz)"
    puts "band = $D(band)"
    puts "fine_preset = $preset"
    foreach k {bboff tres_bb trst_bb twrst_bb tco tdac_delay tdac tres_tdc} {
        puts "${k}_ps = [format %.4f [expr {$F($k) * 1e12}]]"
    }
    puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
    note "wall time [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
}

source [file join [file dirname [info script]] loop.tcl]
