#!/usr/bin/env tclsh
# blocks.tcl: the block figures of jetrelock at one corner, for the behavioural loop model (the
# first stage of the signoff bench `model`).
#
# Run from the project's root with SIGNOFF_HEADER (the corner's model lines, .temp, vdd, vcc),
# SIGNOFF_NETLIST (the listed blocks' subcircuits), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VCC and
# SIGNOFF_TEMP set:
#     tclsh benches/blocks.tcl -dir DIR ?-jobs 1|2?
# Everything below is simulated at that corner through that header and netlist, each ngspice
# run on one thread in its own folder under DIR, at most -jobs of them at once (the model
# bench runs two; each deck starts as soon as the decks it needs are through); nothing is read
# from an earlier run or a cache:
#   1. tdc     the TDC deck of the tdc bench (benches/tdc.sp) with the loop bench's shorter
#              sweep (6 ps a cycle from -132 ps, 45 cycles): mean step and centre
#              (measure.tdc), as the loop bench measures them, the seven transitions tq1 ..
#              tq7 and the resolve time tres_tdc, the latest output crossing after the later
#              input edge over the sweep (measure.blocks detector).
#   bbpfd      the bbpfd bench's deck (benches/bbpfd.sp) with its fine-sweep detector alone
#              (-4 to +8 ps, 0.4 ps a cycle): the decision offset bboff (dn to up), the
#              resolve time tres_bb, and its delayed reset's delay from the later edge trst_bb
#              and width twrst_bb (measure.blocks detector --bbpfd z).
#   tco        one kit sg13g2_dfrbpq_1 (the synthesised logic's output flop) clocked with the
#              model's 40 ps edges into the code buffer (sg13g2_buf_1, 20 fF of wire): the
#              clock-to-Q delay, the mean of rising and falling Q (measure.blocks tco): the
#              model's logic output delay, to the buffer's input.
#   2. tune    the DCO and DAC deck of the tuning bench (benches/tuning.sp) with its control
#              block replaced by one transient (9 ns, the frequency read from 5 ns: the tuning
#              bench's own window, where the loop bench runs to 10 ns), one deck a band
#              (tune_b<band>, its two points one after the other, `reset` between):
#              codes 32 and 224 of each band that the logic's calibration can reach at this
#              corner (band 4, the search's first trial, and the preset band first; then each
#              trial that the measured bands lead to, both ways where a band lies within 3 % of
#              the target; b and b + 1; the trim's move; every band between: measure.blocks
#              reach). Each band's frequency at fine code 128 and its gain are the line through
#              the two (measure.blocks bands); the band nearest 2.0 GHz is the one whose
#              code-128 frequency lies nearest it. The other bands are not simulated: their
#              lines in blocks.par are 0 Hz, and the model bench fails a model run whose band
#              leaves the measured run while its dividers run, from the calibration's first
#              BIAS state on (before it, in reset, the model's band rises from 0 to the preset
#              band, and BIAS then holds the model's phase where the dividers' restart puts it).
#   3. step    the same deck, one transient of 24 ns in that band: the fine code steps from 128
#              to 144 (16 LSB: one thermometer cell, t8) at 16 ns, 50 ps edge at its buffer's
#              input; the DCO's frequency period by period is fitted with a delayed first-order
#              step (measure.blocks step): its time constant is tdac, its delay (from the
#              buffer's input) tdac_delay; (f1 - f0) / 16 is the band's local gain kloc,
#              which with f0 gives that band's line in blocks.par (the gain around the preset
#              codes and the 2.0 GHz code, where the line through codes 32 and 224 averages
#              the band's curvature). f0 is the mean frequency of the periods from 10 ns to the
#              step (about 12), f1 that of the last 3 ns. The window is the loop's operating
#              state: in the loop the ring has run for microseconds, its enable, the first
#              divider's followers and latches and the extracted HBTs' self-heating all
#              settled, so the frequency before the step is read where the deck's own start
#              has settled. At slow (the slowest to settle; this deck's set-up with the step at
#              30 ns, 2026-12-21) the frequency after enable lay 0.2 to 0.3 MHz (1 to 2 % of the
#              step's 16 MHz) above its settled value in the periods from 6 to 7 ns and within
#              0.01 MHz of it from 8 ns on; with the first divider's enf on the ring's enable
#              buffer (a form of cml_div2 built and withdrawn, its 80 um gate slowing the ring's
#              enable) it fell by 2.4 MHz from 6 to 9 ns, which read the gain 5 % low with f0
#              from 6 ns, and lay within 0.02 MHz of its settled value from 10 ns on. Until
#              2026-12-21 the step came at 10 ns with f0 read from 6 ns (design-failure note
#              on cml_div2's preset and the model bench). Precision (hand runs at tt,
#              band 2): 362 ps with the final frequency from the last 2 ns, 386 ps from the last
#              3 ns (this script), 330 ps with a 5 ps step cap (last 2 ns): about 15 %; single
#              periods spread by about 3 % of the step at the 10 ps cap (5 % at fast), and
#              kloc moved by up to 0.6 % between a step at 10 ns and one at 30 ns (slow, the
#              same circuit). The extracted block's HBTs carry no selft=0, so they heat, and
#              the frequency settles after enable with a time constant of about 1.2 ns (slow
#              corner: +6 % at 1.8 ns, +0.1 % at 5.6 ns); with the step at 6 ns the drift
#              before it counted as period spread and failed the fit (design-failure note on
#              the extracted ring's self-heating).
#   4. drift   the tuning deck's codes 32 and 224 of that band again, through a copy of the
#              header with its .temp line moved by dtemp (+10 C, or -10 C where +10 would leave
#              -40 .. 125 C): the relative change of the code-128 frequency. The copy differs
#              from the header in that line alone; the deck's log must show the new temperature.
#   5. chain   the PLL as circuits/pll.spice wires it (included), the logic's nets driven by
#              bench sources (as complements) into its output inverters: the band and the code
#              for 2.0 GHz, s1 s0 = 01
#              (/5, N = 20), the reference held low through a kit buffer, each phase output
#              loaded by 20 fF. The DCO is enabled at 0.1 ns and en_div rises 20 ns later, at
#              20.1 ns, as a wake releases it (WAKE_N = 2 reference cycles after en_dco; the DCO
#              is within 0.2 % of its frequency 1.2 to 3.1 ns after enable: the tuning bench's
#              record). Until 2026-12-21 en_div rose at 3 ns. Which 500 MHz edge the counter
#              counts first depends on the dividers' history (docs/failures/
#              cml-div2-preset-model-bench.md), so twake is this release's, not every wake's.
#              The run ends 13 ns after en_div, past the first fb edge (5.56 / 7.96 /
#              9.04 ns after en_div at fast / tt / slow: the model bench, 2026-12-21; the
#              restart bench gives today's dividers' spread over off-times and release phases,
#              docs/states.md). twake runs from en_div's rising
#              edge at its inverter's input (half vdd: its complement's falling edge) to fb's
#              first rising edge; tdiv_first is that edge's delay from the DCO's CML pair to
#              fb, traced stage by stage (measure.blocks chain), a note: the model takes
#              twake alone. The run ended 31 ns after en_div until 2026-12-20, to trace the
#              settled delay at the third fb edge as well (684.3 ps at slow, the tdiv of those
#              runs), which no model parameter reads; the table up to the first edge is the same
#              row for row in the shorter run, and so is twake (slow, 2026-12-21; the
#              design-failure note on the model bench's run time). The
#              level shifter's AC-coupled bias settles after every enable. In 70 ns runs of this
#              deck (pll.spice with its wire load estimates) the chain delay at the fb edges
#              after en_div was, tt: 643.4 ps at 6.8 ns, 491.3 at 16.7, 477.5 at 26.6, 474.8 at
#              36.6, 474.3 at 56.6 and 66.6; slow: 812.1 at 9.7, 697.3 at 19.6, 685.7 at 29.6,
#              684.0 at 39.6, 683.4 at 59.6; fast: 404.8 at 6.4, 345.4 at 16.4, 339.6 at 26.3,
#              338.4 at 36.3, 338.0 at 56.2. So the edge 25 to 31 ns after en_div lies within
#              about 3 ps (0.15 TDC step) of the settled delay, and twake holds the whole
#              settling of the first edge. A 20 ps step cap stalls this deck (design-failure note
#              on the block figures' chain deck); it keeps 10 ps.
#   Cost (ngspice wall time, one thread, two at once, the model bench by hand at tt on
#   2026-12-20 with other benches on the 8 cores): with all 16 band points (two decks of 8)
#   tco 5 s, bbpfd 25, tune 374, chain 141, tdc 155, step 45, drift 45: 789 s, 397 s of wall
#   time; the bands that the calibration reaches, one deck a point, took 163 s at tt (bands
#   2 .. 4), 369 at slow (2 .. 6) and 345 at fast (1 .. 4), against 374 / 455 / 569 s for all
#   sixteen points (the design-failure note on the model bench's run time); both points of a
#   band in one deck gave the same tables byte for byte as a deck a point, in 42 s against
#   26 + 24 s (slow, band 4, 2026-12-21: the deck's netlists and operating point read once).
#   With a deck a band and the chain deck to 13 ns after en_div (the bench by hand at slow,
#   2026-12-21, other simulations on the 8 cores): tco 6 s, bbpfd 26, the five band decks 49
#   to 56 each, chain 76, tdc 162, step 51, drift 58: 649 s, 334 s of wall time.
# It writes DIR/blocks.par, the model's parameters in the format of model/default.par
# (`name = value ;# comment`, SI units, run_model.tcl's names) and prints the same figures as
# `name = number` lines, then the band and code nearest 2.0 GHz, the drift, the chain delay
# tdiv_first, the band step at 2.0 GHz (kband), the measured bands band_lo .. band_hi and each one's
# fine range (frange<b>: 255 times its gain), the TDC's step and centre in ps, twake less 20 DCO periods, and each deck's
# ngspice time and the whole wall time. Any failed simulation or missing figure exits non-zero before blocks.par is
# written; no figure is ever a default.

source [file join [file dirname [info script]] lib.tcl]

set usage "usage: tclsh benches/blocks.tcl -dir DIR ?-jobs 1|2?"
array set opt {-jobs 1}
if {[llength $argv] % 2} { fail $usage }
foreach {k v} $argv {
    if {$k ni {-dir -jobs}} { fail $usage }
    set opt($k) $v
}
if {![info exists opt(-dir)] || $opt(-jobs) ni {1 2}} { fail $usage }
set jobs $opt(-jobs)
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VCC SIGNOFF_TEMP}
set dir [file normalize $opt(-dir)]
file mkdir $dir
# a blocks.par from an earlier run in this folder goes first: a failed run leaves none
file delete -force [file join $dir blocks.par]
foreach {var name} {vdd SIGNOFF_VDD vcc SIGNOFF_VCC temp SIGNOFF_TEMP} {
    set $var $::env($name)
    if {![string is double -strict [set $var]]} { fail "$name = '[set $var]' is not a number" }
}
set t0 [clock milliseconds]

set ftarget 2.0e9
set ndiv 20
set fig_codes {32 224}

# The header's own .temp and vdd must be the corner's: the drift deck moves that .temp line.
set fh [open $hdr]
set header_text [read $fh]
close $fh
if {[regexp -all -line {^\s*\.temp\s} $header_text] != 1} {
    fail "$hdr: not one .temp line (the drift step replaces it)"
}
regexp -line {^\s*\.temp\s+(\S+)\s*$} $header_text -> htemp
if {![info exists htemp] || ![string is double -strict $htemp] || abs($htemp - $temp) > 1e-6} {
    fail "$hdr: .temp line does not give SIGNOFF_TEMP = $temp"
}
if {[regexp -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $header_text -> hvdd] && \
        (![string is double -strict $hvdd] || abs($hvdd - $vdd) > 1e-9)} {
    fail "$hdr: vdd = $hvdd, SIGNOFF_VDD = $vdd"
}

# ---- the decks, run as jobs: at most `jobs` ngspice runs at once (-jobs, default 1) ----
# A job: its name (its deck's folder), the jobs it needs first, the script that writes its
# deck (returns the folder) and the script that reads its results once ngspice is through.
# Jobs start in the order of the queue as soon as what they need is done and a place is free;
# a job's script may queue more jobs (job_front: at the head of the queue) and mark a name done
# that is no deck (mark_done: the bands, once every band the calibration reaches is measured).
array set JOB {}
set job_order {}
set job_pending {}
set job_done {}
proc job {name deps make post} {
    global JOB job_order job_pending
    set JOB($name) [list $deps $make $post]
    lappend job_order $name
    lappend job_pending $name
}
proc job_front {name deps make post} {
    global JOB job_order job_pending
    set JOB($name) [list $deps $make $post]
    lappend job_order $name
    set job_pending [linsert $job_pending 0 $name]
}
proc mark_done {name} { lappend ::job_done $name }
proc run_jobs {{extra {}}} {
    global JOB job_pending job_done jobs job_ev
    array set run {}
    while {[llength $job_pending] || [array size run]} {
        foreach n $job_pending {
            if {[array size run] >= $jobs} break
            set ready 1
            foreach d [lindex $JOB($n) 0] { if {$d ni $job_done} { set ready 0 } }
            if {!$ready} continue
            set d [uplevel #0 [lindex $JOB($n) 1]]
            set run($n) [ngspice_start $d]
            fileevent [lindex $run($n) 0] readable [list set ::job_ev $n]
            set job_pending [lsearch -all -inline -not -exact $job_pending $n]
        }
        if {![array size run]} { fail "jobs [join $job_pending {, }] wait on jobs that never ran" }
        vwait ::job_ev
        set n $::job_ev
        fileevent [lindex $run($n) 0] readable {}
        ngspice_wait $run($n) $extra
        unset run($n)
        lappend job_done $n
        uplevel #0 [lindex $JOB($n) 2]
    }
}

# ---- the TDC: its transitions, step, centre and resolve time (as benches/loop.tcl's) ----
proc tdc_make {} {
    set text [bench_text tdc.sp [list \
        {^vfs fsrc .*$} {vfs fsrc 0 pulse(0 {vdd} 0.868n 60p 60p 4.94n 10.006n)} \
        {^tran .*$} {tran 10p 0.45u 0 100p}]]
    return [deck tdc $text]
}
proc tdc_post {} {
    global dir F T
    set tab [file join $dir tdc tdc.txt]
    set out [python -m measure.tdc $tab]
    array set A {}
    figures $out A
    need A {step_ps centre_ps monotonic} "measure.tdc"
    if {$A(monotonic) != 1} { fail "the TDC code is not monotonic at this corner: $out" }
    set T(step_ps) $A(step_ps)
    set T(centre_ps) $A(centre_ps)
    set F(step) [expr {$A(step_ps) * 1e-12}]
    set F(centre) [expr {$A(centre_ps) * 1e-12}]
    set names {tres_tdc}
    for {set k 1} {$k <= 7} {incr k} { lappend names tq$k }
    take F [python -m measure.blocks detector $tab] "measure.blocks detector (tdc)" $names
}

# ---- the BB-PFD: its decision offset and resolve time (the bbpfd bench's fine sweep) ----
# benches/bbpfd.sp with its detector _z alone (fb 0.4 ps a cycle later, -4 to +8 ps): the lines
# of the _s and _f detectors (their sources, drivers, loads and instances) are left out.
proc bbpfd_make {} {
    set text [bench_text bbpfd.sp [list \
        {^wrdata bbpfd\.txt .*$} {wrdata bbpfd.txt v(vdd) v(ref_z) v(fb_z) v(up_z) v(dn_z) v(xbz.rst)}]]
    set keep {}
    set cut 0
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z]\S*_[sf]\s} $line] || [regexp {^(xl[1-4]|xb[sf])\s} $line]} {
            incr cut
            continue
        }
        lappend keep $line
    }
    # two detectors of 11 lines each (2 sources, 2 resistors, 4 buffers, 2 wires, 1 instance)
    # and their 4 output loads
    if {$cut != 26} { fail "benches/bbpfd.sp: $cut lines of the _s and _f detectors, not 26" }
    return [deck bbpfd [join $keep \n]]
}
proc bbpfd_post {} {
    global dir F
    take F [python -m measure.blocks detector [file join $dir bbpfd bbpfd.txt] --bbpfd z] \
        "measure.blocks detector (bbpfd)" {bboff tres_bb trst_bb twrst_bb}
}

# ---- the logic's output delay: one of its output flops into a code line's output inverter ----
# A kit sg13g2_dfrbpq_1 (the flop of the synthesised logic's outputs) clocked by a 100 MHz
# reference with the model's 40 ps edges, its D toggled mid-cycle so that Q rises and falls,
# Q into the kit sg13g2_inv_1 that takes each code line into the analog blocks (circuits/pll.spice),
# with 20 fF of wire (the logic's output load in its timing constraints). tco: clock edge at
# half vdd to Q at half vdd (the model's cosim output delay, to the inverter's input). The
# DAC's step delay tdac_delay starts at the input of a kit sg13g2_buf_1 (the tuning deck's code
# drivers), so the model's path from the flop to the DAC counts the buffer's first stage, one
# small inverter, more than the loop deck's.
proc tco_make {} {
    return [deck tco {
Vclk clk 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
Vd d 0 pulse(0 {vdd} 4n 40p 40p 9.96n 20n)
Vrb rb 0 {vdd}
Vdd vdd 0 {vdd}
Xff q clk d rb vdd 0 sg13g2_dfrbpq_1
Cw q 0 20f
Xdrv qn q vdd 0 sg13g2_inv_1
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 25n 0 5p
wrdata tco.txt v(clk) v(q)
.endc
}]
}
proc tco_post {} {
    global dir F vdd
    set tab [file join $dir tco tco.txt]
    # (the table's vectors under the names measure.blocks tco reads)
    set fh [open $tab]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set hdr [lindex $lines 0]
    if {![regexp {^\s*time\s+v\(clk\)\s+v\(q\)\s*$} $hdr]} { fail "$tab: header '$hdr'" }
    set fh [open [file join $dir tco tco_named.txt] w]
    puts $fh "time clk q"
    puts -nonewline $fh [join [lrange $lines 1 end] \n]
    close $fh
    take F [python -m measure.blocks tco [file join $dir tco tco_named.txt] --vdd $vdd] \
        "measure.blocks tco" {tco tco_rise tco_fall}
}

# ---- the tuning deck: one transient a point ----
# pts: {band code} pairs; each is written to tune_b<band>_c<code>.dat (time, vd). Returns the
# deck's folder.
proc tune_make {name pts {header ""} {tstop 9n}} {
    set ctl ".save v(divp) v(divn)\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    foreach p $pts {
        lassign $p b c
        append ctl "alterparam band = $b\nalterparam code = $c\nreset\ntran 10p $tstop 0 10p\n"
        append ctl "let vd = v(divp) - v(divn)\nwrdata tune_b${b}_c${c}.dat vd\ndestroy all\n"
    }
    append ctl ".endc"
    return [deck $name [bench_control tuning.sp $ctl] $header]
}

# Fail unless ngspice's log in folder d shows its analysis at temperature t (C).
proc check_temp {d t} {
    set fh [open [file join $d run.log]]
    set log [read $fh]
    close $fh
    set want "TEMP = [format %.6f $t] "
    if {[string first $want $log] < 0} { fail "$d: the log does not show an analysis at $t C" }
}

array set F {}
proc take {arrName out what names} {
    upvar #0 $arrName A
    array set R {}
    figures $out R
    need R $names $what
    foreach k $names { set A($k) $R($k) }
}

# the bands: codes 32 and 224 of each band that the logic's calibration can reach at this
# corner, one deck a band (tune_b<band>, writing tune_b<band>_c<code>.dat), queued as the search's path comes to light:
# band 4 (the search's first trial) and the preset band first, then each trial that the
# measured bands lead to, both ways where a band lies within 3 % of the target (the count's
# quantisation, 1/64, and the relock's drift asleep), b and b + 1, the trim's move, and every
# band between (measure.blocks reach). The bands outside that run are not simulated:
# blocks.par gives them as 0 Hz, and the model bench fails a model run whose band leaves the
# run while its dividers run after the first BIAS (measure.blocks bandcheck).
set band_preset ""
set fh [open [file join $root model default.par]]
foreach line [split [read $fh] \n] {
    regexp {^\s*band_preset\s*=\s*([0-9]+)\s*(;|$)} $line -> band_preset
}
close $fh
if {$band_preset eq "" || $band_preset > 7} { fail "model/default.par gives no band_preset 0 .. 7" }
set band_queued {}
proc band_folders {} {
    global dir band_queued job_done
    set fs {}
    foreach b $band_queued {
        if {"tune_b$b" in $job_done} { lappend fs [file join $dir tune_b$b] }
    }
    return $fs
}
proc band_next {} {
    global band_queued band_preset fig_codes ftarget reach_lo reach_hi temp dir
    if {[info exists reach_lo]} return
    foreach f [band_folders] { check_temp $f $temp }
    set out [python -m measure.blocks reach {*}[band_folders] --codes {*}$fig_codes --after-ns 5 \
                 --target-hz $ftarget --always $band_preset 4 --margin 0.03]
    array set R {}
    figures $out R
    need R {reach_lo reach_hi complete} "measure.blocks reach"
    if {$R(complete) == 1} {
        set reach_lo $R(reach_lo)
        set reach_hi $R(reach_hi)
        note "bands $reach_lo .. $reach_hi: the run that the calibration reaches at this corner"
        mark_done bands
        return
    }
    # (band 4 first: the search's next trial follows from it)
    set new {}
    for {set b 7} {$b >= 0} {incr b -1} {
        if {[info exists R(need$b)] && $b ni $band_queued} { lappend new $b }
    }
    if {4 in $new} { set new [concat [lsearch -all -inline -not $new 4] 4] }
    if {![llength $new]} return
    foreach b $new {
        lappend band_queued $b
        set pts {}
        foreach c $fig_codes { lappend pts [list $b $c] }
        job_front tune_b$b {} [list tune_make tune_b$b $pts] band_next
    }
}
proc bands_post {} {
    global dir F fig_codes ftarget temp band code2g reach_lo reach_hi
    if {[info exists band]} return
    if {![info exists reach_lo]} { fail "the bands' figures asked for before the bands were measured" }
    set out [python -m measure.blocks bands {*}[band_folders] --codes {*}$fig_codes --after-ns 5 \
                 --target-hz $ftarget --bands $reach_lo $reach_hi]
    foreach line [split $out \n] { if {[string match "# *" $line]} { puts $line } }
    set names {kband band code}
    for {set b $reach_lo} {$b <= $reach_hi} {incr b} { lappend names fb$b kb$b frange$b }
    take F $out "measure.blocks bands" $names
    set band $F(band)
    set code2g [expr {int(round($F(code)))}]
    if {$code2g < 0 || $code2g > 255} { fail "fine code $code2g for 2.0 GHz is outside 0 .. 255" }
    note "band $band holds [format %.4g [expr {$ftarget / 1e9}]] GHz nearest its code 128\
 (fine code $F(code) for it)"
}

# tdac: a 16-LSB step, 128 -> 144 (t8 switches; every other code source stays), in that band
proc step_make {} {
    global band
    bands_post
    set ctl ".save v(divp) v(divn) v(t8_i)\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append ctl "alterparam band = $band\nalterparam code = 128\nreset\ntran 10p 24n 0 10p\n"
    append ctl "let vd = v(divp) - v(divn)\nlet vstep = v(t8_i)\nwrdata step.dat vd vstep\n.endc"
    return [deck step [bench_control tuning.sp $ctl \
                          [list {^Vt8 t8_i 0 .*$} {Vt8 t8_i 0 pwl(0 0 16n 0 16.05n {vdd})}]]]
}
proc step_post {} {
    global dir F band
    set out [python -m measure.blocks step [file join $dir step step.dat] --after-ns 10 \
                 --final-ns 3 --lsb 16]
    foreach line [split $out \n] { if {[string match "# *" $line]} { puts $line } }
    take F $out "measure.blocks step" {tdac tdac_delay fit_rms f0 f1 kloc}
    note "code step 128 -> 144 in band $band: [format %.6g [expr {$F(f0) / 1e9}]] ->\
 [format %.6g [expr {$F(f1) / 1e9}]] GHz, fit residual $F(fit_rms) of the step, local gain\
 [format %.4g [expr {$F(kloc) / 1e6}]] MHz per LSB (line through codes 32 and 224:\
 [format %.4g [expr {$F(kb$band) / 1e6}]])"
}

# drift: the same band's codes 32 and 224 at temp + dtemp
set dtemp [expr {$temp + 10 <= 125 ? 10 : -10}]
set tdt [expr {$temp + $dtemp}]
proc drift_make {} {
    global dir band fig_codes tdt header_text hdr
    bands_post
    set hdt [file join $dir header_dtemp.spice]
    set n [regsub -all -line {^\s*\.temp\s.*$} $header_text ".temp $tdt" hdt_text]
    if {$n != 1} { fail "$hdr: .temp matched $n times" }
    set fh [open $hdt w]
    puts -nonewline $fh $hdt_text
    close $fh
    set bpts {}
    foreach c $fig_codes { lappend bpts [list $band $c] }
    return [tune_make drift $bpts $hdt]
}
proc drift_post {} {
    global dir F band fig_codes temp tdt dtemp
    set ddt [file join $dir drift]
    check_temp $ddt $tdt
    set out [python -m measure.blocks drift [join [band_folders] ,] $ddt --band $band --codes {*}$fig_codes \
                 --after-ns 5]
    take F $out "measure.blocks drift" {drift f_ref f_dt}
    set F(dtemp) $dtemp
    note "band $band code 128: [format %.6g [expr {$F(f_ref) / 1e9}]] GHz at $temp C,\
 [format %.6g [expr {$F(f_dt) / 1e9}]] GHz at $tdt C"
}

# 5. the divider chain as the PLL wires it: wake time and delay at 2.0 GHz
set ten 20.1e-9
set tstop [expr {$ten + 13e-9}]
proc chain_body {band code} {
    global root ten tstop vdd
    # each code and enable as its complement, at the input of its output inverter in pll.spice
    set src ""
    for {set k 0} {$k < 3} {incr k} {
        append src "Vb$k b${k}_n 0 [expr {($band >> $k) & 1 ? 0 : "\{vdd\}"}]\n"
    }
    set nt [expr {$code / 16}]
    set lc [expr {$code % 16}]
    for {set k 0} {$k < 15} {incr k} { append src "Vt$k t${k}_n 0 [expr {$nt > $k ? 0 : "\{vdd\}"}]\n" }
    for {set k 0} {$k < 4} {incr k} {
        append src "Vl$k l${k}_n 0 [expr {($lc >> $k) & 1 ? 0 : "\{vdd\}"}]\n"
    }
    set clks {}
    set loads {}
    for {set k 0} {$k < 8} {incr k} {
        lappend clks clk$k
        append loads "Cload$k clk$k 0 20f\n"
    }
    set codes "b0 b1 b2"
    for {set k 0} {$k < 15} {incr k} { append codes " t$k" }
    append codes " l0 l1 l2 l3 en_dco en_div s0 s1"
    set codes [join [lmap n $codes { set n ${n}_n }]]
    return "
.include [file join $root circuits pll.spice]
Vvdd vdd 0 \{vdd\}
Vvcc vcc 0 \{vcc\}
Vbench vddb 0 \{vdd\}
* the reference held low through the kit buffer that drives it in the loop deck
Vref refsrc 0 0
Rref refsrc refin 50
Xrefdrv ref refin vddb 0 sg13g2_buf_4
* the logic's nets as complements (inputs of the PLL's output inverters): band $band, fine code
* $code, /5 (s1 s0 = 01); en_dco and en_div rise where their complements fall
${src}Vendco en_dco_n 0 pwl(0 \{vdd\} 0.1n \{vdd\} 0.15n 0)
Vendiv en_div_n 0 pwl(0 \{vdd\} $ten \{vdd\} [expr {$ten + 50e-12}] 0)
Vs0 s0_n 0 0
Vs1 s1_n 0 \{vdd\}
Xpll vdd vcc 0 ref [join $clks] $codes q0 q1 q2 q3 q4 q5 q6 up dn fb pll
$loads
* operating point: the loop deck's hints and options (see the design-failure notes on the
* closed loop's operating point and on this deck's); the DCO and the dividers are disabled there
.nodeset v(xpll.ib_div)=0.88 v(xpll.ib_dac)=1.74 v(xpll.itune)=1.0 v(xpll.ineg)=0.8
.options method=trap gmin=1e-10 rshunt=1e9 itl1=400 srcsteps=40
.save v(xpll.divp) v(xpll.divn) v(xpll.d1p) v(xpll.d1n) v(xpll.d2p) v(xpll.d2n) v(xpll.c500) v(fb) v(en_div_n)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p $tstop 0 10p
let vdp = v(xpll.divp) - v(xpll.divn)
let vd1 = v(xpll.d1p) - v(xpll.d1n)
let vd2 = v(xpll.d2p) - v(xpll.d2n)
let c500 = v(xpll.c500)
let fb = v(fb)
* en_div at the logic's level: its complement mirrored about vdd
let en = $vdd - v(en_div_n)
wrdata chain.txt vdp vd1 vd2 c500 fb en
.endc
"
}
proc chain_make {} {
    global band code2g
    bands_post
    return [deck chain [chain_body $band $code2g]]
}
proc chain_post {} {
    global dir F vdd ftarget band code2g
    set out [python -m measure.blocks chain [file join $dir chain chain.txt] --vdd $vdd \
                 --settle-ns 0 --target-hz $ftarget]
    foreach line [split $out \n] {
        # (the first edge's trace; the run holds one fb edge, so no fb periods)
        if {[string match "# fb edge *" $line]} { puts $line }
    }
    take F $out "measure.blocks chain" {twake tdiv fdco twake_less}
    note "chain deck: band $band code $code2g, DCO at [format %.6g [expr {$F(fdco) / 1e9}]] GHz"
}

# the order of start: the band points (queued by band_next, at the head: the chain deck, the
# step deck and the drift deck wait on them), then the chain deck (the model runs wait on it),
# the step, the TDC, the drift deck and the two short decks
band_next
job chain {bands} chain_make chain_post
job step {bands} step_make step_post
job tdc {} tdc_make tdc_post
job drift {bands} drift_make drift_post
job tco {} tco_make tco_post
job bbpfd {} bbpfd_make bbpfd_post
run_jobs
bands_post

# ---- blocks.par: the model's parameters at this corner ----
# In the format of model/default.par and with run_model.tcl's names, so that it is the model's
# parameter file (-par) as it stands. The band nearest 2.0 GHz is given by its local line (the
# step deck's code 128 and 144: the gain around the preset codes and the 2.0 GHz code), the
# others by the line through codes 32 and 224.
set rows {}
lappend rows [list step $F(step) "s, TDC mean step (tdc deck, 45-cycle sweep)"]
lappend rows [list centre $F(centre) "s, TDC centre: offset of the 3 -> 4 transition"]
for {set k 1} {$k <= 7} {incr k} {
    lappend rows [list tq$k $F(tq$k) "s, TDC transition $k: t(fb) - t(ref) where the count reaches $k"]
}
lappend rows [list tres_tdc $F(tres_tdc) "s, TDC outputs settled after the later input edge (latest over the sweep)"]
lappend rows [list bboff $F(bboff) "s, BB-PFD decision offset: dn -> up (bbpfd deck, fine sweep)"]
lappend rows [list tres_bb $F(tres_bb) "s, BB-PFD outputs settled after the later input edge (fine sweep)"]
lappend rows [list trst_bb $F(trst_bb) "s, BB-PFD later input edge to its reset (fine sweep, mean)"]
lappend rows [list twrst_bb $F(twrst_bb) "s, BB-PFD reset width (fine sweep, mean)"]
set F(fbline) $F(fb$band)
set F(kbline) $F(kb$band)
set F(fb$band) $F(f0)
set F(kb$band) $F(kloc)
# (bands outside reach_lo .. reach_hi are not measured: 0 Hz, never a figure; the model bench
# fails a run whose band leaves the measured run while its dividers run)
set unmeas "not measured: outside bands $reach_lo .. $reach_hi, which the calibration reaches at this corner"
for {set b 0} {$b < 8} {incr b} {
    if {$b < $reach_lo || $b > $reach_hi} {
        lappend rows [list fb$b 0 "Hz, band $b $unmeas"]
    } elseif {$b == $band} {
        lappend rows [list fb$b $F(fb$b) "Hz, band $b at fine code 128 (step deck; the line through codes 32, 224 gives [format %.7g $F(fbline)])"]
    } else {
        lappend rows [list fb$b $F(fb$b) "Hz, band $b at fine code 128 (line through codes 32, 224)"]
    }
}
for {set b 0} {$b < 8} {incr b} {
    if {$b < $reach_lo || $b > $reach_hi} {
        lappend rows [list kb$b 0 "Hz per fine LSB, band $b $unmeas"]
    } elseif {$b == $band} {
        lappend rows [list kb$b $F(kb$b) "Hz per fine LSB, band $b, codes 128 to 144 (step deck; codes 32 to 224 give [format %.7g $F(kbline)])"]
    } else {
        lappend rows [list kb$b $F(kb$b) "Hz per fine LSB, band $b (codes 32 to 224)"]
    }
}
lappend rows [list tc [expr {$F(drift) / $F(dtemp)}] "1/C, relative frequency change per C (band $band code 128, [format %+.5g [expr {$F(drift) * 100}]] % for $F(dtemp) C)"]
lappend rows [list dtemp $F(dtemp) "C, the temperature step of tc (from $temp C)"]
lappend rows [list twake $F(twake) "s, en_div rising (buffer input) to the first fb rising edge"]
lappend rows [list tco $F(tco) "s, the logic's output flop, clock to Q at the code buffer's input (rise [format %.4g $F(tco_rise)], fall [format %.4g $F(tco_fall)])"]
lappend rows [list tdac_delay $F(tdac_delay) "s, code buffer input to the DCO frequency's first move, 16-LSB step"]
lappend rows [list tdac $F(tdac) "s, DCO frequency time constant after that delay"]

set fh [open [file join $dir blocks.par] w]
puts $fh "# Block figures measured by benches/blocks.tcl at corner $corner ($temp C, vdd $vdd V,\
 vcc $vcc V) through the corner's header and netlist: the behavioural model's parameters."
foreach r $rows {
    lassign $r k v c
    puts $fh [format "%-10s = %-14s ;# %s" $k [format %.7g $v] $c]
}
close $fh
foreach r $rows { puts "[lindex $r 0] = [format %.7g [lindex $r 1]]" }
puts "band = $band"
puts "code2g = $code2g"
puts "drift = [format %.7g $F(drift)]"
puts "tdiv_first = [format %.7g $F(tdiv)]"
puts "fbline = [format %.7g $F(fbline)]"
puts "kbline = [format %.7g $F(kbline)]"
puts "kband = [format %.7g $F(kband)]"
puts "band_lo = $reach_lo"
puts "band_hi = $reach_hi"
for {set b $reach_lo} {$b <= $reach_hi} {incr b} { puts "frange$b = [format %.7g $F(frange$b)]" }
puts "tdc_step_ps = $T(step_ps)"
puts "tdc_centre_ps = $T(centre_ps)"
puts "twake_less_20 = [format %.7g $F(twake_less)]"
set sum 0.0
set parts {}
foreach k $job_order {
    lappend parts "$k $ngspice_s($k)"
    set sum [expr {$sum + $ngspice_s($k)}]
}
note "ngspice wall time (s), $jobs at once: [join $parts {, }]; [format %.1f $sum] in all"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
