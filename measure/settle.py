"""DCO frequency settling after events (enable, code steps), from a wrdata record.

The settle deck (benches/dco_settle.sp) writes one table holding `time`, `vd` (the differential
CML output divp - divn) and one column per event signal (`ven`, the dco's enable; `vstep`, a code
bit), each a logic level at a buffer output. Every crossing of an event signal through its mid
level is an event; the record from one event to the next (or to the end) is that event's
segment.

For each event:
  - cycle-by-cycle frequency: one period between consecutive rising zero crossings of vd, taken
    with hysteresis (a crossing counts only after vd has been below -hyst since the last one), so
    the simulator's noise around 0 V while the ring is stopped makes no crossings;
  - final value: the mean frequency over the segment's last `window` seconds (number of whole
    periods over their span); the window is settled when the mean frequencies of its two halves
    differ by at most `max_drift` (relative), and holds at least `min_cycles` periods;
  - error: the largest |f_cycle - f_final| / f_final over the periods that start at or after
    event + t_after and end by the segment's end;
  - settle time: from the event to the end of the last period off by more than `tol`.
A record with no event, a segment with no settled final window, too few periods or a garbled
table is an error, never a figure.

    python3 -m measure.settle TABLE [--after-ns 20] [--tol-pct 0.05] [--window-ns 10]
prints, per event k (in time order), `ev{k}_f_ghz`, `ev{k}_step_pct` (final against the
previous segment's final, 0 for the first), `ev{k}_err_pct` (error after --after-ns),
`ev{k}_settle_ns`, then `err_max_pct` (the worst event) and `settled`, 1 when every event is
within --tol-pct after --after-ns, else 0. Exits non-zero on any error.
"""
import argparse
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata

HYST_V = 0.05           # vd must fall below -HYST_V before the next rising crossing counts
WINDOW_S = 10e-9        # final window at the end of each segment
MIN_CYCLES = 8          # periods needed in the final window
MAX_DRIFT = 1e-4        # largest relative change between the final window's halves
T_AFTER_S = 20e-9       # the error is judged from this long after the event
TOL = 5e-4              # 0.05 %


class SettleError(ValueError):
    """A settling measurement that can't be made from what was given."""


def _vectors(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SettleError("time and value vectors must be one-dimensional, equal and longer than 1")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise SettleError("time is not strictly rising")
    return t, v


def rising_crossings(t, v, hyst=HYST_V):
    """Times where v crosses 0 going up (linear interpolation), each after v was below -hyst."""
    t, v = _vectors(t, v)
    out = []
    armed = False
    for i in range(len(v) - 1):
        if v[i] < -hyst:
            armed = True
        if armed and v[i] < 0 <= v[i + 1]:
            out.append(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            armed = False
    return np.array(out)


def events(t, s, min_swing=0.1):
    """Times where the logic signal s crosses its mid level (either direction), interpolated."""
    t, s = _vectors(t, s)
    lo, hi = s.min(), s.max()
    if hi - lo < min_swing:
        raise SettleError(f"event signal swings {hi - lo:.3f} V, under {min_swing} V: no event")
    x = s - 0.5 * (lo + hi)
    up = x > 0
    k = np.nonzero(up[:-1] != up[1:])[0]
    return np.array([t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i]) for i in k])


def mean_frequency(tc):
    """Mean frequency of the periods between crossing times tc (whole periods over their span)."""
    if len(tc) < 2:
        raise SettleError("fewer than two crossings")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def final_frequency(tc, t_end, window=WINDOW_S, min_cycles=MIN_CYCLES, max_drift=MAX_DRIFT):
    """Mean frequency over [t_end - window, t_end], checked settled (halves agree)."""
    w = tc[(tc >= t_end - window) & (tc <= t_end)]
    if len(w) < min_cycles + 1:
        raise SettleError(f"{max(len(w) - 1, 0)} periods in the final window ending at "
                          f"{t_end * 1e9:.2f} ns, need {min_cycles}")
    mid = t_end - 0.5 * window
    first, second = w[w <= mid], w[w >= mid]
    if len(first) < 3 or len(second) < 3:
        raise SettleError("final window halves hold too few periods")
    f1, f2 = mean_frequency(first), mean_frequency(second)
    drift = abs(f2 - f1) / (0.5 * (f1 + f2))
    if drift > max_drift:
        raise SettleError(f"final window ending at {t_end * 1e9:.2f} ns not settled: its halves "
                          f"differ by {drift * 100:.4f} % (limit {max_drift * 100:.4f} %)")
    return mean_frequency(w)


def segment_settling(tc, t_event, t_end, t_after=T_AFTER_S, tol=TOL, window=WINDOW_S,
                     min_cycles=MIN_CYCLES, max_drift=MAX_DRIFT):
    """{f_final, err, settle} of one segment [t_event, t_end] from crossing times tc."""
    if t_end - t_event < t_after + window:
        raise SettleError(f"segment from {t_event * 1e9:.2f} ns is {(t_end - t_event) * 1e9:.2f}"
                          f" ns long, under t_after + window")
    tc = np.asarray(tc, dtype=float)
    f_final = final_frequency(tc, t_end, window, min_cycles, max_drift)
    seg = tc[(tc >= t_event) & (tc <= t_end)]
    start, stop = seg[:-1], seg[1:]
    f = 1.0 / (stop - start)
    rel = np.abs(f - f_final) / f_final
    judged = start >= t_event + t_after
    if not np.any(judged):
        raise SettleError(f"no period starts {t_after * 1e9:.1f} ns after the event at "
                          f"{t_event * 1e9:.2f} ns")
    off = np.nonzero(rel > tol)[0]
    settle = (stop[off[-1]] - t_event) if len(off) else (start[0] - t_event if len(start) else 0.0)
    return {"f_final": f_final, "err": float(rel[judged].max()), "settle": float(settle)}


def settling(t, vd, event_signals, **kw):
    """[(t_event, result)] for every event of every signal in event_signals, in time order;
    each segment runs to the next event of any signal or the end of the record."""
    t, vd = _vectors(t, vd)
    ev = []
    for s in event_signals:
        ev.extend(events(t, s))
    if not ev:
        raise SettleError("no event in the record")
    ev = np.sort(np.array(ev))
    if np.any(np.diff(ev) <= 0):
        raise SettleError("two events at the same time")
    tc = rising_crossings(t, vd, kw.pop("hyst", HYST_V))
    bounds = list(ev[1:]) + [t[-1]]
    return [(te, segment_settling(tc, te, tb, **kw)) for te, tb in zip(ev, bounds)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.settle",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("table")
    ap.add_argument("--events", default="ven,vstep", help="event columns, comma-separated")
    ap.add_argument("--after-ns", type=float, default=T_AFTER_S * 1e9)
    ap.add_argument("--tol-pct", type=float, default=TOL * 100)
    ap.add_argument("--window-ns", type=float, default=WINDOW_S * 1e9)
    ap.add_argument("--max-drift-pct", type=float, default=MAX_DRIFT * 100)
    args = ap.parse_args(argv)
    tol = args.tol_pct / 100
    try:
        table = read_wrdata(args.table)
        sigs = [column(table, name.strip()) for name in args.events.split(",") if name.strip()]
        if not sigs:
            raise SettleError("no event column named")
        res = settling(column(table, "time"), column(table, "vd"), sigs,
                       t_after=args.after_ns * 1e-9, tol=tol, window=args.window_ns * 1e-9,
                       max_drift=args.max_drift_pct / 100)
    except (SettleError, WaveError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    prev = None
    for k, (te, r) in enumerate(res):
        step = 0.0 if prev is None else 100.0 * (r["f_final"] - prev) / prev
        prev = r["f_final"]
        print(f"# event {k} at {te * 1e9:.3f} ns")
        print(f"ev{k}_f_ghz = {r['f_final'] / 1e9:.6f}")
        print(f"ev{k}_step_pct = {step:.4f}")
        print(f"ev{k}_err_pct = {r['err'] * 100:.6g}")
        print(f"ev{k}_settle_ns = {r['settle'] * 1e9:.3f}")
    worst = max(r["err"] for _, r in res)
    print(f"err_max_pct = {worst * 100:.6g}")
    print(f"settled = {1 if worst <= tol else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
