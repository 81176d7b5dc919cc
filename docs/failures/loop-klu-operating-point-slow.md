# Closed loop: KLU's operating point of the loop deck fails at the slow corner

**Seen.** The loop bench at slow on the dco's unmerged extraction (`signoff sim
signoff/jetrelock.toml loop --corner slow`, run build/sim/land/loop_slow, 2026-12-20, at 58c3dac)
stopped in its pre-run: "Transient op failed, timestep too small; initial timepoint: trouble
with xpll.xbgr.xq3", after "The temperature limiting function received NaN", a failed dynamic
gmin stepping, a failed true gmin stepping and a failed source stepping. The bench had run
through at slow with KLU only on the merged-finger extraction (the CI script's run of debd25f);
the unmerged extraction with KLU at slow had not been run.

**Cause.** The solver, not the circuit. The same pre-run deck, its transient replaced by `op`
(by hand in build/opx, 2026-12-20, slow): with `.options klu` the stepping fails as above; with
`.options sparse` and nothing else changed, dynamic gmin stepping completes and the operating
point is found in 14 s (the bandgap at x 0.651 V, y 1.302 V, p 0.635 V, q 1.529 V, ib_dac
1.701 V, ib_div 0.770 V, itune 0.878 V, ineg 0.945 V). Hints on the bandgap's eleven inner
nodes at those values did not help KLU; a shunt of 100 MOhm in place of 1 GOhm on every node
did, but changes the circuit and was not taken. At the operating point the logic's outputs
are 0 (the ring disabled), so the presets and gains play no part: the failure depends on the
corner and the netlists only. The tuning bench met the same failure at slow and uses Sparse
there (benches/tuning.sp, its solver note).

**Fix.** The loop deck (pre-run and run) uses Sparse at the slow corner and KLU at tt and fast
(benches/loop.tcl, `solver`). KLU and Sparse gave the same frequency to 10 digits and the
feedback edge within 0.1 fs on the pre-run deck at tt (docs/failures/loop-bench-runtime.md);
the slow corner gives up KLU's 8 to 24 % there.

**Run.** The loop bench at slow with Sparse: by hand on the working tree of 7384dba (run
build/sim/land/loop_slow2, four other simulations on the cores) lock 10 cycles, hold 0.696
steps, power 13.38 mW, agreement 12.82 %, 57.5 minutes; the CI script's run on a clean clone of
e77a73c (2026-12-20) the same figures in 60.0 minutes (transistors, the dco extracted).
