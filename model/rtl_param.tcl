# rtl_param.tcl: one parameter's value of the logic's top, rtl/jetrelock_ctrl.sv, for the Tcl
# scripts that must run the logic with its own reset values (sourced by benches/model.tcl and
# model/run_model.tcl; measure.loopsim `rtl` reads the same for the Python side). Needs the
# globals `root` (the project's root) and a proc `fail`.
# A value of rtl/jetrelock_ctrl.sv's parameter `name` (a decimal, optionally sized 'd).
proc rtl_param {name} {
    global root
    set f [file join $root rtl jetrelock_ctrl.sv]
    if {[catch {open $f} fh]} { fail "can't read $f" }
    set text [read $fh]
    close $fh
    set re [string map [list NAME $name] {parameter\s+(?:logic\s*\[[^\]]*\]\s*|int\s+|bit\s+)?NAME\s*=\s*(?:[0-9]*'d)?([0-9]+)\s*[,)]}]
    if {[regexp -all -- $re $text] != 1 || ![regexp -- $re $text -> v]} {
        fail "$f: not one parameter $name with a decimal value"
    }
    return $v
}
