# sta_logic.tcl: OpenSTA script of the logic's timing check, sourced by model/synth_logic.tcl
# after it sets liberty (the corner's Liberty) and netlist (Yosys's netlist of jetrelock_ctrl).
# Ideal clocks of 10 ns on clk and 3.8 ns on fbclk; 5% derate (late x1.05, early x0.95). Prints
# `name value` lines: clock_inverters, r2r_max / r2r_min (worst register-to-register setup /
# hold slack within clk's domain), half_max / half_min (the same for paths launched at the
# falling edge: half-cycle paths), full_max / full_min (launched at the rising edge: full-cycle
# paths), in_max / in_min (the detector's inputs through the decoder to the sampling flops),
# fb_max / fb_min (the feedback counter's own domain at the fastest feedback), gray_max /
# gray_min (the two counters' Gray buses into their first synchroniser flops, against one
# feedback period), gray_bits (the number of such paths found: 20), cross_other (clock-crossing
# paths other than the Gray buses: 0), cg_max / cg_min (the clock gate's enable at the kit
# clock-gate cell u_cg, its setup and hold checks against clk's rising edge), gated_sinks (the
# clock pins that the gate's output drives), then the path reports, the last two of them to the
# flops' reset pins (recovery, removal).
read_liberty $liberty
read_verilog $netlist
link_design jetrelock_ctrl
create_clock -name clk -period 10 [get_ports clk]
# fb: the feedback counters' clock (rising edges, and falling edges through the kit inverter in
# jetrelock_ctrl), at most the DCO's top frequency over 16: band 7 code 255 at
# the fast corner, 4.196 GHz on the extracted ring (the tuning bench in the CI script's run of
# 37e3d50), 262 MHz at N = 16: 3.81 ns, timed at 3.8. Asynchronous to clk: the Gray count and
# its synchroniser (jetrelock_fcnt) carry the only crossing, which is constrained as a bus: each
# Gray bit reaches its first synchroniser flop within one feedback period of the fb edge that
# launched it (set_max_delay; no bit's delay, hence no skew between two bits, reaches a period),
# so the reference edge that samples the bus finds at most one bit changing. The fb domain's
# flops are reset by rst_n itself (asynchronous assert and release, jetrelock_fcnt): no path from
# clk's domain or its inputs into fbclk's is timed.
create_clock -name fbclk -period 3.8 [get_ports fbclk]
set gray_q [get_pins -of_objects [get_nets {u_fcnt.gray[*] u_fcnt_f.gray[*]}] -filter "direction == output"]
set gray_s1 [get_pins -of_objects [get_nets {u_fcnt.s1[*] u_fcnt_f.s1[*]}] -filter "direction == output"]
set gray_from {}
foreach p $gray_q { lappend gray_from [get_pins -of_objects [get_cells -of_objects $p] -filter "name == CLK"] }
set gray_to {}
foreach p $gray_s1 { lappend gray_to [get_pins -of_objects [get_cells -of_objects $p] -filter "name == D"] }
set_false_path -from [get_clocks clk] -to [get_clocks fbclk]
set_max_delay 3.8 -from $gray_from -to $gray_to
# the detector's levels: 2 ns after the compared reference edge, the bound in lock (the TDC
# settles 1.56 ns and the BB-PFD 0.70 ns after the later edge at slow, the block figures, and in
# lock the feedback edge is within a few TDC steps of the reference edge). After a wake whose
# release has moved to the falling edge the first feedback edge can come 2.5 ns late, so the
# levels' true bound is 4.1 ns: the signed-off flow times that bound (flow/jetrelock_ctrl.sdc)
# and meets it after its timing-driven resynthesis; this design-time netlist, mapped by ABC
# without it, misses it (-1.149 ns at slow with 4.1 here, by hand, 2026-12-21; the design-failure
# note "flow: the detector's decoder too deep for its window after area mapping"), so this check
# keeps the lock-state bound and is not the restart's timing.
set_input_delay 2.0 -clock clk [get_ports {tdc_q* bb_up bb_dn}]
set_input_delay 0.0 -clock clk [get_ports {reg_* standby rst_n}]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set r2r_from [all_registers -clock_pins -clock clk]
set r2r_to [get_pins -of_objects [all_registers -clock clk -cells] -filter "name == D"]
set fb_from [all_registers -clock_pins -clock fbclk]
set fb_to [get_pins -of_objects [all_registers -clock fbclk -cells] -filter "name == D"]
set drv {}
foreach p [get_pins -hierarchical */CLK] {
    foreach d [get_pins -quiet -of_objects [get_nets -of_objects $p] -filter "direction == output"] {
        set c [get_cells -of_objects $d]
        if {[string match sg13g2_inv* [get_property $c ref_name]]} { dict set drv [get_full_name $c] 1 }
    }
}
puts "clock_inverters [dict size $drv]"
foreach d {max min} {
    set p [find_timing_paths -from $r2r_from -to $r2r_to -path_delay $d -group_path_count 1]
    puts "r2r_$d [get_property [lindex $p 0] slack]"
    set p [find_timing_paths -fall_from [get_clocks clk] -to $r2r_to -path_delay $d -group_path_count 1]
    puts "half_$d [get_property [lindex $p 0] slack]"
    set p [find_timing_paths -rise_from [get_clocks clk] -to $r2r_to -path_delay $d -group_path_count 1]
    puts "full_$d [get_property [lindex $p 0] slack]"
}
foreach d {max min} {
    set p [find_timing_paths -from $fb_from -to $fb_to -path_delay $d -group_path_count 1]
    puts "fb_$d [get_property [lindex $p 0] slack]"
    set p [find_timing_paths -from $gray_from -to $gray_to -path_delay $d -group_path_count 1]
    puts "gray_$d [get_property [lindex $p 0] slack]"
}
set gp [find_timing_paths -from $gray_from -to $gray_to -path_delay max -group_path_count 100 -endpoint_path_count 1]
puts "gray_bits [llength $gp]"
set xp [find_timing_paths -from $fb_from -to $r2r_to -path_delay max -group_path_count 100 -endpoint_path_count 1]
puts "cross_other [expr {[llength $xp] - [llength $gp]}]"
# the detector's inputs through the decoder to the sampling flops (falling edge, 5 ns after
# the compared edge, with the inputs valid 2 ns after it)
set det_in [get_ports {tdc_q* bb_up bb_dn}]
foreach d {max min} {
    set p [find_timing_paths -from $det_in -to $r2r_to -path_delay $d -group_path_count 1]
    puts "in_$d [get_property [lindex $p 0] slack]"
}
# the clock gate (jetrelock_ctrl, u_cg: the loop filter's and the counters' reference-side
# clock, stopped in standby): its enable against the cell's latch, and the clock pins it drives
set cg_gate [get_pins u_cg/GATE]
foreach d {max min} {
    set p [find_timing_paths -to $cg_gate -path_delay $d -group_path_count 1]
    puts "cg_$d [get_property [lindex $p 0] slack]"
}
set n 0
foreach p [get_pins -of_objects [get_nets -of_objects [get_pins u_cg/GCLK]] -filter "direction == input"] {
    if {[get_property $p lib_pin_name] eq "CLK"} { incr n }
}
puts "gated_sinks $n"
report_checks -to $cg_gate -path_delay max -digits 3
report_checks -to $cg_gate -path_delay min -digits 3
report_checks -from $r2r_from -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -from $det_in -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -fall_from [get_clocks clk] -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -from $r2r_from -to $r2r_to -path_delay min -digits 3
report_checks -from $fb_from -to $fb_to -path_delay max -digits 3
report_checks -from $gray_from -to $gray_to -path_delay max -digits 3
report_checks -from $r2r_from -to [get_pins -hierarchical */RESET_B] -path_delay max -digits 3
report_checks -from $r2r_from -to [get_pins -hierarchical */RESET_B] -path_delay min -digits 3
