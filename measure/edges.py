"""Threshold crossings of sampled waveforms, interpolated between samples.

A crossing of `level` lies on the segment between two samples where the signal goes from below
`level` to at or above it (rising), or from above it to at or below it (falling); its time is the
straight-line interpolation on that segment.

With a hysteresis h > 0 a rising crossing is counted only when the signal has been below
`level - h` and then reaches `level + h` (a Schmitt trigger about `level`); its time is the last
crossing of `level` on the way. Ringing about the level and runt glitches that stay inside the
band therefore give no extra edges. An edge whose signal has not yet reached `level + h` when the
record ends is not counted, nor is one whose signal started the record already between or above
the thresholds. Falling crossings are the mirror image. With h = 0 every crossing counts.

The functions return an array that may be empty; the caller decides how many edges it needs and
fails when there are too few. Malformed input raises EdgeError: time that is not strictly
increasing, vectors of unequal length, fewer than two samples, NaN or infinite values.
"""
import numpy as np


class EdgeError(ValueError):
    """Input that crossings can't be measured on."""


def _check(t, v, level, hysteresis):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise EdgeError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise EdgeError(f"time has {t.size} samples, the signal {v.size}")
    if t.size < 2:
        raise EdgeError(f"{t.size} samples: at least two are needed")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise EdgeError("NaN or infinite value in time or signal")
    if not np.all(np.diff(t) > 0):
        k = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise EdgeError(f"time is not strictly increasing at sample {k + 1} "
                        f"({t[k]!r} then {t[k + 1]!r})")
    level = float(level)
    hysteresis = float(hysteresis)
    if not np.isfinite(level):
        raise EdgeError(f"level {level!r} is not a finite number")
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise EdgeError(f"hysteresis {hysteresis!r} must be a finite number >= 0")
    return t, v, level, hysteresis


def _rising(t, v, level, h):
    """Rising crossings of level, with Schmitt thresholds level -/+ h (see the module text)."""
    # Upward crossings of the level itself: segment i goes from below to at-or-above.
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if up.size == 0:
        return np.empty(0)
    if h == 0.0:
        seg = up
    else:
        # Schmitt state per sample: -1 below level - h, +1 at or above level + h, held between.
        state = np.zeros(v.size, dtype=int)
        state[v < level - h] = -1
        state[v >= level + h] = 1
        idx = np.flatnonzero(state)
        if idx.size == 0:
            return np.empty(0)
        held = state[idx]
        # Samples where the held state turns from -1 to +1: the edge is confirmed there.
        confirm = idx[1:][(held[:-1] == -1) & (held[1:] == 1)]
        # The edge's time is the last upward crossing of the level before it is confirmed; one
        # exists, since the signal went from below level - h to at least level + h.
        pos = np.searchsorted(up, confirm, side="left") - 1
        seg = up[pos]
    t0, t1, v0, v1 = t[seg], t[seg + 1], v[seg], v[seg + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Interpolated times at which `v` crosses `level`, rising or falling, as a numpy array.

    t, v: equal-length sequences, t strictly increasing. hysteresis >= 0 in the signal's unit
    (see the module text). Returns the crossing times in increasing order (possibly none).
    """
    t, v, level, h = _check(t, v, level, hysteresis)
    if rising:
        return _rising(t, v, level, h)
    return _rising(t, -v, -level, h)


def diff_crossings(t, vp, vn, rising=True, hysteresis=0.0):
    """Zero crossings of the differential signal vp - vn (rising: vp goes above vn)."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise EdgeError(f"the pair's halves differ in length: {vp.shape} and {vn.shape}")
    return crossings(t, vp - vn, 0.0, rising=rising, hysteresis=hysteresis)


def clock_level(v, name="signal", min_swing=0.1):
    """Midpoint of a clock's swing (min + max) / 2 and the swing itself.

    Raises EdgeError when the swing is below `min_swing` (volts): a flat or nearly flat trace is
    not a clock, and a threshold placed on it would count noise.
    """
    v = np.asarray(v, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise EdgeError(f"{name}: empty or not finite")
    lo, hi = float(v.min()), float(v.max())
    if hi - lo < min_swing:
        raise EdgeError(f"{name}: swing {hi - lo:.3g} V is below {min_swing} V; not a clock")
    return 0.5 * (lo + hi), hi - lo
