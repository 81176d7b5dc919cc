#!/usr/bin/env tclsh
# run_model.tcl: one run of the behavioural loop model (the phase-domain DCO and divider, a
# quantising TDC and bang-bang detector, around the real logic through d_cosim/Verilator).
#
# Usage (from the project root):
#   tclsh model/run_model.tcl ?-par FILE ...? ?-out DIR? ?-logic DIR? ?-scenario NAME? ?-trace?
#                             ?-table-only? ?name=value ...?
# (-logic: build the logic there, or use the build there where it was made with the same
# parameters, so that runs side by side share one build; default: the -out folder)
# (-table-only: run the scenario and write its table, DIR/loop.wrdata, without its figures:
# the logic bench checks the table itself)
# Parameters come from model/default.par, then each -par FILE in turn, then name=value (same
# names). The logic runs with its own parameters (rtl/jetrelock_ctrl.sv: the reset gains
# KP_ACQ KI_ACQ KP_TRK KI_TRK, the trim's D_NOM and TRIM_M, read from that file) unless
# KP_ACQ=.. KI_ACQ=.. KP_TRK=.. KI_TRK=.. D_NOM=.. TRIM_M=.. SAT_I=.. are given. The TDC's
# thresholds are tq1 .. tq7 (its seven measured transitions) where a -par file or name=value
# gives them all; where step= or centre= is given on the command line without them, or none
# is given, they are the uniform ones, centre + (k - 4) step. The detectors decide tres_tdc
# and tres_bb after the later of the two edges (model/loop_body.cir); the BB-PFD's flops are
# reset trst_bb after their later edge for twrst_bb and held reset while en_div is low
# (bb_clear=0 leaves that clear out: the detector without it); the code reaches the
# DCO through the logic's output delay tco, the DAC's delay tdac_delay and one pole tdac.
# Scenarios:
#   step       the closed-loop bench's start: the logic without calibration (CAL_EN 0) from the
#              presets, the DCO at the preset 'foff' fast, the first compared edge 'perr0' late,
#              'cycles' reference cycles (the transistor loop's gains given as name=value).
#              With sb_on and sb_off (and tstop) given, a standby in that run, from which the
#              dividers restart twake after en_div (the loop bench's wake run, -table-only).
#              Prints lock_cycles, hold_err_steps, start_error_steps and writes DIR/cycles.txt
#              (the phase error each cycle).
#   coldstart  reset released with the calibration on (CAL_EN 1, TRIM_EN 1): band search, gain
#              trim, acquisition, with the logic's reset gains, trimmed.
#              Prints coldstart_us (reset release to lock: the phase error within +-2 TDC steps
#              from then to the end of the run), band, the trim count, spur_dbc (the largest
#              line of the locked output phase's spectrum, the last 256 cycles).
#   relock     coldstart, then standby from sb_on to sb_off (11 to 12 us) with the temperature changed by
#              dtemp while asleep; prints relock_us (standby released to lock) and the cold
#              start's figures (coldstart_us, spur_dbc) from the run before the standby.
#   bw         coldstart, then a sinusoidal phase modulation of the reference, one tone after
#              the other (amplitude 1.25 TDC steps); prints bw_mhz (-3 dB of the response of the
#              feedback phase to the reference phase) and peaking_db, measured from the run.
# Extra knobs for other cases (the logic bench): cal_en, trim_en, sb_on, sb_off (s), pm_t (s)
# and pm_ns (a reference phase step of pm_ns at pm_t), fscale (every band's frequency and gain
# times fscale), tstop (s), ndiv. Builds the logic and the DCO in DIR (default build/model), runs
# ngspice (one thread), exits non-zero on any failure.

set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "run_model: $msg"; exit 1 }

proc read_par {file arrName} {
    upvar $arrName P
    if {[catch {open $file} fh]} { fail "can't read parameter file $file" }
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        regsub {;?#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> k v]} {
            close $fh; fail "$file:$n: can't parse '$line'"
        }
        set P($k) $v
    }
    close $fh
}

array set P {}
read_par [file join $root model default.par] P
set out [file join $root build model]
set cmdline {}
set trace 0
set tableonly 0
set scen step
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -glob -- $a {
        -par      { incr i; read_par [lindex $argv $i] P }
        -out      { incr i; set out [file normalize [lindex $argv $i]] }
        -logic    { incr i; set logicdir [file normalize [lindex $argv $i]] }
        -scenario { incr i; set scen [lindex $argv $i] }
        -trace    { set trace 1 }
        -table-only { set tableonly 1 }
        *=*       { regexp {^([^=]+)=(.*)$} $a -> k v; set P($k) $v; lappend cmdline $k }
        default   { fail "unknown argument '$a'" }
    }
}
if {$scen ni {step coldstart relock bw}} { fail "unknown scenario '$scen'" }
set numeric {ftarget ndiv tc dtemp step centre bboff twake tco tdac tdac_delay tres_tdc tres_bb
             trst_bb twrst_bb vdd tedge tmax kdco foff perr0 cycles fine_preset band_preset}
for {set b 0} {$b < 8} {incr b} { lappend numeric fb$b kb$b }
set tqs {tq1 tq2 tq3 tq4 tq5 tq6 tq7}
set extra [concat {KP_ACQ KI_ACQ KP_TRK KI_TRK D_NOM TRIM_M SAT_I pm_amp cal_en trim_en sb_on sb_off pm_t
                   pm_ns fscale tstop bb_clear} $tqs]
foreach k [array names P] {
    if {$k ni $numeric && $k ni $extra} { fail "unknown parameter $k" }
    if {![string is double -strict $P($k)]} { fail "parameter $k = '$P($k)' is not a number" }
}
foreach k $numeric { if {![info exists P($k)]} { fail "parameter $k not set" } }
# the TDC's thresholds: all seven given, or none (then uniform); step or centre given on the
# command line without them drops those of the parameter files
set tq_cmd 0
foreach k $tqs { if {$k in $cmdline} { incr tq_cmd } }
if {$tq_cmd == 0 && ("step" in $cmdline || "centre" in $cmdline)} {
    foreach k $tqs { unset -nocomplain P($k) }
}
set tq_n 0
foreach k $tqs { if {[info exists P($k)]} { incr tq_n } }
if {$tq_n != 0 && $tq_n != 7} { fail "TDC transitions: $tq_n of tq1 .. tq7 given, not all seven" }
if {$tq_n == 0} {
    for {set k 1} {$k <= 7} {incr k} { set P(tq$k) [expr {$P(centre) + ($k - 4) * $P(step)}] }
}
for {set k 2} {$k <= 7} {incr k} {
    if {!($P(tq$k) > $P(tq[expr {$k - 1}]))} { fail "TDC transitions tq1 .. tq7 do not rise" }
}
foreach k {tres_tdc tres_bb tdac_delay tdac tco trst_bb twrst_bb} {
    if {!($P($k) > 0)} { fail "parameter $k = $P($k) must be positive" }
}
# the BB-PFD's decision reaches its outputs tres_bb after its flops' later edge, 3 ps of it in
# the model's own ordering of that edge and the flops' order (model/loop_body.cir)
if {!($P(tres_bb) > 10e-12)} { fail "parameter tres_bb = $P(tres_bb) must exceed 10 ps" }

set nd [expr {int($P(ndiv))}]
if {![dict exists {16 0 20 1 24 2} $nd]} { fail "ndiv must be 16, 20 or 24" }
set nsel [dict get {16 0 20 1 24 2} $nd]
# the reference is 100 MHz for every N: ftarget follows N unless it was given with it
set fref [expr {$P(ftarget) / $P(ndiv)}]
set tref [expr {1.0 / $fref}]
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
cd $root

# ---- scenario settings ----
set tref0 3e-9
set trst [expr {$tref0 - 2e-9}]
if {$scen eq "step"} {
    set cal 0
    # the DCO at the preset codes runs foff fast with the preset's gain
    set bp [expr {int($P(band_preset))}]
    set P(fb$bp) [expr {$P(ftarget) * (1.0 + $P(foff)) - $P(kdco) * ($P(fine_preset) - 128)}]
    set P(kb$bp) $P(kdco)
    set xw [expr {$P(centre) + $P(perr0)}]
    # the dividers run from the start (twake 0); with a standby in the run (sb_on given: the
    # loop bench's wake run) they restart at the wake twake after en_div, as in the relock
    set twake [expr {[info exists P(sb_on)] && $P(sb_on) > 0 ? $P(twake) : 0}]
    set tstart $tref0
    set tstop [expr {$tref0 + $P(cycles) * $tref + 2e-9}]
} else {
    set cal 1
    set xw 0
    set twake $P(twake)
    set tstart 0
    set tstop [expr {$scen eq "bw" ? 40e-6 : ($scen eq "relock" ? 14e-6 : 12e-6)}]
}
foreach {k v} [list cal_en $cal trim_en 1 sb_on 0 sb_off 0 pm_t 0 pm_ns 0 fscale 1.0 pm_amp 1.25 bb_clear 1] {
    if {![info exists P($k)]} { set P($k) $v }
}
if {$scen eq "relock" && $P(sb_on) == 0} { set P(sb_on) 11e-6; set P(sb_off) 12e-6 }
if {[info exists P(tstop)]} { set tstop $P(tstop) }
if {$P(sb_on) > 0 && !($P(sb_off) > $P(sb_on) && $P(sb_off) < $tstop)} {
    fail "standby window $P(sb_on) .. $P(sb_off) s is not inside the run (0 .. $tstop s)"
}
for {set b 0} {$b < 8} {incr b} {
    set P(fb$b) [expr {$P(fb$b) * $P(fscale)}]
    set P(kb$b) [expr {$P(kb$b) * $P(fscale)}]
}

# ---- the logic's parameters: its own (the RTL's), unless given ----
# (read from rtl/jetrelock_ctrl.sv and passed to the build: the cosim wrapper in tb/ keeps
# defaults of its own, which must not stand in for the RTL's)
source [file join $root model rtl_param.tcl]
set given {}
foreach k {KP_ACQ KI_ACQ KP_TRK KI_TRK D_NOM TRIM_M} {
    if {[info exists P($k)]} {
        set P($k) [expr {int($P($k))}]
        lappend given $k
    } else {
        set P($k) [rtl_param $k]
    }
}
foreach k {cal_en trim_en} { set P($k) [expr {int($P($k))}] }

# ---- build the logic and the DCO ----
file mkdir $out
set gen [list FINE_PRESET=[expr {int($P(fine_preset))}] BAND_PRESET=[expr {int($P(band_preset))}] \
             NSEL_PRESET=$nsel CAL_EN=$P(cal_en) TRIM_EN=$P(trim_en)]
foreach k {KP_ACQ KI_ACQ KP_TRK KI_TRK D_NOM TRIM_M} { lappend gen $k=$P($k) }
if {[info exists P(SAT_I)]} { lappend gen SAT_I=[expr {int($P(SAT_I))}] }
if {![info exists logicdir]} { set logicdir $out }
file mkdir $logicdir
set stamp [file join $logicdir build.stamp]
set want "vdd $P(vdd) edge $P(tedge) tco $P(tco) $gen"
set have ""
if {[file exists $stamp] && [file exists [file join $logicdir jetrelock_logic.inc]]} {
    set fh [open $stamp]; set have [string trim [read $fh]]; close $fh
}
if {$have ne $want} {
    file delete -force $stamp
    if {[catch {exec tclsh [file join $root model cosim.tcl] -out $logicdir -vdd $P(vdd) \
            -edge $P(tedge) -tco $P(tco) -standby stby {*}$gen} msg]} { fail "logic build: $msg" }
    set fh [open $stamp w]; puts $fh $want; close $fh
}
set osdi [file join $out dco_phase.osdi]
file delete -force $osdi
if {[catch {exec openvaf [file join $root model dco_phase.va] -o $osdi} msg] \
        && ![file exists $osdi]} { fail "openvaf: $msg" }
if {![file exists $osdi]} { fail "openvaf wrote no $osdi" }

# ---- the scenario's sources: standby, temperature, reference phase (ns) ----
set vdd $P(vdd)
set te $P(tedge)
set src {}
if {$P(sb_on) > 0} {
    set a $P(sb_on); set b $P(sb_off)
    lappend src "Vstby stby 0 PWL(0 0 $a 0 [expr {$a + $te}] $vdd $b $vdd [expr {$b + $te}] 0)"
    # the temperature moves while asleep: a ramp over the middle half of the window
    set t1 [expr {$a + 0.25 * ($b - $a)}]; set t2 [expr {$a + 0.75 * ($b - $a)}]
    lappend src "Vdtemp dtemp 0 PWL(0 0 $t1 0 $t2 $P(dtemp))"
} else {
    lappend src "Vstby stby 0 0"
    lappend src "Vdtemp dtemp 0 0"
}
set tones {}
if {$scen eq "bw"} {
    # tones one after the other from 11 us, each from a zero crossing for a whole number of its
    # periods: 0.5 us to settle, then at least 2.5 us measured. Amplitude pm_amp TDC steps
    # (1.25): at one step the TDC's quantisation and the modulator's dither shape the response
    # (1.42 / 1.98 / 2.86 MHz at slow / tt / fast, against 2.12 / 3.11 / 3.38 at 1.25 steps);
    # at 1.5 steps the fast corner's phase error left the lock detector's +-2-step window (the
    # gear shifts and the response is no longer the tracking loop's)
    set amp [expr {$P(pm_amp) * $P(step) * 1e9}]
    set t 11e-6
    set expr "0"
    foreach fm {0.5e6 1.0e6 1.5e6 2.0e6 2.5e6 3.0e6 3.5e6 4.0e6 5.0e6 6.5e6 8.0e6} {
        set nset [expr {int(ceil(0.5e-6 * $fm))}]
        set nmeas [expr {int(ceil(2.5e-6 * $fm))}]
        set t1 [expr {$t + $nset / $fm}]
        set t2 [expr {$t1 + $nmeas / $fm}]
        lappend tones [list $fm $t1 $t2]
        set expr "(time >= $t && time < $t2) ? $amp * sin(2*pi*$fm*(time - $t)) : ($expr)"
        set t $t2
    }
    set tstop [expr {$t + 0.2e-6}]
    lappend src "Bpm pm 0 V = $expr"
} elseif {$P(pm_t) > 0} {
    lappend src "Vpm pm 0 PWL(0 0 $P(pm_t) 0 [expr {$P(pm_t) + 1e-9}] $P(pm_ns))"
} else {
    lappend src "Vpm pm 0 0"
}

# ---- the deck ----
set table [file join $out loop.wrdata]
file delete -force $table
set deck [file join $out loop.cir]
set fh [open $deck w]
puts $fh "* jetrelock behavioural loop model, scenario $scen (generated by model/run_model.tcl)"
set pars [list vdd $vdd tedge $te tref $tref tref_ns [expr {$tref * 1e9}] tref0 $tref0 trst $trst tdac $P(tdac) \
        ftarget $P(ftarget) tc $P(tc) xw_ns [expr {$xw * 1e9}] twake $twake tstart $tstart \
        centre_ps [expr {$P(centre) * 1e12}] step_ps [expr {$P(step) * 1e12}] \
        bboff_ps [expr {$P(bboff) * 1e12}] tdac_delay $P(tdac_delay) tres_tdc $P(tres_tdc) \
        tres_bb $P(tres_bb) trst_bb $P(trst_bb) twrst_bb $P(twrst_bb) bbwin 2e-10 \
        bb_clear [expr {$P(bb_clear) > 0.5 ? 1 : 0}]]
for {set k 1} {$k <= 7} {incr k} { lappend pars tq${k}_ps [expr {$P(tq$k) * 1e12}] }
for {set b 0} {$b < 8} {incr b} { lappend pars fb$b $P(fb$b) kb$b $P(kb$b) }
foreach {k v} $pars { puts $fh ".param $k = $v" }
puts $fh [join $src \n]
puts $fh ".include \"[file join $root model loop_body.cir]\""
puts $fh ".include \"[file join $logicdir jetrelock_logic.inc]\""
puts $fh ".options reltol=1e-4"
set tmax [expr {$scen eq "step" ? 10e-12 : $P(tmax)}]
# only the table's vectors are kept: with every node saved, the bw run's million steps held
# 1.6 GB and took 9 % longer, for the same table byte for byte (slow, 2026-12-21; the
# design-failure note on the model bench's run time)
set vecs {v(perr) v(x) v(pm) v(code) v(band) v(lock) v(lol) v(cal_fail) v(en_dco) v(en_div) v(stby)}
puts $fh ".save [join $vecs]"
puts $fh ".tran $tmax $tstop 0 $tmax"
puts $fh ".control"
puts $fh "pre_osdi $osdi"
puts $fh "set num_threads=1"
puts $fh "set wr_vecnames"
puts $fh "set wr_singlescale"
puts $fh "run"
puts $fh "wrdata $table [join $vecs]"
puts $fh "quit"
puts $fh ".endc"
puts $fh ".end"
close $fh

set t0 [clock milliseconds]
set log [file join $out loop.log]
# Where JETRELOCK_SLOTS names a folder (the model bench sets it for the runs it starts side
# by side), ngspice starts only once it holds one of the two lock files slot0, slot1 there:
# at most two runs at once among all that share the folder.
set cmd [list ngspice -b -o $log $deck]
if {[info exists ::env(JETRELOCK_SLOTS)] && $::env(JETRELOCK_SLOTS) ne ""} {
    set cmd [list sh -c {while :; do for s in 0 1; do flock -n -E 75 "$JETRELOCK_SLOTS/slot$s" "$@"; rc=$?; [ $rc -ne 75 ] && exit $rc; done; sleep 0.2; done} sh {*}$cmd]
}
if {[catch {exec {*}$cmd} msg]} { fail "ngspice: $msg (see $log)" }
set logtext [read [set lf [open $log]]][close $lf]
foreach pat {{[Ee]rror} {[Tt]imestep too small} {doAnalyses}} {
    if {[regexp -line ".*$pat.*" $logtext m]} { fail "ngspice log: $m (see $log)" }
}
if {![file exists $table]} { fail "ngspice wrote no table (see $log)" }
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

if {$tableonly} {
    puts "model_table = $table"
    puts "model_wall_s = $wall"
    exit 0
}

# ---- figures ----
set args [list $scen --table $table --t0 $tref0 --tref $tref --trst $trst --step $P(step)]
switch -- $scen {
    step   { lappend args --cycles [expr {int($P(cycles))}] --cycles-out [file join $out cycles.txt] }
    relock { lappend args --sleep $P(sb_on) --wake $P(sb_off) }
    bw     { foreach tn $tones { lappend args --tone [join $tn ,] } }
}
if {$trace} { lappend args --trace }
if {[catch {exec $py -m measure.model {*}$args} res]} { fail "figures: $res" }
puts "model: scenario $scen N=$nd KP_ACQ=$P(KP_ACQ) KI_ACQ=$P(KI_ACQ) KP_TRK=$P(KP_TRK)\
 KI_TRK=$P(KI_TRK) D_NOM=$P(D_NOM) cal_en=$P(cal_en) trim_en=$P(trim_en)\
 ([expr {[llength $given] ? "given: [join $given]; the rest" : "all"}] the logic's own)"
puts $res
puts "model_wall_s = $wall"
