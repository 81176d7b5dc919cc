# DCO: a ring enabled from rest does not start in simulation

**Seen.** In the closed-loop deck at tt, with the ring enabled 150 ps into the run (the logic's
reset), the ring stayed at its balanced point: no feedback edge in 40 ns. Forcing an imbalance
with .ic on the first stage instead made the whole loop's operating point fail.

**Cause.** A symmetric differential ring has a balanced DC solution. The simulator has no noise,
and an enable that moves both halves of every stage alike keeps the ring there.

**Fix.** A weak sg13_hv_nmos (0.3/2 um) on p1, gated by the enable inverter's output, pulls p1 a
few tens of mV below n1 while the ring is disabled, so it leaves the balanced point the moment it
is enabled. Seven dummies of the same device (gates at vss) on the other ring nodes keep the
eight nodes equally loaded. No bench imbalance (.ic) is needed in the loop deck.

**Run.** Hand runs of the loop deck's pre-run at tt.
