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

## Again with the fourth DCO (2026-12-21)

**Seen.** With the DCO's fourth design drawn (the ring at twice its current: tails Nx=2 with 20
um switches), `signoff sim signoff/jetrelock.toml tuning --corner fast` lost the operating point
from the disabled state at band 2 code 255, the kdco point band 1 code 142 and the upper pushing
point (KLU; dynamic gmin, true gmin and source stepping failed, "trouble with xbg.xq3", the
bandgap's HBT), so the fast corner's range rows could not be judged. tt and slow ran through.
The study on the in-place extraction had met the same at other points (KLU: band 2, the kdco and
pushing points; Sparse: band 4 code 0).

**Cause.** Not proven. The disabled ring's tail emitters and switch drains float behind off
switches (a leakage path only), and the new tails' larger switches and devices make that part of
the matrix nearly singular when ngspice steps gmin away; which points fail moves with the solver
and the corner.

**Fix.** `.options rshunt=1e12` in benches/tuning.sp at every corner: 1 TOhm from every node to
ground, at most 2.6 pA a node. The point band 2 code 255 alone then converged by source stepping
(hand run); the whole bench at fast ran through (fmin 1.1579, fmax 4.4912 GHz, overlap 21.05 %,
kdco 2.087 MHz/LSB); at the 16 points that ran both with and without the option the frequencies
differ by -117 to +45 ppm, inside the spread of the 5 to 9 ns read (up to 608 ppm at fast). The
loop bench's tuning search uses this deck, so it takes the option too.

**Run.** `signoff sim signoff/jetrelock.toml tuning --corner fast`, without the option
(build/sim/tun_fast) and with it (build/sim/tun_fast2); the slow corner with it; the failing
point alone by hand (KLU with and without the option); 2026-12-21.

(The fourth design was not kept, and with it the tuning deck's rshunt option: the third design
runs the deck at fast through without it.)
