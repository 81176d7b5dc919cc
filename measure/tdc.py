"""Figures of the Vernier TDC and the bang-bang PFD from the tdc bench's wrdata table.

The bench (benches/tdc.sp) runs one transient of many reference cycles, the feedback edge moving
against the reference edge from cycle to cycle, and writes `tdc.txt` with the vectors
`v(vdd) v(ref) v(fb) v(q0) .. v(q6)` and, where the BB-PFD is on the same inputs, `v(up) v(dn)`.

Each cycle:
  - the offset is t(fb rise) - t(ref rise) at the detector inputs, both taken at vdd/2 by linear
    interpolation between the simulator's time points;
  - the outputs are read where the logic reads them, `sample_ns` (5 ns) after the reference rising
    edge; a level is 1 above 0.8 vdd, 0 below 0.2 vdd, and anything between is an unclean level;
  - the settling time is the last output crossing of vdd/2 after the later of the two input edges
    and before the sample; `held` checks that no output crosses between the sample and the next
    reference rising edge.

Sweep order: the offsets may rise from cycle to cycle (an up-only sweep) or rise and then fall
over the same range (up, then down); the cycle of the largest offset closes the up sweep and opens
the down sweep. Any other order (a repeated offset, a second turn, a sweep that starts downward)
raises.

TDC figures: the transition k (k = 1 .. 7) is the offset at which the count of ones reaches k,
taken midway between the last sample below and the first sample at or above it. `step_ps` is
(transition 7 - transition 1) / 6, `centre_ps` is transition 4 (the 3 -> 4 step), `monotonic` is 1
only when every code is a clean thermometer (q0 .. q(n-1) set, the rest clear), the count never
falls as the offset rises, and every count 0 .. 7 appears. A code that falls with the offset
gives monotonic 0 and a negative step. A sweep that does not reach the counts 0 and 7 raises.
step_ps, centre_ps, t1_ps .. t7_ps, min_step_ps and max_step_ps come from the up sweep alone (the
same figures as an up-only sweep gives); monotonic is 1 only when the up sweep and, where there is
one, the down sweep (taken in order of offset) each pass. `hyst_ps`, printed only after an up and
down sweep, is the largest difference between transition k on the up sweep and on the down sweep
over k = 1 .. 7, counted where the readings prove it: each transition lies between the last offset
read below its count and the first read at or above it (its bracket, one grid step wide), and
hyst_ps is the largest distance between a transition's up and down brackets (0 where they
overlap). A sampler that remembers its previous decision moves the down sweep's transitions and
its brackets apart; a memoryless TDC reads 0 even where a transition lies on a grid point, which
noise of a fraction of a ps can read one grid step apart on the two sweeps. Shifts smaller than
one grid step (4 ps on the tdc bench) can't be told from that. `hyst_mid_ps` is the largest
difference of the brackets' midpoints (0 or one grid step for a memoryless TDC). valid_ns and
held are taken over every cycle of both sweeps.

The grid need not be even: a sweep may read its middle on a fine grid and its ends (the plateaus
of counts 0 and 7, the margin beyond the outermost transitions) on a coarser one. `bracket_ps` is
the widest bracket of the transitions read (both sweeps): the fine grid's step while every
transition lies in the fine part, more where one has moved into the coarse margin, whose reading
is then that much coarser (the transitions, step, hyst_ps and hyst_mid_ps are read to that
bracket).

BB-PFD figures: `bb_zero_ps` is the offset where the decision turns from dn to up (midway between
the largest offset read as dn and the smallest read as up), and `bb_clean` is 1 when every cycle
has exactly one of up, dn set at a clean level and every dn lies below every up.

`--bbpfd` reads the bbpfd bench's table instead (bbpfd.txt): `slow_right_pct` and
`fast_right_pct` are the shares of reference cycles whose decision points the right way when fb
runs slow (up expected) or fast (dn expected), and `fine_zero_ps`, `fine_clean` come from its
fine sweep near zero offset; `fine_rst_ps` and `fine_rst_width_ps` are the mean delay from the
later edge to the detector's reset (its inner net xbz.rst rising through vdd/2) and the reset's
width at vdd/2 over the fine sweep's cycles.

Spread over mismatch samples: `python3 -m measure.tdc --spread N RUNDIR` reads the tables of a
mismatch run of the tdc bench (`signoff sim ... tdc --samples N --out RUNDIR`: one folder a sample,
named `..._sample_K` for K = 1 .. N, each holding its tdc.txt), measures each as above and prints,
over the N samples (sample standard deviation, N - 1 in the denominator):
  samples         N
  step_ps         mean over the samples of each sample's mean step
  tK_mean_ps, tK_sigma_ps         mean and sigma of transition K's offset (K = 1 .. 7)
  tK_rel_sigma_ps sigma of transition K less the mean of the seven transitions of its own sample:
                  the transition's own spread once the shift common to the whole line (which
                  moves the centre, and no step) is taken out
  sK_sigma_ps     sigma of step K, transition K + 1 less transition K (K = 1 .. 6)
  sigma_max_ps, rel_sigma_max_ps  the largest tK_sigma_ps and tK_rel_sigma_ps
  rel_sigma_per_step              rel_sigma_max_ps / step_ps (1/6 = 0.167 puts a transition's three
                                  sigma at half a step)
  min_step_ps     the narrowest single step of any sample; monotonic 1 when every sample is
A sample folder missing, a table missing or unreadable, or another count of folders than N raises.

Run as `python3 -m measure.tdc [--bbpfd] [TABLE]`; TABLE defaults to $SIGNOFF_DIR/tdc.txt
(or bbpfd.txt). Any unreadable,
short or garbled input raises and the command exits non-zero.
"""
import glob
import os
import re
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata

NBITS = 7
SAMPLE_NS = 5.0
PAIR_NS = 2.5  # an fb edge is paired with the ref edge within this distance


class TdcError(ValueError):
    """A table from which the TDC figures can't be measured."""


def _time_and_vdd(table):
    """The table's time (strictly rising) and its mean v(vdd) (a CMOS supply), or an error."""
    t = column(table, "time")
    if np.any(np.diff(t) <= 0):
        raise TdcError("time is not strictly rising")
    vdd = float(np.mean(column(table, "v(vdd)")))
    if not 0.5 < vdd < 2.0:
        raise TdcError(f"v(vdd) = {vdd:.3f} V is no CMOS supply")
    return t, vdd


def crossings(t, v, level, rising=True):
    """Times where v crosses level (upward if rising, else downward), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise TdcError("crossings: time and value must be equal 1-D vectors of 2 or more points")
    a, b = v[:-1] - level, v[1:] - level
    if rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _level(t, v, at, vdd):
    """1, 0 or None (unclean) for v at time `at`."""
    x = float(np.interp(at, t, v))
    if x > 0.8 * vdd:
        return 1
    if x < 0.2 * vdd:
        return 0
    return None


def read_cycles(table, outputs, skip=2, sample_ns=SAMPLE_NS, ref="ref", fb="fb"):
    """Per-cycle records from a wrdata table.

    Returns a list of dicts: offset (s), levels {name: 1/0/None}, settle (s, or None when no
    output moved), held (bool). The first `skip` reference edges are start-up and are dropped.
    """
    t, vdd = _time_and_vdd(table)
    half = vdd / 2
    ref_r = crossings(t, column(table, f"v({ref})"), half)
    fb_r = crossings(t, column(table, f"v({fb})"), half)
    waves = {name: column(table, f"v({name})") for name in outputs}
    edges = {name: np.concatenate([crossings(t, w, half, True), crossings(t, w, half, False)])
             for name, w in waves.items()}
    allx = np.sort(np.concatenate(list(edges.values()))) if edges else np.array([])
    recs = []
    for k, tr in enumerate(ref_r):
        if k < skip:
            continue
        ts = tr + sample_ns * 1e-9
        if ts >= t[-1]:
            break
        if len(fb_r) == 0:
            raise TdcError("no feedback edge in the table")
        j = int(np.argmin(np.abs(fb_r - tr)))
        if abs(fb_r[j] - tr) > PAIR_NS * 1e-9:
            raise TdcError(f"reference edge at {tr * 1e9:.3f} ns has no feedback edge within "
                           f"{PAIR_NS} ns")
        later = max(tr, fb_r[j])
        nxt = ref_r[k + 1] if k + 1 < len(ref_r) else t[-1]
        moved = allx[(allx > later) & (allx <= ts)]
        after = allx[(allx > ts) & (allx < nxt)]
        recs.append({
            "offset": fb_r[j] - tr,
            "levels": {name: _level(t, waves[name], ts, vdd) for name in outputs},
            "settle": (moved[-1] - later) if len(moved) else None,
            "held": len(after) == 0,
        })
    if len(recs) < 10:
        raise TdcError(f"only {len(recs)} usable cycles in the table")
    return recs


def tdc_figures(offsets, codes):
    """step, centre (in the offsets' unit) and monotonic from offsets and 7-bit codes.

    codes: a sequence of 7-tuples of 1, 0 or None (an unclean level), q0 first.
    """
    off = np.asarray(offsets, dtype=float)
    if len(off) != len(codes) or len(off) < 10:
        raise TdcError("need ten or more offsets, each with its code")
    clean = True
    counts = []
    for c in codes:
        if len(c) != NBITS:
            raise TdcError(f"a code of {len(c)} bits, not {NBITS}")
        if any(b is None for b in c):
            clean = False
            counts.append(sum(1 for b in c if b))
            continue
        n = sum(c)
        if list(c) != [1] * n + [0] * (NBITS - n):
            clean = False
        counts.append(n)
    counts = np.asarray(counts)
    order = np.argsort(off, kind="stable")
    so, sc = off[order], counts[order]
    if sc.min() > 0 or sc.max() < NBITS:
        raise TdcError(f"the sweep reads counts {sc.min()} to {sc.max()}, not 0 to {NBITS}: "
                       "widen it")
    hi = so[sc >= 4].mean()
    lo = so[sc < 4].mean()
    rising = hi > lo
    trans = []
    brackets = []
    for k in range(1, NBITS + 1):
        below, above = so[sc < k], so[sc >= k]
        if rising:
            lo, hi = below.max(), above.min()
        else:
            lo, hi = above.max(), below.min()
        trans.append(0.5 * (lo + hi))
        brackets.append((float(min(lo, hi)), float(max(lo, hi))))
    step = (trans[-1] - trans[0]) / (NBITS - 1)
    mono = (clean and rising and bool(np.all(np.diff(sc) >= 0))
            and set(range(NBITS + 1)) <= set(sc.tolist()))
    steps = np.diff(trans)
    return {
        "step": step,
        "centre": trans[3],
        "monotonic": 1 if mono else 0,
        "min_step": float(steps.min()),
        "max_step": float(steps.max()),
        "transitions": trans,
        "brackets": brackets,
    }


def bb_figures(offsets, ups, dns):
    """Zero crossing and cleanliness of the BB-PFD decision (up for fb late, dn for fb early)."""
    off = np.asarray(offsets, dtype=float)
    if not len(off) == len(ups) == len(dns) or len(off) < 10:
        raise TdcError("need ten or more offsets, each with up and dn")
    clean = all(u is not None and d is not None and u + d == 1 for u, d in zip(ups, dns))
    up_off = off[[u == 1 for u in ups]]
    dn_off = off[[d == 1 and u != 1 for u, d in zip(ups, dns)]]
    if len(up_off) == 0 or len(dn_off) == 0:
        raise TdcError("the sweep never reads both up and dn: widen it or check the polarity")
    zero = 0.5 * (dn_off.max() + up_off.min())
    if dn_off.max() >= up_off.min():
        clean = False
    # the sign must be right at both ends of the sweep
    if np.mean(up_off) < np.mean(dn_off):
        clean = False
    return {"zero": zero, "clean": 1 if clean else 0}


def sample_levels(table, names, skip=1, sample_ns=SAMPLE_NS, ref="ref"):
    """Levels of `names` at each sample point (ref rising edge + sample_ns), start-up dropped."""
    t, vdd = _time_and_vdd(table)
    ref_r = crossings(t, column(table, f"v({ref})"), vdd / 2)
    waves = {n: column(table, f"v({n})") for n in names}
    out = []
    for tr in ref_r[skip:]:
        ts = tr + sample_ns * 1e-9
        if ts >= t[-1]:
            break
        out.append({n: _level(t, w, ts, vdd) for n, w in waves.items()})
    if len(out) < 10:
        raise TdcError(f"only {len(out)} sample points in the table")
    return out


def right_share(samples, right, wrong):
    """Per cent of samples where `right` is 1 and `wrong` is 0 (clean levels only count)."""
    if not samples:
        raise TdcError("no samples")
    good = sum(1 for s in samples if s[right] == 1 and s[wrong] == 0)
    return 100.0 * good / len(samples)


def reset_times(table, rst, ref="ref", fb="fb", skip=1):
    """[(delay, width)] in s, one a compared pair of edges: the BB-PFD's reset after the later
    of a reference edge and its paired feedback edge (rst's rising crossing of vdd/2 less that
    later edge) and how long rst stays above vdd/2. The first `skip` reference edges are
    start-up. A pair without a reset pulse within PAIR_NS of its later edge raises."""
    t, vdd = _time_and_vdd(table)
    half = vdd / 2
    ref_r = crossings(t, column(table, f"v({ref})"), half)
    fb_r = crossings(t, column(table, f"v({fb})"), half)
    w = column(table, f"v({rst})")
    r_up = crossings(t, w, half, True)
    r_dn = crossings(t, w, half, False)
    if len(fb_r) == 0:
        raise TdcError("no feedback edge in the table")
    out = []
    for tr in ref_r[skip:]:
        j = int(np.argmin(np.abs(fb_r - tr)))
        if abs(fb_r[j] - tr) > PAIR_NS * 1e-9:
            continue
        later = max(tr, fb_r[j])
        up = r_up[(r_up > later) & (r_up < later + PAIR_NS * 1e-9)]
        if len(up) == 0:
            if later + PAIR_NS * 1e-9 >= t[-1]:
                break
            raise TdcError(f"no reset within {PAIR_NS} ns of the later edge at "
                           f"{later * 1e9:.3f} ns")
        dn = r_dn[r_dn > up[0]]
        if len(dn) == 0:
            break
        out.append((float(up[0] - later), float(dn[0] - up[0])))
    if len(out) < 10:
        raise TdcError(f"only {len(out)} resets read in the table")
    return out


def measure_bbpfd(path):
    """Figures of the bbpfd design bench: frequency error both ways and a fine sweep near zero."""
    table = read_wrdata(path)
    slow = sample_levels(table, ["up_s", "dn_s"], ref="ref_s")
    fast = sample_levels(table, ["up_f", "dn_f"], ref="ref_f")
    recs = read_cycles(table, ["up_z", "dn_z"], skip=1, ref="ref_z", fb="fb_z")
    offs = [r["offset"] * 1e12 for r in recs]
    bb = bb_figures(offs, [r["levels"]["up_z"] for r in recs],
                    [r["levels"]["dn_z"] for r in recs])
    settle = [r["settle"] for r in recs if r["settle"] is not None]
    if not settle:
        raise TdcError("the BB-PFD outputs never moved in the fine sweep")
    rst = reset_times(table, "xbz.rst", ref="ref_z", fb="fb_z")
    return {
        "slow_right_pct": right_share(slow, "up_s", "dn_s"),
        "fast_right_pct": right_share(fast, "dn_f", "up_f"),
        "fine_zero_ps": bb["zero"],
        "fine_clean": bb["clean"],
        "fine_valid_ns": max(settle) * 1e9,
        "fine_held": 1 if all(r["held"] for r in recs) else 0,
        "fine_rst_ps": float(np.mean([d for d, _ in rst])) * 1e12,
        "fine_rst_width_ps": float(np.mean([w for _, w in rst])) * 1e12,
    }


def split_sweep(offsets):
    """(up, down) index lists of a sweep that rises, or rises and then falls; down is None for an
    up-only sweep. The cycle of the largest offset ends the up sweep and starts the down sweep."""
    off = np.asarray(offsets, dtype=float)
    if off.ndim != 1 or len(off) < 2:
        raise TdcError("a sweep needs two or more offsets")
    d = np.diff(off)
    if np.any(d == 0) or not np.all(np.isfinite(d)):
        raise TdcError("the sweep repeats an offset")
    if d[0] < 0:
        raise TdcError("the sweep starts downward: it must rise first")
    turns = np.nonzero(np.diff(np.sign(d)) != 0)[0]
    if len(turns) == 0:
        return list(range(len(off))), None
    if len(turns) > 1:
        raise TdcError(f"the sweep turns {len(turns)} times: only up, or up then down, is read")
    peak = int(turns[0]) + 1
    return list(range(peak + 1)), list(range(peak, len(off)))


def hysteresis(up_brackets, down_brackets):
    """(gap, mid) over the transitions, in the unit of the inputs.

    Each bracket is (last offset read below the count, first offset read at or above it) of one
    transition on one sweep; the transition lies inside it. gap is the largest distance between
    the up and the down bracket of a transition (0 where they overlap): the smallest shift
    between the two sweeps that the readings prove. mid is the largest |difference of the
    brackets' midpoints|, which a transition lying on a grid point can move by one grid step.
    """
    if len(up_brackets) != NBITS or len(down_brackets) != NBITS:
        raise TdcError(f"need {NBITS} transitions on each sweep")
    gap = mid = 0.0
    for (ul, uh), (dl, dh) in zip(up_brackets, down_brackets):
        if not (ul <= uh and dl <= dh):
            raise TdcError("a transition's bracket is reversed")
        gap = max(gap, max(ul, dl) - min(uh, dh), 0.0)
        mid = max(mid, abs(0.5 * (ul + uh) - 0.5 * (dl + dh)))
    return float(gap), float(mid)


def widest_bracket(brackets):
    """The widest (hi - lo) of the transitions' brackets: the grid where the transitions were read."""
    if not brackets:
        raise TdcError("no transition brackets")
    widths = [hi - lo for lo, hi in brackets]
    if min(widths) <= 0:
        raise TdcError("a transition's bracket is empty or reversed")
    return float(max(widths))


def measure(path):
    table = read_wrdata(path)
    has_bb = "v(up)" in table or "v(dn)" in table
    qs = [f"q{i}" for i in range(NBITS)]
    outs = qs + (["up", "dn"] if has_bb else [])
    recs = read_cycles(table, outs)
    offs = [r["offset"] * 1e12 for r in recs]
    codes = [tuple(r["levels"][q] for q in qs) for r in recs]
    up, down = split_sweep(offs)
    fig = tdc_figures([offs[i] for i in up], [codes[i] for i in up])
    fig_dn = None
    if down is not None:
        fig_dn = tdc_figures([offs[i] for i in down], [codes[i] for i in down])
    settle = [r["settle"] for r in recs if r["settle"] is not None]
    if not settle:
        raise TdcError("no output moved in any cycle")
    res = {
        "step_ps": fig["step"],
        "monotonic": fig["monotonic"] if fig_dn is None else min(fig["monotonic"],
                                                                 fig_dn["monotonic"]),
        "centre_ps": fig["centre"],
        "min_step_ps": fig["min_step"],
        "max_step_ps": fig["max_step"],
        "valid_ns": max(settle) * 1e9,
        "held": 1 if all(r["held"] for r in recs) else 0,
        "bracket_ps": widest_bracket(fig["brackets"] + (fig_dn["brackets"] if fig_dn else [])),
        "cycles": len(recs),
    }
    for k, tk in enumerate(fig["transitions"], start=1):
        res[f"t{k}_ps"] = tk
    if fig_dn is not None:
        res["hyst_ps"], res["hyst_mid_ps"] = hysteresis(fig["brackets"], fig_dn["brackets"])
        res["cycles_up"] = len(up)
        res["cycles_down"] = len(down)
    if has_bb:
        bb = bb_figures(offs, [r["levels"]["up"] for r in recs],
                        [r["levels"]["dn"] for r in recs])
        res["bb_zero_ps"] = bb["zero"]
        res["bb_clean"] = bb["clean"]
    return res


def spread(figures):
    """Figures over mismatch samples from each sample's figures (dicts as measure() returns).

    Needs two or more samples, each with step_ps, monotonic, min_step_ps and t1_ps .. t7_ps.
    """
    if len(figures) < 2:
        raise TdcError(f"{len(figures)} sample(s): a spread needs two or more")
    names = [f"t{k}_ps" for k in range(1, NBITS + 1)]
    for n, f in enumerate(figures, start=1):
        missing = [k for k in names + ["step_ps", "monotonic", "min_step_ps"] if k not in f]
        if missing:
            raise TdcError(f"sample {n} lacks {', '.join(missing)}")
    t = np.array([[float(f[k]) for k in names] for f in figures])
    if not np.all(np.isfinite(t)):
        raise TdcError("a transition is not a finite number")
    rel = t - t.mean(axis=1, keepdims=True)
    steps = np.diff(t, axis=1)
    step = float(np.mean([float(f["step_ps"]) for f in figures]))
    res = {"samples": len(figures), "step_ps": step}
    sig = t.std(axis=0, ddof=1)
    rsig = rel.std(axis=0, ddof=1)
    for k in range(NBITS):
        res[f"t{k + 1}_mean_ps"] = float(t[:, k].mean())
        res[f"t{k + 1}_sigma_ps"] = float(sig[k])
        res[f"t{k + 1}_rel_sigma_ps"] = float(rsig[k])
    for k, s in enumerate(steps.std(axis=0, ddof=1), start=1):
        res[f"s{k}_sigma_ps"] = float(s)
    res["sigma_max_ps"] = float(sig.max())
    res["rel_sigma_max_ps"] = float(rsig.max())
    res["rel_sigma_per_step"] = float(rsig.max()) / step if step > 0 else float("inf")
    res["min_step_ps"] = float(min(float(f["min_step_ps"]) for f in figures))
    res["monotonic"] = min(int(f["monotonic"]) for f in figures)
    return res


def sample_tables(rundir, count):
    """The tdc.txt of samples 1 .. count under rundir (one folder ..._sample_K each), in order."""
    if count < 2:
        raise TdcError(f"--spread {count}: a spread needs two or more samples")
    if not os.path.isdir(rundir):
        raise TdcError(f"{rundir}: no such folder")
    found = {}
    for d in glob.glob(os.path.join(rundir, "**", "*_sample_*"), recursive=True):
        m = re.search(r"_sample_(\d+)$", d)
        if m and os.path.isdir(d):
            k = int(m.group(1))
            if k in found:
                raise TdcError(f"sample {k} twice under {rundir}")
            found[k] = d
    want = set(range(1, count + 1))
    if set(found) != want:
        lack = sorted(want - set(found))
        extra = sorted(set(found) - want)
        raise TdcError(f"{rundir}: samples {sorted(found)} found, want 1 .. {count}"
                       + (f" (missing {lack})" if lack else "")
                       + (f" (unexpected {extra})" if extra else ""))
    return [os.path.join(found[k], "tdc.txt") for k in range(1, count + 1)]


def main(argv):
    args = list(argv[1:])
    if args and args[0] == "--spread":
        if len(args) != 3:
            raise TdcError("usage: python3 -m measure.tdc --spread N RUNDIR")
        try:
            count = int(args[1])
        except ValueError:
            raise TdcError(f"--spread {args[1]!r}: not a count") from None
        figs = [measure(p) for p in sample_tables(args[2], count)]
        for k, f in enumerate(figs, start=1):
            line = " ".join(f"{x:.2f}" for x in (f[f"t{j}_ps"] for j in range(1, NBITS + 1)))
            print(f"* sample {k}: step {f['step_ps']:.2f} ps, min step {f['min_step_ps']:.2f} ps, "
                  f"monotonic {f['monotonic']}, t1 .. t7 {line} ps")
        res = spread(figs)
        for name, val in res.items():
            print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
        return 0
    bbpfd = "--bbpfd" in args
    args = [a for a in args if a != "--bbpfd"]
    if len(args) > 1:
        raise TdcError("usage: python3 -m measure.tdc [--bbpfd] [TABLE]")
    if args:
        path = args[0]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            raise TdcError("no table given and SIGNOFF_DIR is not set")
        path = os.path.join(d, "bbpfd.txt" if bbpfd else "tdc.txt")
    res = measure_bbpfd(path) if bbpfd else measure(path)
    for name, val in res.items():
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TdcError, WaveError, OSError) as exc:
        print(f"measure.tdc: {exc}", file=sys.stderr)
        sys.exit(1)
