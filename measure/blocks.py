"""Block figures for the behavioural loop model, measured by the model bench (benches/blocks.tcl).

bands: every band's frequency at fine code 128 and its gain, from two measured codes of each
    band (the tuning deck's tune_b<band>_c<code>.dat tables, frequency from the rising zero
    crossings of vd after a start-up skip, measure.tuning.frequency). The line through the two
    codes gives f at code 128 and the slope (Hz per fine LSB); the band step at the target is
    the difference of the code-128 frequencies of the two adjacent bands around it; the band
    nearest the target is the one whose code-128 frequency lies nearest it, and the fine code
    for the target in that band is read off its line. --bands LO HI: the bands LO .. HI alone
    (the run that the calibration reaches, below).
reach: the bands that the logic's calibration can reach at this corner (its band search from
    band 4, the choice of b or b + 1 and the trim's one move), from the bands measured so far:
    prints the run of bands reach_lo .. reach_hi, complete = 1 where every band of it and every
    trial is measured, else complete = 0 and need<B> = 1 for each band still to measure.
bandcheck: the model's run (its wrdata table, v(band) and v(en_div)) stayed within bands LO ..
    HI wherever its dividers ran: a band outside the measured run fails.
drift: the relative change of the code-128 frequency of one band between two temperatures,
    from codes measured at each (the same line through two codes).
chain: from one transient of the divider chain wired as in the PLL (the DCO running, en_div
    rising once): the wake time from en_div's rising edge (half vdd) to fb's first rising edge,
    and the chain delay from the DCO's CML output to fb, traced back stage by stage from fb's
    last rising edge (as measure.dividers traces it: fb rise <- counter clock rise <- second
    divider's output rising <- first divider's output falling <- the DCO pair's falling
    crossing). The last fb edge must come at least --settle-ns after en_div.
step: the DCO's frequency settling after one fine-code step: the period-by-period frequency
    (rising zero crossings of vd) fitted with a delayed first-order step, f0 before the code
    edge, f1 at the end of the record; prints the time constant and the delay, and the local
    gain (f1 - f0) / LSB (the gain around the step's codes).
tco: the logic's output delay from one kit flop's deck: each output crossing of half vdd after
    the clock's last rising crossing before it; the mean of the rising and the falling outputs'
    largest delays (tco), and each (tco_rise, tco_fall).
detector: the TDC's seven transitions and its resolve time (the tdc deck's table, as
    measure.tdc reads it: tq1 .. tq7, the offsets t(fb) - t(ref) at which the count reaches
    1 .. 7, and tres_tdc, the latest output crossing after the later input edge over every
    cycle), or with --bbpfd the BB-PFD's decision offset and resolve time from one detector's
    fine sweep (bboff: the offset where the decision turns from dn to up; tres_bb; trst_bb and
    twrst_bb, its delayed reset's delay from the later edge and width, from the detector's
    inner net xb<SUFFIX>.rst, which the table must hold).

Command line (each prints `name = number` lines and `# ` notes, and exits 1 on any failure):
    python3 -m measure.blocks bands DIR [DIR ...] [--codes 32 224] [--after-ns 5] [--target-hz 2e9]
                                    [--bands LO HI]
    python3 -m measure.blocks reach [DIR ...] [--codes 32 224] [--after-ns 5] [--target-hz 2e9]
                                    [--always B ...] [--margin 0.03]
    python3 -m measure.blocks bandcheck TABLE --bands LO HI --vth V
    python3 -m measure.blocks drift DIR_REF[,DIR_REF ...] DIR_DT --band B [--codes 32 224] [--after-ns 5]
    python3 -m measure.blocks chain TABLE --vdd 1.2 [--settle-ns 30]
    python3 -m measure.blocks step TABLE --after-ns 3 [--vector vd] [--edge-vector vstep] [--lsb 16]
    python3 -m measure.blocks tco TABLE --vdd 1.2
    python3 -m measure.blocks detector TABLE [--bbpfd SUFFIX]
"""
import argparse
import math
import os
import sys

import numpy as np

from measure.edges import EdgeError, crossings
from measure.tdc import TdcError
from measure.tuning import FINE_MAX, NBANDS, TuningError, frequency, rising_crossings
from measure.wave import WaveError, column, read_wrdata

MID_CODE = 128          # the code at which each band's frequency is given
CODES = (32, 224)       # the two measured codes of each band
TSKIP_S = 5e-9          # start-up skipped in each tuning point (as the loop bench's search)
NDIV = 20               # the feedback division of the chain deck (two /2, then /5)
CML_HYST = 0.05         # V: hysteresis of the CML pairs' zero crossings (swing 0.6 V or more)
LOGIC_HYST = 0.1        # share of vdd: hysteresis of the CMOS nodes' crossings at half vdd
FDCO_TOL = 0.02         # the chain deck's DCO must run within 2 % of the target


class BlockError(ValueError):
    """A block figure that can't be measured from what was given."""


# ---- bands ----

def band_line(c_lo, f_lo, c_hi, f_hi, mid=MID_CODE):
    """(f at code `mid`, slope in Hz per LSB) of the line through two measured codes."""
    vals = (c_lo, f_lo, c_hi, f_hi)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise BlockError(f"not finite numbers: {vals!r}")
    if not c_hi > c_lo:
        raise BlockError(f"codes {c_lo} and {c_hi}: the second must be the higher")
    if f_lo <= 0 or f_hi <= 0:
        raise BlockError(f"frequencies {f_lo!r}, {f_hi!r} must be positive")
    k = (f_hi - f_lo) / (c_hi - c_lo)
    if k <= 0:
        raise BlockError(f"frequency does not rise with the code: code {c_lo} {f_lo:.6g} Hz, "
                         f"code {c_hi} {f_hi:.6g} Hz")
    return f_lo + k * (mid - c_lo), k


def band_figures(points, f_target, codes=CODES, mid=MID_CODE, nbands=NBANDS, bands=None):
    """Figures of the bands from {(band, code): f_hz}.

    bands: the measured bands, a run of consecutive bands (default every band 0 .. nbands - 1).
    Returns {fb: {band: ..}, kb: {band: ..}, frange: {band: ..}, near: band, code: fine code for
    f_target in `near` (a float), kband: band step at f_target, pair: (b, b + 1) of that step}.
    Every band given needs both codes; the code-128 frequency must rise with the band; f_target
    must lie between the lowest and highest given band's code-128 frequency."""
    c_lo, c_hi = codes
    bands = list(range(nbands)) if bands is None else sorted(set(int(b) for b in bands))
    if not bands or bands[0] < 0 or bands[-1] >= nbands or \
            bands != list(range(bands[0], bands[-1] + 1)):
        raise BlockError(f"bands {bands}: not a run of consecutive bands in 0 .. {nbands - 1}")
    missing = [f"band {b} code {c}" for b in bands for c in codes if (b, c) not in points]
    if missing:
        raise BlockError("no point for " + ", ".join(missing))
    fb, kb = {}, {}
    for b in bands:
        fb[b], kb[b] = band_line(c_lo, float(points[(b, c_lo)]), c_hi, float(points[(b, c_hi)]),
                                 mid)
    for b in bands[:-1]:
        if fb[b + 1] <= fb[b]:
            raise BlockError(f"code-{mid} frequency does not rise from band {b} "
                             f"({fb[b]:.6g} Hz) to band {b + 1} ({fb[b + 1]:.6g} Hz)")
    pair = next(((b, b + 1) for b in bands[:-1] if fb[b] <= f_target <= fb[b + 1]), None)
    if pair is None:
        raise BlockError(f"{f_target:.6g} Hz lies outside the bands' code-{mid} frequencies "
                         f"{fb[bands[0]]:.6g} .. {fb[bands[-1]]:.6g} Hz (bands {bands[0]} .. "
                         f"{bands[-1]}): no band step there")
    near = min(bands, key=lambda b: abs(fb[b] - f_target))
    code = mid + (f_target - fb[near]) / kb[near]
    if not 0 <= code <= FINE_MAX:
        raise BlockError(f"band {near}: {f_target:.6g} Hz needs fine code {code:.1f}, "
                         f"outside 0 .. {FINE_MAX}")
    return {"fb": fb, "kb": kb, "frange": {b: k * FINE_MAX for b, k in kb.items()},
            "near": near, "code": float(code), "kband": fb[pair[1]] - fb[pair[0]], "pair": pair}


# ---- the bands that the logic's calibration reaches ----
# The logic's band search (rtl/jetrelock_seq.sv, SRCH and SEL): successive approximation over
# the three band bits from band 4, each trial at fine code 128 kept where its count over
# SEARCH_M cycles is at most SEARCH_M (the DCO at or below the target); with no trial kept,
# band 0 is counted (B0); then b or b + 1; the trim (PRE) moves the band by one once where the
# preset code falls outside 8 .. 247. The model's band voltage is filtered (one pole), so a move
# from one band to another passes through those between.
SEARCH_FIRST = 4        # the search's first trial band
PRESET_LO, PRESET_HI = 8, 247   # the trim's preset range (PRE)


def search_reach(fb, kb, f_target, always=(), margin=0.03, nbands=NBANDS):
    """The bands the calibration can reach, from the code-128 frequencies and gains measured so
    far ({band: Hz}, {band: Hz per LSB}).

    A trial whose frequency lies within `margin` (relative) of the target may go either way (the
    count's quantisation, 1/SEARCH_M, and the relock's drift asleep) and both ways are followed.
    Returns (lo, hi, need): the run of bands lo .. hi that holds every band reached (and the
    bands in `always`) and the bands of that run, or trials, not yet in fb: where `need` is
    empty, lo .. hi is complete."""
    if not 0 < margin < 0.5:
        raise BlockError(f"margin {margin!r} must lie between 0 and 0.5")
    reach = set(int(b) for b in always)
    need = set()
    for b in reach:
        if not 0 <= b < nbands:
            raise BlockError(f"band {b} outside 0 .. {nbands - 1}")

    def kept(b):
        if b not in fb:
            need.add(b)
            return []
        r = fb[b] / f_target - 1.0
        return [True] if r <= -margin else [False] if r > margin else [True, False]

    def finals(b, have):
        # SEL: b or b + 1; with no trial kept, band 0 is counted and taken or compared with 1
        cand = {b, b + 1} if have else {0, 1}
        cand = {c for c in cand if c < nbands}
        out = set(cand)
        for c in cand:
            if c not in fb or c not in kb:
                need.add(c)
                continue
            dev = margin * f_target / kb[c]
            p = MID_CODE + (f_target - fb[c]) / kb[c]
            if p < PRESET_LO + dev and c > 0:
                out.add(c - 1)
            if p > PRESET_HI - dev and c < nbands - 1:
                out.add(c + 1)
        return out

    def walk(j, band, b_acc, have):
        reach.add(band)
        for k in kept(band):
            nacc, nhave = (band, True) if k else (b_acc, have)
            if j == 0:
                reach.update(finals(nacc, nhave))
            else:
                walk(j - 1, (band if k else b_acc) | (1 << (j - 1)), nacc, nhave)

    walk(2, SEARCH_FIRST, 0, False)
    lo, hi = min(reach), max(reach)
    need.update(b for b in range(lo, hi + 1) if b not in fb or b not in kb)
    return lo, hi, sorted(need)


def read_columns(path, names):
    """The named columns of a large wrdata table (the model's, a million rows), read by numpy's
    own parser: a missing file or name, a short or garbled row, fails."""
    try:
        with open(path, encoding="ascii") as fh:
            head = fh.readline().split()
    except (OSError, UnicodeDecodeError) as exc:
        raise BlockError(f"{path}: {exc}") from None
    idx = []
    for n in names:
        if n not in head:
            raise BlockError(f"{path}: no vector {n!r} in its header {head}")
        idx.append(head.index(n))
    try:
        data = np.loadtxt(path, skiprows=1, usecols=idx, ndmin=2)
    except ValueError as exc:
        raise BlockError(f"{path}: {exc}") from None
    if data.shape[0] < 2:
        raise BlockError(f"{path}: fewer than two rows")
    return [data[:, i] for i in range(len(names))]


def band_check(time, band, endiv, lo, hi, vth):
    """Fail unless the model's band voltage stays within bands lo .. hi (decoded at the half
    points, as the model's DCO decodes it) wherever the dividers run (en_div above vth), from
    en_div's first fall below vth on: the calibration's first state (BIAS) stops the dividers,
    and the model's DCO then holds its phase where their restart puts it, whatever it was
    (while the logic is in reset, before that, its band output rises from 0 to the preset band
    through the model's band filter). Returns the band's least and largest value there and the
    time of that first fall."""
    time, band, endiv = (np.asarray(x, dtype=float) for x in (time, band, endiv))
    if not (len(time) == len(band) == len(endiv)) or len(time) < 2:
        raise BlockError("the band check needs time, band and en_div of one length, 2 or more")
    if not np.all(np.isfinite(band)) or not np.all(np.isfinite(endiv)):
        raise BlockError("the band or en_div column holds a value that is not finite")
    up = endiv > vth
    fall = np.nonzero(up[:-1] & ~up[1:])[0]
    if not len(fall):
        raise BlockError("en_div never falls below its threshold (no BIAS state: the calibration "
                         "did not start)")
    i0 = int(fall[0]) + 1
    on = up.copy()
    on[:i0] = False
    if not np.any(on):
        raise BlockError("the dividers never ran after the first BIAS (en_div never above its "
                         "threshold again)")
    bad = on & ((band < lo - 0.5) | (band >= hi + 0.5))
    if np.any(bad):
        i = int(np.argmax(bad))
        raise BlockError(f"at {time[i] * 1e6:.4f} us the model ran in band {band[i]:.3f}, "
                         f"outside the measured bands {lo} .. {hi}")
    return {"band_min": float(band[on].min()), "band_max": float(band[on].max()),
            "t_bias": float(time[i0])}


def point_frequency(folder, band, code, tskip=TSKIP_S):
    """Frequency (Hz) of the tuning point tune_b<band>_c<code>.dat in folder."""
    path = os.path.join(folder, f"tune_b{band}_c{code}.dat")
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such table")
    tab = read_wrdata(path)
    try:
        return frequency(column(tab, "time"), column(tab, "vd"), tskip=tskip)
    except TuningError as exc:
        raise BlockError(f"{path}: {exc}") from None


def read_bands(folder, codes=CODES, tskip=TSKIP_S, bands=range(NBANDS)):
    """{(band, code): f_hz} for the given bands and codes; any missing table fails. folder may
    be a list of folders: each point is read from the one folder that holds its table (a point
    in two folders, or in none, fails)."""
    folders = [folder] if isinstance(folder, str) else list(folder)
    out = {}
    for b in bands:
        for c in codes:
            name = f"tune_b{b}_c{c}.dat"
            have = [f for f in folders if os.path.isfile(os.path.join(f, name))]
            if len(have) > 1:
                raise BlockError(f"{name} is in more than one folder: {', '.join(have)}")
            out[(b, c)] = point_frequency(have[0] if have else folders[0], b, c, tskip)
    return out


def drift(f_ref, f_dt):
    """Relative frequency change from f_ref to f_dt."""
    if not (math.isfinite(f_ref) and math.isfinite(f_dt)) or f_ref <= 0 or f_dt <= 0:
        raise BlockError(f"frequencies {f_ref!r}, {f_dt!r} must be positive")
    return f_dt / f_ref - 1.0


# ---- the divider chain: wake time and delay ----

def _edges(t, v, level, rising, hyst, name):
    try:
        return crossings(t, v, level, rising=rising, hysteresis=hyst)
    except EdgeError as exc:
        raise BlockError(f"{name}: {exc}") from None


def chain_trace(x, c500_rise, d2_rise, d1_fall, dco_fall):
    """{stage: delay} tracing the fb rising edge at x back through the chain (fb end first)."""
    out = {}
    for stage, edges, what in (("counter", c500_rise, "counter clock rise"),
                               ("shift", d2_rise, "second divider rise"),
                               ("div2_2", d1_fall, "first divider fall"),
                               ("div2_1", dco_fall, "DCO pair fall")):
        prev = edges[edges < x]
        if prev.size == 0:
            raise BlockError(f"chain trace: no {what} before the {stage} stage's output edge at "
                             f"{x * 1e9:.4f} ns")
        out[stage] = float(x - prev[-1])
        x = prev[-1]
    return out


def chain_figures(table, vdd, settle_s, f_target=2.0e9, ndiv=NDIV):
    """Wake time, chain delay and the DCO's frequency from the chain deck's table.

    The table holds time, vdp (the DCO's pair divp - divn), vd1, vd2 (the dividers' pairs),
    c500 (the counter's clock), fb and en (en_div at its buffer's input)."""
    t = column(table, "time")
    th, h = 0.5 * vdd, LOGIC_HYST * vdd
    en_up = _edges(t, column(table, "en"), th, True, h, "en")
    en_dn = _edges(t, column(table, "en"), th, False, h, "en")
    if en_up.size != 1 or en_dn.size != 0:
        raise BlockError(f"en_div must rise once and never fall: {en_up.size} rising, "
                         f"{en_dn.size} falling edges")
    t_en = float(en_up[0])
    fb = column(table, "fb")
    fb_rise = _edges(t, fb, th, True, h, "fb")
    early = fb_rise[fb_rise < t_en]
    if early.size:
        raise BlockError(f"fb rose at {early[0] * 1e9:.3f} ns, before en_div "
                         f"({t_en * 1e9:.3f} ns): the counter was not held in reset")
    if fb_rise.size == 0:
        raise BlockError("fb never rises after en_div")
    twake = float(fb_rise[0] - t_en)
    vdp = column(table, "vdp")
    try:
        fdco = frequency(t, vdp, tskip=t_en)
    except TuningError as exc:
        raise BlockError(f"the DCO after en_div: {exc}") from None
    if abs(fdco / f_target - 1) > FDCO_TOL:
        raise BlockError(f"the DCO runs at {fdco / 1e9:.5f} GHz, more than "
                         f"{FDCO_TOL * 100:.0f} % off {f_target / 1e9:.4g} GHz")
    dco_fall = _edges(t, vdp, 0.0, False, CML_HYST, "vdp")
    d1_fall = _edges(t, column(table, "vd1"), 0.0, False, CML_HYST, "vd1")
    d2_rise = _edges(t, column(table, "vd2"), 0.0, True, CML_HYST, "vd2")
    c500_rise = _edges(t, column(table, "c500"), th, True, h, "c500")
    traces = [(float(x), chain_trace(x, c500_rise, d2_rise, d1_fall, dco_fall))
              for x in fb_rise]
    x_last, last = traces[-1]
    if x_last - t_en < settle_s:
        raise BlockError(f"the last fb edge comes {(x_last - t_en) * 1e9:.2f} ns after en_div, "
                         f"under the {settle_s * 1e9:.1f} ns the chain's bias needs")
    # the level shifter's delay at every counter clock edge after en_div: its settling
    shift = []
    for x in c500_rise[c500_rise > t_en]:
        prev = d2_rise[d2_rise < x]
        if prev.size:
            shift.append((float(x - t_en), float(x - prev[-1])))
    periods = np.diff(fb_rise)
    return {"twake": twake, "tdiv": float(sum(last.values())), "fdco": fdco,
            "twake_less": twake - ndiv / fdco, "t_en": t_en, "traces": traces, "shift": shift,
            "fb_periods": periods}


# ---- the DCO's settling after a fine-code step ----

def _step_model(a, b, t1, tau):
    """Mean over each interval [a, b] of u(t) = 1 - exp(-(t - t1) / tau) for t > t1, else 0.

    a, b: arrays of interval ends; t1, tau: arrays broadcast against them."""
    lo = np.maximum(a, t1)
    hi = np.maximum(b, t1)
    integ = (hi - lo) - tau * (np.exp(-(lo - t1) / tau) - np.exp(-(hi - t1) / tau))
    return integ / (b - a)


def step_fit(t, v, vstep, t_from, final_s=2e-9, tau_range=(5e-12, 5e-9), td_max=2e-9):
    """Settling of the frequency of v after the one edge of vstep.

    Periods from the rising zero crossings of v; f0 is the mean of the periods between t_from
    and the edge, f1 that of the periods in the last final_s of the record. The periods that end
    after the edge are fitted (least squares, on a grid then a finer grid) with the interval
    means of f0 + (f1 - f0) u(t), u a first-order step that starts a delay td after the edge
    with time constant tau. Returns {tau, td, f0, f1, edge, rms, periods}; rms is the fit's
    residual as a share of the step."""
    t = np.asarray(t, dtype=float)
    vstep = np.asarray(vstep, dtype=float)
    if vstep.shape != t.shape:
        raise BlockError("the step vector and time differ in length")
    lo, hi = float(vstep.min()), float(vstep.max())
    if hi - lo < 0.1:
        raise BlockError("the step vector does not switch")
    mid, h = 0.5 * (lo + hi), 0.1 * (hi - lo)
    edges = np.sort(np.concatenate((_edges(t, vstep, mid, True, h, "step"),
                                    _edges(t, vstep, mid, False, h, "step"))))
    if edges.size != 1:
        raise BlockError(f"the step vector has {edges.size} edges, not one")
    edge = float(edges[0])
    try:
        tc = rising_crossings(t, v)
    except TuningError as exc:
        raise BlockError(str(exc)) from None
    a, b = tc[:-1], tc[1:]
    f = 1.0 / (b - a)
    pre = (a >= t_from) & (b <= edge)
    fin = a >= t[-1] - final_s
    post = b > edge
    if np.count_nonzero(pre) < 3 or np.count_nonzero(fin) < 3:
        raise BlockError(f"{np.count_nonzero(pre)} periods before the edge (from "
                         f"{t_from * 1e9:.2f} ns) and {np.count_nonzero(fin)} in the last "
                         f"{final_s * 1e9:.2f} ns: need 3 each")
    f0, f1 = float(f[pre].mean()), float(f[fin].mean())
    noise = float(max(f[pre].std(), f[fin].std()))
    step = f1 - f0
    if abs(step) < 10 * noise or abs(step) < 1e-4 * f0:
        raise BlockError(f"the step, {step / 1e6:.3f} MHz, is lost in {noise / 1e6:.3f} MHz of "
                         f"period spread")
    pa, pb = a[post], b[post]
    y = (f[post] - f0) / step

    def fit(taus, tds):
        T, D = np.meshgrid(taus, tds, indexing="ij")
        m = _step_model(pa[None, None, :], pb[None, None, :], edge + D[..., None], T[..., None])
        err = np.sqrt(np.mean((m - y) ** 2, axis=-1))
        i, j = np.unravel_index(np.argmin(err), err.shape)
        return taus[i], tds[j], float(err[i, j]), i, j

    taus = np.geomspace(tau_range[0], tau_range[1], 241)
    tds = np.linspace(0.0, td_max, 201)
    tau, td, rms, i, j = fit(taus, tds)
    if i in (0, len(taus) - 1):
        raise BlockError(f"the fitted time constant {tau * 1e12:.3g} ps lies at the end of the "
                         f"searched range")
    ti = taus[max(i - 1, 0)], taus[min(i + 1, len(taus) - 1)]
    di = tds[max(j - 1, 0)], tds[min(j + 1, len(tds) - 1)]
    tau, td, rms, _, _ = fit(np.linspace(*ti, 81), np.linspace(*di, 81))
    if rms > 0.1:
        raise BlockError(f"a first-order step does not fit the periods: residual {rms:.3f} of "
                         f"the step")
    return {"tau": float(tau), "td": float(td), "f0": f0, "f1": f1, "edge": edge, "rms": rms,
            "periods": list(zip(pb.tolist(), f[post].tolist()))}


# ---- the logic's output delay ----

def tco_figures(t, clk, q, vdd):
    """{rise, fall, tco}: the largest delay from the clock's rising crossing of half vdd to the
    output's next crossing, for rising and for falling outputs, and their mean. Each output
    edge must follow a clock edge within half a clock period (else it is not the flop's)."""
    th, h = 0.5 * vdd, LOGIC_HYST * vdd
    ck = _edges(t, clk, th, True, h, "clk")
    if ck.size < 2:
        raise BlockError("fewer than two clock edges")
    half = 0.5 * float(np.min(np.diff(ck)))
    out = {}
    for name, rising in (("rise", True), ("fall", False)):
        qe = _edges(t, q, th, rising, h, "q")
        qe = qe[qe > ck[0]]
        if qe.size == 0:
            raise BlockError(f"the output never {'rises' if rising else 'falls'} after a clock edge")
        d = []
        for x in qe:
            prev = ck[ck < x]
            if x - prev[-1] > half:
                raise BlockError(f"an output edge at {x * 1e9:.3f} ns comes {(x - prev[-1]) * 1e9:.3f} "
                                 "ns after the last clock edge: not the flop's output")
            d.append(float(x - prev[-1]))
        out[name] = max(d)
    out["tco"] = 0.5 * (out["rise"] + out["fall"])
    return out


# ---- the detectors: TDC transitions, BB-PFD offset, resolve times ----

def detector_figures(path, bbpfd=None):
    """TDC (bbpfd None): {tq1 .. tq7, step, centre, tres_tdc, monotonic} in s from the tdc deck's
    table; BB-PFD (bbpfd = the detector's name suffix, e.g. "z"): {bboff, tres_bb, trst_bb,
    twrst_bb, clean}: trst_bb the mean delay from the later edge to the reset (the detector's
    inner net xb<suffix>.rst), twrst_bb the reset's mean width, both at vdd/2."""
    from measure import tdc
    table = read_wrdata(path)
    if bbpfd is None:
        qs = [f"q{i}" for i in range(tdc.NBITS)]
        recs = tdc.read_cycles(table, qs)
        offs = [r["offset"] for r in recs]
        codes = [tuple(r["levels"][q] for q in qs) for r in recs]
        up, _ = tdc.split_sweep(offs)
        fig = tdc.tdc_figures([offs[i] for i in up], [codes[i] for i in up])
        if fig["monotonic"] != 1:
            raise BlockError("the TDC code is not monotonic on the up sweep")
        settle = [r["settle"] for r in recs if r["settle"] is not None]
        if not settle:
            raise BlockError("no TDC output moved in any cycle")
        out = {f"tq{k}": float(v) for k, v in enumerate(fig["transitions"], start=1)}
        out.update(step=float(fig["step"]), centre=float(fig["centre"]),
                   tres_tdc=float(max(settle)), monotonic=1)
        return out
    up, dn = f"up_{bbpfd}", f"dn_{bbpfd}"
    recs = tdc.read_cycles(table, [up, dn], skip=1, ref=f"ref_{bbpfd}", fb=f"fb_{bbpfd}")
    offs = [r["offset"] for r in recs]
    bb = tdc.bb_figures(offs, [r["levels"][up] for r in recs], [r["levels"][dn] for r in recs])
    if bb["clean"] != 1:
        raise BlockError("the BB-PFD's fine sweep is not clean (an unclean level or a mixed turn)")
    settle = [r["settle"] for r in recs if r["settle"] is not None]
    if not settle:
        raise BlockError("the BB-PFD outputs never moved in the fine sweep")
    rst = tdc.reset_times(table, f"xb{bbpfd}.rst", ref=f"ref_{bbpfd}", fb=f"fb_{bbpfd}")
    return {"bboff": float(bb["zero"]), "tres_bb": float(max(settle)),
            "trst_bb": float(np.mean([d for d, _ in rst])),
            "twrst_bb": float(np.mean([w for _, w in rst])), "clean": 1}


# ---- command line ----

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.blocks")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bands")
    b.add_argument("folder", nargs="+")
    b.add_argument("--codes", type=int, nargs=2, default=list(CODES))
    b.add_argument("--after-ns", type=float, default=TSKIP_S * 1e9)
    b.add_argument("--target-hz", type=float, default=2.0e9)
    b.add_argument("--bands", type=int, nargs=2, metavar=("LO", "HI"),
                   help="the measured bands, LO .. HI (default every band)")
    r = sub.add_parser("reach")
    r.add_argument("folder", nargs="*")
    r.add_argument("--codes", type=int, nargs=2, default=list(CODES))
    r.add_argument("--after-ns", type=float, default=TSKIP_S * 1e9)
    r.add_argument("--target-hz", type=float, default=2.0e9)
    r.add_argument("--always", type=int, nargs="*", default=[])
    r.add_argument("--margin", type=float, default=0.03)
    k = sub.add_parser("bandcheck")
    k.add_argument("table")
    k.add_argument("--bands", type=int, nargs=2, metavar=("LO", "HI"), required=True)
    k.add_argument("--vth", type=float, required=True)
    d = sub.add_parser("drift")
    d.add_argument("ref", help="the reference run's folder(s), comma-separated")
    d.add_argument("dt")
    d.add_argument("--band", type=int, required=True)
    d.add_argument("--codes", type=int, nargs=2, default=list(CODES))
    d.add_argument("--after-ns", type=float, default=TSKIP_S * 1e9)
    c = sub.add_parser("chain")
    c.add_argument("table")
    c.add_argument("--vdd", type=float, required=True)
    c.add_argument("--settle-ns", type=float, default=30.0)
    c.add_argument("--target-hz", type=float, default=2.0e9)
    s = sub.add_parser("step")
    s.add_argument("table")
    s.add_argument("--after-ns", type=float, required=True)
    s.add_argument("--vector", default="vd")
    s.add_argument("--edge-vector", default="vstep")
    s.add_argument("--final-ns", type=float, default=2.0)
    s.add_argument("--lsb", type=int, default=16, help="the step's size in fine LSB")
    q = sub.add_parser("tco")
    q.add_argument("table")
    q.add_argument("--vdd", type=float, required=True)
    e = sub.add_parser("detector")
    e.add_argument("table")
    e.add_argument("--bbpfd", help="the BB-PFD detector's name suffix in the table (e.g. z)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "bands":
            lo, hi = a.bands if a.bands else (0, NBANDS - 1)
            if not 0 <= lo <= hi < NBANDS:
                raise BlockError(f"--bands {lo} {hi}: not a run of bands in 0 .. {NBANDS - 1}")
            bl = list(range(lo, hi + 1))
            pts = read_bands(a.folder, tuple(a.codes), a.after_ns * 1e-9, bands=bl)
            for (band, code), f in sorted(pts.items()):
                print(f"# point band {band} code {code} f_ghz {f / 1e9:.6f}")
            r = band_figures(pts, a.target_hz, tuple(a.codes), bands=bl)
            for k in bl:
                print(f"fb{k} = {r['fb'][k]:.7e}")
            for k in bl:
                print(f"kb{k} = {r['kb'][k]:.6e}")
            for k in bl:
                print(f"frange{k} = {r['frange'][k]:.6e}")
            print(f"kband = {r['kband']:.6e}")
            print(f"# band step between bands {r['pair'][0]} and {r['pair'][1]}")
            print(f"band = {r['near']}")
            print(f"code = {r['code']:.3f}")
        elif a.cmd == "reach":
            # the bands both of whose tables are in the folders given (each a finished run)
            names = set()
            for f in a.folder:
                if not os.path.isdir(f):
                    raise BlockError(f"{f}: no such folder")
                names.update(os.listdir(f))
            have = [b for b in range(NBANDS)
                    if all(f"tune_b{b}_c{c}.dat" in names for c in a.codes)]
            fb, kb = {}, {}
            if have:
                pts = read_bands(a.folder, tuple(a.codes), a.after_ns * 1e-9, bands=have)
                for b in have:
                    fb[b], kb[b] = band_line(a.codes[0], pts[(b, a.codes[0])], a.codes[1],
                                             pts[(b, a.codes[1])])
            lo, hi, need = search_reach(fb, kb, a.target_hz, a.always, a.margin)
            print(f"# measured bands {' '.join(map(str, have)) or 'none'}")
            print(f"# need {' '.join(map(str, need)) or 'none'}")
            print(f"reach_lo = {lo}")
            print(f"reach_hi = {hi}")
            print(f"complete = {0 if need else 1}")
            for b in need:
                print(f"need{b} = 1")
        elif a.cmd == "bandcheck":
            t, bv, ev = read_columns(a.table, ("time", "v(band)", "v(en_div)"))
            lo, hi = a.bands
            r = band_check(t, bv, ev, lo, hi, a.vth)
            print(f"band_min = {r['band_min']:.4f}")
            print(f"band_max = {r['band_max']:.4f}")
            print(f"t_bias = {r['t_bias']:.6e}")
        elif a.cmd == "drift":
            lo, hi = a.codes
            fr = read_bands(a.ref.split(","), (lo, hi), a.after_ns * 1e-9, bands=[a.band])
            fd = read_bands(a.dt, (lo, hi), a.after_ns * 1e-9, bands=[a.band])
            f_ref, _ = band_line(lo, fr[(a.band, lo)], hi, fr[(a.band, hi)])
            f_dt, _ = band_line(lo, fd[(a.band, lo)], hi, fd[(a.band, hi)])
            print(f"f_ref = {f_ref:.7e}")
            print(f"f_dt = {f_dt:.7e}")
            print(f"drift = {drift(f_ref, f_dt):.6e}")
        elif a.cmd == "chain":
            r = chain_figures(read_wrdata(a.table), a.vdd, a.settle_ns * 1e-9, a.target_hz)
            for x, tr in r["traces"]:
                st = ", ".join(f"{k} {v * 1e12:.1f}" for k, v in tr.items())
                print(f"# fb edge {(x - r['t_en']) * 1e9:.3f} ns after en_div: chain delay "
                      f"{sum(tr.values()) * 1e12:.1f} ps ({st} ps)")
            for x, dl in r["shift"]:
                print(f"# counter clock edge {x * 1e9:.2f} ns after en_div: level shift "
                      f"{dl * 1e12:.1f} ps")
            print(f"# fb periods {', '.join(f'{p * 1e9:.4f}' for p in r['fb_periods'])} ns")
            print(f"twake = {r['twake']:.6e}")
            print(f"tdiv = {r['tdiv']:.6e}")
            print(f"fdco = {r['fdco']:.7e}")
            print(f"twake_less = {r['twake_less']:.6e}")
        elif a.cmd == "step":
            tab = read_wrdata(a.table)
            r = step_fit(column(tab, "time"), column(tab, a.vector), column(tab, a.edge_vector),
                         a.after_ns * 1e-9, a.final_ns * 1e-9)
            for tb, f in r["periods"][:12]:
                print(f"# period ending {(tb - r['edge']) * 1e12:.0f} ps after the edge: "
                      f"{(f - r['f0']) / (r['f1'] - r['f0']):.3f} of the step")
            print(f"tdac = {r['tau']:.4e}")
            print(f"tdac_delay = {r['td']:.4e}")
            print(f"fit_rms = {r['rms']:.4f}")
            print(f"f0 = {r['f0']:.7e}")
            print(f"f1 = {r['f1']:.7e}")
            if a.lsb <= 0:
                raise BlockError("--lsb must be positive")
            kloc = (r["f1"] - r["f0"]) / a.lsb
            if not kloc > 0:
                raise BlockError(f"the frequency does not rise over the step: {r['f0']:.7e} -> "
                                 f"{r['f1']:.7e} Hz")
            print(f"kloc = {kloc:.6e}")
        elif a.cmd == "tco":
            tab = read_wrdata(a.table)
            r = tco_figures(column(tab, "time"), column(tab, "clk"), column(tab, "q"), a.vdd)
            print(f"tco_rise = {r['rise']:.4e}")
            print(f"tco_fall = {r['fall']:.4e}")
            print(f"tco = {r['tco']:.4e}")
        elif a.cmd == "detector":
            r = detector_figures(a.table, a.bbpfd)
            for k, v in r.items():
                print(f"{k} = {v:.6e}" if isinstance(v, float) else f"{k} = {v}")
    except (BlockError, TdcError, WaveError, OSError) as exc:
        print(f"measure.blocks: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
