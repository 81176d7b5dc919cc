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

**What it shows at the restarts** (the model bench's relock runs, 2026-12-20, the logic's own
reset gains; the first compared feedback edge after each rise of en_div, against its reference
edge; the logic samples at 5 ns):

| corner | resolve TDC, BB-PFD | learning restart (5.45 us) and its repeat | after the release moved | wake from standby |
|---|---|---|---|---|
| tt | 1.007, 0.491 ns | +3.34 ns late: TDC settled 4.34 ns, BB 3.83 ns, in time | -1.68 ns (early): in time | -1.62 ns: in time |
| fast | 0.746, 0.350 ns | +1.86 ns late: TDC settled 2.61 ns, BB 2.21 ns, in time; repeated at 6.49 us, the same | (not moved) | +1.83 ns: in time |
| slow | 1.448, 0.694 ns | +4.98 ns late: TDC settled 6.43 ns, BB 5.68 ns, **after the sample**; repeated at 7.76 us, the same | -0.04 ns: in time | -0.23 ns: in time |

At slow the logic's first compare after the learning restart (and after its repeat) reads the
decisions held from before the stop, on silicon as now in the model; the learning takes two
rounds there and the cold start ends at 10.12 us (limit 10). The former, acausal model gave the
same restart times and 10.09 us with the same gains and parameters (its detector decided those
two compares in time): the late cold start at slow comes from the restart's timing and the
gains, not from the detector model. Relock at slow, standby 13 to 14 us: 0.793 us in the causal
model, 0.783 us in the former (limit 0.5).

**Run.** `signoff sim signoff/jetrelock.toml model --corner tt --out build/sim/new_tt` and the same
at fast (build/sim/new_fast) and slow (build/sim/new_slow, its relock run then stopped at the spur, 87 locked cycles before
the standby at 11 us; the standby has since moved to 13 us), 2026-12-20; the restart table from
their relock tables; the former model at slow: the previous model/loop_body.cir and
run_model.tcl (commit 286440a) on model/design_slow.par's figures with the logic's gains given,
relock scenario with the standby at 13 to 14 us, by hand.
