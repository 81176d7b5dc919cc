# tdc: a near-tie left one flop's output resolving for 3 ns

**Seen.** In the tt sweep one cycle's q2 crossed mid-rail 3.2 ns after the later input edge
(the rest settle within 1 ns): still before the logic's sample 5 ns after the edge, but too
close to it for the other corners.

**Cause.** The flop is a true-single-phase-clock stage, which is not regenerative: when the
data edge comes almost with the clock edge, the evaluated node is left part-way, and only the
output keeper (then 0.3/0.5 um, weak) pulled the output to a rail, slowly.

**Fix.** The keeper was made 0.3/0.2 um, whose loop regenerates faster while the clocked
stage still overrides it. The bench prints `valid_ns`, the latest settling over every cycle,
so a slow resolution shows at every corner and sample.

**Run.** Sweep bench (tdc alone), schematic, tt, keeper 0.3/0.5 um; compare the tdc bench's
valid_ns with the 0.3/0.2 um keeper.

**Still open.** With the 0.3/0.2 um keeper the tdc bench at tt gives valid_ns = 1.06 ns, but
at slow a near-tie cycle at the 2 -> 3 transition took 4.18 ns to reach a rail (the other
transition cycles 0.8 to 1.9 ns; cycles away from a transition about 0.8 ns). That is inside
the logic's sample 5 ns after the edge, with little margin; under mismatch a near-tie could
still be between the rails at the sample, which costs the logic's own flop a metastable input
and the loop one step of doubt in that cycle. The lasting fix is a regenerative sampler (a
sense-amplifier flop with a latch) in place of the true-single-phase-clock stage, within the
transistor budget.

**Run.** tdc bench (signoff sim, schematic) at tt and slow.
