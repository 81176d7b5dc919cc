# dco: the noise budget's held points lose their operating point at slow with the fourth DCO

**Seen.** With the DCO's fourth design drawn (the ring at twice its current and charge), `signoff
sim signoff/jetrelock.toml model --corner slow` (2026-12-21) stopped in its noise budget
(benches/noise.tcl's deck, Sparse, the held points' operating points straight to gmin stepping):
at four of its nineteen noise analyses, held phases 1, 4, 11 and 12 (the log's "NOISE operating
point failed", four times; their raw files are the stubs ngspice writes after a failed
analysis; the DAC's three analyses and the other phases wrote whole spectra), dynamic gmin, true gmin ("singular matrix: check node q.xbg.xq5.qnpn13g2#collCI", the bandgap's
HBT), source stepping and the transient operating point ("Transient op failed, timestep too
small") failed, so the bench exited 1 and none of its rows at slow (relock, cold start,
bandwidth, peaking, jitter, spur) has a value there. Its blocks stage ran through (TDC step
22.19 ps, the DCO's local gain at band 3 code 128 1.048 MHz/LSB, the secant 1.179). The third
design's DCO ran this bench at slow through (jitter 9.37 ps, the CI run).

**Tried.** On a copy of that noise deck, by hand: nodesets for the bandgap's four nets that had
none (k, q6, e6, y3, at their slow operating point): worse, the first held point failed too;
KLU in place of Sparse: every operating point converged, but ngspice does not run a noise
analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"); without the
deck's `option noopiter`: the same points failed (the first four of them checked).

**Cause.** The held points shared one run: sixteen noise analyses (and phase 0's op, ac and DAC
noise) one after another on one circuit, each changing only the eight clamp voltages. ngspice's
gmin and source stepping set the node voltages and the device states to zero before they start,
but not everything: the Sparse matrix keeps the pivot order of the analyses before it, and the
devices keep what the stepping does not reset, so each point's path depended on the points run
before it (and so on the netlist: a divider netlist change met the same at fast). Run as a fresh
circuit, each of the points that failed converges by dynamic gmin stepping: phase 1 (hand run
at slow, band 3 code 82, the failed run's transient; 9.8 s), and in the bench with the fix
phases 1, 4, 11 and 12 with the others. Which part of the carried state did it was not
separated.

**Fix.** benches/noise.tcl runs each held point as a deck of its own (held_J), the same circuit
read fresh, so every point starts from the same state whatever ran before it:
- the noise deck (benches/dco_noise.sp) runs only the transient, writes each phase's time and
  ring voltages (phase_J.txt) and the whole transient, every node (state.raw);
- `python3 -m measure.noise nodesets` writes each point's start: a `.nodeset` for each of the
  circuit's 452 nodes at its transient voltage at that phase's instant (device-internal nodes
  can't be named; the holding sources' nodes at the ring's voltages; the linear noise outputs
  left out); the clamps themselves are the transient's voltages, as before;
- held_J runs its noise analysis (held_0 also the op, ac and DAC noise) with ngspice's plain
  Newton attempt from those nodesets, then its gmin and source stepping;
- a held point whose operating point fails that way runs once more as held_J_zero (no
  nodesets, straight to gmin stepping, as in the one run but fresh); if that fails, the bench
  fails. The bench notes which points needed stepping and which ran the second time. No point
  needed it at slow, tt or fast; its deck, by hand for phases 1 and 4 at slow, converged and
  gave the same spectra within 1.3e-6 dB.
The plain Newton attempt from the transient's node voltages converged at fifteen of the
sixteen held points at tt and at none at slow (the transient's state is not a DC point: the
ring's buffers and the divider carry capacitive currents there; 1000 iterations at phase 1 at
slow did not finish in a minute by hand); those points converged in the dynamic gmin stepping
after it, whose first step holds the nodesets.
The aid adds no element. Held phase 0 at slow, fresh and with nodesets, against the failed
run's phase 0 (which converged there): every device's noise at p1 within 0.0002 dB, the total
within 0.0002 dB, the DAC's three outputs within 3e-6 dB, itune, ineg and p1's node capacitance
the same to the digits written (hand runs of 2026-12-21, slow, extracted DCO). In the bench
with the fix (2026-12-21): at slow the twelve phases and three DAC analyses that had converged
in the one run give the same spectra, each device above a thousandth of the total within 1e-5
dB; at tt, against the one run of the same circuits (which converged there), within 1e-4 dB,
and rj and every part of it (8.7983 ps; ring 6.5231, DAC 5.2862, modulator 1.9603, TDC 1.7462,
reference 0.15092) the same to the digits printed.

**Run.** `signoff sim signoff/jetrelock.toml model --corner slow --out build/sim/model_slow`
(2026-12-21, 12.6 minutes); the copies of its noise deck in build/xpn (nodesets) and build/xpk
(KLU) and build/xpo (no noopiter), one thread each; the fresh-circuit hand runs of phases 0 and
1 (2026-12-21, slow); the bench with the fix: the noise budget's document, its results at slow.

**Outcome.** The fix (each held point a deck of its own from the transient's node voltages) is
in the tree, which holds the third DCO; the fourth DCO was not kept, for its jitter at slow
(the design-failure note on the fourth DCO's jitter at slow).
