# Closed loop: the DCO's frequency in the loop deck depended on the time step

**Seen.** Looking for time in the loop bench, whose fast corner ran past its limit in the CI
script's run (its 42 ns pre-run took 410 s against 212 s at tt), the pre-run deck of that run
was simulated again with other tolerances (by hand, 2026-12-19). With reltol 2e-3 instead of
the default 1e-3 it ran 1.4 times as fast at fast, but the DCO's frequency there moved from
1.99727 to 2.00755 GHz (+0.51 %, about 8 LSB), where at tt it moved by 5 ppm.

**Cause.** The step, not the tolerance. 12 ns runs of the same deck, frequency from 4 to 12 ns:

| corner | 10 ps | 8 ps | 7 ps | 5 ps | 10 ps, reltol 2e-3 | 5 ps, reltol 2e-3 |
|---|---|---|---|---|---|---|
| tt (GHz) | 2.00309 | | 2.00113 | 2.00027 | | |
| fast (GHz) | 1.99713 | 1.99755 | 1.99411 | 1.98815 | 2.00679 | 1.98815 |

At tt the three steps fit error ~ h^2 towards about 1.9993 GHz (+0.19 % at 10 ps). At fast the
default tolerance already cut many steps below 10 ps (2,329 rejected points in 42 ns), and the
looser one let all of them run at 10 ps: the fast corner's edges need less than 10 ps. The DCO
and DAC deck of the tuning bench moved only 53 ppm between 10 and 5 ps at band 3 code 192 at
fast (2.8659 GHz), so the error is in the loop deck's ring at its 2.0 GHz operating point.

**Fix.** The loop deck's step limit is 8 ps at every corner. At fast, in those 12 ns, 10 ps
rejected 290 of 1,042 points (9,697 Newton iterations), 8 ps 6 (7,697), 7 ps none (8,521); at tt
a 7 ps limit cost 31 % more time than 10 ps in a 42 ns run (361 s against 276 s). The fast
corner's frequency is as far from its 5 ps value at 8 ps as at 10 ps, about +0.5 %, and does not
settle monotonically with the step, so the step is chosen for the fast corner's time, not for
its frequency. The default tolerances stay. The loop is closed in the same deck (the pre-run
reads the preset's frequency in it), so the error is a frequency offset that the integrator
takes up. The block benches keep their 10 ps step (with its own convergence check for the
TDC, docs/failures/tdc-timestep.md); the model takes its DCO figures from them, and at the
loop bench's own preset from the pre-run.

**Open.** The loop bench's time is set by device evaluation: about 750 devices at about 16 us
each a Newton iteration (rusage, `Matrix load time` 85 % of the run), 540 to 710 iterations a
simulated ns: about 50 minutes at tt and 75 at fast for the 45-cycle run and its pre-runs on
this machine (estimates from the 42 ns runs), against the 15 minutes at tt aimed for.
