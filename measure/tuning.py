"""DCO tuning measurements: frequency from a differential waveform, band tables, band overlap,
the oscillator gain, and the band and fine code for a target frequency.

The tuning bench writes one wrdata table a point, tune_b<band>_c<code>.dat, holding `time` and
`vd` (the differential CML output). Frequencies are taken from the rising zero crossings of vd
after the start-up time is skipped; a waveform with too few crossings, with periods that still
drift, with too small a swing or with a decaying swing is an error, never a figure.

The figures (fmin_ghz, fmax_ghz, band_overlap_pct, kdco_mhz) need the whole table: codes 0 and
255 of each of the 8 bands; a table that lacks any of them fails, naming what is missing.

    python3 -m measure.tuning [DIR]            prints fmin_ghz, fmax_ghz, band_overlap_pct, kdco_mhz
                                               and, where DIR holds tune_push_lo.dat and
                                               tune_push_hi.dat, push_mhz_per_v
    python3 -m measure.tuning --pick 2.0 DIR   prints band and code for 2.0 GHz
    python3 -m measure.tuning --plot OUT.png LABEL=DIR ...
                                               draws each band's measured points (frequency
                                               against fine code, straight lines between them)
                                               of each run folder, one panel a folder

DIR defaults to $SIGNOFF_DIR. Every failure exits non-zero.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

from measure.edges import EdgeError, crossings
from measure.wave import WaveError, column, read_wrdata

FINE_MAX = 255          # highest fine code: 16 x 15 thermometer units + 15 LSB units
TSKIP_S = 2.0e-9        # start-up skipped before the crossings are used
MIN_CYCLES = 3          # complete periods needed after the skip
MAX_DRIFT = 0.005       # largest change of the mean period from the first to the second half
MAX_SPREAD = 0.05       # largest spread of single periods (time-step jitter), share of the mean
# Least peak-to-peak swing of the differential vd in every judged period, volts. The DCO's CML
# outputs swing 0.3 to 0.45 V single-ended (the CML interface), so their difference swings at
# least about 0.6 V peak-to-peak; 0.5 V leaves room for the sampled peaks and the weakest point
# (0.28 V single-ended, 0.56 V differential, at the fast corner's band 7 code 255). A record
# below it is a ring that did not start or has died, or a vector that is not the DCO's output;
# its zero crossings are noise or ringing, not a frequency.
MIN_SWING_VPP = 0.5
# Largest fall of the mean per-period swing from the first half of the judged periods to the
# second, as a share of the first: a steady oscillation holds its swing (the sampled peaks move
# by well under 1% at 25 samples a period), a ringing-down one loses it.
MAX_DECAY = 0.02
NBANDS = 8              # coarse bands 0 .. 7
STEP_HYSTERESIS = 0.1   # settling(): hysteresis of the step signal's edges, share of its swing

POINT_RE = re.compile(r"^tune_b(\d+)_c(\d+)\.dat$")


class TuningError(ValueError):
    """A tuning measurement that can't be made from what was given."""


def rising_crossings(t, v):
    """Times where v crosses zero going up, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise TuningError("time and value vectors must be one-dimensional, equal and not empty")
    if np.any(np.diff(t) <= 0):
        raise TuningError("time is not strictly rising")
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def period_swings(t, v, tc):
    """Peak-to-peak swing of the samples of v in each period [tc[k], tc[k + 1]]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.searchsorted(t, tc, side="left")
    out = []
    for a, b in zip(idx[:-1], idx[1:]):
        seg = v[a:b]
        out.append(float(seg.max() - seg.min()) if seg.size else 0.0)
    return np.array(out)


def frequency(t, v, tskip=TSKIP_S, min_cycles=MIN_CYCLES, max_drift=MAX_DRIFT,
              min_swing=MIN_SWING_VPP, max_decay=MAX_DECAY):
    """Frequency in Hz of a settled oscillation v(t), from its rising zero crossings after tskip.

    Settled means: the mean period of the first half of the crossings and that of the second
    half differ by at most max_drift, and no single period is off the mean by more than
    MAX_SPREAD (the simulator's time step makes single periods jitter a little). The oscillation
    must also be real and lasting: every judged period swings by at least min_swing volts peak
    to peak (see MIN_SWING_VPP), and the mean swing of the second half of the periods is at most
    max_decay below that of the first half (a ringing-down record is not a frequency)."""
    tc = rising_crossings(t, v)
    tc = tc[tc >= tskip]
    if len(tc) < min_cycles + 1:
        raise TuningError(f"{len(tc)} rising crossings after {tskip * 1e9:.2f} ns, "
                          f"need {min_cycles + 1}")
    per = np.diff(tc)
    half = len(per) // 2
    first, second = per[:half].mean() if half else per[0], per[-half:].mean() if half else per[-1]
    drift = abs(second - first) / per.mean()
    if drift > max_drift:
        raise TuningError(f"mean period still drifts by {drift * 100:.2f}% (not settled)")
    if np.max(np.abs(per - per.mean())) > MAX_SPREAD * per.mean():
        raise TuningError("single periods spread by more than "
                          f"{MAX_SPREAD * 100:.0f}% (not a steady oscillation)")
    sw = period_swings(t, v, tc)
    if sw.min() < min_swing:
        k = int(np.argmin(sw))
        raise TuningError(f"swing {sw[k]:.3g} V peak-to-peak in the period from "
                          f"{tc[k] * 1e9:.3f} ns is below {min_swing} V: not a running "
                          f"oscillation of the CML output")
    s_first = sw[:half].mean() if half else sw[0]
    s_second = sw[-half:].mean() if half else sw[-1]
    decay = (s_first - s_second) / s_first
    if decay > max_decay:
        raise TuningError(f"swing decays by {decay * 100:.2f}% from the first half of the "
                          f"periods to the second (ringing down, not a steady oscillation)")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def read_points(folder, tskip=TSKIP_S):
    """(band, code, f_ghz) for every tune_b*_c*.dat in folder, sorted by band and code."""
    if not os.path.isdir(folder):
        raise TuningError(f"{folder}: no such folder")
    points = []
    for name in sorted(os.listdir(folder)):
        m = POINT_RE.match(name)
        if not m:
            continue
        table = read_wrdata(os.path.join(folder, name))
        f = frequency(column(table, "time"), column(table, "vd"), tskip=tskip)
        points.append((int(m.group(1)), int(m.group(2)), f / 1e9))
    if not points:
        raise TuningError(f"{folder}: no tune_b<band>_c<code>.dat tables")
    return sorted(points)


def band_table(points):
    """{band: [(code, f), ...]} with codes rising; frequencies must rise with the code."""
    bands = {}
    for item in points:
        try:
            band, code, f = item
            band, code, f = int(band), int(code), float(f)
        except (TypeError, ValueError):
            raise TuningError(f"not a (band, code, frequency) triple: {item!r}") from None
        if not (0 <= code <= FINE_MAX) or band < 0 or not math.isfinite(f) or f <= 0:
            raise TuningError(f"out of range: band {band}, code {code}, frequency {f}")
        bands.setdefault(band, []).append((code, f))
    if not bands:
        raise TuningError("empty band table")
    for band, rows in bands.items():
        rows.sort()
        codes = [c for c, _ in rows]
        if len(set(codes)) != len(codes):
            raise TuningError(f"band {band}: a code measured twice")
        if len(rows) < 2:
            raise TuningError(f"band {band}: needs at least two codes")
        fs = [f for _, f in rows]
        if any(b <= a for a, b in zip(fs, fs[1:])):
            raise TuningError(f"band {band}: frequency does not rise with the code: {rows}")
    return bands


def full_table(points):
    """band_table(points), failing unless it holds codes 0 and FINE_MAX of each of the NBANDS
    bands (and no other band); the message names every missing band or end code."""
    bands = band_table(points)
    extra = sorted(b for b in bands if b >= NBANDS)
    if extra:
        raise TuningError(f"band {', '.join(map(str, extra))} is not one of the {NBANDS} bands "
                          f"0 .. {NBANDS - 1}")
    missing = []
    for band in range(NBANDS):
        if band not in bands:
            missing.append(f"band {band} (codes 0 and {FINE_MAX})")
            continue
        codes = {c for c, _ in bands[band]}
        for end in (0, FINE_MAX):
            if end not in codes:
                missing.append(f"band {band} code {end}")
    if missing:
        raise TuningError("the tuning table lacks " + ", ".join(missing)
                          + f": codes 0 and {FINE_MAX} of each of the {NBANDS} bands are needed")
    return bands


def band_overlaps(points):
    """[(band, band + 1, overlap_pct)] for the adjacent bands 0 .. 7; overlap as a share of the
    narrower band's fine range (negative: a gap). Each band's fine range runs from code 0 to
    code 255; a table without both end codes of every band fails (full_table)."""
    bands = full_table(points)
    keys = sorted(bands)
    out = []
    for lo, hi in zip(keys, keys[1:]):
        a0, a1 = bands[lo][0][1], bands[lo][-1][1]
        b0, b1 = bands[hi][0][1], bands[hi][-1][1]
        narrower = min(a1 - a0, b1 - b0)
        out.append((lo, hi, 100.0 * (min(a1, b1) - max(a0, b0)) / narrower))
    return out


def least_overlap(points):
    """The smallest adjacent-band overlap in percent."""
    return min(pct for _, _, pct in band_overlaps(points))


def pick_code(bands, f_target):
    """(band, code) for f_target: the band whose fine range best centres f_target and the fine
    code, a float, interpolated piecewise-linearly between the measured codes of that band.

    `bands` is an iterable of (band, fine code, frequency) measurements, in any order, frequency
    in the same unit as f_target. A band centres f_target best when the smaller distance from
    f_target to either end of its fine range, as a share of that range, is largest. A target
    outside every band is an error."""
    table = band_table(bands)
    f_target = float(f_target)
    best = None
    for band in sorted(table):
        rows = table[band]
        f0, f1 = rows[0][1], rows[-1][1]
        if not (f0 <= f_target <= f1):
            continue
        score = min(f_target - f0, f1 - f_target) / (f1 - f0)
        if best is None or score > best[0]:
            best = (score, band)
    if best is None:
        raise TuningError(f"{f_target} lies in no band's fine range")
    band = best[1]
    codes = np.array([c for c, _ in table[band]], dtype=float)
    fs = np.array([f for _, f in table[band]], dtype=float)
    return band, float(np.interp(f_target, fs, codes))


def kdco(points, f_target):
    """Oscillator gain at f_target, in frequency units per fine LSB: the slope of the measured
    segment of the picked band that holds f_target."""
    band, code = pick_code(points, f_target)
    rows = band_table(points)[band]
    for (c0, f0), (c1, f1) in zip(rows, rows[1:]):
        if c0 <= code <= c1:
            return (f1 - f0) / (c1 - c0)
    raise TuningError(f"code {code} outside band {band}'s measured codes")  # not reached


def figures(points, f_target=2.0):
    """The tuning bench's figures from (band, code, f_ghz) points; codes 0 and 255 of each of
    the 8 bands are needed (full_table): fmin is band 0 code 0, fmax band 7 code 255."""
    table = full_table(points)
    lowest, highest = 0, NBANDS - 1
    return {
        "fmin_ghz": table[lowest][0][1],
        "fmax_ghz": table[highest][-1][1],
        "band_overlap_pct": least_overlap(points),
        "kdco_mhz": 1000.0 * kdco(points, f_target),
    }


def pushing(lo, hi, tskip=TSKIP_S):
    """Supply pushing in Hz per volt from two records of the same point at two supplies: each a
    wrdata table with `time`, `vd` and `vs` (the supply). The supply must hold one value in each
    record and differ between them by at least 10 mV."""
    fs, vs = [], []
    for table in (lo, hi):
        t, v, s = column(table, "time"), column(table, "vd"), column(table, "vs")
        if np.ptp(s) > 1e-6:
            raise TuningError("the supply moves within a pushing record")
        fs.append(frequency(t, v, tskip=tskip))
        vs.append(float(s[0]))
    dv = vs[1] - vs[0]
    if abs(dv) < 0.01:
        raise TuningError(f"the two pushing records' supplies differ by {dv * 1e3:.2f} mV only")
    return (fs[1] - fs[0]) / dv


def settling(t, v, vstep, nwin=3, tol=0.1):
    """Frequency settling after each code step: [(edge_s, step_hz, settle_s)].

    The steps are the crossings of vstep (a code bit at a buffer output) through its mid level,
    rising and falling, with 10% of its swing as hysteresis (measure.edges): a crossing is one
    edge however the samples fall on it, also where a sample lies exactly at the mid level.
    Each period of v (rising zero crossings) gives a frequency at its end; the final value is the
    mean of the last `nwin` periods before the next step (or the end), the old value that of the
    last `nwin` periods before this step. Settled: every later period within tol x |step| of the
    final value; settle_s runs from the edge to the end of the last period outside that."""
    t = np.asarray(t, dtype=float)
    vstep = np.asarray(vstep, dtype=float)
    if vstep.shape != t.shape:
        raise TuningError("step vector and time differ in length")
    mid = 0.5 * (vstep.max() + vstep.min())
    if vstep.max() - vstep.min() < 0.1:
        raise TuningError("the step signal does not switch")
    h = STEP_HYSTERESIS * (vstep.max() - vstep.min())
    try:
        edges = np.sort(np.concatenate((crossings(t, vstep, mid, rising=True, hysteresis=h),
                                        crossings(t, vstep, mid, rising=False, hysteresis=h))))
    except EdgeError as exc:
        raise TuningError(f"step vector: {exc}") from None
    if len(edges) == 0:
        raise TuningError("no step edge")
    tc = rising_crossings(t, v)
    if len(tc) < 4:
        raise TuningError("too few periods")
    tend, freq = tc[1:], 1.0 / np.diff(tc)
    out = []
    bounds = list(edges) + [t[-1]]
    for i, edge in enumerate(edges):
        before = np.nonzero(tend < edge)[0][-nwin:]
        seg = np.nonzero((tend > edge) & (tend <= bounds[i + 1]))[0]
        after = seg[-nwin:]
        if len(before) < nwin or len(seg) < 2 * nwin:
            raise TuningError(f"step at {edge * 1e9:.2f} ns: too few periods before or after")
        f_old, f_new = freq[before].mean(), freq[after].mean()
        step = f_new - f_old
        noise = max(freq[before].std(), freq[after].std())
        if abs(step) < 5 * noise:
            raise TuningError(f"step at {edge * 1e9:.2f} ns: {step / 1e6:.2f} MHz is lost in "
                              f"{noise / 1e6:.2f} MHz of period jitter")
        off = seg[np.abs(freq[seg] - f_new) > tol * abs(step)]
        last_off = tend[off[-1]] if len(off) else tend[seg[0]]
        out.append((edge, step, last_off - edge))
    return out


def plot(out, runs, f_target=2.0, limits=(1.6, 2.4)):
    """runs: [(label, points)], points as read_points gives them, each a whole table
    (full_table); one panel a run, one line a band through its measured codes, the target and
    the range's limits as horizontal lines. Writes the PNG out."""
    if not runs:
        raise TuningError("no run to draw")
    tables = [(label, full_table(points)) for label, points in runs]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(tables), figsize=(3.0 * len(tables), 3.4), dpi=100,
                             sharey=True, squeeze=False)
    for ax, (label, bands) in zip(axes[0], tables):
        for band in sorted(bands):
            rows = bands[band]
            ax.plot([c for c, _ in rows], [f for _, f in rows], "o-", ms=2.5, lw=1,
                    label=f"band {band}")
        for f, style in [(f_target, "-"), (limits[0], ":"), (limits[1], ":")]:
            ax.axhline(f, color="k", lw=0.6, ls=style)
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("fine code")
        ax.set_xlim(0, FINE_MAX)
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.tuning", description=__doc__.split("\n")[0])
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--pick", type=float, metavar="F_GHZ", help="print band and code for F_GHZ")
    ap.add_argument("--target", type=float, default=2.0, help="frequency of kdco_mhz, GHz")
    ap.add_argument("--tskip-ns", type=float, default=TSKIP_S * 1e9)
    ap.add_argument("--plot", metavar="PNG", help="draw the folders given as LABEL=DIR into PNG")
    ap.add_argument("runs", nargs="*", metavar="LABEL=DIR", help="with --plot: the run folders")
    ap.add_argument("--settle", metavar="TABLE", help="settling after the code steps in TABLE "
                    "(wrdata: time, vd, vstep)")
    args = ap.parse_args(argv)
    if args.settle:
        try:
            table = read_wrdata(args.settle)
            res = settling(column(table, "time"), column(table, "vd"), column(table, "vstep"))
        except (TuningError, WaveError, OSError) as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
        for k, (edge, step, settle) in enumerate(res):
            print(f"# step {k}: edge {edge * 1e9:.3f} ns, {step / 1e6:+.1f} MHz")
            print(f"settle{k}_ns = {settle * 1e9:.4g}")
        return 0
    if args.plot:
        try:
            runs = []
            for item in ([args.folder] if args.folder else []) + args.runs:
                label, sep, folder = item.partition("=")
                if not sep or not label or not folder:
                    raise TuningError(f"{item!r} is not LABEL=DIR")
                runs.append((label, read_points(folder, tskip=args.tskip_ns * 1e-9)))
            plot(args.plot, runs, args.target)
        except (TuningError, WaveError, OSError) as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
        print(f"wrote {args.plot}: {len(runs)} runs")
        return 0
    if not args.folder:
        print("error: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        points = read_points(args.folder, tskip=args.tskip_ns * 1e-9)
        for band, code, f in points:
            print(f"# point band {band} code {code} f_ghz {f:.5f}")
        if args.pick is not None:
            band, code = pick_code(points, args.pick)
            print(f"band = {band}")
            print(f"code = {code:.3f}")
        else:
            for name, value in figures(points, args.target).items():
                print(f"{name} = {value:.6g}")
            push = [os.path.join(args.folder, f"tune_push_{side}.dat") for side in ("lo", "hi")]
            have = [os.path.exists(name) for name in push]
            if any(have) and not all(have):
                raise TuningError("one of tune_push_lo.dat and tune_push_hi.dat is missing")
            if all(have):
                k = pushing(*(read_wrdata(name) for name in push), tskip=args.tskip_ns * 1e-9)
                print(f"push_mhz_per_v = {k / 1e6:.6g}")
    except (TuningError, WaveError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
