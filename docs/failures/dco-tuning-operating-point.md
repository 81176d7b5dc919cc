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

**Fix.** Each point now starts from the disabled state: en is low at the operating point and
rises at 0.1 ns, and the dco's own start-up imbalance starts the ring (no .ic). With the ring's
tails switched off every collector sits at vcc, and the divider's tails are off too, so the
operating point holds no high-gain balanced state; it converges at every point of all three
corners, where needed by ngspice's dynamic gmin stepping (8 of 18 points at tt, all at slow and
fast), which never fails there. The same deck with the .ic start had lost band 2 code 255
and band 6 code 255 at the fast corner once the dco's tails were switched (a corrected .nodeset
recovered one of the two). The frequency is read from 5 to 9 ns (tran's start time), after the
enable transient: within 0.2 % by 1.2 to 3.1 ns at every point but band 7 code 255, where the
weakly biased ineg mirror takes 4.3 to 5.5 ns.

**Run.** The loop bench's tuning step in two CI-script runs on a clean clone (tt and fast), and a
hand run of the two fast points. Fix: `signoff sim signoff/jetrelock.toml tuning` at tt, slow
and fast (one command each), and hand runs of the failing fast points with each start.
