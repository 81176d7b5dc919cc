"""Phase error of the closed loop per reference cycle, and the lock figures of the specification.

Conventions (see the architecture notes, "Signal conventions"):

* Phase error of a reference cycle = t(fb rise) - t(ref rise) - centre, at the detector inputs,
  where centre is the time difference at which the TDC reads its centre code at that corner.
  Positive means the feedback is late (the DCO is slow). Swapping ref and fb flips the sign.
* In TDC steps: the phase error divided by the mean TDC step measured at that corner.
* Cycle numbering: cycle k (k = 1, 2, ...) is the k-th compared reference edge, counted from the
  first reference edge at or after the loop starts (t_start). Cycle numbers are 1-based
  everywhere in this module; the error of cycle k is errors[k - 1].
* lock_cycles is the number of the first cycle from which |phase error| <= 2 steps holds to the
  end of the judged run: a run within the band from its first compared edge gives 1, and the row
  "within +-2 TDC steps by 30 reference cycles" holds when lock_cycles <= 30. A run whose last
  cycle is outside the band has no lock cycle; figures() then prints cycles + 1 and locked = 0,
  a number that fails the row, never a pass.
* hold_err_steps is the largest |phase error| over the last 15 cycles of the judged run.

The judged run is the first `cycles` compared cycles (45 by default, the specification's run;
at least 1); a record with fewer compared cycles fails.

Window times (so that the power can be taken over the cycles that are judged):
* t_last_ns is the time of the last judged reference edge (that of cycle `cycles`), at the
  detector input, as its rising edge is measured here (mid-swing).
* hold_start_ns is the time of the first reference edge of the hold window, cycle
  cycles - hold_last + 1 (cycle 31 of 45). The hold window's 15 cycles run from hold_start_ns to
  t_last_ns plus one reference period.

Command line: python3 -m measure.loop TABLE --centre-ps C --step-ps S [--t-start-ns T]
[--cycles 45] [--cycles-out FILE] prints lock_cycles, locked, hold_err_steps, start_error_ps, cycles, t_last_ns and
hold_start_ns as `name = number` lines; every failure exits 1 and prints no figure.
"""
import argparse
import sys

import numpy as np

from measure.edges import EdgeError, clock_level, crossings
from measure.wave import column, read_wrdata


class LoopError(ValueError):
    """Edges or errors that the lock figures can't be measured from."""


def _edges(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise LoopError(f"{name} edges must be one-dimensional")
    if x.size == 0:
        raise LoopError(f"no {name} edges")
    if not np.all(np.isfinite(x)):
        raise LoopError(f"NaN or infinite {name} edge")
    if not np.all(np.diff(x) > 0):
        raise LoopError(f"{name} edges are not strictly increasing")
    return x


def _positive(x, name):
    x = float(x)
    if not np.isfinite(x) or x <= 0:
        raise LoopError(f"{name} must be a finite number > 0, got {x!r}")
    return x


def phase_errors(ref_edges, fb_edges, centre_s, period_s=10e-9, t_start=None, t_end=None,
                 period_tol=0.1):
    """Phase error in seconds, t_fb - t_ref - centre_s, of each compared reference edge.

    Pairing: each reference edge (at or after t_start, when given) is paired with the feedback
    edge nearest in phase error, i.e. the one that minimises |t_fb - t_ref - centre_s|, and the
    pair counts when that is below period_s / 2. The pairing is strict:
      * a reference edge with no feedback edge within half a period raises LoopError, except at
        the end of the record: a reference edge later than the last feedback edge is dropped, and
        so is every one after it, provided its half-period window reaches past the record's end
        t_end; without t_end only the single last reference edge may be dropped this way;
      * two feedback edges within half a period of one reference edge (a double-counted or
        glitching feedback) raise LoopError;
      * reference edges spaced more than period_tol away from period_s (a missing or extra
        reference edge, or a wrong period) raise LoopError.
    Returns a numpy array, one error per compared reference edge, cycle 1 first.
    """
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    period = _positive(period_s, "period_s")
    centre = float(centre_s)
    if not np.isfinite(centre):
        raise LoopError(f"centre_s {centre_s!r} is not finite")
    if t_start is not None:
        ref = ref[ref >= float(t_start)]
        if ref.size == 0:
            raise LoopError(f"no reference edge at or after t_start = {t_start!r}")
    if ref.size > 1:
        dt = np.diff(ref)
        bad = np.flatnonzero(np.abs(dt - period) > period_tol * period)
        if bad.size:
            k = int(bad[0])
            raise LoopError(f"reference edges {k + 1} and {k + 2} are {dt[k]:.4g} s apart, "
                            f"not {period:.4g} s: a missing, extra or wrong reference edge")
    half = 0.5 * period
    target = ref + centre
    errors = []
    for k, (tr, tt) in enumerate(zip(ref, target)):
        lo = np.searchsorted(fb, tt - half, side="right")
        hi = np.searchsorted(fb, tt + half, side="left")
        inside = fb[lo:hi]
        if inside.size > 1:
            raise LoopError(f"cycle {k + 1}: {inside.size} feedback edges within half a period "
                            f"of the reference edge at {tr:.6g} s")
        if inside.size == 1:
            errors.append(inside[0] - tt)
            continue
        # No partner: allowed only at the end of the record.
        if tr <= fb[-1]:
            raise LoopError(f"cycle {k + 1}: no feedback edge within half a period of the "
                            f"reference edge at {tr:.6g} s")
        rest = ref.size - k
        if t_end is None:
            if rest != 1:
                raise LoopError(f"cycle {k + 1}: feedback stops {rest} reference edges before "
                                f"the end of the record")
        elif tt + half <= float(t_end):
            raise LoopError(f"cycle {k + 1}: no feedback edge within half a period of the "
                            f"reference edge at {tr:.6g} s, and the record runs to {t_end:.6g} s")
        elif rest != 1 and ref[k + 1] + centre - half < float(t_end):
            # A later reference edge whose window begins inside the record had no partner
            # either: the feedback stopped, it did not merely run out of record.
            raise LoopError(f"cycle {k + 1}: feedback stops {rest} reference edges before "
                            f"the end of the record")
        break
    if not errors:
        raise LoopError("no reference edge has a feedback edge")
    return np.array(errors)


def _errors(err, name="errors"):
    err = np.asarray(err, dtype=float)
    if err.ndim != 1 or err.size == 0:
        raise LoopError(f"{name}: need a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(err)):
        raise LoopError(f"{name}: NaN or infinite value")
    return err


def lock_cycle(err_steps, limit=2.0):
    """Cycle number (1-based) from which |error| <= limit holds to the end of the run.

    err_steps: phase error per cycle in TDC steps, cycle 1 first. Returns 1 for a run inside the
    band throughout, and None when the last cycle is outside the band (never locked); the caller
    must print a failing figure for None.
    """
    err = _errors(err_steps, "err_steps")
    limit = _positive(limit, "limit")
    outside = np.flatnonzero(np.abs(err) > limit)
    if outside.size == 0:
        return 1
    last_out = int(outside[-1])
    if last_out == err.size - 1:
        return None
    return last_out + 2  # 0-based index of the first cycle after it, plus one


def hold_error(err_steps, last=15):
    """Largest |error| over the last `last` cycles; raises LoopError when there are fewer."""
    err = _errors(err_steps, "err_steps")
    last = int(last)
    if last < 1:
        raise LoopError(f"last must be >= 1, got {last}")
    if err.size < last:
        raise LoopError(f"{err.size} cycles: the hold window needs {last}")
    return float(np.max(np.abs(err[-last:])))


def start_error(errors):
    """The first cycle's error, in the unit given."""
    return float(_errors(errors)[0])


def figures(ref_edges, fb_edges, centre_s, step_s, period_s=10e-9, t_start=None, t_end=None,
            cycles=45, limit_steps=2.0, hold_last=15):
    """The loop bench's lock figures from the detector-input edges.

    Judges the first `cycles` compared cycles (all of them with cycles=None) and raises
    LoopError when fewer were compared. Returns a dict:
      lock_cycles     cycle number of lock (see the module text); cycles + 1 when never locked
      locked          1 when the last judged cycle is inside the band, else 0
      hold_err_steps  largest |phase error| in TDC steps over the last hold_last judged cycles
      start_error_ps  phase error of cycle 1 in ps
      cycles          number of cycles judged
      t_last_s        time of the last judged reference edge (cycle `cycles`)
      hold_start_s    time of the first reference edge of the hold window
                      (cycle cycles - hold_last + 1)
    cycles must be None or a whole number >= 1.
    """
    step = _positive(step_s, "step_s")
    if cycles is not None:
        if isinstance(cycles, bool) or int(cycles) != cycles:
            raise LoopError(f"cycles must be a whole number >= 1, got {cycles!r}")
        cycles = int(cycles)
        if cycles < 1:
            raise LoopError(f"cycles must be >= 1, got {cycles}")
    err = phase_errors(ref_edges, fb_edges, centre_s, period_s, t_start=t_start, t_end=t_end)
    if cycles is not None:
        if err.size < cycles:
            raise LoopError(f"{err.size} compared cycles: the run needs {cycles}")
        err = err[:cycles]
    steps = err / step
    lc = lock_cycle(steps, limit_steps)
    hold = hold_error(steps, hold_last)
    ref = compared_reference_edges(ref_edges, t_start)[:err.size]
    return {
        "lock_cycles": err.size + 1 if lc is None else lc,
        "locked": 0 if lc is None else 1,
        "hold_err_steps": hold,
        "start_error_ps": start_error(err) * 1e12,
        "cycles": int(err.size),
        "t_last_s": float(ref[-1]),
        "hold_start_s": float(ref[err.size - int(hold_last)]),
    }


def compared_reference_edges(ref_edges, t_start=None):
    """The reference edges that phase_errors compares, in cycle order: cycle k's edge is
    element k - 1 (the edges at or after t_start, when given)."""
    ref = _edges(ref_edges, "reference")
    if t_start is not None:
        ref = ref[ref >= float(t_start)]
    return ref


def report_lines(figs):
    """`name = number` lines, one a figure, in a fixed order; then t_last_ns and hold_start_ns
    (in ns, to the femtosecond) where figs holds t_last_s and hold_start_s."""
    lines = [f"{name} = {figs[name]:.6g}" for name in
             ("lock_cycles", "locked", "hold_err_steps", "start_error_ps", "cycles")]
    for name in ("t_last", "hold_start"):
        if f"{name}_s" in figs:
            lines.append(f"{name}_ns = {figs[name + '_s'] * 1e9:.6f}")
    return lines


def table_edges(table, ref="v(ref)", fb="v(fb)", hysteresis_frac=0.1):
    """Rising edges of ref and fb from a wrdata table, at the midpoint of each trace's swing.

    The hysteresis is hysteresis_frac of each swing. Raises (WaveError, EdgeError or LoopError)
    on a missing vector, a trace that does not swing, or one with no rising edge.
    """
    t = column(table, "time")
    out = []
    for name in (ref, fb):
        v = column(table, name)
        level, swing = clock_level(v, name)
        e = crossings(t, v, level, rising=True, hysteresis=hysteresis_frac * swing)
        if e.size == 0:
            raise LoopError(f"{name}: no rising edge")
        out.append(e)
    return out[0], out[1], float(t[-1])


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Print the loop's lock figures from a wrdata table with time, v(ref), v(fb).")
    ap.add_argument("table")
    ap.add_argument("--centre-ps", type=float, required=True,
                    help="time difference at which the TDC reads its centre code, ps")
    ap.add_argument("--step-ps", type=float, required=True, help="mean TDC step, ps")
    ap.add_argument("--t-start-ns", type=float, default=None,
                    help="the loop starts here; earlier reference edges are not compared")
    ap.add_argument("--cycles", type=int, default=45,
                    help="compared cycles judged, from cycle 1 (at least 1; 45 by default)")
    ap.add_argument("--ref", default="v(ref)")
    ap.add_argument("--fb", default="v(fb)")
    ap.add_argument("--cycles-out", default=None,
                    help="also write the phase error of each judged cycle (TDC steps) here")
    a = ap.parse_args(argv)
    try:
        if a.cycles < 1:
            raise LoopError(f"--cycles {a.cycles}: at least 1 cycle is judged")
        ref, fb, t_end = table_edges(read_wrdata(a.table), a.ref, a.fb)
        figs = figures(ref, fb, a.centre_ps * 1e-12, a.step_ps * 1e-12,
                       t_start=None if a.t_start_ns is None else a.t_start_ns * 1e-9,
                       t_end=t_end, cycles=a.cycles)
        if a.cycles_out:
            err = phase_errors(ref, fb, a.centre_ps * 1e-12, 10e-9,
                               t_start=None if a.t_start_ns is None else a.t_start_ns * 1e-9,
                               t_end=t_end)[:a.cycles] / (a.step_ps * 1e-12)
            with open(a.cycles_out, "w", encoding="ascii") as fh:
                fh.write("# cycle perr_steps (transistors, measure.loop)\n")
                for k, e in enumerate(err, start=1):
                    fh.write(f"{k} {e:.4f}\n")
    except (OSError, ValueError) as exc:  # WaveError, EdgeError, LoopError are ValueErrors
        print(f"measure.loop: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(figs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
