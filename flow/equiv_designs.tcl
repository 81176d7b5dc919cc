# equiv_designs.tcl: how flow/equiv.tcl (the flow's check) and flow/equiv_step.tcl (the
# RTL-against-synthesis step, run by hand) read the designs alike; each sources it after its
# options are read (root, lib and opt(-out) set). Defines spit and slurp, writes the clock
# gate's model into opt(-out), and sets cells (the kit's cells by their Liberty functions and
# that model), prep (the flattening and clean-up that each design gets) and rtl_reader (the
# RTL as the flow's synthesis reads it).
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

set rtlsrc [lsort [glob -directory [file join $root rtl] *.sv]]

# the clock gate's function (the kit's Verilog model: a latch transparent while CLK is low,
# GCLK = CLK and the latch)
set lgcp [file join $opt(-out) lgcp.v]
spit $lgcp "module sg13g2_lgcp_1 (input CLK, input GATE, output GCLK);
  reg q;
  always @* if (!CLK) q = GATE;
  assign GCLK = CLK & q;
endmodule
"
set cells "read_liberty -overwrite -setattr liberty_cell -lib $lib
read_liberty -overwrite -setattr liberty_cell -wb -ignore_miss_func $lib
read_verilog -overwrite $lgcp
"
set prep {
hierarchy -check -top jetrelock_ctrl
setattr -unset init
delete t:sg13g2_antennanp
proc
flatten -wb
proc
opt_clean
memory -nomap
memory_map
opt_clean
splitnets
}
set rtl_reader "read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top jetrelock_ctrl [join $rtlsrc { }]"
