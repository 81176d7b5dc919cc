"""Figures of the behavioural loop model's runs (model/run_model.tcl): cold start, relock from
standby, closed-loop bandwidth and peaking from a sinusoidal phase modulation of the
reference, the largest spur of the locked output phase, and the step response that the
closed-loop bench compares with the transistors.

Units and conventions. The run writes, against time: perr (phase error in TDC steps: t(fb) -
t(ref) less the TDC centre, over the step), x (the feedback edges' offset from the reference
grid, ns), pm (the reference edges' phase modulation, ns), the logic's lock, lol and cal_fail
(0 .. vdd) and the standby input. Reference edges are at t0 + k tref. "Locked" is the
specification's: the phase error within +-2 TDC steps from that reference cycle to the end of
the run; a figure whose run ends less than `hold` cycles after that cycle is refused, so that a
last lucky cycle is never taken for a lock.

  coldstart_us  = (t0 + k tref - trst) / 1 us, k the first locked cycle after reset release
  relock_us     = (t0 + k tref - t_wake) / 1 us, k the first locked cycle after the wake; a
                  run that does not relock before its end gives the window from the wake to
                  its end (relocked = 0), a lower bound that fails the row
  H(fm)         = sum x_k exp(-j 2 pi fm t_k) / sum pm_k exp(-j 2 pi fm t_k), over the whole
                  periods of each tone (the response of the feedback phase to the reference's)
  bw_mhz        : where |H| falls through -3 dB, interpolated on log f between tones
  peaking_db    : max(0, max 20 log10 |H|) over the tones
  spur_dbc      : the largest line of the output phase (2 pi ftarget x, x resampled 16 times a
                  reference cycle over the last 256 cycles, and only cycles after the lock,
                  at least 128 of them; Hann window), as
                  20 log10(A / 2) for a line of A rad peak (each sideband of a small phase
                  modulation)
"""
import argparse
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata


class ModelError(ValueError):
    """A model run that can't give the figure asked for."""


class NotLocked(ModelError):
    """A run whose phase error does not stay within the lock window to its end."""


def at_edges(time, y, t0, tref, k0, k1):
    """Values of y at the reference edges t0 + k tref, k0 <= k < k1 (linear interpolation)."""
    time = np.asarray(time, float)
    y = np.asarray(y, float)
    if time.size < 2 or time.size != y.size:
        raise ModelError("trace too short or ragged")
    if np.any(np.diff(time) < 0):
        raise ModelError("time is not monotonic")
    if k1 <= k0:
        raise ModelError(f"no reference edge in cycles {k0} .. {k1}")
    tk = t0 + tref * np.arange(k0, k1)
    if tk[0] < time[0] or tk[-1] > time[-1]:
        raise ModelError(f"run covers {time[0]:.4g} .. {time[-1]:.4g} s, edges need "
                         f"{tk[0]:.4g} .. {tk[-1]:.4g} s")
    return tk, np.interp(tk, time, y)


def first_locked(ek, window=2.0, hold=45):
    """Index of the first sample from which |e| <= window to the end; at least `hold` samples
    must follow from there (the sample included), else ModelError."""
    ek = np.asarray(ek, float)
    if ek.size == 0 or not np.all(np.isfinite(ek)):
        raise ModelError("no finite phase-error samples")
    outside = np.nonzero(np.abs(ek) > window)[0]
    k = 0 if outside.size == 0 else int(outside[-1]) + 1
    if ek.size - k < hold:
        raise NotLocked(f"not locked for {hold} cycles before the run ends "
                         f"(within +-{window} steps only over the last {ek.size - k})")
    return k


def _cycles(table, t0, tref, t_from):
    """Reference-edge indices from the first edge at or after t_from to the last in the run."""
    time = column(table, "time")
    k0 = max(0, int(np.ceil((t_from - t0) / tref - 1e-9)))
    k1 = int(np.floor((time[-1] - t0) / tref + 1e-9)) + 1
    return k0, k1


def coldstart(table, t0, tref, trst, hold=45, t_end=None):
    """(coldstart_us, k) from reset release at trst; the run up to t_end (default: its end)."""
    k0, k1 = _cycles(table, t0, tref, trst)
    if t_end is not None:
        k1 = min(k1, int(np.floor((t_end - t0) / tref - 1e-9)) + 1)
    tk, ek = at_edges(column(table, "time"), column(table, "v(perr)"), t0, tref, k0, k1)
    k = first_locked(ek, hold=hold)
    return (tk[k] - trst) * 1e6, k0 + k


def relock(table, t0, tref, t_wake, hold=45):
    """(relock_us, k) from the standby release at t_wake."""
    k0, k1 = _cycles(table, t0, tref, t_wake)
    tk, ek = at_edges(column(table, "time"), column(table, "v(perr)"), t0, tref, k0, k1)
    k = first_locked(ek, hold=hold)
    return (tk[k] - t_wake) * 1e6, k0 + k


def response(table, t0, tref, tones):
    """[(fm, |H| dB, phase deg)] for tones [(fm, t1, t2)]: the whole periods in t1 .. t2."""
    time = column(table, "time")
    out = []
    for fm, t1, t2 in tones:
        if not (fm > 0 and t2 > t1):
            raise ModelError(f"bad tone {fm} Hz, {t1} .. {t2} s")
        k0, _ = _cycles(table, t0, tref, t1)
        k1 = int(np.floor((t2 - t0) / tref - 1e-9)) + 1
        tk, xk = at_edges(time, column(table, "v(x)"), t0, tref, k0, k1)
        _, pk = at_edges(time, column(table, "v(pm)"), t0, tref, k0, k1)
        if tk.size < 8:
            raise ModelError(f"tone {fm} Hz: only {tk.size} reference edges")
        w = np.exp(-2j * np.pi * fm * tk)
        ref = np.sum(pk * w)
        if abs(ref) < 1e-3 * tk.size * np.max(np.abs(pk) + 1e-30) or np.max(np.abs(pk)) == 0:
            raise ModelError(f"tone {fm} Hz: no reference modulation in {t1} .. {t2} s")
        h = np.sum((xk - np.mean(xk)) * w) / ref
        out.append((fm, 20 * np.log10(abs(h)), float(np.degrees(np.angle(h)))))
    return out


def bandwidth(resp):
    """(bw_hz, peaking_db) of [(fm, dB, deg)] in rising fm."""
    f = np.array([r[0] for r in resp], float)
    db = np.array([r[1] for r in resp], float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("tones must be at least two, in rising frequency")
    below = np.nonzero(db < -3.0)[0]
    if below.size == 0:
        raise ModelError(f"|H| stays above -3 dB up to the last tone, {f[-1] / 1e6:g} MHz")
    i = int(below[0])
    if i == 0:
        raise ModelError(f"|H| is already below -3 dB at the first tone, {f[0] / 1e6:g} MHz")
    lf = np.log(f[i - 1]) + (np.log(f[i]) - np.log(f[i - 1])) * (-3.0 - db[i - 1]) / (db[i] - db[i - 1])
    return float(np.exp(lf)), float(max(0.0, db.max()))


def spur(table, t0, tref, ftarget, cycles=256, per_cycle=16, t_end=None):
    """(spur_dbc, offset_hz) of the last `cycles` reference cycles before t_end (default: the
    run's end)."""
    time = column(table, "time")
    x = column(table, "v(x)")
    te = time[-1] if t_end is None else min(t_end, time[-1])
    k_end = int(np.floor((te - t0) / tref + 1e-9))
    if k_end - cycles < 0:
        raise ModelError(f"the run holds {k_end} cycles, the spur needs {cycles}")
    n = cycles * per_cycle
    ts = t0 + tref * (k_end - cycles) + np.arange(n) * tref / per_cycle
    if ts[0] < time[0]:
        raise ModelError("run too short for the spur window")
    phi = 2 * np.pi * ftarget * 1e-9 * np.interp(ts, time, x)
    phi = phi - np.mean(phi)
    w = np.hanning(n)
    spec = np.abs(np.fft.rfft(phi * w)) * 2 / np.sum(w)
    freqs = np.fft.rfftfreq(n, tref / per_cycle)
    spec[0] = 0.0
    spec[1:3] = 0.0          # the window's leakage of what is left of the mean and the drift
    i = int(np.argmax(spec))
    if spec[i] <= 0:
        return -300.0, 0.0
    return float(20 * np.log10(spec[i] / 2)), float(freqs[i])


def _final(table, name):
    return float(column(table, name)[-1])


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.model")
    p.add_argument("scenario", choices=("step", "coldstart", "relock", "bw"))
    p.add_argument("--table", required=True)
    p.add_argument("--t0", type=float, required=True, help="first reference edge, s")
    p.add_argument("--tref", type=float, required=True, help="reference period, s")
    p.add_argument("--trst", type=float, required=True, help="reset release, s")
    p.add_argument("--step", type=float, required=True, help="TDC step, s")
    p.add_argument("--ftarget", type=float, default=2.0e9)
    p.add_argument("--cycles", type=int, default=45, help="step: cycles scored")
    p.add_argument("--cycles-out", help="step: write the phase error each cycle here")
    p.add_argument("--sleep", type=float, help="relock: standby start, s")
    p.add_argument("--wake", type=float, help="relock: standby release, s")
    p.add_argument("--tone", action="append", default=[], help="bw: fm,t1,t2")
    p.add_argument("--trace", action="store_true")
    a = p.parse_args(argv)
    try:
        if not (a.tref > 0 and a.step > 0):
            raise ModelError("tref and step must be positive")
        # (numpy's reader, as measure.logiccheck reads the logic bench's tables: the same names,
        # values and failures as measure.wave's line-by-line reader, which took 18 s over the
        # bw run's table of a million rows, against 5 s)
        from measure.logiccheck import read_table
        tab = read_table(a.table)
        if a.scenario == "step":
            if a.cycles < 15:
                raise ModelError("step: --cycles must be at least 15")
            _, ek = at_edges(column(tab, "time"), column(tab, "v(perr)"), a.t0, a.tref, 0, a.cycles)
            out = np.nonzero(np.abs(ek) > 2.0)[0]
            # as measure.loop: the cycle number (from 1) from which the error stays in the
            # band, and cycles + 1 with locked = 0 for a run whose last cycle is outside it
            lock = 0 if out.size == 0 else int(out[-1]) + 1
            locked = lock < ek.size
            print(f"lock_cycles = {lock + 1 if locked else ek.size + 1}")
            print(f"locked = {int(locked)}")
            print(f"hold_err_steps = {np.max(np.abs(ek[-15:])):.3f}")
            print(f"start_error_steps = {ek[0]:.3f}")
            if a.cycles_out:
                with open(a.cycles_out, "w", encoding="ascii") as fh:
                    fh.write("# cycle perr_steps (model, measure.model step)\n")
                    for k, e in enumerate(ek, start=1):
                        fh.write(f"{k} {e:.4f}\n")
            if a.trace:
                for k, e in enumerate(ek, start=1):
                    print(f"cycle {k:3d} perr_steps {e:+.3f}")
            return 0
        if _final(tab, "v(cal_fail)") > 0.5 * _final_max(tab):
            raise ModelError("the logic ended in cal_fail")
        if a.scenario in ("coldstart", "relock"):
            # the cold start (and the spur) up to the standby's start where there is one
            t_end = a.sleep if a.scenario == "relock" else None
            if a.scenario == "relock" and (a.wake is None or a.sleep is None):
                raise ModelError("relock needs --sleep and --wake")
            cs, kc = coldstart(tab, a.t0, a.tref, a.trst, t_end=t_end)
            print(f"coldstart_us = {cs:.4f}")
            print(f"coldstart_lock_cycle = {kc}")
            # the spur over the locked cycles only: at most 256, at least 128 after the lock
            te = t_end if t_end is not None else float(column(tab, "time")[-1])
            nlock = int(np.floor((te - (a.t0 + kc * a.tref)) / a.tref))
            if nlock < 128:
                raise ModelError(f"only {nlock} locked cycles before the run ends: the spur "
                                 "needs 128")
            s, fo = spur(tab, a.t0, a.tref, a.ftarget, cycles=min(256, nlock), t_end=t_end)
            print(f"spur_dbc = {s:.2f}")
            print(f"spur_offset_mhz = {fo / 1e6:.4f}")
        if a.scenario == "relock":
            try:
                r, kr = relock(tab, a.t0, a.tref, a.wake)
                print(f"relock_us = {r:.4f}")
                print(f"relock_lock_cycle = {kr}")
                print("relocked = 1")
            except NotLocked as exc:
                # no relock before the run's end: the figure is the whole window from the wake
                # to the end (a relock at least that long), and it says so
                t_end = float(column(tab, "time")[-1])
                print(f"# not relocked from the wake to the end of the run: {exc}")
                print(f"relock_us = {(t_end - a.wake) * 1e6:.4f}")
                print("relocked = 0")
        if a.scenario == "bw":
            tones = []
            for t in a.tone:
                try:
                    fm, t1, t2 = (float(v) for v in t.split(","))
                except ValueError:
                    raise ModelError(f"bad --tone {t!r}: fm,t1,t2") from None
                tones.append((fm, t1, t2))
            lol = column(tab, "v(lol)")
            time = column(tab, "time")
            if tones and np.max(lol[time >= tones[0][1]]) > 0.5 * _final_max(tab):
                raise ModelError("loss of lock during the tones: the response is not the "
                                 "tracking loop's")
            resp = response(tab, a.t0, a.tref, tones)
            for fm, db, deg in resp:
                print(f"# tone {fm / 1e6:5.2f} MHz  |H| {db:+7.3f} dB  {deg:+7.1f} deg")
            bw, pk = bandwidth(resp)
            print(f"bw_mhz = {bw / 1e6:.3f}")
            print(f"peaking_db = {pk:.3f}")
    except (ModelError, WaveError, OSError) as exc:
        print(f"measure.model: {exc}", file=sys.stderr)
        return 1
    return 0


def _final_max(tab):
    """The logic's high level, from the en_dco trace's largest value (vdd)."""
    v = float(np.max(column(tab, "v(en_dco)")))
    if v <= 0:
        raise ModelError("en_dco never rose: no logic level in the run")
    return v


if __name__ == "__main__":
    sys.exit(main())
