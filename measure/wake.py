"""Figures of the loop's wake run (benches/loop_wake.tcl): the closed loop locked, put in standby,
woken and relocked, on transistors and in the behavioural model from the same state.

Conventions (as measure.loop and measure.model have them):

* Phase error of a reference cycle = t(fb rise) - t(ref rise) - centre, in TDC steps (the mean
  step); each reference edge is paired with the feedback edge nearest in phase error
  (measure.loop.phase_errors).
* The feedback stops while the dividers are off: the run's feedback edges fall in two trains,
  before the standby and after the wake, split at the one gap longer than two reference periods
  (none, or more than one, fails).
* "Locked" is the specification's: within +-2 TDC steps from that cycle to the end of the run,
  with at least `hold` cycles from there (the cycle included) before the run ends
  (measure.model.first_locked, the model bench's own test, with its hold given here). A run that
  does not hold that long after the wake prints relocked = 0 and, as relock_us, the window from
  the wake to the run's end: a lower bound (as measure.model prints an unrelocked run).
* relock_us = (t_k - t_wake) / 1 us: t_wake the standby input's release, t_k the reference edge
  of the first locked cycle after it (the model bench's relock_us, measure.model.relock).
* twake_ns: en_div's rising edge (its complement's falling crossing of vdd / 2 at the input of
  its inverter, as the model bench's chain deck times it) to the first feedback edge after it;
  off_ns: en_div's falling edge to its rising edge (the dividers off).

Command lines (every failure exits 1 and prints no figure):
  python3 -m measure.wake transistors TABLE --centre-ps C --step-ps S --t-start-ns T
      --wake-ns W --vdd V [--hold 15] [--before 10]
    TABLE: wrdata with time, v(ref), v(fb), v(en_div_n). Prints lock_cycles (before the
    standby, cycle 1 the first compared edge after T), before_err_steps (largest |error| over
    the last `before` cycles before the standby), start_error_ps (cycle 1's error, ps), off_ns,
    twake_ns, first_error_steps (the first
    compared cycle after the wake), relocked, relock_us, relock_cycles (the first locked cycle,
    counted from the first compared edge after the wake, which is 1). --cycles-out FILE: the
    errors after the wake, a `cycle value` line each (measure.agreement's format).
  python3 -m measure.wake model TABLE --t0-ns T0 --tref-ns P --sleep-ns S --wake-ns W
      --twake-ns TW --vdd V [--hold 15] [--before 10]
    TABLE: the model's loop.wrdata (time, v(perr) in steps, v(en_div)); reference edges at
    T0 + k P. Prints model_before_err_steps (the last `before` reference edges before en_div
    falls after S),
    model_first_error_steps (the reference edge nearest en_div's rise plus TW), model_relock_us,
    model_relocked, model_relock_cycles, model_off_ns (en_div's fall to its rise);
    --cycles-out as above, cycle 1 that first compared edge.
"""
import argparse
import sys

import numpy as np

from measure.edges import crossings
from measure.loop import LoopError, lock_cycle, phase_errors, table_edges
from measure.model import ModelError, at_edges, first_locked
from measure.wave import column, read_wrdata


class WakeError(ValueError):
    """A wake run whose figures can't be measured."""


def split_trains(fb, period):
    """(before, after): the feedback edges split at their one gap longer than two periods."""
    fb = np.asarray(fb, float)
    if fb.size < 2:
        raise WakeError("fewer than two feedback edges")
    gaps = np.flatnonzero(np.diff(fb) > 2 * period)
    if gaps.size != 1:
        raise WakeError(f"{gaps.size} gaps of more than two periods in the feedback, not one "
                        f"(no standby, or the feedback stopped twice)")
    g = int(gaps[0])
    return fb[:g + 1], fb[g + 1:]


def _crossing(t, v, level, rising, t_lo, t_hi, name, last):
    """The first (last=False) or last (last=True) crossing of level between t_lo and t_hi."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0):
        raise WakeError(f"{name}: time too short, ragged or decreasing")
    # (a simulator's breakpoint can repeat a time point: the last value at each time is kept)
    keep = np.concatenate([np.diff(t) > 0, [True]])
    e = crossings(t[keep], v[keep], level, rising=rising, hysteresis=0.05 * abs(level))
    e = e[(e > t_lo) & (e < t_hi)]
    if e.size == 0:
        raise WakeError(f"{name}: no {'rising' if rising else 'falling'} crossing between "
                        f"{t_lo:.6g} and {t_hi:.6g} s")
    return float(e[-1] if last else e[0])


def _last_crossing(t, v, level, rising, t_lo, t_hi, name):
    return _crossing(t, v, level, rising, t_lo, t_hi, name, last=True)


def _first_crossing(t, v, level, rising, t_lo, t_hi, name):
    return _crossing(t, v, level, rising, t_lo, t_hi, name, last=False)


def _relock_index(e, hold):
    """(k, 1): the first locked cycle's index; (len(e), 0) where the run does not hold the
    window for `hold` cycles before its end (not relocked: the figures then give the run's end,
    a lower bound)."""
    try:
        return first_locked(e, window=2.0, hold=hold), 1
    except ModelError:
        if not np.all(np.isfinite(e)) or len(e) == 0:
            raise WakeError("no finite phase errors after the wake") from None
        return len(e), 0


def transistor_figures(ref, fb, t_end, centre_s, step_s, t_start, t_wake, endiv_fall, endiv_rise,
                       period=10e-9, hold=15, before=10):
    """The wake run's figures from its edges. endiv_fall / endiv_rise: en_div's falling and
    rising edge times around the standby (s)."""
    ref = np.asarray(ref, float)
    pre, post = split_trains(fb, period)
    half = 0.5 * period
    if not (pre[-1] < t_wake < post[0]):
        raise WakeError(f"the standby's release at {t_wake:.6g} s is not between the feedback's "
                        f"last edge before it ({pre[-1]:.6g} s) and its first after ({post[0]:.6g} s)")
    if not (pre[-1] < endiv_fall < endiv_rise < post[0]):
        raise WakeError("en_div's edges do not lie inside the feedback's gap in that order")
    ref_pre = ref[(ref >= t_start) & (ref + centre_s - half < pre[-1])]
    e_pre = phase_errors(ref_pre, pre, centre_s, period, t_start=t_start) / step_s
    if e_pre.size < before:
        raise WakeError(f"{e_pre.size} compared cycles before the standby, fewer than {before}")
    ref_post = ref[ref + centre_s + half > post[0]]
    e_post = phase_errors(ref_post, post, centre_s, period, t_end=t_end) / step_s
    lock = lock_cycle(e_pre)
    if lock is None:
        raise WakeError("the loop is outside +-2 TDC steps at the last cycle before the standby")
    k, relocked = _relock_index(e_post, hold)
    t_k = ref_post[k] if relocked else t_end
    return {
        "start_error_ps": float(e_pre[0] * step_s * 1e12),
        "lock_cycles": lock,
        "before_err_steps": float(np.max(np.abs(e_pre[-before:]))),
        "off_ns": (endiv_rise - endiv_fall) * 1e9,
        "twake_ns": (post[0] - endiv_rise) * 1e9,
        "first_error_steps": float(e_post[0]),
        "relocked": relocked,
        "relock_us": (t_k - t_wake) * 1e6,
        "relock_cycles": k + 1,
        "errors": e_post,
    }


def model_figures(time, perr, endiv, t0, tref, t_sleep, t_wake, twake, vdd, hold=15, before=10):
    """The model run's figures: perr (steps) and en_div (V) against time."""
    time = np.asarray(time, float)
    # the last reference edge before en_div falls (the dividers stop) after the standby input
    fall = _first_crossing(time, endiv, vdd / 2, False, t_sleep, t_wake, "model en_div")
    k_sleep = int(np.floor((fall - t0) / tref - 1e-9))
    if k_sleep < before:
        raise WakeError(f"{k_sleep} reference edges before the standby, fewer than {before}")
    _, e_before = at_edges(time, perr, t0, tref, k_sleep - before + 1, k_sleep + 1)
    rise = _last_crossing(time, endiv, vdd / 2, True, t_wake, time[-1], "model en_div")
    k_first = int(np.round((rise + twake - t0) / tref))
    k1 = int(np.floor((time[-1] - t0) / tref + 1e-9)) + 1
    tk, ek = at_edges(time, perr, t0, tref, k_first, k1)
    k, relocked = _relock_index(ek, hold)
    t_k = tk[k] if relocked else time[-1]
    return {
        "model_before_err_steps": float(np.max(np.abs(e_before))),
        "model_first_error_steps": float(ek[0]),
        "model_relocked": relocked,
        "model_relock_us": (t_k - t_wake) * 1e6,
        "model_relock_cycles": k + 1,
        "errors": ek,
        "model_off_ns": (rise - fall) * 1e9,
    }


def write_cycles(path, errors, what):
    """The errors after the wake, one `cycle value` line a cycle (measure.agreement's format),
    cycle 1 the first compared edge after the wake."""
    with open(path, "w", encoding="ascii") as fh:
        fh.write(f"# cycle perr_steps after the wake ({what}, measure.wake)\n")
        for k, e in enumerate(errors, start=1):
            fh.write(f"{k} {e:.4f}\n")


def _fmt(figs):
    out = []
    for k, v in figs.items():
        if k == "errors":
            continue
        out.append(f"{k} = {v}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.6g}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.wake",
                                 description="Figures of the loop's wake run.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    # the options both runs take
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("table")
    common.add_argument("--wake-ns", type=float, required=True)
    common.add_argument("--vdd", type=float, required=True)
    common.add_argument("--hold", type=int, default=15)
    common.add_argument("--before", type=int, default=10)
    common.add_argument("--cycles-out", default=None)
    t = sub.add_parser("transistors", parents=[common])
    t.add_argument("--centre-ps", type=float, required=True)
    t.add_argument("--step-ps", type=float, required=True)
    t.add_argument("--t-start-ns", type=float, required=True)
    t.add_argument("--period-ns", type=float, default=10.0)
    m = sub.add_parser("model", parents=[common])
    m.add_argument("--t0-ns", type=float, required=True)
    m.add_argument("--tref-ns", type=float, required=True)
    m.add_argument("--sleep-ns", type=float, required=True)
    m.add_argument("--twake-ns", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        if a.hold < 1 or a.before < 1:
            raise WakeError("--hold and --before must be at least 1")
        tab = read_wrdata(a.table)
        if a.cmd == "transistors":
            step = a.step_ps * 1e-12
            if not step > 0:
                raise WakeError("--step-ps must be positive")
            period = a.period_ns * 1e-9
            ref, fb, t_end = table_edges(tab)
            time = column(tab, "time")
            endn = column(tab, "v(en_div_n)")
            pre, post = split_trains(fb, period)
            # en_div falls where its complement rises, and rises where it falls
            fall = _last_crossing(time, endn, a.vdd / 2, True, pre[-1], post[0], "v(en_div_n)")
            rise = _last_crossing(time, endn, a.vdd / 2, False, fall, post[0], "v(en_div_n)")
            figs = transistor_figures(ref, fb, t_end, a.centre_ps * 1e-12, step,
                                      a.t_start_ns * 1e-9, a.wake_ns * 1e-9, fall, rise,
                                      period=period, hold=a.hold, before=a.before)
        else:
            figs = model_figures(column(tab, "time"), column(tab, "v(perr)"),
                                 column(tab, "v(en_div)"), a.t0_ns * 1e-9, a.tref_ns * 1e-9,
                                 a.sleep_ns * 1e-9, a.wake_ns * 1e-9, a.twake_ns * 1e-9, a.vdd,
                                 hold=a.hold, before=a.before)
        if a.cycles_out:
            write_cycles(a.cycles_out, figs["errors"], a.cmd)
    except (OSError, ValueError) as exc:  # WaveError, EdgeError, LoopError, ModelError
        print(f"measure.wake: {exc}", file=sys.stderr)
        return 1
    print(_fmt(figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
