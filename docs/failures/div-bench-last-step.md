# dividers bench: last step of a run shrinks to a rounding remainder

**Seen.** At the slow corner the 2.0 GHz run of the dividers bench stopped at its very last time
point: "doAnalyses: TRAN: Timestep too small; time = 1.01e-07, timestep = 2.5e-23: trouble with
node q.xd2.xqhs1.qnpn13g2#collector". The table held every planned row up to the stop time, but
ngspice reported the run as aborted and signoff voided the corner. The other six runs and the
other corners ran through.

**Cause.** Not the latch. In that run every step sat at the step cap (tstep = 20 ps) and ngspice
adds the steps one by one, so the last accepted point was 1.00999999999992222e-07 s against a
stop time of 1.01000000000000004e-07 s: 7.8e-21 s short, more than the 100 units in the last
place within which ngspice counts a run as finished. ngspice then tried a last step of that
remainder; over a step of 1e-20 s the capacitor and charge terms are rounding noise, Newton did
not converge, and the step was cut by 8 until it fell below the minimum step. The device named
is only where the failed solve was largest. Whether a run ends on such a remainder depends on
how its steps add up, which is why it was one run at one corner.

**Fix.** Each run stops half a step (tstep/2) after its last whole input period, so the final
step is half a step long, never a remainder of rounding. measure.dividers judges the same
periods as before (its length check asks for at least the planned length).

**Run.** A copy of the slow-corner run deck with only the 2.0 GHz point and the last time points
printed to 17 digits (stopped as above), then the same copy with the half-step stop (ran to
1.0101e-07 s); then `signoff sim signoff/jetrelock.toml dividers` at tt, slow and fast.
