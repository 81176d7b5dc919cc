# logic: synthesis check of falling-edge flops

Seen: the first Yosys check (synth, dfflibmap, abc on the kit's typical Liberty) listed the
falling-edge and set flops as unmapped, and `check -assert` then failed with "used but has no
driver" on band, fine_t and reg_rdata.

Cause: the kit's library has rising-edge flops with an active-low reset only (sg13g2_dfrbpq);
dfflibmap maps no falling-edge or set flop by itself. The "no driver" messages came from the
Liberty cells being unknown to `check` (no `read_liberty -lib`), which hides their outputs.

Fix: `dfflegalize -cell $_DFF_PN0_ 01` before dfflibmap (inverted clocks, and inverted data and
output for the set flops), and `read_liberty -lib` first. model/synth_logic.tcl then maps with
no latch and no generic cell left: 1426 cells, 111 flops. The falling-edge clock is the
design's choice (the detector is sampled there); the OpenROAD flow must time it as such.

Since: the falling-edge flops are clocked by one inversion of clk, the kit's inverter
instantiated in the RTL for synthesis, and the check asserts that no falling-edge flop is left
for dfflegalize (see "logic: the filter's path from the detector pins to the code registers").
