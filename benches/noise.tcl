#!/usr/bin/env tclsh
# noise.tcl: jetrelock's random-jitter budget at one corner (a model estimate).
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so random
# jitter is estimated from simulated sensitivities and device noise (measure/noise.py holds the
# formulas; docs/noise.md the method, the assumptions and the results):
#   isf    benches/dco_isf.sp after the tuning bench's set-up: one transient of the DCO through
#          dco_dac with charge kicks into ring node p1 at the phases of a cycle (the ring's
#          impulse sensitivity function, with a check that twice the charge gives twice the
#          shift);
#   noise  benches/dco_noise.sp after the same set-up (with ammeters on the two tuning lines):
#          a short transient with small current steps on itune and ineg (the DCO's frequency
#          sensitivities), writing the ring's voltages at K phases of the cycle and the whole
#          transient;
#   held_J one deck a phase J (the same circuit): the ring nodes held at the transient's
#          voltages there, the operating point started from every node's transient voltage,
#          .noise of the current into p1, device by device, and (held_0) .noise of dco_dac's
#          output currents.
# Before the ISF run, the same deck without kicks (12 ns) gives the ring's own period, in which
# the kicks are spaced; the noise deck, then the held decks one after another, run beside these
# two (two ngspice processes at most, one thread each). measure/noise.py
# then puts the ring's, the DAC's and the modulator's noise through 1 - H and the TDC's and the
# reference's through H of the type-II digital loop and integrates 10 kHz to 50 MHz.
#
# Run by the model bench (a command bench run by signoff) from the project's root, with
# SIGNOFF_HEADER (the corner's models and parameters), SIGNOFF_NETLIST (the blocks'
# subcircuits), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VCC set. Nothing is read from an
# earlier run.
#
# Usage: tclsh benches/noise.tcl -dir DIR -band B -code C -kdco HZ -step S -kp KP -ki KI
#            -delay D ?-png FILE? ?-phases 16? ?-kicks 40? ?-charge 0.25e-15? ?-tstep 5e-12?
#            ?-ref-dbc -150? ?-ftarget 2.0e9? ?-fref 1e8?
#   band, code   the DCO's coarse band and integer fine code near 2.0 GHz at this corner
#   kdco         DCO gain, Hz per fine LSB; step: TDC step, s
#   kp, ki       loop gains in fine LSB per TDC step (and per step per cycle)
#   delay        loop delay in reference cycles
# It prints the figures of measure/noise.py (rj_ps, one rj_<source>_ps a source, and
# noise_* figures) and noise_wall_s, and exits non-zero on any failed simulation or missing
# number.

source [file join [file dirname [info script]] lib.tcl]
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD}
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} { fail "SIGNOFF_VDD '$vdd' is not a voltage" }

array set opt {-phases 16 -kicks 40 -charge 0.25e-15 -tstep 5e-12 -ref-dbc -150
               -ftarget 2.0e9 -fref 1e8 -png ""}
set need {-dir -band -code -kdco -step -kp -ki -delay}
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {k v} $argv {
    if {$k ni $need && ![info exists opt($k)]} { fail "unknown option $k" }
    if {$k ni {-dir -png} && ![string is double -strict $v]} { fail "$k needs a number, got '$v'" }
    set opt($k) $v
}
foreach k $need {
    if {![info exists opt($k)]} { fail "missing $k (usage: -dir DIR -band B -code C -kdco HZ\
 -step S -kp KP -ki KI -delay D ?-png FILE?)" }
}
foreach k {-band -code -phases -kicks} {
    if {![string is integer -strict $opt($k)]} { fail "$k must be an integer, got $opt($k)" }
}
if {$opt(-band) < 0 || $opt(-band) > 7} { fail "band $opt(-band) outside 0 .. 7" }
if {$opt(-code) < 0 || $opt(-code) > 255} { fail "fine code $opt(-code) outside 0 .. 255" }
if {$opt(-phases) < 4 || $opt(-phases) > 64} { fail "-phases outside 4 .. 64" }
if {$opt(-kicks) < 20 || $opt(-kicks) > 40} {
    fail "-kicks (main kicks, each with its own phase) must be 20 to 40"
}
foreach k {-kdco -step -kp -delay -charge -tstep -ftarget -fref} {
    if {$opt($k) <= 0} { fail "$k must be positive" }
}
set dir [file normalize $opt(-dir)]
file mkdir $dir
set t0 [clock milliseconds]

# ---- decks ----
# Where JETRELOCK_SLOTS names a folder (the model bench runs this budget beside its model runs),
# each ngspice run starts only once it holds one of the two lock files slot0, slot1 there, so
# that at most two runs go at once among all that share the folder; else as benches/lib.tcl
# starts them. (A run's printed time then counts its wait for a place.)
proc slot_start {d} {
    if {![info exists ::env(JETRELOCK_SLOTS)] || $::env(JETRELOCK_SLOTS) eq ""} {
        return [ngspice_start $d]
    }
    set cwd [pwd]
    cd $d
    set script {while :; do for s in 0 1; do flock -n -E 75 "$JETRELOCK_SLOTS/slot$s" sh -c 'ngspice -b deck.sp > run.log 2>&1'; rc=$?; [ $rc -ne 75 ] && exit $rc; done; sleep 0.2; done}
    set fh [open "|[list sh -c $script]" r]
    cd $cwd
    return [list $fh $d [clock milliseconds]]
}

# Each deck in a folder of its own under dir (benches/lib.tcl, deck), emptied of earlier outputs.
proc noise_deck {name body} {
    global dir
    set d [file join $dir $name]
    foreach f [glob -nocomplain -directory $d *.raw *.dat *.txt run.log] { file delete $f }
    return [deck $name $body]
}

set setup [bench_setup tuning.sp]
set ts $opt(-tstep)
set band_lines [list {^alterparam band = .*$} "alterparam band = $opt(-band)" \
                     {^alterparam code = .*$} "alterparam code = $opt(-code)"]

# The DCO's own period in the ISF deck's set-up, before the kicks are placed: the same deck
# without kicks, 12 ns, the frequency read from 8 ns on. The kicks start at 12 ns: the drawn
# block's extraction carries self-heating HBTs, whose frequency settles after enable with a
# time constant of about 1.2 ns (docs/failures/dco-extracted-self-heating.md); from 6 ns, the
# drift through the 57 ns run bunched the kicks' phases at the fast corner. The kicks must be spaced in
# the ring's own periods: at a period 0.8 % off the target's, (1.5 + 1/n) target periods put
# the n kicks' phases on half of the cycle only (the new ring runs 0.8 % under 2.0 GHz at the
# code that the model bench picks at tt, against 0.01 % for the former one).
set part [bench_text dco_isf.sp [concat $band_lines [list \
    {^tran .*$} "tran $ts 12n 0 $ts" \
    {^wrdata isf\.dat .*$} "let vd = v(xdco.p1) - v(xdco.n1)\nwrdata period.dat vd"]]]
set d_per [noise_deck period "$setup\n$part"]

# the noise deck: the set-up with ammeters on the tuning lines (it does not depend on the kicks,
# so it starts beside the period's run)
set n [regsub -all -line -- {^(Xdco vcc vdd 0) itune ineg (en .*)$} $setup {\1 itune_c ineg_c \2} nsetup]
if {$n != 1} { fail "benches/tuning.sp: the dco's instance matched $n times, not once" }
set sens_t1 6e-9
set sens_t2 11e-9
set sens_end 15e-9
set sens_di 4e-6
set kstart 12e-9
set tclamp 5e-9
# The held points (see benches/dco_noise.sp): the noise deck runs the transient and writes each
# phase's clamp voltages and the whole transient (state.raw); then each held point is a deck of
# its own (held_J: the same circuit, the ring held through 1 Ohm at the transient's voltages at
# that phase, en at vdd), whose operating point starts from the whole circuit's node voltages at
# that instant (.nodeset lines from measure.noise nodesets; ngspice's plain Newton attempt from
# them first, then its gmin and source stepping). So no held point starts from another's
# solution or matrix: in one run, where each point's operating point followed the previous
# point's, four of nineteen failed every method at slow with the fourth DCO (the design-failure
# note on the fourth DCO's held points), and the same points converged run alone.
set k $opt(-phases)
set phases {}
for {set j 0} {$j < $k} {incr j} { lappend phases $j }
set part [bench_text dco_noise.sp [concat $band_lines [list \
    {^\.param sens_t1=.*$} ".param sens_t1=$sens_t1 sens_t2=$sens_t2 sens_di=$sens_di" \
    {^tran .*$} "tran $ts $sens_end 0 $ts" \
    {^meas tran tz0 .*$} "meas tran tz0 when v(xdco.p1)=v(xdco.n1) rise=1 td=$tclamp" \
    {^meas tran tz1 .*$} "meas tran tz1 when v(xdco.p1)=v(xdco.n1) rise=2 td=$tclamp" \
    {^foreach ks .*$} "foreach ks [join $phases]" \
    {^  let tk = .*$} "  let tk = tz0 + \$ks*(tz1 - tz0)/$k"]]]
set d_noise [noise_deck noise "$nsetup\n$part"]
# The same deck without the current steps (sens_di 0; the same circuit, start and time step),
# writing only its transient: measure.noise takes each window's frequency as the difference from
# this run's, so that the ring's own settling after its enable drops out of K_t and K_n. Read
# from the stepped run alone, a drift of the base window 4 to 6 ns after the enable read as
# sensitivity: on the fourth DCO's extraction at slow the ring fell by 9.4 MHz from that window
# to the itune window without any step, and K_t came out +1.35 MHz/uA where the difference gives
# +3.69 (the design-failure note on the fourth DCO's jitter at slow). One more transient (30 to
# 80 s: 31 to 35 s at slow, 79 s at fast with the fourth DCO), run after the held points.
set part [bench_text dco_noise.sp [concat $band_lines [list \
    {^\.param sens_t1=.*$} ".param sens_t1=$sens_t1 sens_t2=$sens_t2 sens_di=0" \
    {^tran .*$} "tran $ts $sens_end 0 $ts" \
    {^write state\.raw$} "* (the reference run: no state written)"]]]
set d_ref [noise_deck noise_ref "$nsetup\n$part"]

# The held decks' set-up: band and code as parameters (no reset in their control), and without
# the tuning set-up's bandgap nodesets (each held point brings its own for every node).
set hsetup $nsetup
if {[regsub -all -line -- {^\.param band=0 code=0 en=1$} $hsetup \
        ".param band=$opt(-band) code=$opt(-code) en=1" hsetup] != 1} {
    fail "benches/tuning.sp: no single '.param band=0 code=0 en=1' line"
}
if {[regsub -all -line -- {^\.nodeset .*$} $hsetup {} hsetup] < 1} {
    fail "benches/tuning.sp: no .nodeset line where the held decks drop them"
}
set ring {p1 n1 p2 n2 p3 n3 p4 n4}
# One held point's deck: held_J, its outputs written into the noise run's folder. start:
# "transient" (the operating point started from the transient's node voltages, .nodeset) or
# "zero" (the second strategy, deck held_J_zero: no nodesets and straight to gmin stepping, as
# every held point ran when they shared one run, but in a fresh circuit).
proc held_deck {j {start transient}} {
    global dir d_noise hsetup ring vdd py
    set name [expr {$start eq "transient" ? "held_$j" : "held_${j}_zero"}]
    set hd [file join $dir $name]
    file mkdir $hd
    foreach f [glob -nocomplain -directory $hd *.inc run.log] { file delete $f }
    set pf [file join $d_noise phase_$j.txt]
    set cl {}
    foreach r $ring { lappend cl cl_$r=xdco.$r }
    set r [python -m measure.noise nodesets --state [file join $d_noise state.raw] --phase $pf \
        --out [file join $hd nodeset.inc] --clamp {*}$cl --skip np1 ndt ndn nds nin]
    array set N {}
    figures $r N
    if {![info exists N(nodesets)] || $N(nodesets) < 100} { fail "held point $j: nodesets gave '$r'" }
    set fh [open $pf]
    set ptxt [read $fh]
    close $fh
    set c ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\nset filetype=ascii\n"
    if {$start ne "transient"} { append c "option noopiter\n" }
    foreach r $ring {
        if {![regexp -line "^v$r (\\S+)\$" $ptxt -> v] || ![string is double -strict $v]} {
            fail "$pf: no clamp voltage v$r"
        }
        append c "alter rcl_$r = 1\nalter vcl_$r dc = $v\n"
    }
    # en held high (ven's dc value, else the operating point takes the PWL's value at time 0)
    append c "alter ven dc = $vdd\n"
    append c "noise v(np1) vnin dec 4 1k 1g 1\nsetplot previous\nwrite [file join $d_noise phase_$j.raw] all\n"
    if {$j == 0} {
        set o [file join $d_noise phase_0.txt]
        append c "op\nlet it_dc = i(vam_t)\nlet in_dc = i(vam_n)\nlet ip1_dc = i(vcl_p1)\n"
        append c "echo \"itune \$&it_dc\" >> $o\necho \"ineg \$&in_dc\" >> $o\n"
        append c "echo \"iclamp_p1 \$&ip1_dc\" >> $o\n"
        append c "ac lin 1 2e9 2e9\nlet cn = abs(imag(i(vcl_p1)))/(2*pi*2e9)\necho \"cnode \$&cn\" >> $o\n"
        foreach {out raw} {ndt dac_t ndn dac_n nds dac_s} {
            append c "noise v($out) vnin dec 4 1k 1g 1\nsetplot previous\nwrite [file join $d_noise $raw.raw] all\n"
        }
    }
    append c ".endc"
    set inc [expr {$start eq "transient" ? ".include [file join $hd nodeset.inc]" : "* (no nodesets)"}]
    return [deck $name "$hsetup\n$inc\n[bench_control dco_noise.sp $c]"]
}

set extra {{no such variable} {too many iterations} {no ac value} {singular matrix}}
# (the period's run first, alone where places are shared: the ISF run waits on it and is the
# longest of the three, so it takes the period's place; the noise run starts after it)
set j_per [slot_start $d_per]
if {![info exists ::env(JETRELOCK_SLOTS)] || $::env(JETRELOCK_SLOTS) eq ""} {
    set j_noise [slot_start $d_noise]
}
ngspice_wait $j_per $extra
set r [python -m measure.loopbench freq [file join $d_per period.dat] --vector vd --after-ns 8]
array set P {}
figures $r P
if {![info exists P(f_hz)]} { fail "the period run gave no frequency: $r" }
if {abs($P(f_hz) / $opt(-ftarget) - 1.0) > 0.02} {
    fail "the DCO runs at [format %.6g $P(f_hz)] Hz, more than 2 % from $opt(-ftarget) Hz"
}
set tper [expr {1.0 / $P(f_hz)}]
note "period run: [format %.6g [expr {$P(f_hz) / 1e9}]] GHz before the kicks"

# The kick schedule: n main kicks of charge q, (1.5 + 1/n) of the ring's periods apart (the
# phases j/n), and after every second main kick a check kick of 2q two periods later (the same
# phase). Each kick: a 1 ps rise, flat to width, a 1 ps fall (charge = current x width). Every
# second, not every fourth: the ring's ISF is large over about a fifth of the cycle only, and
# the linearity check needs check kicks there (see the design-failure note on the ISF check).
set nk $opt(-kicks)
set kspace [expr {(1.5 + 1.0 / $nk) * $tper}]
set kwidth 6e-12
set q $opt(-charge)
set sched {}
set t $kstart
for {set j 0} {$j < $nk} {incr j} {
    lappend sched [list $t $q main]
    if {$j % 2 == 0} {
        lappend sched [list [expr {$t + 2 * $tper}] [expr {2 * $q}] check]
        set t [expr {$t + 2 * $tper}]
    }
    set t [expr {$t + $kspace}]
}
set tstop_isf $t
set pwl "Iisf 0 xdco.p1 pwl(0 0"
set kf "# kick schedule of the ISF run (benches/noise.tcl): kick T_START CHARGE main|check\nwidth $kwidth\n"
foreach kick $sched {
    lassign $kick tk qk kind
    set i [expr {$qk / $kwidth}]
    append pwl "\n+ [format %.9e $tk] 0 [format %.9e [expr {$tk + 1e-12}]] [format %.6e $i]"
    append pwl " [format %.9e [expr {$tk + $kwidth}]] [format %.6e $i]"
    append pwl " [format %.9e [expr {$tk + $kwidth + 1e-12}]] 0"
    append kf "kick [format %.9e $tk] [format %.6e $qk] $kind\n"
}
append pwl ")"
set nchk [expr {[llength $sched] - $nk}]

# the ISF deck
set part [bench_text dco_isf.sp [concat $band_lines [list \
    {^Iisf 0 xdco.p1 pwl\(0 0 1n 0\)$} [string map {\\ \\\\ & \\&} $pwl] \
    {^tran .*$} "tran $ts $tstop_isf 0 $ts"]]]
set d_isf [noise_deck isf "$setup\n$part"]
set f [open [file join $d_isf kicks.txt] w]
puts -nonewline $f $kf
close $f

# ---- the ISF run beside the noise run (which started with the period's run) ----
note "ngspice: isf ([format %.1f [expr {$tstop_isf * 1e9}]] ns, $nk kicks and $nchk checks) beside\
 noise ($k phases), band $opt(-band) code $opt(-code), corner $corner"
set j_isf [slot_start $d_isf]
if {![info exists j_noise]} {
    after 300
    set j_noise [slot_start $d_noise]
}
ngspice_wait $j_noise $extra
foreach f [glob -nocomplain -directory $d_noise *.raw] {
    if {[file tail $f] ne "state.raw"} { file delete $f }
}
# the held points one after the other, beside the ISF run
# (a held point whose operating point fails from the transient's state runs again with the
# second strategy; its failure then fails the bench)
# (held_failed waits for the run; ngspice_wait then checks its log as for every run, the job's
# finished pipe replaced by an empty one)
proc held_failed {jobName} {
    upvar $jobName job
    lassign $job fh d t
    set rc [catch {close $fh}]
    lset job 0 [open /dev/null r]
    set text [read [set lh [open [file join $d run.log]]]][close $lh]
    return [expr {$rc || [regexp -line -nocase -- {operating point (could not|failed)|timestep too small|singular matrix|simulation\(s\) aborted|^\s*error} $text]}]
}
set stepped {}
set second {}
set p0 [file join $d_noise phase_0.txt]
file copy -force $p0 $p0.transient
for {set j 0} {$j < $k} {incr j} {
    set job [slot_start [held_deck $j]]
    if {[held_failed job]} {
        lappend second $j
        # (what the failed attempt wrote goes: its raw files, phase 0's appended lines)
        foreach f [concat phase_$j.raw [expr {$j == 0 ? {dac_t.raw dac_n.raw dac_s.raw} : {}}]] {
            file delete [file join $d_noise $f]
        }
        if {$j == 0} { file copy -force $p0.transient $p0 }
        set job [slot_start [held_deck $j zero]]
    }
    set hlog [ngspice_wait $job $extra]
    if {![regexp {Using SPARSE} $hlog]} {
        fail "ngspice in [file tail [lindex $job 1]] did not use the Sparse solver that .noise needs"
    }
    if {[regexp {gmin stepping|source stepping} $hlog]} { lappend stepped $j }
}
# the reference transient (no steps), in the place the last held point left
ngspice_wait [slot_start $d_ref] $extra
note "held points whose operating point needed gmin or source stepping: [expr {$stepped eq {} ? {none} : $stepped}];\
 run again from zero (the second strategy): [expr {$second eq {} ? {none} : $second}]"
ngspice_wait $j_isf $extra

# ---- the budget ----
set cmd [list $py -m measure.noise budget --isf [file join $d_isf isf.dat] \
    --kicks [file join $d_isf kicks.txt] --noise-dir $d_noise --phases $k --step-times $sens_t1 $sens_t2 \
    --step-current $sens_di --ref-tran [file join $d_ref tran.dat] --kdco $opt(-kdco) --step $opt(-step) --kp $opt(-kp) \
    --ki $opt(-ki) --delay $opt(-delay) --fref $opt(-fref) \
    --ndiv [expr {$opt(-ftarget) / $opt(-fref)}] --ref-dbc $opt(-ref-dbc) \
    --title "jetrelock phase noise, $corner, band $opt(-band) code $opt(-code) (model estimate)"]
if {$opt(-png) ne ""} { lappend cmd --png $opt(-png) }
if {[catch {exec {*}$cmd 2>@1} out]} { fail "measure.noise: $out" }
set got {}
foreach line [split $out \n] {
    if {[regexp {^([a-z_0-9]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name val]} {
        lappend got $name
        puts "$name = $val"
    }
}
foreach name {rj_ps rj_ring_ps rj_dac_ps rj_dsm_ps rj_tdc_ps rj_ref_ps} {
    if {$name ni $got} { fail "measure.noise printed no $name: $out" }
}
puts "noise_wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
note "model estimate from the ISF and .noise at this corner (its netlists: the dco extracted where the configuration draws it); reference\
 phase noise assumed flat at $opt(-ref-dbc) dBc/Hz"
