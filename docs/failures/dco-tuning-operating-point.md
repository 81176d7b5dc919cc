# Tuning deck: operating point lost at some points of the fast corner

**Seen.** After the DCO gained its start-up pull-down and the DAC its output shunts, the tuning
deck (benches/tuning.sp, run inside the loop bench at the fast corner) lost its operating point
at band 4 code 0 and band 7 code 0: "gmin stepping failed", "source stepping failed", "Transient
op failed, timestep too small"; the other fourteen points converged.

**Tried.** The loop deck's options (rshunt = 1 GOhm, gmin = 1e-10, itl1 = 400, srcsteps = 40)
made both failing fast points converge in a hand run, but in the next loop bench at tt the same
options lost the operating point at every band's code 0 (tt had converged everywhere without
them). The deck is back to its own options; the fast corner's two points stay unconverged.

**Cause.** Not found yet. Each point starts from a fresh operating point after `alterparam` and
`reset`, with the ring balanced and the codes' buffers all switching at once; which stepping
path ngspice finds differs with the corner and the options.

**Open.** A start from the previous point's solution (a transient that steps the code instead of
a new operating point per code) is the next thing to try. Until then the tuning rows and the
closed loop at the fast corner fail and stand in signoff/pending.

**Run.** The loop bench's tuning step in two CI-script runs on a clean clone (tt and fast), and a
hand run of the two fast points.
