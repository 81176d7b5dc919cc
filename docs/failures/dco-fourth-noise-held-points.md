# dco: the noise budget's held points lose their operating point at slow with the fourth DCO

**Seen.** With the DCO's fourth design drawn (the ring at twice its current and charge), `signoff
sim signoff/jetrelock.toml model --corner slow` (2026-12-21) stopped in its noise budget
(benches/noise.tcl's deck, Sparse, the held points' operating points straight to gmin stepping):
at five of its seventeen noise analyses (the DAC's summed point and held phases 1, 3, 10 and 11)
dynamic gmin, true gmin ("singular matrix: check node q.xbg.xq5.qnpn13g2#collCI", the bandgap's
HBT) and source stepping failed, so the bench exited 1 and none of its rows at slow (relock,
cold start, bandwidth, peaking, jitter, spur) has a value there. Its blocks stage ran through
(TDC step 22.19 ps, the DCO's local gain at band 3 code 128 1.048 MHz/LSB, the secant 1.179).
The third design's DCO ran this bench at slow through (jitter 9.37 ps, the CI run).

**Tried.** On a copy of that noise deck, by hand: nodesets for the bandgap's four nets that had
none (k, q6, e6, y3, at their slow operating point): worse, the first held point failed too;
KLU in place of Sparse: every operating point converged, but ngspice does not run a noise
analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"); without the
deck's `option noopiter`: the same points failed (the first four of them checked). The noise deck
is written by benches/noise.tcl; its options were not changed.

**Cause.** Not found. The failing node is the bandgap's, but the change is the DCO's: with the
ring held at its transient voltages and its tails at twice the current, ngspice's stepping path
from the held start no longer reaches the bandgap's operating point at five of the points.

**Fix.** None yet: the rows of the model bench at slow cannot be judged with this DCO until the
noise deck's held operating points converge (a start for them that holds, in benches/noise.tcl).
tt and fast: see the fourth attempt in the design-failure note on the phases' spacing.

**Run.** `signoff sim signoff/jetrelock.toml model --corner slow --out build/sim/model_slow`
(2026-12-21, 12.6 minutes); the copies of its noise deck in build/xpn (nodesets) and build/xpk
(KLU) and build/xpo (no noopiter), one thread each.
