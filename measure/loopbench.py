"""What the closed-loop bench (benches/loop.tcl) measures before its transistor run.

next, preset: the tuning search at the bench's corner. The tuning deck measures a few (band,
    fine code) points; `next` gives the band and the two codes to measure around the target
    frequency (a secant step on the DAC's unit count, see search_next), and `preset` gives the
    integer fine code in that band for the preset frequency (0.3% above the target: the
    specification's lock row starts from preset codes 0.3% off) and the oscillator gain there.
edge: the first rising edge of a vector after a given time, at half its swing, with 10% of the
    swing as hysteresis (the feedback edge that the reference is phased against), and the mean
    period of the edges from that time on (the DCO's frequency at the preset is N over it).
freq: the settled frequency of a differential vector after a given time, from its rising zero
    crossings (measure/tuning.py's frequency(): a steady oscillation with a real swing); the
    DCO's frequency at a tuning point or at the preset, read from its CML output pair.

Command line (each prints `name = number` lines and exits 1 on any failure):
    python3 -m measure.loopbench next POINTS --target-hz 2.006e9 --band-units 201
    python3 -m measure.loopbench preset POINTS --band 2 --target-hz 2.006e9
    python3 -m measure.loopbench edge TABLE --vector 'v(fb)' --after-ns 25
    python3 -m measure.loopbench freq TABLE --vector vd --after-ns 4
POINTS is a file of `band code f_hz` lines.
"""
import argparse
import sys

import numpy as np

from measure.edges import clock_level, crossings
from measure.tuning import FINE_MAX, frequency
from measure.wave import column, read_wrdata


class BenchError(ValueError):
    """A measurement the loop bench can't start from."""


def _points(points):
    """(band, code, f) triples as numbers, every code 0 .. 255 and every frequency positive."""
    out = []
    for item in points:
        try:
            band, code, f = item
            band, code, f = int(band), int(code), float(f)
        except (TypeError, ValueError):
            raise BenchError(f"not a (band, code, frequency) point: {item!r}") from None
        if band < 0 or not 0 <= code <= FINE_MAX or not np.isfinite(f) or f <= 0:
            raise BenchError(f"point out of range: band {band}, code {code}, frequency {f}")
        out.append((band, code, f))
    if len({(b, c) for b, c, _ in out}) != len(out):
        raise BenchError("a (band, code) point was measured twice")
    return out


def search_next(points, f_target, band_units, nbands=8, span=24):
    """(band, code_lo, code_hi): the two codes, span apart, to measure next around f_target.

    The DAC's itune share is a count of unit currents, u = band * band_units + code (see the
    dco_dac header), and the frequency rises with u. The two measured points nearest f_target
    give the secant estimate of u at f_target; the band is the one whose mid code (128) lies
    nearest that u, so that the preset sits well inside the band's fine range."""
    pts = _points(points)
    if len(pts) < 2:
        raise BenchError("the search needs two measured points to start from")
    if not (np.isfinite(band_units) and band_units > 0):
        raise BenchError(f"band_units {band_units!r} is not a positive count")
    us = sorted(((b * band_units + c, f) for b, c, f in pts), key=lambda p: abs(p[1] - f_target))
    other = next((p for p in us[1:] if p[0] != us[0][0]), None)
    if other is None:
        raise BenchError(f"every measured point has the same unit count {us[0][0]}: "
                         "no slope to start the search from")
    (u1, f1), (u2, f2) = us[0], other
    if (f2 - f1) * (u2 - u1) <= 0:
        raise BenchError(f"frequency does not rise with the code: u {u1} -> {f1:.6g}, "
                         f"u {u2} -> {f2:.6g}")
    u = u1 + (f_target - f1) * (u2 - u1) / (f2 - f1)
    band = int(np.clip(round((u - FINE_MAX / 2) / band_units), 0, nbands - 1))
    code = u - band * band_units
    lo = int(round(code - span / 2))
    lo = min(max(lo, 0), FINE_MAX - span)
    if not -span <= code <= FINE_MAX + span:
        raise BenchError(f"target at unit {u:.1f} lies outside every band's fine range "
                         f"(band {band} would need code {code:.1f})")
    return band, lo, lo + span


def search_preset(points, band, f_preset):
    """{preset, kdco, f_preset, extrapolated} in `band`, from its measured codes.

    The preset is the integer fine code nearest f_preset by linear interpolation between the
    two measured codes of the band that bracket it (or extrapolation from the nearest two);
    kdco is that segment's slope (frequency unit per LSB). `extrapolated` is how many codes the
    preset lies outside the measured span (0 inside)."""
    rows = sorted((c, f) for b, c, f in _points(points) if b == band)
    if len(rows) < 2:
        raise BenchError(f"band {band}: needs two measured codes, has {len(rows)}")
    codes = np.array([c for c, _ in rows], dtype=float)
    fs = np.array([f for _, f in rows], dtype=float)
    if np.any(np.diff(fs) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with the code: {rows}")
    k = int(np.clip(np.searchsorted(fs, f_preset), 1, len(fs) - 1))
    slope = (fs[k] - fs[k - 1]) / (codes[k] - codes[k - 1])
    c = codes[k - 1] + (f_preset - fs[k - 1]) / slope
    preset = int(round(c))
    if not 0 <= preset <= FINE_MAX:
        raise BenchError(f"preset code {c:.1f} is outside the fine range of band {band}")
    outside = max(codes[0] - preset, preset - codes[-1], 0.0)
    return {"preset": preset, "kdco": float(slope), "extrapolated": float(outside),
            "f_preset": float(fs[k - 1] + slope * (preset - codes[k - 1]))}


def read_point_lines(path):
    """(band, code, f_hz) triples from a file of `band code f_hz` lines (# starts a comment)."""
    pts = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 3:
                raise BenchError(f"{path}:{n}: not 'band code f_hz': {line!r}")
            try:
                pts.append((int(parts[0]), int(parts[1]), float(parts[2])))
            except ValueError:
                raise BenchError(f"{path}:{n}: not 'band code f_hz': {line!r}") from None
    if not pts:
        raise BenchError(f"{path}: no points")
    return pts


def first_edge(t, v, after):
    """Time of the first rising edge of v after `after`, at half its swing."""
    mid, swing = clock_level(v, "edge vector")
    e = crossings(t, v, mid, hysteresis=0.1 * swing)
    e = e[e > after]
    if e.size == 0:
        raise BenchError(f"no rising edge after {after:.4g} s")
    return float(e[0])


def mean_period(t, v, after):
    """Mean period of the rising edges of v after `after` (at least two edges)."""
    mid, swing = clock_level(v, "edge vector")
    e = crossings(t, v, mid, hysteresis=0.1 * swing)
    e = e[e > after]
    if e.size < 2:
        raise BenchError(f"{e.size} rising edges after {after:.4g} s; a period needs two")
    return float((e[-1] - e[0]) / (e.size - 1))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.loopbench")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("next")
    n.add_argument("points")
    n.add_argument("--target-hz", type=float, required=True)
    n.add_argument("--band-units", type=float, required=True)
    n.add_argument("--span", type=int, default=24)
    p = sub.add_parser("preset")
    p.add_argument("points")
    p.add_argument("--band", type=int, required=True)
    p.add_argument("--target-hz", type=float, required=True)
    e = sub.add_parser("edge")
    e.add_argument("table")
    e.add_argument("--vector", required=True)
    e.add_argument("--after-ns", type=float, required=True)
    e.add_argument("--no-period", action="store_true",
                   help="print the edge alone (the record may hold one edge after the time)")
    f = sub.add_parser("freq")
    f.add_argument("table")
    f.add_argument("--vector", required=True)
    f.add_argument("--after-ns", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "next":
            band, lo, hi = search_next(read_point_lines(a.points), a.target_hz, a.band_units,
                                       span=a.span)
            print(f"band = {band}")
            print(f"code_lo = {lo}")
            print(f"code_hi = {hi}")
        elif a.cmd == "preset":
            r = search_preset(read_point_lines(a.points), a.band, a.target_hz)
            print(f"preset = {r['preset']}")
            print(f"kdco_mhz = {r['kdco'] / 1e6:.6g}")
            print(f"f_preset_hz = {r['f_preset']:.9e}")
            print(f"extrapolated_codes = {r['extrapolated']:.0f}")
        elif a.cmd == "freq":
            tab = read_wrdata(a.table)
            f_hz = frequency(column(tab, "time"), column(tab, a.vector), tskip=a.after_ns * 1e-9)
            print(f"f_hz = {f_hz:.9e}")
        else:
            tab = read_wrdata(a.table)
            t, v = column(tab, "time"), column(tab, a.vector)
            print(f"edge_s = {first_edge(t, v, a.after_ns * 1e-9):.12e}")
            if not a.no_period:
                print(f"period_s = {mean_period(t, v, a.after_ns * 1e-9):.12e}")
    except (OSError, ValueError) as exc:
        print(f"measure.loopbench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
