# flow: the register bench's output trace, the RTL against gates

Seen: with the outputs' trace at every edge of clk added to the gate-level cases'
comparison (benches/logic_gates.tcl, the trace module jr_trace), 12 of the 13 cases give the
same trace on gates as on the RTL, and the register bench (tb/jetrelock_regs_tb.sv, on the flow's
synthesis without the calibration at reset) does not, in two places: at the first edge (8 ns,
reset held) the RTL's outputs are unknown and the netlist's already known; and as standby
begins (1,058 ns) en_dco and en_div fall one reference cycle later on gates than on the RTL.
The bench's own 31 checks pass on both (benches/logic_gates.tcl on the routed netlist of
`tclsh flow/run.tcl -cores 2`, 2026-12-21; again in the bench's run, "jetrelock: the logic's
OpenROAD flow", section "Runs").

Cause: the bench's stimulus, not the netlist. The bench sets standby right after a rising
edge of clk (`repeat (2) @(posedge clk); ... standby = 1'b1;`), in the same time step as the
edge, so whether the standby synchroniser's first flop takes the new value at that edge is the
simulator's order of events, which differs between the RTL's flops and the kit's cell models:
the RTL's took it one edge sooner. Its checks wait five cycles and pass either way. Before the
reset synchroniser's second flop has taken its first falling edge, the RTL's flops are unknown
while the kit's models have settled.

Fix: the bench sets standby after a falling edge of clk, as it drives its register port, and
asserts rst_n by an edge 1 ns after time 0 (from unknown), so that every flop's asynchronous
reset, the reset synchroniser's second flop included, acts before the first traced edge in the
RTL as in the cell models. The comparison stays strict (an unknown on either side is a
difference). Run: `tclsh benches/logic_gates.tcl -netlist` on the routed netlist of the flow
bench's run of 0d51fef (2026-12-21): 13 cases, 0 failures; the logic bench on the RTL (`signoff
sim signoff/jetrelock.toml logic`, tt): 21 cases, 0 failures.
