# Closed loop: the transient ended without a message at a reference edge

**Seen.** The loop bench's run deck at tt (the 7 ps step limit and 16 fF on each detector
output, a 16-cycle run by hand, 2026-12-19) stopped at 71.62 ns: ngspice printed `tran
simulation(s) aborted` and no reason (no "timestep too small"), and the bench failed on that
line. The same deck stopped at the same point when run again.

**Cause.** Not the circuit nor the logic: 80 ns runs of the same deck (by hand) stopped at the
same time point with the previous logic, and with 16 fF gate pairs in place of the
capacitances; they ran through with the step limit at 6.5, 8 or 10 ps, with the earlier
detector loads, or with the reference PULSE's edges 1 ps shorter. 71.62 ns is one of that
PULSE's breakpoints (a falling edge of ref). So ngspice 45 fails, silently, to step on from one
of its breakpoints for some alignments of the time points; which ones can't be told ahead.

**Fix.** The reference source in the loop deck is a smooth square wave without breakpoints
(`B` source, tanh of a sine: about 50 ps from 10 to 90 %, its rising mid-level crossing 25 ps
after the old pulse's start, so the phasing arithmetic is unchanged). The same 80 ns deck with
it ran through. The reference reaches the detector through a kit buffer in either case; its
power is the bench's. The logic's reset release is still a PWL source (two breakpoints at the
release, which every run crossed). The abort stays a failure wherever it shows.
