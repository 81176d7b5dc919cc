# lib.tcl: procs shared by jetrelock's command benches (sourced, never run alone).
#
# A command bench runs from the project's root, once a corner, with SIGNOFF_HEADER (the corner's
# model lines, .temp and the vdd and vcc parameters), SIGNOFF_NETLIST (the listed blocks'
# subcircuits), SIGNOFF_DIR and SIGNOFF_CORNER set. These procs compose its ngspice decks, run
# them in folders of their own (one thread each), and read the figures that the measurement
# modules print. Nothing here reads an earlier run or writes a cache.
#
# Globals the procs use (lib_init sets all but dir; the bench sets dir, its run folder):
#   root      the project's root (the bench's working folder)
#   kit       $PDK_ROOT/ihp-sg13g2
#   stdcells  the kit's standard cells at transistor level (sg13g2_stdcell.spice)
#   hdr net   the corner's header and the blocks' netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)
#   corner    SIGNOFF_CORNER
#   py        the Python that runs the measure modules ($PYTHON, else python3)
#   dir       the bench's run folder: every deck gets a folder under it
# ngspice_s(NAME) holds each deck's ngspice wall time in seconds, after it ran.

# The bench's name in messages: the script that sourced this file.
proc bench_name {} { return [file tail $::argv0] }
proc fail {msg} { puts stderr "[bench_name]: $msg"; exit 1 }
proc note {msg} { puts "# $msg" }

# Check that the variables a command bench needs are set, and set the globals from them.
# vars: the environment variables that must be set and not empty.
proc lib_init {{vars {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}}} {
    global root kit stdcells hdr net corner py
    foreach v $vars {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set (run through signoff)" }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
    set root [pwd]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $stdcells]} { fail "the kit's standard cells are not at $stdcells" }
    set hdr [file normalize $::env(SIGNOFF_HEADER)]
    set net [file normalize $::env(SIGNOFF_NETLIST)]
    foreach f [list $hdr $net] { if {![file readable $f]} { fail "can't read $f" } }
    set corner $::env(SIGNOFF_CORNER)
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
}

# ---- running ngspice ----
# Each deck has its own folder with a .spiceinit that loads the kit's compiled device models.
proc spiceinit {d} {
    global kit
    set f [open [file join $d .spiceinit] w]
    foreach m {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi '[file join $kit libs.tech ngspice osdi $m.osdi]'"
    }
    close $f
}

# Compose a deck in DIR/NAME/deck.sp: title, the corner's header (or the header file given),
# the kit's cells, the blocks (or the netlist file given), then the body. Returns the deck's
# folder.
proc deck {name body {header ""} {netlist ""}} {
    global dir hdr net stdcells corner
    if {$header eq ""} { set header $hdr }
    set nl $net
    if {$netlist ne ""} { set nl $netlist }
    set d [file join $dir $name]
    file mkdir $d
    spiceinit $d
    set f [open [file join $d deck.sp] w]
    puts $f "* jetrelock $name at corner $corner (written by benches/[bench_name])"
    puts $f ".include $header"
    puts $f ".include $stdcells"
    puts $f ".include $nl"
    puts $f $body
    puts $f ".end"
    close $f
    return $d
}

# Run one deck in its folder (one thread); any ngspice error, abort or failed measure fails the
# bench. ngspice_start starts it and returns a job; ngspice_wait waits for that job, checks the
# log and returns it; ngspice does both (a deck run on its own). Two jobs may run at once.
proc ngspice_start {d} {
    set cwd [pwd]
    cd $d
    # (a shell writes ngspice's output to run.log, so that the pipe itself carries nothing)
    set fh [open "|sh -c {ngspice -b deck.sp > run.log 2>&1}" r]
    cd $cwd
    return [list $fh $d [clock milliseconds]]
}
proc ngspice_wait {job {extra {}}} {
    global ngspice_s
    lassign $job fh d t
    set rc [catch {close $fh} err]
    set text [read [set lh [open [file join $d run.log]]]][close $lh]
    # (each pattern is matched without case, and the message quotes the rest of its line;
    # extra: more patterns that fail this deck)
    foreach pat [concat {{^\s*error} {simulation\(s\) aborted} {timestep too small}
                 {^\s*meas.*failed} {no such (vector|file)} {could not find}
                 {operating point could not}} $extra] {
        if {[regexp -line -nocase -- "$pat.*" $text line]} {
            fail "ngspice in $d: [string range $line 0 300]"
        }
    }
    if {$rc} { fail "ngspice in $d exited with an error: [string range $err 0 200]" }
    # its wall time: to the log's last write (whole seconds) where the job was collected later
    set now [clock milliseconds]
    set end [expr {min($now, 1000 * [file mtime [file join $d run.log]] + 999)}]
    set s [expr {max(0, $end - $t) / 1000.0}]
    set ngspice_s([file tail $d]) $s
    note "[file tail $d]: ngspice $s s"
    return $text
}
proc ngspice {d} { return [ngspice_wait [ngspice_start $d]] }

# Read `name = number` lines printed by a command into an array.
proc figures {text arrName} {
    upvar $arrName A
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} \
                $line -> k v]} { set A($k) $v }
    }
}

# Fail unless every name in `names` is in the array (a figure a command did not print).
proc need {arrName names what} {
    upvar $arrName A
    foreach k $names {
        if {![info exists A($k)]} { fail "$what printed no $k" }
    }
}

proc python_try {args} {
    global py
    set rc [catch {exec $py {*}$args 2>@1} out]
    return [list $rc $out]
}
proc python {args} {
    global py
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

# A committed bench file's text with its title line, its .control ... .endc block and what
# follows that block (only .end may) cut off: the set-up of a bench deck, for a deck that brings
# its own analysis.
proc bench_setup {file} {
    set text [bench_text $file {}]
    set c0 [string first "\n.control" $text]
    set c1 [string first "\n.endc" $text]
    if {$c0 < 0 || $c1 < $c0} { fail "benches/$file: no .control ... .endc block" }
    if {[string trim [string range $text [expr {$c1 + 6}] end]] ne ".end"} {
        fail "benches/$file: more than .end after its control block"
    }
    return [string range $text 0 $c0]
}

# A committed bench deck (as bench_text, after its substitutions) with its .control ... .endc
# block replaced by `control` (the whole new block, .control to .endc).
proc bench_control {file control {subs {}}} {
    set text [bench_text $file $subs]
    set c0 [string first "\n.control" $text]
    set c1 [string first "\n.endc" $text]
    if {$c0 < 0 || $c1 < $c0 || [string first "\n.control" $text [expr {$c0 + 1}]] >= 0} {
        fail "benches/$file: not one .control ... .endc block"
    }
    return "[string range $text 0 $c0]$control[string range $text [expr {$c1 + 6}] end]"
}
