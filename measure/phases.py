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
    spacing_sigma_ps the rms of the eight pairs' errors (they sum to zero, so this is their
                     standard deviation about zero with divisor 8)
    spacing_min_ps, spacing_max_ps  the least and largest mean spacing

A record with a phase that does not switch, too few periods (fewer than MIN_PERIODS in every
phase), periods that drift by more than MAX_DRIFT, or phases out of order (a pair's spacing
outside 0 .. T / 4) is an error, never a figure.

    python3 -m measure.phases [DIR]      DIR holds phases.dat; default $SIGNOFF_DIR

The split (a study of where the spacing error comes from, not a bench figure): a record of the
dco's inner nodes, phases_nodes.dat, holds for each phase k the nets along its path, the ring
node (p1 .. p4 for clk0 .. clk3, n1 .. n4 for clk4 .. clk7), its buffer's follower e(k+1), the
buffer's gate g and first inverter's output x, and clkk. At each level every phase's position is
the circular mean of its edge times (rising; falling at x, which the first inverter inverts)
less k T / 8, with the mean over the eight phases taken out; a level's spacing errors are the
differences of neighbouring positions (clk7 to clk0 last), the same errors that
spacing_err_ps takes at clk. Beside the path, ring_diff: the ring's differential crossings
(p - n rising for clk0 .. clk3, n - p for clk4 .. clk7). Over several records (mismatch samples) the split prints for each
level, and for each level's increment over the one before it (what that part of the path adds):

    sigma_phase_ps   per-phase position sigma: sqrt(sum of squared positions / (7 x records)),
                     unbiased for independent phases (one degree of freedom goes to the mean)
    sigma_spacing_ps the rms of all the records' spacing errors (8 x records values)
    worst_min_ps, worst_max_ps  the least and largest over the records of a record's largest
                     |spacing error|

    python3 -m measure.phases split DIR [DIR ...]   each DIR holds phases_nodes.dat
"""
import os
import re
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
            "spacing_sigma_ps": spacing_sigma(err) * 1e12,
            "spacing_min_ps": float(sp.min()) * 1e12, "spacing_max_ps": float(sp.max()) * 1e12}


def spacing_sigma(err):
    """The rms of a record's eight spacing errors (their mean is zero: the spacings fill T)."""
    err = np.asarray(err, dtype=float)
    if err.shape != (NPHASES,) or not np.all(np.isfinite(err)):
        raise PhaseError(f"spacing errors must be {NPHASES} finite numbers, got {err!r}")
    return float(np.sqrt(np.mean(err ** 2)))


# ---------------------------------------------------------------- the split along the path
RING = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
# (level, the vector of phase k, rising edges?) in the order of the path
LEVELS = [
    ("ring", lambda k: f"v(xdco.{RING[k]})", True),
    ("follower", lambda k: f"v(xdco.e{k + 1})", True),
    ("gate", lambda k: f"v(xdco.xb{k}.g)", True),
    ("first", lambda k: f"v(xdco.xb{k}.x)", False),
    ("clk", lambda k: f"v(clk{k})", True),
]
# each part's name differs from every level's, so that a part never takes a level's place
PARTS = {"follower": "follower stage", "gate": "coupling", "first": "first inverter",
         "clk": "second inverter"}


# where a buffer's first-stage output is a port of the buffer, the dco's net xK holds it
OTHER_NAMES = {r"v\(xdco\.xb(\d)\.x\)": r"v(xdco.x\1)"}


def _lookup(table, name):
    """A vector by name; a flattened extraction writes xdco.xb0_g for the schematic's xdco.xb0.g."""
    names = [name] + [re.sub(pat, rep, name) for pat, rep in OTHER_NAMES.items()
                      if re.fullmatch(pat, name)]
    for one in names:
        want = one.lower().replace("_", ".")
        for key in table:
            if key.lower().replace("_", ".") == want:
                return table[key]
    raise PhaseError(f"no vector {name!r}; the table has {sorted(table)[:12]} ...")


def edges_of(t, v, rising, tskip=TSKIP_S, name="node"):
    """Edges of one node after the skip: rising, or falling (the inverted wave's rising)."""
    v = np.asarray(v, dtype=float)
    return rising_edges(t, v if rising else -v, tskip, name)


def positions(edges, T):
    """Each phase's position: the circular mean of its edges less k T / 8, then the mean over
    the eight phases taken out. Returns (positions[NPHASES], their mean) in seconds."""
    if len(edges) != NPHASES:
        raise PhaseError(f"{len(edges)} phases, not {NPHASES}")
    if not T > 0:
        raise PhaseError(f"period {T!r} is not positive")
    c = np.empty(NPHASES)
    for k, e in enumerate(edges):
        if len(e) < MIN_PERIODS:
            raise PhaseError(f"phase {k}: {len(e)} edges, at least {MIN_PERIODS} are needed")
        z = np.mean(np.exp(2j * np.pi * (np.asarray(e) - k * T / NPHASES) / T))
        if abs(z) < 0.9:
            raise PhaseError(f"phase {k}: its edges do not hold one position (|mean| {abs(z):.2f})")
        c[k] = np.angle(z) * T / (2 * np.pi)
    rel = (c - c[0] + T / 2) % T - T / 2           # about phase 0, within half a period
    mean = float(np.mean(rel))
    return rel - mean, (c[0] + mean + T / 2) % T - T / 2


def errors_of(pos):
    """Spacing errors of neighbouring positions, clk7 to the next clk0 last."""
    pos = np.asarray(pos, dtype=float)
    return np.roll(pos, -1) - pos


def split(table, tskip=TSKIP_S):
    """One record's positions at each level: {level: (positions, mean position)}, and T."""
    t = column(table, "time")
    clk = [rising_edges(t, _lookup(table, f"v(clk{k})"), tskip, f"clk{k}") for k in range(NPHASES)]
    T, _ = spacing(clk)
    out = {}
    for level, vec, rising in LEVELS:
        e = [edges_of(t, _lookup(table, vec(k)), rising, tskip, vec(k)) for k in range(NPHASES)]
        out[level] = positions(e, T)
    # the ring's differential crossings: p - n rising for clk0 .. clk3, n - p for clk4 .. clk7
    e = []
    for k in range(NPHASES):
        a, b = RING[k], RING[(k + 4) % NPHASES]
        d = _lookup(table, f"v(xdco.{a})") - _lookup(table, f"v(xdco.{b})")
        e.append(edges_of(t, d, True, tskip, f"{a} - {b}"))
    out["ring_diff"] = positions(e, T)
    return out, T


def pooled(records):
    """records: a list of {level: positions} (seconds). Returns {name: figures in ps} for each
    level and for each part (a level's positions less the previous level's)."""
    if not records:
        raise PhaseError("no records to pool")
    sets = {}
    names = [level for level, _, _ in LEVELS]
    for i, level in enumerate(names):
        sets[level] = [np.asarray(r[level]) for r in records]
        if i:
            sets[PARTS[level]] = [np.asarray(r[level]) - np.asarray(r[names[i - 1]])
                                  for r in records]
    if all("ring_diff" in r for r in records):
        sets["ring_diff"] = [np.asarray(r["ring_diff"]) for r in records]
    out = {}
    for name, pos in sets.items():
        err = [errors_of(p) for p in pos]
        worst = [float(np.max(np.abs(e))) for e in err]
        out[name] = {
            "sigma_phase_ps": float(np.sqrt(sum(np.sum(p ** 2) for p in pos)
                                            / ((NPHASES - 1) * len(pos)))) * 1e12,
            "sigma_spacing_ps": float(np.sqrt(np.mean(np.concatenate(err) ** 2))) * 1e12,
            "worst_min_ps": min(worst) * 1e12, "worst_max_ps": max(worst) * 1e12}
    return out


def split_main(folders):
    records, delays = [], []
    for folder in folders:
        path = os.path.join(folder, "phases_nodes.dat")
        levels, T = split(read_wrdata(path))
        records.append({level: pos for level, (pos, _) in levels.items()})
        ring0 = levels["ring"][1]
        delays.append({level: ((mean - ring0 + T / 2) % T - T / 2) for level, (_, mean) in levels.items()})
        err = errors_of(levels["clk"][0])
        print(f"{folder}: f {1e-9 / T:.4f} GHz, clk worst {np.max(np.abs(err)) * 1e12:.2f} ps; "
              "worst |spacing error| by level: " + ", ".join(
                  f"{level} {np.max(np.abs(errors_of(pos))) * 1e12:.2f}"
                  for level, (pos, _) in levels.items()))
    print(f"{len(records)} records; mean delay after the ring node, ps: " + ", ".join(
        f"{level} {np.mean([d[level] for d in delays]) * 1e12:.1f}" for level in delays[0]))
    for name, fig in pooled(records).items():
        print(f"{name:16s} " + "  ".join(f"{key} = {value:.3f}" for key, value in fig.items()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "split":
        if len(argv) < 2:
            print("error: split needs at least one folder", file=sys.stderr)
            return 2
        try:
            split_main(argv[1:])
        except (PhaseError, WaveError, OSError) as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
        return 0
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
