"""Mean power delivered by the supplies over a time window.

Each supply is (volts, current vector), the current being ngspice's branch current of the supply's
voltage source: positive from the + node through the source to the - node, so a source that
delivers power shows a negative current. The delivered power of a supply is -volts * i(t); the
result is the time average of the summed delivered power over [t0, t1], by the trapezoidal rule
on the samples inside the window and linear interpolation at its two ends.

A supply whose mean delivered power comes out negative raises: in this IP every supply delivers,
so a negative mean means a current taken with the wrong sign or from the wrong source. A supply
voltage must be a finite number above 0 (a 0 V supply delivers nothing and is a slip), and no
current vector may serve two supplies (its power would count twice): on the command line no
vector name is given twice, in mean_power no array is passed twice.

    python3 -m measure.power TABLE --supply 1.2=i(vvdd) --supply 2.5=i(vvcc) [WINDOW]

WINDOW is either `--last-cycles N` (the last N reference periods of `--period-ns`, 10 by
default, before the record's end; 15 cycles when no window is given) or `--t-start-ns A
--t-stop-ns B` (both or neither): the span [A, B] ns, which must lie inside the record, e.g.
the cycles whose phase error measure.loop judges (from its hold_start_ns to its t_last_ns
plus one reference period for the 15 cycles of the hold window). It prints
`power_mw = P`; every failure exits 1.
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

    Raises PowerError on: no supplies, a supply voltage that is not above 0 V, one current
    vector (the same object) given for two supplies, a current of another length than t, NaN or
    infinite values,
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
    # An end that misses the record's by rounding alone (under a thousandth of the end sample's
    # step, e.g. a time printed in ns) is the record's end.
    if t[0] - 1e-3 * (t[1] - t[0]) <= t0 < t[0]:
        t0 = float(t[0])
    if t[-1] < t1 <= t[-1] + 1e-3 * (t[-1] - t[-2]):
        t1 = float(t[-1])
    if t0 < t[0] or t1 > t[-1]:
        raise PowerError(f"window [{t0:.6g}, {t1:.6g}] s is outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    supplies = list(supplies)
    if not supplies:
        raise PowerError("no supplies")
    total = 0.0
    given = []
    for k, item in enumerate(supplies):
        try:
            volts, cur = item
        except (TypeError, ValueError):
            raise PowerError(f"supply {k + 1}: expected (volts, current vector)") from None
        for j, other in enumerate(given):
            if cur is other:
                raise PowerError(f"supply {k + 1}: the same current vector as supply {j + 1} "
                                 f"(its power would count twice)")
        given.append(cur)
        volts = float(volts)
        cur = np.asarray(cur, dtype=float)
        if not np.isfinite(volts) or volts <= 0:
            raise PowerError(f"supply {k + 1}: voltage {volts!r} V is not a finite number "
                             f"above 0")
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


DEFAULT_LAST_CYCLES = 15


def window(t_end, last_cycles=None, period_ns=10.0, t_start_ns=None, t_stop_ns=None):
    """(t0, t1) in seconds: [t_start_ns, t_stop_ns] when both are given, else the last
    `last_cycles` periods (15 when None) before t_end. Giving one of t_start_ns and t_stop_ns
    alone, or them together with last_cycles, raises PowerError; so does a count below 1 or a
    period that is not a finite number above 0. Whether the window lies inside the record is
    mean_power's check."""
    if (t_start_ns is None) != (t_stop_ns is None):
        raise PowerError("--t-start-ns and --t-stop-ns go together: give both or neither")
    if t_start_ns is not None:
        if last_cycles is not None:
            raise PowerError("give either --last-cycles or --t-start-ns/--t-stop-ns, not both")
        return float(t_start_ns) * 1e-9, float(t_stop_ns) * 1e-9
    n = DEFAULT_LAST_CYCLES if last_cycles is None else int(last_cycles)
    if n < 1:
        raise PowerError(f"--last-cycles {n}: at least 1 cycle is needed")
    period_ns = float(period_ns)
    if not np.isfinite(period_ns) or period_ns <= 0:
        raise PowerError(f"--period-ns {period_ns!r} must be a finite number above 0")
    t1 = float(t_end)
    return t1 - n * period_ns * 1e-9, t1


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m measure.power",
        description="Print power_mw, the mean delivered power over the last cycles of a run "
                    "or over a given time window.")
    ap.add_argument("table")
    ap.add_argument("--supply", action="append", required=True, metavar="VOLTS=VECTOR",
                    help="a supply's voltage and its source's current vector, e.g. 1.2=i(vvdd)")
    ap.add_argument("--last-cycles", type=int, default=None,
                    help=f"average over the last N reference periods of the record "
                         f"({DEFAULT_LAST_CYCLES} when no window is given)")
    ap.add_argument("--period-ns", type=float, default=10.0)
    ap.add_argument("--t-start-ns", type=float, default=None,
                    help="start of the window, ns (with --t-stop-ns)")
    ap.add_argument("--t-stop-ns", type=float, default=None,
                    help="end of the window, ns (with --t-start-ns); inside the record")
    a = ap.parse_args(argv)
    try:
        table = read_wrdata(a.table)
        t = column(table, "time")
        sup = []
        seen = {}
        for s in a.supply:
            volts, sep, name = s.partition("=")
            name = name.strip()
            if not sep or not name:
                raise PowerError(f"--supply {s!r}: expected VOLTS=VECTOR")
            if name.lower() in seen:
                raise PowerError(f"--supply {s!r}: vector {name} is given twice "
                                 f"(first as {seen[name.lower()]!r})")
            seen[name.lower()] = s
            sup.append((float(volts), column(table, name)))
        t0, t1 = window(t[-1], a.last_cycles, a.period_ns, a.t_start_ns, a.t_stop_ns)
        p = mean_power(t, sup, t0, t1)
    except (OSError, ValueError) as exc:
        print(f"measure.power: {exc}", file=sys.stderr)
        return 1
    print(f"power_mw = {p * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
