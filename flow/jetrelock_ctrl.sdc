# jetrelock_ctrl: timing constraints of the logic for the stock OpenROAD flow (flow/config.mk).
# Ports and the flow's leaf cells only, never a module's pins (the layout is read flat).
# Conventions: "jetrelock: architecture and interface conventions", section "Signal
# conventions"; the logic design notes, "Pipeline" and "Reset".
current_design jetrelock_ctrl

# fail on a name that matches nothing (a renamed port must not drop its constraint silently)
proc jr_ports {pattern} {
    set p [get_ports -quiet $pattern]
    if {[llength $p] == 0} { error "jetrelock_ctrl.sdc: no port matches $pattern" }
    return $p
}

# The reference, 100 MHz: every register of the logic is clocked by clk or by the RTL's one
# inversion of it (the detector's falling-edge sampling flops), which the timer follows.
set clk_period 10.0
create_clock -name clk -period $clk_period [jr_ports clk]
# The feedback clock: the counter's output, at most the DCO's top frequency over 16, about
# 262 MHz at the fast corner (band 7, code 255): 3.8 ns. Only the feedback counter's binary
# and Gray registers (jetrelock_fcnt) are clocked by it.
set fb_period 3.8
create_clock -name fbclk -period $fb_period [jr_ports fbclk]
# reference jitter and the clock tree's residue
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate on every cell and net delay, data and clock: late x1.05, early x0.95
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Inputs: edges of 0.1 ns
set_input_transition 0.1 [all_inputs]
# The detector's levels (TDC code, bang-bang up and dn) change from about 1 ns after the
# compared reference edge (-min, the synthesis check's) and are in place at most 4.1 ns after
# it (-max): after a wake whose release has moved to the falling edge, the restart's first
# feedback edge comes up to 2.5 ns after the reference edge, and the TDC resolves 1.56 ns after
# the later edge at the slow corner (the start-up sequencer's header, states WDIV and the
# restart's phase offset): 2.5 + 1.56 = 4.06 ns. In lock the feedback edge is within a few TDC
# steps of the reference edge, well inside that bound. They pass the decoder to the sampling
# flops on the falling edge (5 ns).
set det_in [jr_ports {tdc_q* bb_up bb_dn}]
set_input_delay -max 4.1 -clock clk $det_in
set_input_delay -min 1.0 -clock clk $det_in
# The register port, synchronous to the rising edge of clk
set reg_in [get_ports -filter "direction == input" [jr_ports {reg_*}]]
set_input_delay -max 2.0 -clock clk $reg_in
set_input_delay -min 0.0 -clock clk $reg_in
# standby and rst_n are asynchronous to the reference: standby passes two synchroniser flops,
# rst_n resets the reset synchroniser's two flops and the feedback counter's registers
# directly (its release in clk's domain is the synchroniser's output). Each keeps a bound of
# one reference period to its first flop, and no hold (or removal) check.
set async_in [jr_ports {standby rst_n}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay $clk_period -from $async_in
set_false_path -hold -from $async_in

# The crossing from fbclk's domain: the Gray count of each feedback counter (jetrelock_fcnt,
# instances u_fcnt and u_fcnt_f) into its first synchroniser flops s1. One bit changes at each
# feedback edge, so each bit must land within one feedback period (the bus's skew below that
# period): a max delay of one feedback period from the Gray flops' clock pins to the s1 flops'
# D pins, clock latency ignored, and no hold check across the crossing. Synthesis merges the
# top Gray bit with the top binary bit (both are the increment's top bit), so the drivers are
# found from the D pins: 10 bits a counter, 20 paths (the corner report asserts them, and that
# no other path crosses between the two clocks).
proc jr_gray_pins {} {
    set d {}
    set ck {}
    foreach c [get_cells -quiet *] {
        if {![regexp {^u_fcnt(_f)?\.s1\[[0-9]+\]} [get_full_name $c]]} { continue }
        set dp [get_pins -of_objects $c -filter "name == D"]
        if {[llength $dp] != 1} { error "jetrelock_ctrl.sdc: synchroniser flop [get_full_name $c] has no D pin" }
        set drv [get_pins -quiet -of_objects [get_nets -of_objects $dp] -filter "direction == output"]
        if {[llength $drv] != 1} { error "jetrelock_ctrl.sdc: [get_full_name $dp] has no single driver" }
        set cp [get_pins -quiet -of_objects [get_cells -of_objects $drv] -filter "name == CLK"]
        if {[llength $cp] != 1} {
            error "jetrelock_ctrl.sdc: [get_full_name $dp] is not driven by a flop ([get_full_name $drv])"
        }
        lappend d $dp
        lappend ck $cp
    }
    if {[llength $d] != 20} { error "jetrelock_ctrl.sdc: [llength $d] Gray synchroniser flops, 20 wanted" }
    return [list $ck $d]
}
lassign [jr_gray_pins] gray_from gray_to
set_max_delay $fb_period -from $gray_from -to $gray_to -ignore_clock_latency
set_false_path -hold -from [get_clocks fbclk] -to [get_clocks clk]

# Outputs: 20 fF each (a kit buffer's input and its wire at the analog block). Status and the
# register port's read data within 8 ns of the rising edge; so is en_div, which leaves at either
# edge (the falling one: its retiming flop). The DAC lines and the analog controls (band,
# fine_t, fine_l, en_dco, nsel) within 3 ns of the edge that loads them: the DAC and the DCO
# then settle well before the next compared edge.
set_load 0.02 [all_outputs]
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_output_delay -max 7.0 -clock clk [jr_ports {band* fine_t* fine_l* en_dco nsel*}]
