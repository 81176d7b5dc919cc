# Block figures: the divider chain deck stalls with a 20 ps step cap

**Seen.** The model bench's divider-chain deck (the PLL as its top netlist wires it, the DCO
running near 2.0 GHz and the dividers enabled at 3 ns) costs about 4 to 5 s of ngspice a
simulated ns on one thread, every step at its 10 ps cap (3,421 accepted points in 34 ns, none
rejected). With the cap raised to 20 ps, to halve the cost, the run stopped at 5.24 ns with
"doAnalyses: TRAN: Timestep too small ... trouble with xpll.xbgr.xq3" (282 accepted and 14
rejected points), just after the dividers started.

**Cause.** The same switched-HBT stall as in the dividers bench (see "dividers bench: timestep too
small while the first divider switches"): with steps as long as the CML latches' edges, Newton
fails where the first divider's latch switches, and the bandgap's Vbe/R loop shows it first.

**Fix.** The deck keeps the closed-loop deck's 10 ps cap (50 steps a DCO period at 2.0 GHz) and
its options (gmin 1e-10, rshunt 1 GOhm); it is kept short instead: 31 ns after the dividers'
enable, enough for the level shifter's bias to settle to within about 3 ps of the chain delay
(see the model bench's block script header).

**Run.** Hand copies of the deck at tt, 34 ns, caps of 10 and 20 ps side by side (schematic, the
PLL's top netlist with its wire load estimates).

**Later (2026-12-21).** The deck now ends 13 ns after the dividers' enable, just past the first
fb edge that gives twake (the model's restart delay): its table up to that edge is the same row
for row as the 31 ns deck's at slow and fast, and twake the same. It no longer traces the settled
chain delay at the third fb edge, which no model parameter reads; it prints the first edge's
delay (tdiv_first) instead (docs/failures/model-bench-runtime.md).
