#!/usr/bin/env tclsh
# blocks.tcl: the block figures of jetrelock at one corner, for the behavioural loop model (the
# first stage of the signoff bench `model`).
#
# Run from the project's root with SIGNOFF_HEADER (the corner's model lines, .temp, vdd, vcc),
# SIGNOFF_NETLIST (the listed blocks' subcircuits), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VCC and
# SIGNOFF_TEMP set:
#     tclsh benches/blocks.tcl -dir DIR
# Everything below is simulated at that corner through that header and netlist, one ngspice run
# after the other on one thread, each in its own folder under DIR; nothing is read from an
# earlier run or a cache:
#   1. tdc     the TDC deck of the tdc bench (benches/tdc.sp) with the loop bench's shorter
#              sweep (6 ps a cycle from -132 ps, 45 cycles): mean step and centre
#              (measure.tdc), as the loop bench measures them.
#   2. tune    the DCO and DAC deck of the tuning bench (benches/tuning.sp) with its control
#              block replaced by one transient a point, as the loop bench's tuning search does
#              (9 ns, the frequency read from 5 ns: the tuning bench's own window, where the loop
#              bench runs to 10 ns): codes 32 and 224 of each of the 8 bands. Each
#              band's frequency at fine code 128 and its gain are the line through the two
#              (measure.blocks bands); the band nearest 2.0 GHz is the one whose code-128
#              frequency lies nearest it.
#   3. step    the same deck, one transient of 18 ns in that band: the fine code steps from 128
#              to 144 (16 LSB: one thermometer cell, t8) at 10 ns, 50 ps edge at its buffer's
#              input; the DCO's frequency period by period is fitted with a delayed first-order
#              step (measure.blocks step): its time constant is tdac, its delay (from the
#              buffer's input) is printed beside it, tdac_delay. Precision (hand runs at tt,
#              band 2): 362 ps with the final frequency from the last 2 ns, 386 ps from the last
#              3 ns (this script), 330 ps with a 5 ps step cap (last 2 ns): about 15 %; single
#              periods spread by about 3 % of the step at the 10 ps cap (5 % at fast). The
#              step comes 10 ns after enable, the pre-step frequency read from 6 ns: the drawn
#              block's extraction carries its HBTs without the schematic's selft=0, so they
#              heat, and the frequency settles after enable with a time constant of about
#              1.2 ns (slow corner: +6 % at 1.8 ns, +0.1 % at 5.6 ns); with the step at 6 ns
#              the drift before it counted as period spread and failed the fit (design-failure
#              note on the extracted ring's self-heating).
#   4. drift   the tuning deck's codes 32 and 224 of that band again, through a copy of the
#              header with its .temp line moved by dtemp (+10 C, or -10 C where +10 would leave
#              -40 .. 125 C): the relative change of the code-128 frequency. The copy differs
#              from the header in that line alone; the deck's log must show the new temperature.
#   5. chain   the PLL as circuits/pll.spice wires it (included), the logic's nets driven by
#              bench sources into its kit buffers: the band and the code for 2.0 GHz, s1 s0 = 01
#              (/5, N = 20), the reference held low through a kit buffer, each phase output
#              loaded by 20 fF. The DCO is enabled at 0.1 ns, en_div rises at 3 ns (the DCO is
#              within 0.2 % of its frequency 1.2 to 3.1 ns after enable: the tuning bench's
#              record), and the run ends 31 ns after en_div. twake runs from en_div's rising
#              edge at the buffer's input (half vdd) to fb's first rising edge; tdiv is the
#              delay from the DCO's CML pair to fb, traced stage by stage from the last fb
#              edge, which must come 25 ns or more after en_div (measure.blocks chain). The
#              level shifter's AC-coupled bias settles after every enable. In 70 ns runs of this
#              deck (pll.spice with its wire load estimates) the chain delay at the fb edges
#              after en_div was, tt: 643.4 ps at 6.8 ns, 491.3 at 16.7, 477.5 at 26.6, 474.8 at
#              36.6, 474.3 at 56.6 and 66.6; slow: 812.1 at 9.7, 697.3 at 19.6, 685.7 at 29.6,
#              684.0 at 39.6, 683.4 at 59.6; fast: 404.8 at 6.4, 345.4 at 16.4, 339.6 at 26.3,
#              338.4 at 36.3, 338.0 at 56.2. So the edge 25 to 31 ns after en_div lies within
#              about 3 ps (0.15 TDC step) of the settled delay, and twake holds the whole
#              settling of the first edge. A 20 ps step cap stalls this deck (design-failure note
#              on the block figures' chain deck); it keeps 10 ps.
#   Cost (ngspice wall time, one thread, hand runs on one development host): tt
#   alone, load 2 to 3 on 8 cores: tdc 255 s, tune 294, step 31, drift 38, chain 165: 783 s;
#   tt, slow and fast side by side among other simulations (load 8 to 12): 814, 795 and
#   1047 s. That host ran the tuning deck at 18 to 19 s a point and the tdc deck at 0.53 to
#   0.59 s a simulated ns, where the tuning and tdc benches' recorded runs took 7.5 to 11 s a
#   point and 0.19 to 0.25 s a ns: on a host as fast as that, about 5 to 7 minutes at tt (an
#   estimate, not run).
# It writes DIR/blocks.par in the format of model/default.par (`name = value ;# comment`, SI
# units) and prints the same figures as `name = number` lines, then the band step at 2.0 GHz
# (kband), each band's fine range (frange0 .. frange7: 255 times its gain), the TDC's step and
# centre in ps, twake less 20 DCO periods, tdac's delay, and each deck's ngspice time and the
# whole wall time. Any failed simulation or missing figure exits non-zero before blocks.par is
# written; no figure is ever a default.

source [file join [file dirname [info script]] lib.tcl]

set usage "usage: tclsh benches/blocks.tcl -dir DIR"
if {[llength $argv] != 2 || [lindex $argv 0] ne "-dir"} { fail $usage }
lib_init {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VCC SIGNOFF_TEMP}
set dir [file normalize [lindex $argv 1]]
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

# ---- 1. TDC step and centre (as benches/loop.tcl's tdc_figures) ----
proc tdc_figures {} {
    set text [bench_text tdc.sp [list \
        {^vfs fsrc .*$} {vfs fsrc 0 pulse(0 {vdd} 0.868n 60p 60p 4.94n 10.006n)} \
        {^tran .*$} {tran 10p 0.45u 0 100p}]]
    set d [deck tdc $text]
    ngspice $d
    set out [python -m measure.tdc [file join $d tdc.txt]]
    array set A {}
    figures $out A
    need A {step_ps centre_ps monotonic} "measure.tdc"
    if {$A(monotonic) != 1} { fail "the TDC code is not monotonic at this corner: $out" }
    return [list step_ps $A(step_ps) centre_ps $A(centre_ps)]
}

# ---- the tuning deck: one transient a point ----
# pts: {band code} pairs; each is written to tune_b<band>_c<code>.dat (time, vd). Returns the
# deck's folder.
proc tune_deck {name pts {header ""} {tstop 9n}} {
    set ctl ".save v(divp) v(divn)\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    foreach p $pts {
        lassign $p b c
        append ctl "alterparam band = $b\nalterparam code = $c\nreset\ntran 10p $tstop 0 10p\n"
        append ctl "let vd = v(divp) - v(divn)\nwrdata tune_b${b}_c${c}.dat vd\ndestroy all\n"
    }
    append ctl ".endc"
    set d [deck $name [bench_control tuning.sp $ctl] $header]
    ngspice $d
    return $d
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
    upvar $arrName A
    array set R {}
    figures $out R
    need R $names $what
    foreach k $names { set A($k) $R($k) }
}

# 1. TDC
array set T [tdc_figures]
set F(step) [expr {$T(step_ps) * 1e-12}]
set F(centre) [expr {$T(centre_ps) * 1e-12}]

# 2. bands: codes 32 and 224 of every band
set pts {}
for {set b 0} {$b < 8} {incr b} { foreach c $fig_codes { lappend pts [list $b $c] } }
set dtune [tune_deck tune $pts]
check_temp $dtune $temp
set out [python -m measure.blocks bands $dtune --codes {*}$fig_codes --after-ns 5 \
             --target-hz $ftarget]
foreach line [split $out \n] { if {[string match "# *" $line]} { puts $line } }
set names {kband band code}
for {set b 0} {$b < 8} {incr b} { lappend names fb$b kb$b frange$b }
take F $out "measure.blocks bands" $names
set band $F(band)
set code2g [expr {int(round($F(code)))}]
note "band $band holds [format %.4g [expr {$ftarget / 1e9}]] GHz nearest its code 128\
 (fine code $F(code) for it)"

# 3. tdac: a 16-LSB step, 128 -> 144 (t8 switches; every other code source stays), in that band
set ctl ".save v(divp) v(divn) v(t8_i)\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
append ctl "alterparam band = $band\nalterparam code = 128\nreset\ntran 10p 18n 0 10p\n"
append ctl "let vd = v(divp) - v(divn)\nlet vstep = v(t8_i)\nwrdata step.dat vd vstep\n.endc"
set d [deck step [bench_control tuning.sp $ctl \
                      [list {^Vt8 t8_i 0 .*$} {Vt8 t8_i 0 pwl(0 0 10n 0 10.05n {vdd})}]]]
ngspice $d
set out [python -m measure.blocks step [file join $d step.dat] --after-ns 6 --final-ns 3]
foreach line [split $out \n] { if {[string match "# *" $line]} { puts $line } }
take F $out "measure.blocks step" {tdac tdac_delay fit_rms f0 f1}
note "code step 128 -> 144 in band $band: [format %.6g [expr {$F(f0) / 1e9}]] ->\
 [format %.6g [expr {$F(f1) / 1e9}]] GHz, fit residual $F(fit_rms) of the step"

# 4. drift: the same band's codes 32 and 224 at temp + dtemp
set dtemp [expr {$temp + 10 <= 125 ? 10 : -10}]
set tdt [expr {$temp + $dtemp}]
set hdt [file join $dir header_dtemp.spice]
set n [regsub -all -line {^\s*\.temp\s.*$} $header_text ".temp $tdt" hdt_text]
if {$n != 1} { fail "$hdr: .temp matched $n times" }
set fh [open $hdt w]
puts -nonewline $fh $hdt_text
close $fh
set bpts {}
foreach c $fig_codes { lappend bpts [list $band $c] }
set ddt [tune_deck drift $bpts $hdt]
check_temp $ddt $tdt
set out [python -m measure.blocks drift $dtune $ddt --band $band --codes {*}$fig_codes \
             --after-ns 5]
take F $out "measure.blocks drift" {drift f_ref f_dt}
set F(dtemp) $dtemp
note "band $band code 128: [format %.6g [expr {$F(f_ref) / 1e9}]] GHz at $temp C,\
 [format %.6g [expr {$F(f_dt) / 1e9}]] GHz at $tdt C"

# 5. the divider chain as the PLL wires it: wake time and delay at 2.0 GHz
set ten 3e-9
set tstop [expr {$ten + 31e-9}]
proc chain_body {band code} {
    global root ten tstop
    set src ""
    for {set k 0} {$k < 3} {incr k} {
        append src "Vb$k b$k 0 [expr {($band >> $k) & 1 ? "\{vdd\}" : 0}]\n"
    }
    set nt [expr {$code / 16}]
    set lc [expr {$code % 16}]
    for {set k 0} {$k < 15} {incr k} { append src "Vt$k t$k 0 [expr {$nt > $k ? "\{vdd\}" : 0}]\n" }
    for {set k 0} {$k < 4} {incr k} {
        append src "Vl$k l$k 0 [expr {($lc >> $k) & 1 ? "\{vdd\}" : 0}]\n"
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
    return "
.include [file join $root circuits pll.spice]
Vvdd vdd 0 \{vdd\}
Vvcc vcc 0 \{vcc\}
Vbench vddb 0 \{vdd\}
* the reference held low through the kit buffer that drives it in the loop deck
Vref refsrc 0 0
Rref refsrc refin 50
Xrefdrv ref refin vddb 0 sg13g2_buf_4
* the logic's nets (inputs of the PLL's kit buffers): band $band, fine code $code, /5
${src}Vendco en_dco 0 pwl(0 0 0.1n 0 0.15n \{vdd\})
Vendiv en_div 0 pwl(0 0 $ten 0 [expr {$ten + 50e-12}] \{vdd\})
Vs0 s0 0 \{vdd\}
Vs1 s1 0 0
Xpll vdd vcc 0 ref [join $clks] $codes q0 q1 q2 q3 q4 q5 q6 up dn fb pll
$loads
* operating point: the loop deck's hints and options (see the design-failure note on the
* closed loop's operating point); the DCO and the dividers are disabled there
.nodeset v(xpll.ib_div)=0.88 v(xpll.ib_dac)=1.74 v(xpll.itune)=1.0 v(xpll.ineg)=0.8
.options method=trap gmin=1e-10 rshunt=1e9 itl1=400 srcsteps=40
.save v(xpll.divp) v(xpll.divn) v(xpll.d1p) v(xpll.d1n) v(xpll.d2p) v(xpll.d2n) v(xpll.c500) v(fb) v(en_div)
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
let en = v(en_div)
wrdata chain.txt vdp vd1 vd2 c500 fb en
.endc
"
}
if {$code2g < 0 || $code2g > 255} { fail "fine code $code2g for 2.0 GHz is outside 0 .. 255" }
set d [deck chain [chain_body $band $code2g]]
ngspice $d
set out [python -m measure.blocks chain [file join $d chain.txt] --vdd $vdd --settle-ns 25 \
             --target-hz $ftarget]
foreach line [split $out \n] {
    if {[string match "# fb *" $line] || [string match "# fb periods*" $line]} { puts $line }
}
take F $out "measure.blocks chain" {twake tdiv fdco twake_less}
note "chain deck: band $band code $code2g, DCO at [format %.6g [expr {$F(fdco) / 1e9}]] GHz"

# ---- blocks.par ----
set rows {}
lappend rows [list step $F(step) "s, TDC mean step (tdc deck, 45-cycle sweep)"]
lappend rows [list centre $F(centre) "s, TDC centre: offset of the 3 -> 4 transition"]
for {set b 0} {$b < 8} {incr b} {
    lappend rows [list fb$b $F(fb$b) "Hz, band $b at fine code 128 (line through codes 32, 224)"]
}
for {set b 0} {$b < 8} {incr b} {
    lappend rows [list kb$b $F(kb$b) "Hz per fine LSB, band $b (codes 32 to 224)"]
}
lappend rows [list drift $F(drift) "relative frequency change for dtemp, band $band code 128"]
lappend rows [list dtemp $F(dtemp) "C, the temperature step of drift (from $temp C)"]
lappend rows [list tdiv $F(tdiv) "s, DCO CML pair to fb at 2.0 GHz (pll wiring, /20)"]
lappend rows [list twake $F(twake) "s, en_div rising (buffer input) to the first fb rising edge"]
lappend rows [list tdac $F(tdac) "s, DCO frequency time constant after a 16-LSB code step"]

set fh [open [file join $dir blocks.par] w]
puts $fh "# Block figures measured by benches/blocks.tcl at corner $corner ($temp C, vdd $vdd V,\
 vcc $vcc V), schematic blocks through the corner's header and netlist."
foreach r $rows {
    lassign $r k v c
    puts $fh [format "%-7s = %-14s ;# %s" $k [format %.7g $v] $c]
}
close $fh
foreach r $rows { puts "[lindex $r 0] = [format %.7g [lindex $r 1]]" }
puts "kband = [format %.7g $F(kband)]"
for {set b 0} {$b < 8} {incr b} { puts "frange$b = [format %.7g $F(frange$b)]" }
puts "tdc_step_ps = $T(step_ps)"
puts "tdc_centre_ps = $T(centre_ps)"
puts "twake_less_20 = [format %.7g $F(twake_less)]"
puts "tdac_delay = [format %.7g $F(tdac_delay)]"
set sum 0.0
set parts {}
foreach k {tdc tune step drift chain} {
    lappend parts "$k $ngspice_s($k)"
    set sum [expr {$sum + $ngspice_s($k)}]
}
note "ngspice wall time (s): [join $parts {, }]; [format %.1f $sum] in all"
puts "wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
