"""Mean power delivered by the supplies over a time window.

Each supply is (volts, current vector), the current being ngspice's branch current of the supply's
voltage source: positive from the + node through the source to the - node, so a source that
delivers power shows a negative current. The delivered power of a supply is -volts * i(t); the
result is the time average of the summed delivered power over [t0, t1], by the trapezoidal rule
on the samples inside the window and linear interpolation at its two ends.

A supply whose mean delivered power comes out negative raises: in this IP every supply delivers,
so a negative mean means a current taken with the wrong sign or from the wrong source.
"""
import argparse
import sys

import numpy as np

from measure.wave import column, read_wrdata


class PowerError(ValueError):
    """Input that the mean power can't be measured from."""


def _interp_trapz(t, p, t0, t1):
    """Integral of the piecewise-linear p(t) over [t0, t1], t0 < t1 inside the record."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))


def mean_power(t, supplies, t0, t1):
    """Mean delivered power in watts over [t0, t1]; see the module text for the sign convention.

    Raises PowerError on: no supplies, a current of another length than t, NaN or infinite values,
    time not strictly increasing, a window not inside the record, an empty window (t1 <= t0),
    or a supply whose mean delivered power is negative.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise PowerError("time must be a one-dimensional vector of at least two samples")
    if not np.all(np.isfinite(t)):
        raise PowerError("NaN or infinite time")
    if not np.all(np.diff(t) > 0):
        raise PowerError("time is not strictly increasing")
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)):
        raise PowerError(f"window [{t0!r}, {t1!r}] is not finite")
    if t1 <= t0:
        raise PowerError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    if t0 < t[0] or t1 > t[-1]:
        raise PowerError(f"window [{t0:.6g}, {t1:.6g}] s is outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    supplies = list(supplies)
    if not supplies:
        raise PowerError("no supplies")
    total = 0.0
    for k, item in enumerate(supplies):
        try:
            volts, cur = item
        except (TypeError, ValueError):
            raise PowerError(f"supply {k + 1}: expected (volts, current vector)") from None
        volts = float(volts)
        cur = np.asarray(cur, dtype=float)
        if not np.isfinite(volts):
            raise PowerError(f"supply {k + 1}: voltage {volts!r} is not finite")
        if cur.shape != t.shape:
            raise PowerError(f"supply {k + 1}: current has shape {cur.shape}, time {t.shape}")
        if not np.all(np.isfinite(cur)):
            raise PowerError(f"supply {k + 1}: NaN or infinite current")
        p = _interp_trapz(t, -volts * cur, t0, t1) / (t1 - t0)
        if p < 0:
            raise PowerError(f"supply {k + 1} ({volts:g} V) absorbs {-p:.4g} W on average: "
                             f"its current has the wrong sign or comes from the wrong source")
        total += p
    return total


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m measure.power",
        description="Print power_mw, the mean delivered power over the last cycles of a run.")
    ap.add_argument("table")
    ap.add_argument("--supply", action="append", required=True, metavar="VOLTS=VECTOR",
                    help="a supply's voltage and its source's current vector, e.g. 1.2=i(vvdd)")
    ap.add_argument("--last-cycles", type=int, default=15)
    ap.add_argument("--period-ns", type=float, default=10.0)
    a = ap.parse_args(argv)
    try:
        table = read_wrdata(a.table)
        t = column(table, "time")
        sup = []
        for s in a.supply:
            volts, sep, name = s.partition("=")
            if not sep or not name:
                raise PowerError(f"--supply {s!r}: expected VOLTS=VECTOR")
            sup.append((float(volts), column(table, name)))
        t1 = float(t[-1])
        t0 = t1 - a.last_cycles * a.period_ns * 1e-9
        p = mean_power(t, sup, t0, t1)
    except (OSError, ValueError) as exc:
        print(f"measure.power: {exc}", file=sys.stderr)
        return 1
    print(f"power_mw = {p * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
