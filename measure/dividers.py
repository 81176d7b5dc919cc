"""Edge counting for the feedback divider chain (the `dividers` bench).

The bench (benches/dividers.sp) runs one transient for each DCO-side input frequency of the plan
(plan_ghz: FREQS_GHZ and the corner's top, TOP_GHZ) and writes each to div_<k>.txt (ngspice
wrdata with names and one time scale). In each
run the counter's select lines s1 s0 step 00 (/4), 01 (/5), 10 (/6) after a reset. This module
decides, from the waveforms alone, whether the chain divides correctly at each ratio:

  * every output period of the first cml_div2 holds exactly 2 input rising edges, of the second
    exactly 2 of the first's, of the level shift exactly 1 of the second's;
  * every fb period holds exactly N rising edges of the counter clock and 4 N input edges, with
    at least MIN_PERIODS whole fb periods judged in each ratio's window;
  * fb is high for the number of counter clock edges its state sequence gives (2 of 4, 2 of 5,
    3 of 6): an inverted or wrongly sequenced output fails.

The bench also runs nine counters that are never reset, without the chain, in one recovery run
at the plan's top frequency (rec_0.txt), clocked at a quarter of it; each starts
from a state the bench sets (the plan RECOVERY: every state off the /4, /5 and /6 cycles once):
every whole fb period after their first RECOVER_CLOCKS clocks must hold N clocks with fb high
for the cycle's count, so a counter that is stuck off its cycle (a lock-up pair) fails. The
state read before the first clock edge must be the planned one, and the run's clock the
planned quarter of its frequency.

It prints fmax_ghz (the highest frequency of the unbroken run of passing points from the lowest),
and from the 2.0 GHz point the delay from a DCO-side edge to the fb rising edge, the CML outputs'
single-ended swing and high level, and each block's power; over all runs, the least and the
largest single-ended swing of the DCO-side input pair (the source must not swing more than the
DCO does at its weakest). Any file that is missing, garbled, or that lacks a vector, or a run
whose measured input (or recovery clock) frequency is not the planned one, raises: the script then exits non-zero.
It also exits non-zero (after printing every figure) when any recovery case fails.

Run as `python3 -m measure.dividers [DIR]` (DIR defaults to $SIGNOFF_DIR, else the current folder).
"""
import os
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata

# The plan: DCO-side input frequencies (GHz) swept upward from at or below the DCO's lowest
# frequency at every corner, through the three output frequencies, to the corner's top: at or
# above the extracted DCO's highest frequency there (band 7 code 255: 3.388 / 2.651 / 4.198 GHz
# at tt / slow / fast, the tuning bench in the CI script's run of e77a73c, 2026-12-20; slow keeps
# 2.8, past it), since the band search counts feedback edges in any band it tries.
# benches/dividers.sp runs the same list in the same order (div_0.txt is 1.0 GHz) and tells the
# corner by its vcc with the same bounds (VCC_SLOW_BELOW, VCC_FAST_ABOVE).
FREQS_GHZ = (1.0, 2.0, 2.4)
TOP_GHZ = {"slow": 2.8, "tt": 3.4, "fast": 4.2}
VCC_SLOW_BELOW = 2.44
VCC_FAST_ABOVE = 2.56


def corner_of(vcc):
    """The corner that the deck's vcc names (2.375, 2.5 and 2.625 V in the specification)."""
    if not np.isfinite(vcc) or vcc <= 0:
        raise DividerError(f"vcc {vcc} V names no corner")
    if vcc < VCC_SLOW_BELOW:
        return "slow"
    return "fast" if vcc > VCC_FAST_ABOVE else "tt"


def plan_ghz(vcc):
    """The chain's planned input frequencies at the corner that vcc names."""
    return FREQS_GHZ + (TOP_GHZ[corner_of(vcc)],)


# Counter ratio for each select code (s1, s0) and fb's high time in counter clock periods.
RATIOS = {(0, 0): 4, (0, 1): 5, (1, 0): 6}
HIGH_CLOCKS = {4: 2, 5: 2, 6: 3}
# Whole fb periods judged in each ratio's window (from the first fb rise after it opens).
MIN_PERIODS = 2
LOGIC_THRESHOLD = 0.5  # fraction of vdd for the CMOS nodes
# A select code held for less than this is the skew of two lines changing together, not a window.
MIN_WINDOW = 0.3e-9
# Each run's length, as benches/dividers.sp sets it: RUN_START + RUN_CYCLES input periods.
RUN_START = 2e-9
RUN_CYCLES = 198


# Recovery plan: the bench's nine never-reset counters XR1 .. XR9, one entry each, (s1, s0, A,
# B, C): the select code and the state the counter starts from; together every state outside the
# /4, /5 and /6 cycles (see off_cycle_states), each once. benches/dividers.sp holds the same plan
# in the same order. The counters run on their own (no chain) in one recovery run for each
# DCO-side frequency of the plan's top (plan_ghz), clocked at a quarter of it (the counter's highest
# clock rate in the sweep), written to rec_<kr>.txt and RECOVERY_CYCLES input periods long.
RECOVERY = (
    (0, 0, 0, 0, 0), (0, 0, 0, 1, 0), (0, 0, 1, 0, 1), (0, 0, 1, 1, 1),
    (0, 1, 0, 1, 0), (0, 1, 1, 0, 1), (0, 1, 1, 1, 1),
    (1, 0, 0, 1, 0), (1, 0, 1, 0, 1),
)
RECOVERY_CYCLES = 145
# Counter clocks allowed for reaching the cycle (the longest path from any state is 2 clocks),
# and the least number of whole fb periods judged after them.
RECOVER_CLOCKS = 6
RECOVER_MIN_PERIODS = 3


class DividerError(ValueError):
    """Waveforms that can't be judged as written."""


def crossings(t, v, level=0.0, direction=+1):
    """Times where v crosses `level` upward (direction=+1), downward (-1) or either way (0).

    Linear interpolation between samples. The time scale must increase and the arrays must have
    the same length; anything else raises DividerError.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise DividerError(f"time and signal must be 1-D of one length >= 2, got {t.shape} {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DividerError("NaN or infinite sample")
    if np.any(np.diff(t) < 0):
        raise DividerError("time scale goes backwards")
    if direction not in (-1, 0, 1):
        raise DividerError(f"direction must be -1, 0 or +1, got {direction}")
    a = v[:-1] - level
    b = v[1:] - level
    up = (a < 0) & (b >= 0)
    down = (a >= 0) & (b < 0)
    sel = up if direction > 0 else down if direction < 0 else (up | down)
    i = np.nonzero(sel)[0]
    dt = t[i + 1] - t[i]
    frac = np.where(b[i] != a[i], -a[i] / np.where(b[i] != a[i], b[i] - a[i], 1.0), 0.0)
    return t[i] + frac * dt


def counts_per_period(out_edges, in_edges, t_from=-np.inf, t_to=np.inf):
    """Number of input edges in each whole output period [e_k, e_k+1) inside [t_from, t_to]."""
    out_edges = np.asarray(out_edges, dtype=float)
    in_edges = np.asarray(in_edges, dtype=float)
    e = out_edges[(out_edges >= t_from) & (out_edges <= t_to)]
    if e.size < 2:
        return np.array([], dtype=int)
    lo = np.searchsorted(in_edges, e[:-1], side="left")
    hi = np.searchsorted(in_edges, e[1:], side="left")
    return hi - lo


def divides(out_edges, in_edges, ratio, t_from=-np.inf, t_to=np.inf, min_periods=MIN_PERIODS):
    """True where every whole output period in the window holds exactly `ratio` input edges.

    Fewer than `min_periods` whole periods in the window is a failure (a stalled output).
    The periods are counted between boundaries set midway between input edges: each output
    edge moved back by the output's common delay after its input edge, plus half an input
    period. An output edge that comes within a picosecond of an input edge (a chain delay near
    a whole number of input periods) would otherwise make the count flip between ratio and
    ratio +- 1 on simulator jitter alone; an output whose delay wanders by more than half an
    input period, a skipped or an extra edge still gives a wrong count.
    """
    if ratio < 1:
        raise DividerError(f"ratio must be >= 1, got {ratio}")
    out_edges = np.asarray(out_edges, dtype=float)
    in_edges = np.asarray(in_edges, dtype=float)
    e = out_edges[(out_edges >= t_from) & (out_edges <= t_to)]
    if e.size < 2 or in_edges.size < 2:
        return False
    tin = float(np.median(np.diff(in_edges)))
    k = np.searchsorted(in_edges, e, side="right") - 1
    if np.any(k < 0):
        return False                     # an output edge before the first input edge
    ph = e - in_edges[k]                 # delay after the latest input edge, 0 .. about tin
    dev = np.mod(ph - ph[0] + tin / 2, tin) - tin / 2
    delay = ph[0] + float(np.median(dev))
    c = counts_per_period(e - delay + tin / 2, in_edges)
    return bool(c.size >= min_periods and np.all(c == ratio))


def high_counts(out_rise, out_fall, clk_rise, t_from=-np.inf, t_to=np.inf):
    """Clock rising edges during the high part of each whole output period in the window."""
    out_rise = np.asarray(out_rise, dtype=float)
    out_fall = np.asarray(out_fall, dtype=float)
    clk_rise = np.asarray(clk_rise, dtype=float)
    r = out_rise[(out_rise >= t_from) & (out_rise <= t_to)]
    res = []
    for a, b in zip(r[:-1], r[1:]):
        f = out_fall[(out_fall > a) & (out_fall < b)]
        if f.size != 1:
            res.append(-1)  # not one clean high pulse in the period
            continue
        res.append(int(np.count_nonzero((clk_rise > a) & (clk_rise < f[0]))))
    return np.array(res, dtype=int)


def mode_windows(t, s0, s1, vdd):
    """[(ratio, t_start, t_end)] for each stretch of constant select code, in time order."""
    t = np.asarray(t, dtype=float)
    th = LOGIC_THRESHOLD * vdd
    b0 = np.asarray(s0) > th
    b1 = np.asarray(s1) > th
    code = b1.astype(int) * 2 + b0.astype(int)
    change = np.nonzero(np.diff(code) != 0)[0]
    starts = np.concatenate(([0], change + 1))
    ends = np.concatenate((change, [t.size - 1]))
    wins = []
    for s, e in zip(starts, ends):
        if t[e] - t[s] < MIN_WINDOW and 0 < s and e < t.size - 1:
            continue  # both lines in flight: neither the old code nor the new one
        key = (int(b1[s]), int(b0[s]))
        if key not in RATIOS:
            raise DividerError(f"select code s1 s0 = {key} has no ratio")
        if wins and wins[-1][0] == RATIOS[key]:
            wins[-1] = (wins[-1][0], wins[-1][1], t[e])  # the same code again after a skew glitch
        else:
            wins.append((RATIOS[key], t[s], t[e]))
    return wins


def judge_run(table, vdd):
    """Judge one run's table. Returns (fin_hz, {ratio: bool}, detail lines)."""
    t = column(table, "time")
    din = column(table, "v(inp)") - column(table, "v(inn)")
    d1 = column(table, "v(o1p)") - column(table, "v(o1n)")
    d2 = column(table, "v(o2p)") - column(table, "v(o2n)")
    c500 = column(table, "v(c500)")
    fb = column(table, "v(fb)")
    rstb = column(table, "v(rstb)")
    th = LOGIC_THRESHOLD * vdd
    e_in = crossings(t, din, 0.0, +1)
    if e_in.size < 8:
        raise DividerError(f"only {e_in.size} input edges: the stimulus is missing")
    fin = 1.0 / float(np.median(np.diff(e_in)))
    e1 = crossings(t, d1, 0.0, +1)
    e2 = crossings(t, d2, 0.0, +1)
    ec = crossings(t, c500, th, +1)
    fr = crossings(t, fb, th, +1)
    ff = crossings(t, fb, th, -1)
    rel = crossings(t, rstb, th, +1)
    if rel.size != 1:
        raise DividerError(f"expected one reset release, found {rel.size}")
    wins = mode_windows(t, column(table, "v(s0)"), column(table, "v(s1)"), vdd)
    if sorted(w[0] for w in wins) != sorted(RATIOS.values()):
        raise DividerError(f"select windows {[w[0] for w in wins]} do not cover /4, /5 and /6 once each")
    ok = {}
    lines = []
    tin = 1.0 / fin
    for n, a, b in wins:
        a = max(a, rel[0])
        # periods are judged from the first fb rise after the window opens: the period that
        # spans a change of the select code is not judged
        start = a
        cml_ok = (divides(e1, e_in, 2, a, b, min_periods=4 * n)
                  and divides(e2, e1, 2, a, b, min_periods=2 * n)
                  and divides(ec, e2, 1, a + 2 * tin, b, min_periods=2 * n))
        fb_ok = divides(fr, ec, n, start, b) and divides(fr, e_in, 4 * n, start, b)
        hc = high_counts(fr, ff, ec, start, b)
        duty_ok = hc.size >= MIN_PERIODS and bool(np.all(hc == HIGH_CLOCKS[n]))
        ok[n] = bool(cml_ok and fb_ok and duty_ok)
        lines.append(f"fin {fin / 1e9:.3f} GHz /{n}: cml {cml_ok} fb {fb_ok} "
                     f"counts {counts_per_period(fr, ec, start, b).tolist()} high {hc.tolist()}")
    return fin, ok, lines


# The edge of each stage's input that makes the edge traced at its output, as the circuits give
# them (names as in chain_stage_delays):
#   counter   fb rises a fixed delay after a rising edge of its clock c500 (circuits/div456.spice);
#   shift     c500 rises with the second divider's pair o2p - o2n (circuits/cml2cmos.spice);
#   div2_2    the second divider's slave latch tracks while its clock's inn side is high, so its
#             output toggles, rising or falling, after a falling crossing of o1p - o1n;
#   div2_1    the same for the first divider and the input pair inp - inn
#             (circuits/cml_div2.spice).
# The trace goes back from an fb rising edge to the last edge of that polarity before it, stage
# by stage. Edges of one polarity are one whole input period apart, so a stage's delay is found
# rightly up to one period of its input (a master-slave divider that divides correctly has its
# output changed within one input period; the counter's flop is the same). Taking crossings of
# either polarity instead would lose half a period wherever a stage is slower than half its
# input period.
CHAIN_STAGES = ("counter", "shift", "div2_2", "div2_1")


def chain_stage_delays(table, vdd, ratio=4):
    """{stage: delay (s)} along the trace of chain_delay, in CHAIN_STAGES order (fb end first).

    The second fb rising edge of the given ratio's window is traced back: the last c500 rise
    before it, the last rising crossing of o2p - o2n before that, the last falling crossing of
    o1p - o1n before that, the last falling crossing of inp - inn before that. Raises
    DividerError where a stage finds no earlier edge of its polarity.
    """
    t = column(table, "time")
    th = LOGIC_THRESHOLD * vdd
    din = column(table, "v(inp)") - column(table, "v(inn)")
    d1 = column(table, "v(o1p)") - column(table, "v(o1n)")
    d2 = column(table, "v(o2p)") - column(table, "v(o2n)")
    in_fall = crossings(t, din, 0.0, -1)
    o1_fall = crossings(t, d1, 0.0, -1)
    o2_rise = crossings(t, d2, 0.0, +1)
    ec = crossings(t, column(table, "v(c500)"), th, +1)
    fr = crossings(t, column(table, "v(fb)"), th, +1)
    wins = [w for w in mode_windows(t, column(table, "v(s0)"), column(table, "v(s1)"), vdd)
            if w[0] == ratio]
    if len(wins) != 1:
        raise DividerError(f"no single /{ratio} window")
    _, a, b = wins[0]
    f = fr[(fr > a) & (fr <= b)]
    if f.size < 2:
        raise DividerError(f"fewer than two fb edges in the /{ratio} window")
    x = f[1]
    out = {}
    for stage, edges, what in (("counter", ec, "c500 rise"), ("shift", o2_rise, "o2 rise"),
                               ("div2_2", o1_fall, "o1 fall"), ("div2_1", in_fall, "input fall")):
        prev = edges[edges < x]
        if prev.size == 0:
            raise DividerError(f"delay trace: no {what} before the {stage} stage's output edge "
                               f"at {x * 1e9:.4f} ns")
        out[stage] = x - prev[-1]
        x = prev[-1]
    return out


def chain_delay(table, vdd, ratio=4):
    """Delay from the DCO-side edge to the fb rising edge it causes, traced stage by stage.

    The sum of chain_stage_delays: from the input pair's falling crossing that starts it,
    through the first divider's output, the second's rising crossing and the counter clock's
    rise, to the second fb rising edge of the given ratio's window. Each stage's delay is right
    up to one period of its own input (see CHAIN_STAGES); a trace that finds no earlier edge
    raises.
    """
    return float(sum(chain_stage_delays(table, vdd, ratio).values()))


def block_powers(table, t_from, t_to):
    """Mean power (W) of each metered block over [t_from, t_to]."""
    t = column(table, "time")
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 10:
        raise DividerError("power window holds too few samples")
    vcc = float(np.mean(column(table, "v(vcc)")[m]))
    vdd = float(np.mean(column(table, "v(vdd)")[m]))

    def mean(name, v):
        i = column(table, name)[m]
        return v * float(np.trapezoid(i, t[m]) / (t[m][-1] - t[m][0]))

    p = {
        "bgr": mean("i(vmbg)", vcc),
        "cml_div2_1": mean("i(vmd1)", vcc),
        "cml_div2_2": mean("i(vmd2)", vcc),
        "cml2cmos": mean("i(vmls)", vcc) + mean("i(vmlv)", vdd),
        "div456": mean("i(vmdc)", vdd),
    }
    for k, v in p.items():
        if not v > 0:
            raise DividerError(f"{k} draws no power ({v} W): a meter is wired wrong")
    return p


def check_length(table, fin, path="table", start=RUN_START, cycles=RUN_CYCLES):
    """Raise where a run stopped before its planned end, start + cycles input periods (a
    transient that aborted); a chain run by default, a recovery run with start=0 and
    cycles=RECOVERY_CYCLES."""
    t = column(table, "time")
    want = start + cycles / fin
    if t[-1] < want * (1 - 1e-3):
        raise DividerError(f"{path}: run ends at {t[-1]:.4g} s, planned {want:.4g} s: it stopped")


def cml_levels(table, t_from):
    """Least and largest single-ended swing (V) of the two dividers' outputs after t_from, and
    the largest distance of their high level below vcc (V)."""
    t = column(table, "time")
    m = t >= t_from
    if np.count_nonzero(m) < 10:
        raise DividerError("level window holds too few samples")
    vcc = column(table, "v(vcc)")[m]
    swings = []
    below = []
    for name in ("v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)"):
        v = column(table, name)[m]
        swings.append(float(v.max() - v.min()))
        below.append(float(np.max(vcc) - v.max()))
    return min(swings), max(swings), max(below)


def input_swing(table, t_from):
    """Least and largest single-ended peak-to-peak swing (V) of inp and inn, each taken over
    every whole input period (between rising crossings of inp - inn) after t_from."""
    t = column(table, "time")
    p = column(table, "v(inp)")
    n = column(table, "v(inn)")
    e = crossings(t, p - n, 0.0, +1)
    e = e[e >= t_from]
    if e.size < 3:
        raise DividerError(f"only {e.size} input periods after {t_from:.3g} s: no input swing")
    idx = np.searchsorted(t, e)
    swings = []
    for a, b in zip(idx[:-1], idx[1:]):
        if b - a < 4:
            raise DividerError("an input period holds fewer than 4 samples")
        for v in (p, n):
            swings.append(float(v[a:b].max() - v[a:b].min()))
    return min(swings), max(swings)


def next_state(state, s1, s0):
    """The counter's next state (A, B, C) as circuits/div456.spice's logic gives it.

    B' = A, C' = B, A' = not(B (not A or not s1) or C (s0 or s1)): /4 A' = not B, /5 A' = not(B or
    C), /6 A' = not C and (A or not B), the /6 Johnson ring with its lock-up pair 010, 101 broken.
    """
    a, b, c = (int(bool(x)) for x in state)
    g = (b and ((not a) or (not s1))) or (c and (s0 or s1))
    return (int(not g), a, b)


def cycle_of(s1, s0, start=(0, 0, 1)):
    """The states of the cycle that `start` runs into, in order from its first state on it."""
    seen = []
    x = tuple(start)
    while x not in seen:
        seen.append(x)
        x = next_state(x, s1, s0)
    return seen[seen.index(x):]


def off_cycle_states(s1, s0):
    """Every state (A, B, C) not on the counter's cycle for this select code."""
    cyc = set(cycle_of(s1, s0))
    return [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1) if (a, b, c) not in cyc]


def judge_recovery(table, vdd, plan):
    """Judge the recovery instances of one run against its plan row.

    Returns ([bool for each instance], detail lines). A select level or starting state that is
    not the planned one raises DividerError: the bench and the plan disagree.
    """
    t = column(table, "time")
    th = LOGIC_THRESHOLD * vdd
    ck = crossings(t, column(table, "v(ckx)"), th, +1)
    if ck.size < RECOVER_CLOCKS + 2:
        raise DividerError(f"recovery clock has only {ck.size} rising edges")
    i0 = int(np.searchsorted(t, ck[0] - 0.1 * (ck[1] - ck[0]))) - 1
    if i0 < 0:
        raise DividerError("no sample before the recovery clock's first edge")
    res = []
    lines = []
    for k, (s1, s0, a, b, c) in enumerate(plan, start=1):
        got_s1 = int(np.median(column(table, f"v(r{k}s1)")) > th)
        got_s0 = int(np.median(column(table, f"v(r{k}s0)")) > th)
        if (got_s1, got_s0) != (s1, s0):
            raise DividerError(f"recovery instance {k}: select {got_s1}{got_s0}, the plan says {s1}{s0}")
        if (s1, s0) not in RATIOS:
            raise DividerError(f"recovery instance {k}: select {s1}{s0} has no ratio")
        n = RATIOS[(s1, s0)]
        st = (int(column(table, f"v(xr{k}.a)")[i0] > th),
              int(not column(table, f"v(xr{k}.nb)")[i0] > th),
              int(column(table, f"v(xr{k}.c)")[i0] > th))
        if st != (a, b, c):
            raise DividerError(f"recovery instance {k}: starts from {st}, the plan says {(a, b, c)}")
        fb = column(table, f"v(fbr{k})")
        fr = crossings(t, fb, th, +1)
        ff = crossings(t, fb, th, -1)
        start = ck[RECOVER_CLOCKS - 1]
        cnt = counts_per_period(fr, ck, start)
        hc = high_counts(fr, ff, ck, start)
        ok = bool(cnt.size >= RECOVER_MIN_PERIODS and np.all(cnt == n)
                  and hc.size >= RECOVER_MIN_PERIODS and np.all(hc == HIGH_CLOCKS[n]))
        res.append(ok)
        lines.append(f"recovery /{n} from {a}{b}{c}: {ok} counts {cnt.tolist()} high {hc.tolist()}")
    return res, lines


def recovery_clock(table, vdd):
    """Frequency (Hz) of a recovery run's counter clock ckx, from its rising edges."""
    t = column(table, "time")
    ck = crossings(t, column(table, "v(ckx)"), LOGIC_THRESHOLD * vdd, +1)
    if ck.size < 3:
        raise DividerError(f"recovery clock has only {ck.size} rising edges")
    return 1.0 / float(np.median(np.diff(ck)))


def fmax_of(passes):
    """Highest frequency of the unbroken run of passes from the lowest planned point (0 if none)."""
    best = 0.0
    for f, ok in passes:
        if not ok:
            break
        best = f
    return best


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd_env = os.environ.get("SIGNOFF_VDD")
    passes = []
    rec = []
    delay = None
    powers = None
    in_sw = []
    # the corner (and so the plan's top) from the first run's vcc, as the deck tells it
    first = read_wrdata(os.path.join(folder, "div_0.txt"))
    vcc = float(np.mean(column(first, "v(vcc)")))
    plan = plan_ghz(vcc)
    print(f"# vcc {vcc:.3f} V: the {corner_of(vcc)} corner's plan {' '.join(map(str, plan))} GHz")
    for k, f_plan in enumerate(plan):
        path = os.path.join(folder, f"div_{k}.txt")
        table = first if k == 0 else read_wrdata(path)
        vdd = float(np.mean(column(table, "v(vdd)")))
        if vdd_env is not None and abs(vdd - float(vdd_env)) > 0.01:
            raise DividerError(f"{path}: vdd {vdd} differs from the corner's {vdd_env}")
        check_length(table, f_plan * 1e9, path)
        fin, ok, lines = judge_run(table, vdd)
        if abs(fin / 1e9 - f_plan) > 0.01 * f_plan:
            raise DividerError(f"{path}: input runs at {fin / 1e9:.3f} GHz, the plan says {f_plan}")
        for ln in lines:
            print("# " + ln)
        passes.append((f_plan, all(ok.values())))
        in_sw.append(input_swing(table, RUN_START))
        if abs(f_plan - 2.0) < 1e-9:
            delay = chain_delay(table, vdd, 4)
            t = column(table, "time")
            powers = block_powers(table, 2e-9, float(t[-1]))
            levels = cml_levels(table, 5e-9)
    if delay is None or powers is None:
        raise DividerError("the plan has no 2.0 GHz point")
    for j, f_plan in enumerate(plan[-1:]):
        path = os.path.join(folder, f"rec_{j}.txt")
        table = read_wrdata(path)
        vdd = float(np.mean(column(table, "v(vdd)")))
        if vdd_env is not None and abs(vdd - float(vdd_env)) > 0.01:
            raise DividerError(f"{path}: vdd {vdd} differs from the corner's {vdd_env}")
        check_length(table, f_plan * 1e9, path, start=0.0, cycles=RECOVERY_CYCLES)
        fck = recovery_clock(table, vdd)
        if abs(4 * fck / 1e9 - f_plan) > 0.01 * f_plan:
            raise DividerError(f"{path}: the counters' clock runs at {fck / 1e6:.1f} MHz, the plan "
                               f"says a quarter of {f_plan} GHz")
        rok, rlines = judge_recovery(table, vdd, RECOVERY)
        for ln in rlines:
            print(f"# clock {fck / 1e6:.0f} MHz " + ln)
        rec += rok
    fmax = fmax_of(passes)
    print(f"# points {' '.join(f'{f}:{int(ok)}' for f, ok in passes)}")
    if fmax == plan[-1]:
        print("# every planned point passed: fmax_ghz is the top of the sweep, a lower bound")
    print(f"fmax_ghz = {fmax:.2f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"cml_swing_min_mv = {levels[0] * 1e3:.1f}")
    print(f"cml_swing_max_mv = {levels[1] * 1e3:.1f}")
    print(f"cml_high_below_vcc_mv = {levels[2] * 1e3:.1f}")
    for k, v in powers.items():
        print(f"power_{k}_mw = {v * 1e3:.3f}")
    print(f"input_swing_min_mv = {min(s[0] for s in in_sw) * 1e3:.1f}")
    print(f"input_swing_max_mv = {max(s[1] for s in in_sw) * 1e3:.1f}")
    nfail = len(rec) - sum(rec)
    print(f"recovery_cases = {len(rec)}")
    print(f"recovery_failures = {nfail}")
    if nfail:
        print(f"dividers: {nfail} of {len(rec)} recovery cases failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WaveError, DividerError, OSError) as exc:
        print(f"dividers: {exc}", file=sys.stderr)
        sys.exit(1)
