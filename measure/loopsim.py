"""Behavioural loop: loop-gain choice, discrete-time closed-loop analysis, and the lock
figures of a model run.

Units. The phase error e is t(fb) - t(ref) less the TDC centre, in TDC steps (positive: the
feedback is late, the DCO slow). One fine LSB held for one reference cycle moves the
feedback edge by

    G = KDCO / (N * fref**2 * step)        [TDC steps per LSB per cycle]

(1.5 MHz/LSB, N = 20, fref = 100 MHz, step = 15 ps give G = 0.5). The loop filter output is
c = Kp * e + I, I += Ki * e, with Kp in LSB per step and Ki in LSB per step per cycle. The
loop is set by normalised gains alpha = Kp * G and beta = Ki * G, so the register values
scale with the measured KDCO and step:

    KP register = round(128 * alpha / G),   KI register = round(2048 * beta / G).

Acquisition alpha = 0.30, beta = 0.030 until the lock detector's tracking count, then
tracking alpha = 0.16, beta = 0.004.

Loop delay: the logic samples the detector at a fraction d of the cycle after the compared
edge (0.5: the falling edge of ref) and the DCO frequency follows after a further delay
(logic output delay plus DAC settling); a code computed from e[k] thus acts for the last
(1 - d) of cycle k and the first d of cycle k + 1:
    e[k+1] = e[k] + f_err - G * ((1 - d) * c[k] + d * c[k-1]).
The closed-loop transfer from reference phase to DCO phase of that linear loop gives the
-3 dB bandwidth and the peaking (bw_mhz, peaking_db) as estimates from the discrete-time
loop, not from a simulated sweep.
"""
import argparse
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata

ALPHA_ACQ, BETA_ACQ = 0.30, 0.030
ALPHA_TRK, BETA_TRK = 0.16, 0.004
KP_SCALE, KI_SCALE = 128.0, 2048.0


class LoopError(ValueError):
    """Parameters or a run that can't give a figure."""


def _positive(**kw):
    for k, v in kw.items():
        if not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
            raise LoopError(f"{k} must be a positive number, got {v!r}")


def lsb_gain(kdco, step, ndiv, fref):
    """G, TDC steps of feedback-edge movement per fine LSB per reference cycle."""
    _positive(kdco=kdco, step=step, ndiv=ndiv, fref=fref)
    return kdco / (ndiv * fref ** 2 * step)


def gains(kdco, step, ndiv, fref, alpha_acq=ALPHA_ACQ, beta_acq=BETA_ACQ,
          alpha_trk=ALPHA_TRK, beta_trk=BETA_TRK, clamp_acq=False):
    """Register values KP_ACQ, KI_ACQ, KP_TRK, KI_TRK for the measured KDCO and step.

    With clamp_acq, an acquisition gain above the 8-bit register's top is set to 255 (the most
    the register holds: a lower acquisition gain than the formula asks), and the clamped names
    are returned in regs["clamped"]; the tracking gains, which the bandwidth rows judge, are
    never clamped. Any other value outside 1 .. 255 fails."""
    g = lsb_gain(kdco, step, ndiv, fref)
    regs = {
        "KP_ACQ": round(KP_SCALE * alpha_acq / g),
        "KI_ACQ": round(KI_SCALE * beta_acq / g),
        "KP_TRK": round(KP_SCALE * alpha_trk / g),
        "KI_TRK": round(KI_SCALE * beta_trk / g),
    }
    clamped = []
    for k, v in list(regs.items()):
        if clamp_acq and k.endswith("_ACQ") and v > 255:
            regs[k] = 255
            clamped.append(f"{k} {v}")
        elif not 1 <= v <= 255:
            raise LoopError(f"{k} = {v} is outside the 8-bit register (G = {g:.4g})")
    if clamp_acq:
        regs["clamped"] = clamped
    return regs


def closed_loop(kp_reg, ki_reg, kdco, step, ndiv, fref, delay_frac=0.5, npts=20000):
    """(-3 dB bandwidth in Hz, peaking in dB) of the linear discrete-time loop."""
    g = lsb_gain(kdco, step, ndiv, fref)
    if not 0.0 <= delay_frac <= 1.0:
        raise LoopError(f"delay fraction {delay_frac} outside 0 .. 1")
    alpha = kp_reg / KP_SCALE * g
    beta = ki_reg / KI_SCALE * g
    f = np.linspace(fref * 1e-4, fref / 2, npts)
    z = np.exp(2j * np.pi * f / fref)
    ctrl = alpha + beta * z / (z - 1)
    dly = (1 - delay_frac) + delay_frac / z
    loop = ctrl * dly / (z - 1)
    mag = 20 * np.log10(np.abs(loop / (1 + loop)))
    below = np.nonzero(mag < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("no -3 dB point in 0 .. fref/2")
    i = below[0]
    # linear interpolation of the crossing
    f3 = f[i - 1] + (f[i] - f[i - 1]) * (-3.0 - mag[i - 1]) / (mag[i] - mag[i - 1])
    return float(f3), float(max(mag.max(), 0.0))


def sample_at_edges(time, perr, t0, tref, cycles):
    """Phase error at each reference edge t0 + k * tref, k = 0 .. cycles - 1."""
    time = np.asarray(time, dtype=float)
    perr = np.asarray(perr, dtype=float)
    if time.size < 2 or time.size != perr.size:
        raise LoopError("phase-error trace too short or ragged")
    if np.any(np.diff(time) < 0):
        raise LoopError("time is not monotonic")
    tk = t0 + tref * np.arange(cycles)
    if tk[0] < time[0] or tk[-1] > time[-1]:
        raise LoopError(f"run covers {time[0]:.3g} .. {time[-1]:.3g} s, "
                        f"edges need {tk[0]:.3g} .. {tk[-1]:.3g} s")
    return np.interp(tk, time, perr)


def lock_figures(ek, window=2.0, hold_cycles=15):
    """(lock_cycles, hold_err_steps) of per-cycle phase errors ek (TDC steps).

    lock_cycles: the first cycle from which |e| <= window to the end of the run; a run
    whose last cycle is outside gives len(ek) (never locked within the run).
    hold_err_steps: the largest |e| over the last hold_cycles cycles."""
    ek = np.asarray(ek, dtype=float)
    if ek.size < hold_cycles or not np.all(np.isfinite(ek)):
        raise LoopError(f"need {hold_cycles} finite cycles, got {ek.size}")
    outside = np.nonzero(np.abs(ek) > window)[0]
    lock = 0 if outside.size == 0 else int(outside[-1]) + 1
    return lock, float(np.max(np.abs(ek[-hold_cycles:])))


def acquire(alpha_acq, beta_acq, alpha_trk, beta_trk, g_design, g_true, f_err, e0,
            cycles=45, sat=6.0, trk_n=8, delay_frac=0.5):
    """Per-cycle phase errors (TDC steps) of the large-signal discrete-time loop.

    The decoder of the logic: count = clip(floor(e) + 4, 0, 7), measured error count - 3.5,
    +-sat where the TDC saturates (the bang-bang sign agrees by construction); gains shift
    from acquisition to tracking after trk_n consecutive measured errors within +-2 steps.
    g_design sets the register gains, g_true moves the phase; f_err is the drift of the
    feedback edge per cycle at the preset codes (steps; DCO fast: positive f_err makes the
    feedback early), e0 the initial error."""
    e, integ, c_prev, run, trk = float(e0), 0.0, 0.0, 0, False
    out = []
    for _ in range(cycles):
        out.append(e)
        cnt = min(max(int(np.floor(e)) + 4, 0), 7)
        m = cnt - 3.5
        if cnt == 0 and e < 0:
            m = -sat
        elif cnt == 7 and e > 0:
            m = sat
        run = run + 1 if abs(m) <= 2 else 0
        trk = trk or run >= trk_n
        a, b = (alpha_trk, beta_trk) if trk else (alpha_acq, beta_acq)
        integ += b / g_design * m
        c = a / g_design * m + integ
        e = e - f_err - g_true * ((1 - delay_frac) * c + delay_frac * c_prev)
        c_prev = c
    return np.array(out)


def _cmd_sweep(a):
    """Worst lock figures of the chosen gains over DCO-gain error and initial phase."""
    g = lsb_gain(a.kdco, a.step, a.ndiv, a.fref)
    f_err = a.foff / a.fref / a.step                 # steps per cycle at the presets
    worst_lock, worst_hold = 0, 0.0
    for ratio in (0.7, 0.85, 1.0, 1.2, 1.4):
        for e0 in (a.perr0, -a.perr0, a.perr0 / 2, -a.perr0 / 2, 0.0):
            ek = acquire(ALPHA_ACQ, BETA_ACQ, ALPHA_TRK, BETA_TRK, g, g * ratio, f_err,
                         e0 / a.step)
            lock, hold = lock_figures(ek)
            print(f"gain_ratio {ratio:4.2f} perr0_ps {e0 * 1e12:+7.1f} "
                  f"lock_cycles {lock:2d} hold_err_steps {hold:.3f}")
            worst_lock, worst_hold = max(worst_lock, lock), max(worst_hold, hold)
    print(f"worst_lock_cycles = {worst_lock}")
    print(f"worst_hold_err_steps = {worst_hold:.3f}")


def _cmd_gains(a):
    regs = gains(a.kdco, a.step, a.ndiv, a.fref, clamp_acq=a.clamp_acq)
    for k in ("KP_ACQ", "KI_ACQ", "KP_TRK", "KI_TRK"):
        print(f"{k}={regs[k]}")
    for c in regs.get("clamped", []):
        print(f"# clamped to 255: {c}")


def _cmd_figures(a):
    table = read_wrdata(a.table)
    ek = sample_at_edges(column(table, "time"), column(table, a.vector), a.t0, a.tref, a.cycles)
    lock, hold = lock_figures(ek)
    bw, pk = closed_loop(a.kp, a.ki, a.kdco, a.step, a.ndiv, a.fref, a.delay_frac)
    if a.trace:
        for k, e in enumerate(ek):
            print(f"cycle {k:2d} perr_steps {e:+.3f}")
    print(f"lock_cycles = {lock}")
    print(f"hold_err_steps = {hold:.3f}")
    print(f"bw_mhz = {bw / 1e6:.3f}")
    print(f"peaking_db = {pk:.3f}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.loopsim")
    sub = p.add_subparsers(dest="cmd", required=True)
    for name in ("gains", "figures", "sweep"):
        s = sub.add_parser(name)
        s.add_argument("--kdco", type=float, required=True, help="Hz per fine LSB")
        s.add_argument("--step", type=float, required=True, help="TDC step, s")
        s.add_argument("--ndiv", type=float, required=True)
        s.add_argument("--fref", type=float, required=True, help="Hz")
        if name == "gains":
            s.add_argument("--clamp-acq", action="store_true",
                           help="set an acquisition gain past the register's top to 255")
        if name == "sweep":
            s.add_argument("--foff", type=float, default=0.003, help="relative, DCO fast")
            s.add_argument("--perr0", type=float, default=100e-12, help="s")
        if name == "figures":
            s.add_argument("--table", required=True, help="wrdata table with time and perr")
            s.add_argument("--vector", default="v(perr)")
            s.add_argument("--t0", type=float, required=True, help="first reference edge, s")
            s.add_argument("--tref", type=float, required=True, help="reference period, s")
            s.add_argument("--cycles", type=int, default=45)
            s.add_argument("--kp", type=int, required=True, help="tracking KP register")
            s.add_argument("--ki", type=int, required=True, help="tracking KI register")
            s.add_argument("--delay-frac", type=float, default=0.5)
            s.add_argument("--trace", action="store_true")
    a = p.parse_args(argv)
    try:
        {"gains": _cmd_gains, "figures": _cmd_figures, "sweep": _cmd_sweep}[a.cmd](a)
    except (LoopError, WaveError, OSError) as exc:
        print(f"loopsim: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
