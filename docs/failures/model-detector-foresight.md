# model: the detectors decided before the feedback edge had come

**Seen.** model/loop_body.cir sampled the TDC's and the BB-PFD's comparators at the reference
edge and showed the result 1 ns later (tdet), whatever the feedback edge did: the comparators
read the DCO's phase x, which exists whether or not the divider's edge has come. After the
gain trim and the learning restart the first feedback edge comes about 4.7 ns late at the slow
corner; on silicon the TDC (its flops clocked by the feedback edge's taps) settles 1.56 ns and
the BB-PFD (its catch latch set after the later edge) 0.70 ns after that edge, past the
logic's sample on the reference's falling edge 5 ns after the reference edge. The model gave
the logic that cycle's full decision in time.

**Cause.** A phase-domain detector has no edges of its own: the decision was taken from the
phase at a fixed time, not from the edges' arrival.

**Fix.** Both detectors now decide at the later of the two edges (a two-flop edge detector in
the deck: the reference edge as the detectors see it, delayed by the scenario's phase
modulation, and the divider's feedback edge) and their outputs move tres_tdc and tres_bb after
it: each detector's latest settling after the later input edge, measured at the corner by the
model bench (benches/blocks.tcl: the TDC deck's sweep and the BB-PFD's fine sweep). Until then
the outputs hold the previous decision, as the TDC's SR latches and the BB-PFD's catch latch
do, and while the dividers are stopped no decision is made. The TDC's thresholds are its seven
measured transitions, the BB-PFD's its measured decision offset.

**Run.** See the model bench's runs in the datasheet's model section (the figures before and
after, each corner).
