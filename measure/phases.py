"""The eight output phases' spacing: the phases bench (benches/phases.sp).

The deck writes phases.dat (wrdata: time and v(clk0) .. v(clk7), the buffers' outputs, each loaded by
its next stage). Each phase's rising edges are the crossings of its own mid level ((min + max)
/ 2 over the record, with 10 % of its swing as hysteresis) after the start-up time is skipped.
clk0 .. clk7 must follow each other, one eighth of a period apart in that order (clk4 .. clk7 are
the inverted ring nodes of clk0 .. clk3). For each adjacent pair (clk7 to the next clk0 last) the
spacing is the mean, over every period of the record, of the time from a phase's edge to the
next phase's first edge after it; the error of a pair is its spacing less T / 8, with T the mean
period of all phases. Printed:

    f_ghz            the frequency, 1 / T
    spacing_err_ps   the largest |error| over the eight pairs
    spacing_min_ps, spacing_max_ps  the least and largest mean spacing

A record with a phase that does not switch, too few periods (fewer than MIN_PERIODS in every
phase), periods that drift by more than MAX_DRIFT, or phases out of order (a pair's spacing
outside 0 .. T / 4) is an error, never a figure.

    python3 -m measure.phases [DIR]      DIR holds phases.dat; default $SIGNOFF_DIR
"""
import os
import sys

import numpy as np

from measure.edges import EdgeError, clock_level, crossings
from measure.wave import WaveError, column, read_wrdata

NPHASES = 8
TSKIP_S = 8.0e-9          # start-up skipped (the ring and the buffers' self-bias settle)
MIN_PERIODS = 8
MAX_DRIFT = 0.002         # largest change of the mean period from the first half to the second
HYSTERESIS = 0.1          # share of a phase's swing


class PhaseError(ValueError):
    """A spacing that can't be measured from what was given."""


def rising_edges(t, v, tskip=TSKIP_S, name="clk"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= tskip
    if np.count_nonzero(keep) < 2:
        raise PhaseError(f"{name}: nothing after {tskip * 1e9:.3g} ns")
    try:
        mid, swing = clock_level(v[keep], name=name)
        return crossings(t[keep], v[keep], mid, rising=True, hysteresis=HYSTERESIS * swing)
    except EdgeError as exc:
        raise PhaseError(str(exc)) from None


def spacing(edges):
    """edges: NPHASES arrays of rising-edge times, clk0 first. Returns (T, spacings[NPHASES])."""
    if len(edges) != NPHASES:
        raise PhaseError(f"{len(edges)} phases, not {NPHASES}")
    periods = []
    for k, e in enumerate(edges):
        if len(e) < MIN_PERIODS + 1:
            raise PhaseError(f"clk{k}: {max(len(e) - 1, 0)} periods after the start-up skip, "
                             f"at least {MIN_PERIODS} are needed")
        d = np.diff(e)
        half = len(d) // 2
        drift = abs(d[half:].mean() - d[:half].mean()) / d.mean()
        if drift > MAX_DRIFT:
            raise PhaseError(f"clk{k}: the period drifts by {drift * 100:.3f} % (not settled)")
        periods.append(d.mean())
    T = float(np.mean(periods))
    out = np.empty(NPHASES)
    for k in range(NPHASES):
        a, b = edges[k], edges[(k + 1) % NPHASES]
        gaps = []
        for ta in a:
            later = b[b > ta]
            if later.size:
                gaps.append(later[0] - ta)
        if len(gaps) < MIN_PERIODS:
            raise PhaseError(f"clk{k} to clk{(k + 1) % NPHASES}: {len(gaps)} pairs of edges")
        g = float(np.mean(gaps))
        if not 0 < g < T / 4:
            raise PhaseError(f"clk{k} to clk{(k + 1) % NPHASES}: spacing {g * 1e12:.2f} ps "
                             f"outside 0 .. T/4 ({T / 4 * 1e12:.2f} ps): phases out of order")
        out[k] = g
    return T, out


def figures(table, tskip=TSKIP_S):
    t = column(table, "time")
    edges = [rising_edges(t, column(table, f"v(clk{k})"), tskip, f"clk{k}")
             for k in range(NPHASES)]
    T, sp = spacing(edges)
    err = sp - T / NPHASES
    return {"f_ghz": 1e-9 / T, "spacing_err_ps": float(np.max(np.abs(err))) * 1e12,
            "spacing_min_ps": float(sp.min()) * 1e12, "spacing_max_ps": float(sp.max()) * 1e12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        fig = figures(read_wrdata(os.path.join(folder, "phases.dat")))
    except (PhaseError, WaveError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
