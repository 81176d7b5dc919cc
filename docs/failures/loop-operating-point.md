# Closed loop: no DC operating point

**Seen.** The first transistor deck of the whole loop (benches/loop.tcl, pre-run at tt) stopped
before its transient: "Dynamic gmin stepping failed", "source stepping failed", a singular matrix
reported at an internal node of a kit cell's PMOS (a different cell in each attempt: the counter,
the TDC's buffers, a DAC cell), and NaN on every node. The block benches of the same blocks
converged with the bandgap's .nodeset hints.

**Cause.** With some 750 MOSFETs in kit cells, flops and the DAC's steering switches, several
nodes sit undecided between two states while gmin and source stepping walk, and the Newton
matrix goes singular on one of them; the bandgap's zero-current state (its header) draws the
walk the wrong way when its bias lines have no hint.

**Fix.** The loop deck gives the bandgap's hints and the bias lines' (ib_div, ib_dac, itune,
ineg), starts the ring near its own balanced level (.ic), and sets rshunt = 1 GOhm (2.5 nA at
vcc, far below any bias current), itl1 = 400 and srcsteps = 40. With these the operating point
converged by dynamic gmin stepping at tt. A supply ramp from zero was tried as well: the
operating point is then trivial, but the bandgap stayed in its zero-current state for 30 ns and
the ring stopped, so the loop starts from the operating point instead.

**Run.** Hand runs of the loop deck's pre-run at tt, one option set at a time (Sparse solver;
KLU failed the same way).
