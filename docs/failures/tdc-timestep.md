# tdc: transitions moved by the simulator's time step

**Seen.** The same TDC swept with a 50 ps step limit and with a 10 ps step limit (default
tolerances) gave different codes: the first transition moved by about 10 ps and the mean step
read 11.1 ps against about 16 ps. A single edge through the lines showed the tap-delay
difference off by 4 ps per tap-pair span at 50 ps and by 2.3 ps at 20 ps, against a 1 ps
reference.

**Cause.** The TDC resolves a few picoseconds between two edges that each take tens of
picoseconds; with ngspice's default truncation-error tolerance (trtol 7, reltol 1e-3) the steps
across the edges are too coarse for that, and the error is not the same on both lines.

**Fix.** The benches use trap with reltol 1e-4, trtol 3 and a 100 ps step limit: the tap-delay
difference came within 0.6% and the offset within 0.5 ps of the 1 ps reference, and the full
sweep's transitions within about 2 ps of the 10 ps run, at a lower cost than a 10 ps limit.
Any deck that reads the TDC (the closed loop too) needs steps at least that fine around the
reference and feedback edges.

**Run.** Tap-delay bench at tt with step limits 1, 5, 10, 20, 50, 100 ps and tolerance
variants; sweep bench (tdc alone) at tt with 50 ps, 10 ps and the chosen settings, schematic.
