# sta_logic.tcl: OpenSTA script of the logic's timing check, sourced by model/synth_logic.tcl
# after it sets liberty (the corner's Liberty) and netlist (Yosys's netlist of jetrelock_ctrl).
# Ideal clocks of 10 ns on clk and 3.9 ns on fbclk (asynchronous groups); 5% derate (late x1.05, early x0.95). Prints `name value` lines:
# clock_inverters, r2r_max / r2r_min (worst register-to-register setup / hold slack), half_max /
# half_min (the same for paths launched at the falling edge: half-cycle paths), full_max /
# full_min (launched at the rising edge: full-cycle paths), in_max / in_min (the detector's
# inputs through the decoder to the sampling flops), then the path
# reports, the last two of them to the flops' reset pins (recovery, removal).
read_liberty $liberty
read_verilog $netlist
link_design jetrelock_ctrl
create_clock -name clk -period 10 [get_ports clk]
# fb: the feedback counter's clock, at most the DCO's top frequency over 16 (4.07 GHz at the
# fast corner's top band: 3.9 ns); asynchronous to clk (the Gray count and its synchroniser,
# jetrelock_fcnt, carry the only crossing)
create_clock -name fbclk -period 3.9 [get_ports fbclk]
set_clock_groups -asynchronous -group clk -group fbclk
set_input_delay 1.0 -clock clk [get_ports {tdc_q* bb_up bb_dn}]
set_input_delay 0.0 -clock clk [get_ports {reg_* standby rst_n}]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set r2r_from [all_registers -clock_pins]
set r2r_to [get_pins -hierarchical */D]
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
# the detector's inputs through the decoder to the sampling flops (falling edge, 5 ns after
# the compared edge, with the inputs valid 1 ns after it)
set det_in [get_ports {tdc_q* bb_up bb_dn}]
foreach d {max min} {
    set p [find_timing_paths -from $det_in -to $r2r_to -path_delay $d -group_path_count 1]
    puts "in_$d [get_property [lindex $p 0] slack]"
}
report_checks -from $r2r_from -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -from $det_in -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -fall_from [get_clocks clk] -to $r2r_to -path_delay max -digits 3 -format full -fields {fanout}
report_checks -from $r2r_from -to $r2r_to -path_delay min -digits 3
report_checks -from $r2r_from -to [get_pins -hierarchical */RESET_B] -path_delay max -digits 3
report_checks -from $r2r_from -to [get_pins -hierarchical */RESET_B] -path_delay min -digits 3
