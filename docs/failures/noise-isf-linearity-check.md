# noise budget: the first linearity check of the ISF measured its own sampling

**Seen.** The first ISF deck alternated kicks of q and 2q (0.25 and 0.5 fC), each set covering
the cycle at 10 phases, and compared the two sets' rms Gamma'. At tt it reported 2q as 14%
above q and failed, although single pairs of kicks at close phases agreed within a few percent.

**Cause.** The ISF is sharp: it drops from its peak to almost nothing within 0.05 of a cycle
after p1's transitions. Two sets of 10 samples at different phases place that edge differently,
so their rms values differ by sampling alone. The check measured the phase grid, not linearity.

**Fix.** The main kicks (charge q, 40 phases 1/40 apart) give Gamma'; after every fourth one a
check kick of 2q follows two periods later, at the same phase to within the first kick's shift.
Each check kick is compared with the main kicks' Gamma' interpolated at its phase, only where the
ISF is at least a quarter of its peak and smooth (neighbours within 25%), weighted by |Gamma'|.
It reads +0.5% at tt and +2.9% at slow; a synthetic run with the check kicks' shifts 1.3 times
too large fails it (tests/test_noise.py).
