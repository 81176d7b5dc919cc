"""Synthetic clock waveforms for the measurement tests (imported by them; not a test)."""
import numpy as np


def clock(t, rises, period, tr=80e-12, lo=0.0, hi=1.2):
    """A clock of the given period sampled at times t: a rise centred on each time in rises,
    high for half the period, edges of tr (linear ramps), low elsewhere."""
    bp_t, bp_v = [t[0]], [lo]
    for r in rises:
        bp_t += [r - tr / 2, r + tr / 2, r + period / 2 - tr / 2, r + period / 2 + tr / 2]
        bp_v += [lo, hi, hi, lo]
    bp_t.append(t[-1])
    bp_v.append(lo)
    return np.interp(t, bp_t, bp_v)
