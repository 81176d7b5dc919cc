"""What the closed-loop bench (benches/loop.tcl) measures before its transistor run.

presets: from the tuning deck's points at the bench's corner, the band and fine code for the
    target frequency and the integer preset code for a frequency `foff` above it, in the same
    band (the specification's lock row starts from preset codes 0.3% off frequency), with the
    oscillator gain there. The preset is interpolated between the measured codes of that band,
    or extrapolated from the nearest segment's slope.
edge: the first rising edge of a vector after a given time, at half its swing, with 10% of the
    swing as hysteresis (the feedback edge that the reference is phased against), and the mean
    period of the edges from that time on (the DCO's frequency at the preset is N over it).

freq: the settled frequency of a differential vector after a given time, from its rising zero
    crossings (measure/tuning.py's frequency(): settled means no drift of the mean period); the
    DCO's frequency at the preset, read from its divider output pair.

Command line (each prints `name = number` lines and exits 1 on any failure):
    python3 -m measure.loopbench presets DIR --target-ghz 2.0 --foff 0.003
    python3 -m measure.loopbench edge TABLE --vector 'v(fb)' --after-ns 25
    python3 -m measure.loopbench freq TABLE --vector vd --after-ns 4
"""
import argparse
import sys

import numpy as np

from measure.edges import clock_level, crossings
from measure.tuning import band_table, frequency, kdco, pick_code, read_points
from measure.wave import column, read_wrdata


class BenchError(ValueError):
    """A measurement the loop bench can't start from."""


def presets(points, f_target, foff):
    """{band, code, preset, kdco, f_preset} for f_target (any unit, as the points)."""
    if not np.isfinite(foff) or abs(foff) >= 0.05:
        raise BenchError(f"frequency offset {foff!r} is not a small ratio")
    band, code = pick_code(points, f_target)
    rows = band_table(points)[band]
    codes = np.array([c for c, _ in rows], dtype=float)
    fs = np.array([f for _, f in rows], dtype=float)
    f_preset = f_target * (1.0 + foff)
    k = np.searchsorted(fs, f_preset)
    k = min(max(k, 1), len(fs) - 1)          # the segment that holds f_preset, or the nearest
    slope = (fs[k] - fs[k - 1]) / (codes[k] - codes[k - 1])
    c_preset = codes[k - 1] + (f_preset - fs[k - 1]) / slope
    preset = int(round(c_preset))
    if not 0 <= preset <= 255:
        raise BenchError(f"preset code {c_preset:.1f} is outside the fine range of band {band}")
    return {"band": band, "code": code, "preset": preset, "kdco": kdco(points, f_target),
            "f_preset": fs[k - 1] + slope * (preset - codes[k - 1])}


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
    p = sub.add_parser("presets")
    p.add_argument("folder")
    p.add_argument("--target-ghz", type=float, required=True)
    p.add_argument("--foff", type=float, required=True)
    e = sub.add_parser("edge")
    e.add_argument("table")
    e.add_argument("--vector", required=True)
    e.add_argument("--after-ns", type=float, required=True)
    f = sub.add_parser("freq")
    f.add_argument("table")
    f.add_argument("--vector", required=True)
    f.add_argument("--after-ns", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "presets":
            r = presets(read_points(a.folder), a.target_ghz, a.foff)
            print(f"band = {r['band']}")
            print(f"code = {r['code']:.4f}")
            print(f"preset = {r['preset']}")
            print(f"kdco_mhz = {1000.0 * r['kdco']:.6g}")
            print(f"f_preset_ghz = {r['f_preset']:.6g}")
        elif a.cmd == "freq":
            tab = read_wrdata(a.table)
            f_hz = frequency(column(tab, "time"), column(tab, a.vector), tskip=a.after_ns * 1e-9)
            print(f"f_hz = {f_hz:.9e}")
        else:
            tab = read_wrdata(a.table)
            t, v = column(tab, "time"), column(tab, a.vector)
            print(f"edge_s = {first_edge(t, v, a.after_ns * 1e-9):.12e}")
            print(f"period_s = {mean_period(t, v, a.after_ns * 1e-9):.12e}")
    except (OSError, ValueError) as exc:
        print(f"measure.loopbench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
