# Tuning bench: KLU's operating point lost band 7 at fast once the DCO had its standby switches

**Seen.** The tuning bench at fast on the extraction of the DCO with its standby switches
(`signoff sim signoff/jetrelock.toml tuning --corner fast -j 1 --out build/sim/tun_fast`,
2026-12-21, 408 s): both band 7 points lost their operating point (the disabled state): "Dynamic
gmin stepping failed", "True gmin stepping failed" (singular matrix at xdco.n1, xdco.g7,
xdco.tc2, xdco.xt3_sc and a follower's base), "source stepping failed", "Transient op failed,
timestep too small ... trouble with xbg.xq3"; the other 18 points converged, and tt and slow
converged at every point (KLU at tt, Sparse at slow). The bench's fmin, fmax and overlap
could not be made at fast.

**Tried, not kept.** Hints for the nets that the standby switches leave floating while en is
low (`.nodeset v(xdco.fa)=2.4 v(xdco.fb)=2.4 v(xdco.bs)=0.9`, the followers' emitters and the
buffers' footer net): the same two points failed the same way (the same command, 348 s).

**Cause.** The solver, as in the closed loop's note on KLU at slow: the band 7 code 0 point
alone, from the failing run's deck with Sparse in place of KLU and nothing else changed (by
hand, 2026-12-21, 32 s), converged by dynamic gmin stepping (3.832 GHz). With en low the
switches leave the followers' emitters (near vcc) and the footer's net on leakage only, which
makes the disabled state's matrix nearly singular at -40 C; Sparse's pivoting copes, KLU's
does not at that point.

**Fix.** The tuning deck uses KLU at tt only and Sparse at slow and fast (benches/tuning.sp,
its solver note); the fast run then converged at every point (see docs/states.md and the dco's
header for its figures). Sparse costs the fast run about 50 % more time.
