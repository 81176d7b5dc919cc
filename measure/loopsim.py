"""Behavioural loop: loop-gain choice, discrete-time closed-loop analysis, a large-signal
model of the logic as written, and the lock figures of a model run.

Units. The phase error e is t(fb) - t(ref) less the TDC centre, in TDC steps (positive: the
feedback is late, the DCO slow). One fine LSB held for one reference cycle moves the
feedback edge by

    G = KDCO / (N * fref**2 * step)        [TDC steps per LSB per cycle]

(1.5 MHz/LSB, N = 20, fref = 100 MHz, step = 15 ps give G = 0.5). The loop filter is
c = DSM(I + Kp * e), I += Ki * e, with Kp in LSB per step and Ki in LSB per step per cycle.
The loop is set by normalised gains alpha = Kp * G and beta = Ki * G, so the register values
scale with the measured KDCO and step. Each 12-bit gain register has its own scale (RTL,
jetrelock_lf):

    KP_ACQ = round(2**9 alpha_acq / G),   KI_ACQ = round(2**12 beta_acq / G)
    KP_TRK = round(2**10 alpha_trk / G),  KI_TRK = round(2**16 beta_trk / G)

which holds every G from 0.05 to 1.875 (KDCO 0.3 to 3 MHz/LSB, steps 10 to 25 ps, N = 16, 20,
24) in 1 .. 4095 without clamping.

Loop delay: the logic samples the detector half a cycle after the compared edge and registers
the codes on the next rising edge of the reference, one cycle after the compared edge
(PIPE_DELAY); the DCO follows a little later (the logic's output delay, the DAC's settling,
the bridge edge: MODEL_TAIL in the behavioural model). With the delay D = n + d cycles, the
code computed from e[k] acts over [k + D, k + 1 + D], so
    e[k+1] = e[k] - f_err - G * ((1 - d) * c[k - n] + d * c[k - n - 1]).
closed_loop() gives the -3 dB bandwidth and the peaking of that linear loop (estimates from
the discrete-time loop, not a simulated response); acquire() runs the loop through a model of
the logic as written: decoder with the saturation rule, the gear shift and the lock
detector's counting, the integer filter, the modulator and the clamps.
"""
import argparse
import math
import pathlib
import re
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata

# normalised gains of the two gears
ALPHA_ACQ, BETA_ACQ = 0.30, 0.040
ALPHA_TRK, BETA_TRK = 0.12, 0.0020
# gain registers: 12 bits, each with its own scale (LSB per step = register / scale)
REG_BITS = 12
REG_MAX = (1 << REG_BITS) - 1
SCALE = {"KP_ACQ": 2.0 ** 9, "KI_ACQ": 2.0 ** 12, "KP_TRK": 2.0 ** 10, "KI_TRK": 2.0 ** 16}
GAIN_NAMES = ("KP_ACQ", "KI_ACQ", "KP_TRK", "KI_TRK")
# the logic's fixed point (jetrelock_lf): FI fractional bits; table units 2^-FI LSB per half
# step: Kc = KP << SP + KI << SI, Ki = KI << SI
FI = 17
SHIFTS = {"acq": (7, 4), "trk": (6, 0)}
# the logic's other parameters (jetrelock_ctrl defaults)
SAT_STEPS, TRK_N, LOCK_N, LOL_N = 8, 16, 16, 2
FINE_PRESET = 136
# loop delay
PIPE_DELAY = 1.0                        # cycles, compared edge to the code registers
MODEL_TAIL = 150e-12 + 100e-12 + 40e-12  # s: model's logic delay + DAC settling + bridge edge


class LoopError(ValueError):
    """Parameters or a run that can't give a figure."""


# ---- the logic's own reset gains and trim (rtl/jetrelock_ctrl.sv, rtl/jetrelock_seq.sv) ----
RTL_DIR = pathlib.Path(__file__).resolve().parents[1] / "rtl"
TRIM_LO, TRIM_HI = 32, 224                # the trim's two fine codes (jetrelock_seq)
TRIM_EDGES = 2                            # the trim counts fb's rising and falling edges
D_MIN = 4                                 # a smaller D is cal_fail (jetrelock_seq)
# The design point (rtl/jetrelock_ctrl.sv's reset gains): the typical corner's local DCO gain
# at the lock point, 1.47 MHz/LSB at 2.0 GHz (the loop bench's tuning search, two codes 24
# apart around the preset); and the secant from fine code 32 to 224 that the trim counts there,
# 1.515344 MHz/LSB (band 2 at tt, the model bench's blocks of 2026-12-20, model/design_tt.par):
# D_NOM is the trim's count at that secant, 37 (36.1 at the local gain).
DESIGN_KDCO = 1.47e6
DESIGN_SECANT = 1.515344e6


def rtl_params(rtl_dir=RTL_DIR):
    """The reset gains, D_NOM and TRIM_M as jetrelock_ctrl declares them, and the trim's span
    as jetrelock_seq declares it: the one place these numbers are written. A parameter that
    can't be found or read fails."""
    rtl_dir = pathlib.Path(rtl_dir)
    out = {}
    try:
        ctrl = (rtl_dir / "jetrelock_ctrl.sv").read_text()
        seq = (rtl_dir / "jetrelock_seq.sv").read_text()
    except OSError as exc:
        raise LoopError(f"can't read the RTL: {exc}") from exc
    for k in GAIN_NAMES:
        m = re.search(rf"parameter\s+logic\s*\[11:0\]\s+{k}\s*=\s*12'd(\d+)\s*,", ctrl)
        if not m:
            raise LoopError(f"no 12-bit parameter {k} in jetrelock_ctrl.sv")
        out[k] = int(m.group(1))
    for k in ("D_NOM", "TRIM_M"):
        m = re.search(rf"parameter\s+int\s+{k}\s*=\s*(\d+)\s*,", ctrl)
        if not m:
            raise LoopError(f"no parameter {k} in jetrelock_ctrl.sv")
        out[k] = int(m.group(1))
    m = re.search(r"localparam\s+int\s+SPAN\s*=\s*(\d+)\s*,", seq)
    if not m or int(m.group(1)) != TRIM_HI - TRIM_LO:
        raise LoopError("jetrelock_seq.sv's SPAN is not the trim codes' distance "
                        f"{TRIM_HI - TRIM_LO}")
    out["SPAN"] = int(m.group(1))
    for k in GAIN_NAMES:
        if not 1 <= out[k] <= 4095:
            raise LoopError(f"{k} = {out[k]} in the RTL is outside the 12-bit register")
    return out


def trim_count(kdco, ndiv, fref, trim_m, span=TRIM_HI - TRIM_LO, f_lo=None):
    """The trim's D = ch - cl, the counts of feedback edges (rising and falling: TRIM_EDGES a
    period) over trim_m reference cycles at the fine codes TRIM_LO and TRIM_HI, each the
    nearest whole count (a window's count of both edges is within 2 max(h, 1 - h) edges of
    it, h being fb's high share: 1.2 at N = 20, so a measured D lies within 2.4 of this).
    f_lo: the DCO's frequency at TRIM_LO (default: the target ndiv fref)."""
    _positive(kdco=kdco, ndiv=ndiv, fref=fref, trim_m=trim_m, span=span)
    f_lo = ndiv * fref if f_lo is None else f_lo
    cl = round(TRIM_EDGES * trim_m * f_lo / (ndiv * fref))
    ch = round(TRIM_EDGES * trim_m * (f_lo + span * kdco) / (ndiv * fref))
    return int(ch - cl)


def trim_count_from(f_lo, f_hi, ndiv, fref, trim_m, span=TRIM_HI - TRIM_LO):
    """The trim's D from the DCO's frequencies at the trim's two fine codes (TRIM_LO, TRIM_HI)
    of the chosen band, as the trim counts them: the nearest whole counts of both fb edges over
    trim_m cycles at each (trim_count at the secant (f_hi - f_lo) / span from f_lo)."""
    _positive(f_lo=f_lo, f_hi=f_hi)
    if not f_hi > f_lo:
        raise LoopError(f"the frequency at code {TRIM_HI} ({f_hi!r} Hz) must be above that at"
                        f" code {TRIM_LO} ({f_lo!r} Hz)")
    return trim_count((f_hi - f_lo) / span, ndiv, fref, trim_m, span, f_lo=f_lo)


def trim_gain_ratio(d, kdco, d_nom, design_kdco=DESIGN_KDCO):
    """The loop gain after the trim over the design point's (the DCO's part; the TDC step is
    not trimmed): the trim scales the gains by D_NOM / D and the loop gain goes with the local
    gain kdco, so the ratio is D_true / D with D_true = D_NOM kdco / design_kdco, the count at
    which the trim would set the design point's gain exactly. The trim's gain error is this
    ratio less 1."""
    _positive(d=d, kdco=kdco, d_nom=d_nom, design_kdco=design_kdco)
    return d_nom * kdco / design_kdco / d


def trimmed_gains(d, regs=None, d_nom=None):
    """The gains in use after the trim measured D, exactly as jetrelock_seq computes them:
    R = floor(256 D_NOM / D) (the restoring divider's quotient, saturated to 16 bits), then
    K = floor(K_reg R / 256) for each gain, 4095 where the product passes 20 bits. regs and
    d_nom default to the RTL's. D below D_MIN is cal_fail (LoopError)."""
    if regs is None or d_nom is None:
        p = rtl_params()
        regs = {k: p[k] for k in GAIN_NAMES} if regs is None else regs
        d_nom = p["D_NOM"] if d_nom is None else d_nom
    if not (isinstance(d, (int, np.integer)) and D_MIN <= d <= 1023):
        raise LoopError(f"trim count D = {d!r}: below {D_MIN} is cal_fail, the count is 10 bits")
    if not (isinstance(d_nom, (int, np.integer)) and 1 <= d_nom <= 255):
        raise LoopError(f"D_NOM = {d_nom!r} outside 1 .. 255")
    ratio = min((int(d_nom) << 8) // int(d), 0xFFFF)
    out = {}
    for k in GAIN_NAMES:
        v = regs[k]
        if not (isinstance(v, (int, np.integer)) and 0 <= v <= REG_MAX):
            raise LoopError(f"{k} = {v!r} is not a {REG_BITS}-bit register value")
        prod = int(v) * ratio
        out[k] = REG_MAX if prod >> 20 else (prod >> 8) & REG_MAX
    out["ratio"] = ratio
    return out


def _positive(**kw):
    for k, v in kw.items():
        if not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
            raise LoopError(f"{k} must be a positive number, got {v!r}")


def lsb_gain(kdco, step, ndiv, fref):
    """G, TDC steps of feedback-edge movement per fine LSB per reference cycle."""
    _positive(kdco=kdco, step=step, ndiv=ndiv, fref=fref)
    return kdco / (ndiv * fref ** 2 * step)


def loop_delay(fref, tail=MODEL_TAIL):
    """Loop delay in reference cycles: the pipeline's cycle plus the analog tail."""
    _positive(fref=fref)
    if not (np.isfinite(tail) and tail >= 0):
        raise LoopError(f"tail must be >= 0 s, got {tail!r}")
    return PIPE_DELAY + tail * fref


def gains(kdco, step, ndiv, fref, alpha_acq=ALPHA_ACQ, beta_acq=BETA_ACQ,
          alpha_trk=ALPHA_TRK, beta_trk=BETA_TRK, clamp_acq=False):
    """Register values KP_ACQ, KI_ACQ, KP_TRK, KI_TRK for the measured KDCO and step.

    Any value outside 1 .. 4095 fails. clamp_acq (kept for the loop bench) sets an acquisition
    value above 4095 to 4095 and names it in regs["clamped"]; over the range the registers
    were sized for (G 0.05 .. 1.875) nothing clamps."""
    g = lsb_gain(kdco, step, ndiv, fref)
    norm = {"KP_ACQ": alpha_acq, "KI_ACQ": beta_acq, "KP_TRK": alpha_trk, "KI_TRK": beta_trk}
    regs = {k: round(SCALE[k] * norm[k] / g) for k in GAIN_NAMES}
    clamped = []
    for k, v in list(regs.items()):
        if clamp_acq and k.endswith("_ACQ") and v > REG_MAX:
            regs[k] = REG_MAX
            clamped.append(f"{k} {v}")
        elif not 1 <= v <= REG_MAX:
            raise LoopError(f"{k} = {v} is outside the {REG_BITS}-bit register (G = {g:.4g})")
    if clamp_acq:
        regs["clamped"] = clamped
    return regs


def _delay_split(delay):
    if not (np.isfinite(delay) and 0.0 <= delay <= 4.0):
        raise LoopError(f"loop delay {delay} outside 0 .. 4 cycles")
    n = int(math.floor(delay))
    return n, delay - n


def closed_loop(kp_reg, ki_reg, kdco, step, ndiv, fref, delay=None, gear="trk", npts=20000):
    """(-3 dB bandwidth in Hz, peaking in dB) of the linear discrete-time loop of one gear."""
    g = lsb_gain(kdco, step, ndiv, fref)
    if gear not in SHIFTS:
        raise LoopError(f"gear must be acq or trk, got {gear!r}")
    n, d = _delay_split(loop_delay(fref) if delay is None else delay)
    gu = gear.upper()
    alpha = kp_reg / SCALE[f"KP_{gu}"] * g
    beta = ki_reg / SCALE[f"KI_{gu}"] * g
    f = np.linspace(fref * 1e-4, fref / 2, npts)
    z = np.exp(2j * np.pi * f / fref)
    ctrl = alpha + beta * z / (z - 1)
    dly = (1 - d) * z ** (-n) + d * z ** (-(n + 1))
    loop = ctrl * dly / (z - 1)
    closed = loop / (1 + loop)
    # a loop unstable in closed loop has no bandwidth: the roots of the characteristic
    # polynomial (z - 1)^2 z^(n+1) + (alpha (z - 1) + beta z)((1 - d) z + d) must lie inside
    # the unit circle
    # (with beta = 0 the factor z - 1 cancels: (z - 1) z^(n+1) + alpha ((1 - d) z + d))
    p_dly = np.array([1 - d, d])
    z_n = [1.0] + [0.0] * (n + 1)
    if beta == 0:
        char = np.polyadd(np.polymul([1.0, -1.0], z_n), alpha * p_dly)
    else:
        char = np.polyadd(np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), z_n),
                          np.polymul([alpha + beta, -alpha], p_dly))
    if np.max(np.abs(np.roots(char))) >= 1.0:
        raise LoopError("the closed loop is unstable at these gains and delay")
    mag = 20 * np.log10(np.abs(closed))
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
    """(lock_cycles, hold_err_steps) of per-cycle phase errors ek (TDC steps), ek[0] being
    cycle 1 (the first compared edge), as measure.loop and measure.model number them.

    lock_cycles: the number of the first cycle from which |e| <= window to the end of the run
    (1 for a run inside throughout); a run whose last cycle is outside gives len(ek) + 1
    (never locked within the run, a number that fails any row).
    hold_err_steps: the largest |e| over the last hold_cycles cycles."""
    ek = np.asarray(ek, dtype=float)
    if ek.size < hold_cycles or not np.all(np.isfinite(ek)):
        raise LoopError(f"need {hold_cycles} finite cycles, got {ek.size}")
    outside = np.nonzero(np.abs(ek) > window)[0]
    lock = 1 if outside.size == 0 else int(outside[-1]) + 2
    return lock, float(np.max(np.abs(ek[-hold_cycles:])))


# ---- the logic, as written (rtl/) ----

def decode(count, up, dn, sat=SAT_STEPS):
    """jetrelock_perr: perr2 (half steps) of a TDC count 0 .. 7 and the bang-bang outputs.
    At count 0 or 7 the bang-bang sign decides at +-2 sat, whatever the count; with no
    bang-bang sign (up == dn) the count's side."""
    if not 0 <= count <= 7:
        raise LoopError(f"TDC count {count} outside 0 .. 7")
    if count in (0, 7):
        late = bool(up) if bool(up) != bool(dn) else count == 7
        return 2 * sat if late else -2 * sat
    return 2 * count - 7


def tdc(e, fold=None):
    """(count, up, dn) of the ideal 7-cell TDC (transitions at -3 .. +3 steps) and bang-bang
    detector for a phase error e in steps. fold: the error beyond which a late edge reads as
    count 0 (the TDC's fold past about half a reference period), None for no fold."""
    count = sum(1 for i in range(7) if e > i - 3)
    if fold is not None and e > fold:
        count = 0
    up = e > 0
    return count, up, not up


class Logic:
    """Integer model of jetrelock_ctrl's loop path, one rising edge of clk per step()."""

    def __init__(self, regs, preset=FINE_PRESET, sat=SAT_STEPS, trk_n=TRK_N, lock_n=LOCK_N,
                 lol_n=LOL_N, gear_en=True):
        for k in GAIN_NAMES:
            if k not in regs:
                raise LoopError(f"no value for {k}")
            v = regs[k]
            if not (isinstance(v, (int, np.integer)) and 0 <= v <= REG_MAX):
                raise LoopError(f"{k} = {v!r} is not a {REG_BITS}-bit register value")
        if not 0 <= preset <= 255:
            raise LoopError(f"preset {preset} outside 0 .. 255")
        self.regs, self.sat, self.gear_en = dict(regs), sat, gear_en
        self.trk_n, self.lock_n, self.lol_n = trk_n, lock_n, lol_n
        self.integ, self.acc, self.code = preset << FI, 0, preset
        self.in_cnt = self.out_cnt = 0
        self.trk = self.lock = self.lol = False
        self.table_gear = "acq" if gear_en else "trk"   # table registered from the gear before
        self.imax = (1 << (8 + FI)) - 1

    def _kc_ki(self, gear):
        sp, si = SHIFTS[gear]
        kp, ki = self.regs[f"KP_{gear.upper()}"], self.regs[f"KI_{gear.upper()}"]
        return (kp << sp) + (ki << si), ki << si

    def step(self, perr2):
        """One rising edge with the decoded sample perr2; returns the new fine code."""
        kc, ki = self._kc_ki(self.table_gear)
        t = self.integ + self.acc + kc * perr2
        self.code = 0 if t < 0 else min(t >> FI, 255)
        self.acc = t & ((1 << FI) - 1)
        self.integ = min(max(self.integ + ki * perr2, 0), self.imax)
        # the table for the next edge, from trk before this edge
        self.table_gear = "trk" if (self.trk or not self.gear_en) else "acq"
        # lock detector
        if abs(perr2) <= 4:
            self.out_cnt = 0
            self.in_cnt = min(self.in_cnt + 1, max(self.lock_n, self.trk_n))
            self.lock = self.lock or self.in_cnt >= self.lock_n
            self.trk = self.trk or self.in_cnt >= self.trk_n
        else:
            self.in_cnt = 0
            if self.out_cnt + 1 >= self.lol_n:
                self.out_cnt = 0
                self.lol = self.lol or self.lock
                self.trk = self.lock = False
            else:
                self.out_cnt += 1
        return self.code


def acquire(regs, g_true, f_err, e0, cycles=45, delay=None, fref=1e8, preset=FINE_PRESET,
            sat=SAT_STEPS, trk_n=TRK_N, lock_n=LOCK_N, lol_n=LOL_N, fold=None, trace=None):
    """Per-cycle phase errors (TDC steps) of the large-signal loop around the logic model.

    regs: the four gain registers; g_true: G of the DCO (steps per LSB per cycle); f_err: the
    drift of the feedback edge per cycle at the preset codes (steps; DCO fast: positive f_err
    makes the feedback early); e0: the error at the first compared edge, whose sample the
    logic answers (released as in the loop bench). delay: loop delay in cycles (default the
    model's). trace: a list to which (e, perr2, code, trk, lock) is appended per cycle."""
    n, d = _delay_split(loop_delay(fref) if delay is None else delay)
    lg = Logic(regs, preset, sat, trk_n, lock_n, lol_n)
    hist = [preset] * (n + 2)
    e = float(e0)
    out = []
    for _ in range(cycles):
        out.append(e)
        perr2 = decode(*tdc(e, fold), sat=sat)
        code = lg.step(perr2)
        hist.append(code)
        if trace is not None:
            trace.append((e, perr2, code, lg.trk, lg.lock))
        # codes acting over the next cycle [k, k+1]: c[k-n] for 1 - d, c[k-n-1] for d
        c_a, c_b = hist[-1 - n], hist[-2 - n]
        e = e - f_err - g_true * ((1 - d) * (c_a - preset) + d * (c_b - preset))
    return np.array(out)


def sweep(kdco, step, ndiv, fref, foff=0.003, perr0=100e-12, delay=None,
          ratios=(0.7, 0.85, 1.0, 1.2, 1.4), regs=None):
    """[(ratio, e0_s, lock_cycles, hold_err_steps)] of the gains from the formula (or regs)
    over DCO-gain errors and initial phase errors, the DCO foff fast at the presets."""
    g = lsb_gain(kdco, step, ndiv, fref)
    regs = gains(kdco, step, ndiv, fref) if regs is None else regs
    f_err = foff / fref / step                       # steps per cycle at the presets
    rows = []
    for ratio in ratios:
        for e0 in (perr0, -perr0, perr0 / 2, -perr0 / 2, 0.0):
            ek = acquire(regs, g * ratio, f_err, e0 / step, delay=delay, fref=fref)
            rows.append((ratio, e0) + lock_figures(ek))
    return rows


def _cmd_sweep(a):
    rows = sweep(a.kdco, a.step, a.ndiv, a.fref, a.foff, a.perr0, a.delay)
    for ratio, e0, lock, hold in rows:
        print(f"gain_ratio {ratio:4.2f} perr0_ps {e0 * 1e12:+7.1f} "
              f"lock_cycles {lock:2d} hold_err_steps {hold:.3f}")
    print(f"delay_cycles = {loop_delay(a.fref) if a.delay is None else a.delay:.3f}")
    print(f"worst_lock_cycles = {max(r[2] for r in rows)}")
    print(f"worst_hold_err_steps = {max(r[3] for r in rows):.3f}")


def _cmd_gains(a):
    if a.trimmed:
        p = rtl_params()
        if (a.f_lo is None) != (a.f_hi is None):
            raise LoopError("--f-lo and --f-hi go together")
        if a.f_lo is not None and a.d is not None:
            raise LoopError("give --d or --f-lo and --f-hi, not both")
        if a.f_lo is not None:
            d = trim_count_from(a.f_lo, a.f_hi, a.ndiv, a.fref, p["TRIM_M"], p["SPAN"])
        elif a.d is not None:
            d = a.d
        else:
            d = trim_count(a.kdco, a.ndiv, a.fref, p["TRIM_M"], p["SPAN"])
        regs = trimmed_gains(d, {k: p[k] for k in GAIN_NAMES}, p["D_NOM"])
        for k in GAIN_NAMES:
            print(f"{k}={regs[k]}")
        print(f"# trimmed: D = {d} (TRIM_M {p['TRIM_M']}, span {p['SPAN']} codes), D_NOM ="
              f" {p['D_NOM']}, R = {regs['ratio']} / 256; reset gains"
              + "".join(f" {k} {p[k]}" for k in GAIN_NAMES) + " (rtl/jetrelock_ctrl.sv)")
        if a.f_lo is not None:
            sec = (a.f_hi - a.f_lo) / p["SPAN"]
            d_ex = TRIM_EDGES * p["TRIM_M"] * p["SPAN"] * sec / (a.ndiv * a.fref)
            print(f"# trim codes {TRIM_LO}, {TRIM_HI}: {a.f_lo / 1e9:.6g}, {a.f_hi / 1e9:.6g} GHz,"
                  f" secant {sec / 1e6:.5g} MHz/LSB (D {d_ex:.2f} before the counts' rounding)")
        r = trim_gain_ratio(d, a.kdco, p["D_NOM"])
        print(f"# gain after the trim / design = D_true / D = {r:.4f} (D_true = D_NOM x kdco /"
              f" {DESIGN_KDCO / 1e6:g} MHz = {p['D_NOM'] * a.kdco / DESIGN_KDCO:.2f}; the TDC step"
              " aside)")
        if a.step is not None:
            g = lsb_gain(a.kdco, a.step, a.ndiv, a.fref)
            print(f"# G = {g:.4g} steps per LSB per cycle; alpha_trk {regs['KP_TRK'] / SCALE['KP_TRK'] * g:.4g},"
                  f" beta_trk {regs['KI_TRK'] / SCALE['KI_TRK'] * g:.4g}")
        return
    if a.step is None:
        raise LoopError("the gain formula needs --step")
    regs = gains(a.kdco, a.step, a.ndiv, a.fref, clamp_acq=a.clamp_acq)
    for k in GAIN_NAMES:
        print(f"{k}={regs[k]}")
    g = lsb_gain(a.kdco, a.step, a.ndiv, a.fref)
    print(f"# G = {g:.4g} steps per LSB per cycle; Kp_acq {regs['KP_ACQ'] / SCALE['KP_ACQ']:.4g},"
          f" Ki_acq {regs['KI_ACQ'] / SCALE['KI_ACQ']:.4g}, Kp_trk {regs['KP_TRK'] / SCALE['KP_TRK']:.4g},"
          f" Ki_trk {regs['KI_TRK'] / SCALE['KI_TRK']:.4g} (LSB per step, per step per cycle)")
    for c in regs.get("clamped", []):
        print(f"# clamped to {REG_MAX}: {c}")


def _cmd_rtl(a):
    p = rtl_params()
    for k in GAIN_NAMES + ("D_NOM", "TRIM_M"):
        print(f"{k}={p[k]}")


def _cmd_figures(a):
    table = read_wrdata(a.table)
    ek = sample_at_edges(column(table, "time"), column(table, a.vector), a.t0, a.tref, a.cycles)
    lock, hold = lock_figures(ek)
    bw, pk = closed_loop(a.kp, a.ki, a.kdco, a.step, a.ndiv, a.fref, a.delay)
    if a.trace:
        for k, e in enumerate(ek):
            print(f"cycle {k + 1:2d} perr_steps {e:+.3f}")
    print(f"lock_cycles = {lock}")
    print(f"hold_err_steps = {hold:.3f}")
    print(f"start_error_steps = {ek[0]:.3f}")
    # estimates from the linear discrete-time loop of the tracking gear, not from the run
    print(f"bw_est_mhz = {bw / 1e6:.3f}")
    print(f"peaking_est_db = {pk:.3f}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.loopsim")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("rtl", help="print the RTL's reset gains, D_NOM and TRIM_M")
    for name in ("gains", "figures", "sweep"):
        s = sub.add_parser(name)
        s.add_argument("--kdco", type=float, required=True, help="Hz per fine LSB")
        s.add_argument("--step", type=float, required=(name != "gains"),
                       help="TDC step, s (gains --trimmed: optional, for the comment)")
        s.add_argument("--ndiv", type=float, required=True)
        s.add_argument("--fref", type=float, required=True, help="Hz")
        if name == "gains":
            s.add_argument("--trimmed", action="store_true",
                           help="the gains that the logic's trim sets from the RTL's reset gains"
                                " at this DCO gain (D from the counts, R = 256 D_NOM / D,"
                                " K = K_reg R / 256)")
            s.add_argument("--d", type=int, default=None,
                           help="with --trimmed: the trim's measured count D instead of the"
                                " nearest count at --kdco")
            s.add_argument("--f-lo", type=float, default=None,
                           help=f"with --trimmed: the DCO's frequency at fine code {TRIM_LO} of"
                                " the band (Hz); with --f-hi, D is the trim's count from the two")
            s.add_argument("--f-hi", type=float, default=None,
                           help=f"with --trimmed: the DCO's frequency at fine code {TRIM_HI} (Hz)")
            s.add_argument("--clamp-acq", action="store_true",
                           help="set an acquisition gain past the register's top to its top"
                                " (nothing clamps over the registers' design range)")
        if name in ("sweep", "figures"):
            s.add_argument("--delay", type=float, default=None,
                           help="loop delay, reference cycles (default: the model's)")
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
            s.add_argument("--trace", action="store_true")
    a = p.parse_args(argv)
    try:
        {"gains": _cmd_gains, "figures": _cmd_figures, "sweep": _cmd_sweep,
         "rtl": _cmd_rtl}[a.cmd](a)
    except (LoopError, WaveError, OSError) as exc:
        print(f"loopsim: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
