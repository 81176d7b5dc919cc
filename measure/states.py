"""Figures of the states benches (benches/states.toml): bandgap start-up, supply ramps of the level
shifter, the BB-PFD's wake from standby, the IP's standby currents and the divider chain's
restart.

Each bench writes one wrdata table into its run folder ($SIGNOFF_DIR); `python3 -m measure.states
KIND [TABLE]` (KIND: bgr, ramps, wake, restart, standby, divrestart) reads it, prints `name = number` lines and writes
the same figures, with the run's corner and temperature, to figures.json beside the table.
`python3 -m measure.states gather BENCH FOLDER POINTS` reads every figures.json that `signoff
sim --out FOLDER` left for BENCH, fails unless there are exactly POINTS of them, and prints each
figure's least and greatest value with the runs that gave them, then a table of every run.

bgr (benches/bgr_startup.sp): instances r (100 us ramp), f (100 ns ramp), b05 b10 b15 b20
  (brown-outs to 0.5 .. 2.0 V from 20 to 30.1 us), s05 (to 0.5 V from 20 to 20.5 us). For each:
  - final currents: the time-weighted means of ib_div and ib_dac over the last 5 us;
  - settle_us_K: the time, after vcc is back at its final value (100 us, 0.1 us, 30.1 us,
    20.5 us), from which both currents stay within 1 % of their final values to the end (entry
    into the band interpolated between samples; negative where the currents were within 1 %
    before vcc had reached its final value);
  - started_K: 1 where both final currents lie within 1 % of the running state (the brown-out
    instances' currents before their dip, 15 to 20 us, after their own start from a 100 ns ramp:
    the same circuit at the same vcc) and
    above 10 uA, else 0; settled_K: 1 where the band was entered before the last 5 us;
  - vce_v_K: the largest Vce of XQ3, XQ4 and XQ6 over the run (vce3_v_K, vce4_v_K, vce6_v_K each);
  - overshoot_pct_K: the highest either current reached after the event, over the running
    state's (over its own final values where the DC point is not running; 0 where both are 0).
  Over all: worst_settle_us, started_all, dc_running (the running state is above 10 uA), the
  PTAT current v(e6)/R2 and CTAT current v(x)/R1 of b10 before its dip (R from the replicas'
  currents), ptat_formula_ua = (kT/q) ln 8 / R2 at the run's temperature, the largest Vce of
  XQ3, XQ4, XQ6 over the run (vce_max_v) and over the last 5 us (vce_static_v).

ramps (benches/supply_ramps.sp): copies c10 c15 c20 c30 c1000 (vcc first) and d10 .. d1000 (vdd first),
  the number being the ramp time in ns. For each: gox_v_K, the largest voltage across a
  thin-oxide gate (the self-biased inverter's gate g to vss, vdd or its output y; the second
  inverter's gate y to vss, vdd or its output; the tail switch's gate en to vss or its drain st);
  tox_v_K, the same with the devices' drain-source voltages added; gmax_v_K and gmin_v_K, the
  highest and lowest v(g); vce_v_K, the largest Vce of XQA (ca - t), XQB (cb - t) and XQT
  (t - et). Over all: the worst of each, vce_on_v (the largest Vce from 2.25 to 2.35 us, both
  supplies up and en high in every copy), and accept_ramp_ns, the shortest ramp time at and
  above which every copy keeps gox and tox within TOX_MAX_V and Vce within VCE_MAX_V, with
  ramp_passes = 1; where no ramp time does, ramp_passes = 0 and accept_ramp_ns = -1.

wake (benches/bbpfd_wake.sp): detectors m33 m19 m034 p03 p17. A decision is read where the logic
  samples it: at the reference's falling crossing of vdd/2 after the compared reference edge (the
  reference rising edge nearest the fb rising edge); a level is 1 above 0.8 vdd, 0 below 0.2 vdd.
  It is right when exactly one of up, dn is 1 at a clean level and up = 1 means fb came later.
  For each detector: offset_ps_K (first fb edge after the wake less its compared reference edge),
  first_ok_K (its decision right), wrong8_K (wrong decisions among the first 8), pre_ok_K (the
  three cycles before standby all right), resets_K and flips_K (reset pulses and up/dn crossings
  during the standby), bd_min_v_K (the fb flop's armed edge node's lowest level during the
  standby), b_min_v_K (the lowest level of an armed edge node, bu or bd, as its clock starts to
  rise: at the clock's rising crossing of 0.2 vdd, wherever the node is above vdd/2 there; from
  10 ns on, since the first edges find the nodes at the operating point's levels). Over
  all: first_ok_all, wrong8_max, resets_all, b_min_v, bd_min_v, vdd_v.

restart (benches/bbpfd_restart.sp, the sign-off bench bbpfd_wake): detectors m42 m33 m19 m034
  m004 p03 p17 p25, fb stopped and en low from 25 to 51 ns, then en released and the first fb edge
  RESTART_DETECTORS[K] from the reference edge at 61 ns. Decisions read as for wake. For each
  detector: offset_ps_K, first_ok_K, wrong8_K, pre_ok_K. Over all: first_ok_all and wrong_first,
  the most wrong decisions among the first 8 after the restart in any detector (the row's
  figure). It fails where en is not low through the stop or not high from a nanosecond before
  the first fb edge, where the first fb edge lies more than 0.1 ns from its detector's offset
  (the deck changed without this table), or where a decision before the stop is wrong.

standby (benches/standby.sp): each block's supply current (uA) as the mean over two reference
  cycles with ref running (140 to 160 ns: the standby as it is), their sums (ip_vcc_ua,
  ip_vdd_ua) and the power (ip_mw); the power before ref starts (100 to 120 ns, quiet_ip_mw); the
  top netlist's copy then (pll_vcc_ua, pll_vdd_ua) must agree with the blocks' sums within 0.2 %
  or 1 uA, else the measurement fails; the level shifter's largest HBT Vce (ls_vce_v) and where
  its self-biased inverter (ls_g_v, ls_y_v) and the ring's first output buffer (buf_g_v,
  buf_x_v) rest, over 140 to 160 ns.

Any missing file or vector, garbled table, too short a record or a figure that can't be formed
raises StatesError (or WaveError), and the command exits non-zero.
divrestart (benches/restart.sp): the divider chain restarted 14 times from the DC standby state. Every
  release is a rising crossing of en_div at its buffer's input (endx, vdd/2); its off-time is the
  time from the fall before it (none for the first, the DC start: "dc"), and it is a standby
  where en_dco (edx) was low during that time, else a learning restart. For each release k (in
  order, named dc, l20_J, sT_J by kind and order, T the standby's off-time to 10 ns: s100_J,
  s1000_J): twake_ns_K, the first fb rising crossing
  (vdd/2) after it less the release; phase_ps_K, the release less the source pair's last rising
  zero crossing before it (the release phase on the DCO's grid); grid_ns_K = twake + phase, the
  first fb edge from that source edge; d1_ns_K, d2_ns_K, c500_ns_K, the first output crossing of
  each divider pair (either way) and the first c500 rise after the release (the chain's start,
  stage by stage); count_ok_K, 1 where fb stayed low while en_div was low and every later fb
  period before the next fall holds NDIV source periods (within RESTART_PERIOD_TOL of a period;
  the chain's delay still settles by tens of ps after a restart), at least two of them. Over all: twake_min_ns, twake_max_ns, twake_spread_ps, offtime_spread_ps (the
  widest spread of twake among releases at the same phase, within 5 ps: over off-times alone),
  grid_min_ns, grid_max_ns, grid_levels (the distinct values of grid_ns, to a quarter source
  period: 1 where every first fb edge comes from the same source edge, 2 where the phase moves
  it to the next), grid_level_spread_ps (the widest spread of grid_ns within one level),
  count_ok_all, releases.
"""
import glob
import json
import math
import os
import sys

import numpy as np

from measure.edges import EdgeError, crossings
from measure.wave import WaveError, column, read_wrdata

K_OVER_Q = 8.617333262e-5  # V/K
TOX_MAX_V = 1.5   # the kit's sg13_lv model card: largest drain-source voltage
VCE_MAX_V = 1.6   # the kit's npn13G2 model: vce_max
SETTLE_TOL = 0.01
RUNNING_MIN_A = 10e-6


class StatesError(ValueError):
    """A table or a record that the states figures can't be made from."""


class NotSettled(StatesError):
    """A signal still outside its band at the record's end."""


# ---- helpers ----

def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t1 > t0:
        raise StatesError(f"empty window {t0!r} .. {t1!r}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise StatesError(f"window {t0:.4g} .. {t1:.4g} s lies outside the record "
                          f"{t[0]:.4g} .. {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0)) if hasattr(np, "trapezoid") else \
        float(np.trapz(yy, tt) / (t1 - t0))


def window_max(t, y, t0, t1):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if not sel.any():
        raise StatesError(f"no sample in {t0:.4g} .. {t1:.4g} s")
    return float(y[sel].max())


def band_entry(t, y, final, tol):
    """The time from which |y - final| <= tol |final| holds to the end of the record.

    Interpolated between the last sample outside the band and the next; t[0] where every
    sample lies inside. Raises where the last sample lies outside (the band never held).
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size:
        raise StatesError("too short or unequal record for a settling time")
    if not final or not math.isfinite(final):
        raise StatesError(f"final value {final!r} gives no band")
    excess = np.abs(y - final) - tol * abs(final)
    out = np.flatnonzero(excess > 0)
    if out.size == 0:
        return float(t[0])
    i = int(out[-1])
    if i == t.size - 1:
        raise NotSettled("the last sample lies outside the band: not settled")
    e0, e1 = excess[i], excess[i + 1]
    return float(t[i] + (t[i + 1] - t[i]) * e0 / (e0 - e1))


def level(v, vdd):
    """1 above 0.8 vdd, 0 below 0.2 vdd, None between."""
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    return None


def _need(table, names):
    return {n: column(table, n) for n in names}


def _finite(figs):
    for k, v in figs.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise StatesError(f"figure {k} is not finite ({v!r})")
    return figs


# ---- bgr start-up ----

BGR_INSTANCES = {
    # name: (event start, supply at its final value again), seconds
    "r": (0.0, 100e-6),
    "f": (0.0, 100e-9),
    "b05": (20e-6, 30.1e-6),
    "b10": (20e-6, 30.1e-6),
    "b15": (20e-6, 30.1e-6),
    "b20": (20e-6, 30.1e-6),
    "s05": (20e-6, 20.5e-6),
}
BGR_PRE = (15e-6, 20e-6)       # the brown-out instances before their dip
BGR_FINAL_S = 5e-6             # the final values' window, at the record's end
R2_REPLICA_V = 0.054
R1_REPLICA_V = 0.8


def bgr_figures(table, temp_c):
    t = column(table, "time")
    end = float(t[-1])
    if end < 120e-6:
        raise StatesError(f"record ends at {end:.4g} s, before 120 us: too short for the 100 us ramp")
    f0, f1 = end - BGR_FINAL_S, end
    figs = {}
    # the running state: the brown-out instances before their dip
    pre = {}
    for k in ("b05", "b10", "b15", "b20", "s05"):
        pre[k] = (window_mean(t, column(table, f"i(vmdiv_{k})"), *BGR_PRE),
                  window_mean(t, column(table, f"i(vmdac_{k})"), *BGR_PRE))
    ref_div = float(np.median([p[0] for p in pre.values()]))
    ref_dac = float(np.median([p[1] for p in pre.values()]))
    dc_running = int(ref_div > RUNNING_MIN_A and ref_dac > RUNNING_MIN_A)
    figs["dc_running"] = dc_running
    figs["idiv_dc_ua"] = ref_div * 1e6
    figs["idac_dc_ua"] = ref_dac * 1e6
    worst, started_all = -math.inf, 1
    vce_max, vce_static = -math.inf, -math.inf
    for k, (t_evt, t_final) in BGR_INSTANCES.items():
        idiv = column(table, f"i(vmdiv_{k})")
        idac = column(table, f"i(vmdac_{k})")
        fdiv = window_mean(t, idiv, f0, f1)
        fdac = window_mean(t, idac, f0, f1)
        if k in pre:
            rdiv, rdac = pre[k]
        else:
            rdiv, rdac = ref_div, ref_dac
        started = int(fdiv > RUNNING_MIN_A and fdac > RUNNING_MIN_A
                      and abs(fdiv - rdiv) <= SETTLE_TOL * abs(rdiv)
                      and abs(fdac - rdac) <= SETTLE_TOL * abs(rdac))
        t_in, settled = end, 0
        if fdiv > RUNNING_MIN_A and fdac > RUNNING_MIN_A:
            try:
                t_in = max(band_entry(t, idiv, fdiv, SETTLE_TOL),
                           band_entry(t, idac, fdac, SETTLE_TOL))
                settled = int(t_in < f0)
            except NotSettled:
                pass  # still moving at the record's end: not settled, counted as the end
        settle = (t_in - t_final) * 1e6
        # over the running state (over the final values where the DC point itself is not running)
        ddiv, ddac = (rdiv, rdac) if dc_running else (fdiv, fdac)
        over = max(window_max(t, idiv, t_evt, end) / ddiv, window_max(t, idac, t_evt, end) / ddac) \
            if ddiv > 0 and ddac > 0 else 1.0
        figs[f"settle_us_{k}"] = settle
        figs[f"settled_{k}"] = settled
        figs[f"started_{k}"] = started
        figs[f"idiv_ua_{k}"] = fdiv * 1e6
        figs[f"idac_ua_{k}"] = fdac * 1e6
        figs[f"overshoot_pct_{k}"] = (over - 1.0) * 100.0
        worst = max(worst, settle)
        started_all = min(started_all, started, settled)
        y3 = column(table, f"v(x{k}.y3)")
        z, x = column(table, f"v(x{k}.z)"), column(table, f"v(x{k}.x)")
        q6, e6 = column(table, f"v(x{k}.q6)"), column(table, f"v(x{k}.e6)")
        vce = np.maximum(np.maximum(y3, z - x), q6 - e6)
        figs[f"vce_v_{k}"] = float(vce.max())
        figs[f"vce3_v_{k}"] = float(y3.max())
        figs[f"vce4_v_{k}"] = float((z - x).max())
        figs[f"vce6_v_{k}"] = float((q6 - e6).max())
        vce_max = max(vce_max, float(vce.max()))
        vce_static = max(vce_static, window_max(t, vce, f0, f1))
    figs["worst_settle_us"] = worst
    figs["started_all"] = started_all * dc_running
    # PTAT and CTAT currents from b10 before its dip, with the replicas' resistances
    i2 = -window_mean(t, column(table, "i(vrr2)"), *BGR_PRE)
    i1 = -window_mean(t, column(table, "i(vrr1)"), *BGR_PRE)
    if not (i2 > 0 and i1 > 0):
        raise StatesError(f"replica currents {i2!r}, {i1!r} A: not positive")
    r2, r1 = R2_REPLICA_V / i2, R1_REPLICA_V / i1
    ve6 = window_mean(t, column(table, "v(xb10.e6)"), *BGR_PRE)
    vx = window_mean(t, column(table, "v(xb10.x)"), *BGR_PRE)
    figs["r2_kohm"] = r2 / 1e3
    figs["r1_kohm"] = r1 / 1e3
    figs["ptat_ua"] = ve6 / r2 * 1e6
    figs["ctat_ua"] = vx / r1 * 1e6
    figs["ptat_formula_ua"] = K_OVER_Q * (temp_c + 273.15) * math.log(8.0) / r2 * 1e6
    figs["vce_max_v"] = vce_max
    figs["vce_static_v"] = vce_static
    return _finite(figs)


# ---- level shifter supply ramps ----

RAMP_COPIES = {  # name: ramp time in ns
    "c10": 10, "c15": 15, "c20": 20, "c30": 30, "c1000": 1000,
    "d10": 10, "d15": 15, "d20": 20, "d30": 30, "d1000": 1000,
}
RAMP_ON = (2.25e-6, 2.35e-6)


def ramp_figures(table):
    t = column(table, "time")
    if t[-1] < RAMP_ON[1]:
        raise StatesError(f"record ends at {t[-1]:.4g} s, before {RAMP_ON[1]:.3g} s")
    figs = {}
    worst = {"gox_max_v": -math.inf, "tox_max_v": -math.inf, "vce_max_v": -math.inf,
             "gmax_v": -math.inf, "gmin_v": math.inf, "vce_on_v": -math.inf}
    passed = {}
    for k, tr in RAMP_COPIES.items():
        x = f"x{k}"
        n = _need(table, [f"v(vdd_{k})", f"v({x}.xls.g)", f"v({x}.xls.y)", f"v({x}.c500)",
                          f"v({x}.en)", f"v({x}.xls.st)", f"v({x}.xls.ca)", f"v({x}.xls.cb)",
                          f"v({x}.xls.t)", f"v({x}.xls.et)", f"v(vcc_{k})"])
        vdd, g, y = n[f"v(vdd_{k})"], n[f"v({x}.xls.g)"], n[f"v({x}.xls.y)"]
        out, en, st = n[f"v({x}.c500)"], n[f"v({x}.en)"], n[f"v({x}.xls.st)"]
        ca, cb, tt, et = (n[f"v({x}.xls.ca)"], n[f"v({x}.xls.cb)"], n[f"v({x}.xls.t)"],
                          n[f"v({x}.xls.et)"])
        gates = [np.abs(g), np.abs(g - vdd), np.abs(g - y),
                 np.abs(y), np.abs(y - vdd), np.abs(y - out),
                 np.abs(en), np.abs(en - st)]
        gox = float(max(a.max() for a in gates))
        tox = float(max(gox, np.abs(vdd - y).max(), np.abs(vdd - out).max(), np.abs(out).max(),
                        np.abs(st).max()))
        vce = np.maximum(np.maximum(ca - tt, cb - tt), tt - et)
        figs[f"gox_v_{k}"] = gox
        figs[f"tox_v_{k}"] = tox
        figs[f"gmax_v_{k}"] = float(g.max())
        figs[f"gmin_v_{k}"] = float(g.min())
        figs[f"vce_v_{k}"] = float(vce.max())
        worst["gox_max_v"] = max(worst["gox_max_v"], gox)
        worst["tox_max_v"] = max(worst["tox_max_v"], tox)
        worst["vce_max_v"] = max(worst["vce_max_v"], float(vce.max()))
        worst["gmax_v"] = max(worst["gmax_v"], float(g.max()))
        worst["gmin_v"] = min(worst["gmin_v"], float(g.min()))
        worst["vce_on_v"] = max(worst["vce_on_v"], window_max(t, vce, *RAMP_ON))
        ok = gox <= TOX_MAX_V and tox <= TOX_MAX_V and float(vce.max()) <= VCE_MAX_V
        passed.setdefault(tr, []).append(ok)
    figs.update(worst)
    times = sorted(passed)
    accept = None
    for i, tr in enumerate(times):
        if all(all(passed[u]) for u in times[i:]):
            accept = tr
            break
    figs["ramp_passes"] = int(accept is not None)
    figs["accept_ramp_ns"] = accept if accept is not None else -1
    return _finite(figs)


# ---- BB-PFD wake ----

WAKE_DETECTORS = {"m33": -3.3e-9, "m19": -1.9e-9, "m034": -0.34e-9, "p03": 0.3e-9, "p17": 1.7e-9}
WAKE_AT = 2011e-9          # the reference edge that the first fb edge after the wake is near
WAKE_SLEEP = (35e-9, 2000e-9)  # the standby window: fb stopped, every flop settled
WAKE_DECISIONS = 8
WAKE_B_FROM = 10e-9        # the first cycle's edge nodes start from the operating point's levels


def decision(t, up, dn, vdd, t_sample):
    """(up level, dn level) at t_sample: 1, 0 or None."""
    return level(float(np.interp(t_sample, t, up)), vdd), level(float(np.interp(t_sample, t, dn)), vdd)


def judge(lv_up, lv_dn, late):
    """A decision is right when it is clean, one-hot and up = late."""
    if lv_up is None or lv_dn is None or lv_up == lv_dn:
        return False
    return (lv_up == 1) == late


def _decisions(t, ref, fb, up, dn, vdd, t0, t1):
    """[(offset s, right)] for each fb rising edge in [t0, t1)."""
    half = vdd / 2
    r_up = crossings(t, ref, half, rising=True, hysteresis=0.1 * vdd)
    r_dn = crossings(t, ref, half, rising=False, hysteresis=0.1 * vdd)
    f_up = crossings(t, fb, half, rising=True, hysteresis=0.1 * vdd)
    if r_up.size < 2 or r_dn.size < 2:
        raise StatesError("reference has too few edges")
    out = []
    for f in f_up[(f_up >= t0) & (f_up < t1)]:
        r = float(r_up[np.argmin(np.abs(r_up - f))])
        later = r_dn[r_dn > r]
        if later.size == 0:
            raise StatesError(f"no reference falling edge after {r:.4g} s to sample at")
        s = float(later[0])
        if s > t[-1]:
            raise StatesError("sample after the record's end")
        lu, ld = decision(t, up, dn, vdd, s)
        out.append((f - r, judge(lu, ld, f > r)))
    return out


def _armed_min(t, clk, b, vdd, t0, t1):
    """Lowest level of b as its clock crosses 0.2 vdd rising in [t0, t1), where b > vdd/2 there."""
    edges = crossings(t, clk, 0.2 * vdd, rising=True)
    vals = [float(np.interp(e, t, b)) for e in edges[(edges >= t0) & (edges < t1)]]
    vals = [v for v in vals if v > vdd / 2]
    return min(vals) if vals else math.inf


def wake_figures(table):
    t = column(table, "time")
    vdd = window_mean(t, column(table, "v(vdd)"), float(t[0]), float(t[-1]))
    if vdd < 0.5:
        raise StatesError(f"vdd {vdd:.3g} V: not a supply")
    figs = {"vdd_v": vdd}
    first_all, wrong_max, resets_all = 1, 0, 0
    bmin, bdmin = math.inf, math.inf
    for k, e in WAKE_DETECTORS.items():
        n = _need(table, [f"v(ref_{k})", f"v(fb_{k})", f"v(up_{k})", f"v(dn_{k})",
                          f"v(xb_{k}.bu)", f"v(xb_{k}.bd)", f"v(xb_{k}.rst)"])
        ref, fb, up, dn = n[f"v(ref_{k})"], n[f"v(fb_{k})"], n[f"v(up_{k})"], n[f"v(dn_{k})"]
        bu, bd, rst = n[f"v(xb_{k}.bu)"], n[f"v(xb_{k}.bd)"], n[f"v(xb_{k}.rst)"]
        pre = _decisions(t, ref, fb, up, dn, vdd, 0.0, WAKE_SLEEP[0])
        post = _decisions(t, ref, fb, up, dn, vdd, WAKE_SLEEP[1], float(t[-1]))
        if len(pre) != 3:
            raise StatesError(f"{k}: {len(pre)} fb edges before standby, not 3")
        if len(post) < WAKE_DECISIONS:
            raise StatesError(f"{k}: {len(post)} fb edges after the wake, fewer than {WAKE_DECISIONS}")
        post = post[:WAKE_DECISIONS]
        figs[f"offset_ps_{k}"] = post[0][0] * 1e12
        figs[f"first_ok_{k}"] = int(post[0][1])
        wrong = sum(1 for _, ok in post if not ok)
        figs[f"wrong8_{k}"] = wrong
        figs[f"pre_ok_{k}"] = int(all(ok for _, ok in pre))
        s0, s1 = WAKE_SLEEP
        sel = (t >= s0) & (t <= s1)
        ts = t[sel]
        resets = crossings(ts, rst[sel], vdd / 2, rising=True, hysteresis=0.1 * vdd).size
        flips = (crossings(ts, up[sel], vdd / 2, rising=True, hysteresis=0.1 * vdd).size
                 + crossings(ts, up[sel], vdd / 2, rising=False, hysteresis=0.1 * vdd).size
                 + crossings(ts, dn[sel], vdd / 2, rising=True, hysteresis=0.1 * vdd).size
                 + crossings(ts, dn[sel], vdd / 2, rising=False, hysteresis=0.1 * vdd).size)
        figs[f"resets_{k}"] = resets
        figs[f"flips_{k}"] = flips
        bd_sleep = float(bd[sel].min())
        figs[f"bd_min_v_{k}"] = bd_sleep
        bk = min(_armed_min(t, ref, bu, vdd, WAKE_B_FROM, float(t[-1])),
                 _armed_min(t, fb, bd, vdd, WAKE_B_FROM, float(t[-1])))
        if not math.isfinite(bk):
            raise StatesError(f"{k}: no armed edge node found before a clock edge")
        figs[f"b_min_v_{k}"] = bk
        first_all = min(first_all, int(post[0][1]))
        wrong_max = max(wrong_max, wrong)
        resets_all += resets
        bmin = min(bmin, bk)
        bdmin = min(bdmin, bd_sleep)
    figs.update({"first_ok_all": first_all, "wrong8_max": wrong_max, "resets_all": resets_all,
                 "b_min_v": bmin, "bd_min_v": bdmin})
    return _finite(figs)


# ---- BB-PFD restart (the sign-off bench bbpfd_wake) ----

RESTART_DETECTORS = {"m42": -4.2e-9, "m33": -3.3e-9, "m19": -1.9e-9, "m034": -0.34e-9, "m004": -0.04e-9,
                     "p03": 0.3e-9, "p17": 1.7e-9, "p25": 2.5e-9}
RESTART_AT = 61e-9           # the reference edge that the first fb edge after the restart is near
RESTART_STOP = (25e-9, 51e-9)  # fb stopped and en low: from fb's last falling edge to the release
RESTART_OFFSET_TOL = 0.1e-9  # the first fb edge's offset as the deck sets it, within the drivers'
                             # delays


def restart_figures(table, detectors=None, at=RESTART_AT, stop=RESTART_STOP):
    """Figures of benches/bbpfd_restart.sp: for each detector K, offset_ps_K, first_ok_K,
    wrong8_K, pre_ok_K; over all first_ok_all and wrong_first (the worst wrong8_K)."""
    detectors = RESTART_DETECTORS if detectors is None else detectors
    t = column(table, "time")
    vdd = window_mean(t, column(table, "v(vdd)"), float(t[0]), float(t[-1]))
    if vdd < 0.5:
        raise StatesError(f"vdd {vdd:.3g} V: not a supply")
    figs = {"vdd_v": vdd}
    first_all, wrong_max = 1, 0
    for k, e in detectors.items():
        n = _need(table, [f"v(ref_{k})", f"v(fb_{k})", f"v(en_{k})", f"v(up_{k})", f"v(dn_{k})"])
        ref, fb, en = n[f"v(ref_{k})"], n[f"v(fb_{k})"], n[f"v(en_{k})"]
        up, dn = n[f"v(up_{k})"], n[f"v(dn_{k})"]
        # en low through the stop, high from before the first fb edge to the end
        s0, s1 = stop
        sel = (t >= s0 + 1e-9) & (t <= s1)
        if not sel.any() or float(en[sel].max()) > 0.2 * vdd:
            raise StatesError(f"{k}: en is not low while fb is stopped")
        pre = _decisions(t, ref, fb, up, dn, vdd, 0.0, s0 + 1e-9)
        post = _decisions(t, ref, fb, up, dn, vdd, s1, float(t[-1]))
        if len(pre) != 3:
            raise StatesError(f"{k}: {len(pre)} fb edges before the stop, not 3")
        if len(post) < WAKE_DECISIONS:
            raise StatesError(f"{k}: {len(post)} fb edges after the restart, fewer than "
                              f"{WAKE_DECISIONS}")
        post = post[:WAKE_DECISIONS]
        f0 = crossings(t, fb, vdd / 2, rising=True, hysteresis=0.1 * vdd)
        f0 = f0[f0 >= s1]
        on = (t >= float(f0[0]) - 1e-9) & (t <= float(t[-1]))
        if float(en[on].min()) < 0.8 * vdd:
            raise StatesError(f"{k}: en is not high from 1 ns before the first fb edge on")
        if abs(post[0][0] - e) > RESTART_OFFSET_TOL:
            raise StatesError(f"{k}: first fb edge {post[0][0] * 1e9:+.3f} ns from its reference "
                              f"edge, not {e * 1e9:+.3f} ns: the deck is not the one measured")
        wrong = sum(1 for _, ok in post if not ok)
        figs[f"offset_ps_{k}"] = post[0][0] * 1e12
        figs[f"first_ok_{k}"] = int(post[0][1])
        figs[f"wrong8_{k}"] = wrong
        figs[f"pre_ok_{k}"] = int(all(ok for _, ok in pre))
        if not all(ok for _, ok in pre):
            raise StatesError(f"{k}: a decision before the stop is wrong: the detector does not "
                              "work at all, so its restart can't be judged")
        first_all = min(first_all, int(post[0][1]))
        wrong_max = max(wrong_max, wrong)
    figs.update({"first_ok_all": first_all, "wrong_first": wrong_max})
    return _finite(figs)


# ---- standby currents ----

STANDBY_SUPPLIES = [  # (figure, vector, supply)
    ("bgr_vcc_ua", "i(vvcc_bgr)", "vcc"), ("dac_vcc_ua", "i(vvcc_dac)", "vcc"),
    ("dac_vdd_ua", "i(vvdd_dac)", "vdd"), ("dco_vcc_ua", "i(vvcc_dco)", "vcc"),
    ("dco_vdd_ua", "i(vvdd_dco)", "vdd"), ("div1_vcc_ua", "i(vvcc_div1)", "vcc"),
    ("div2_vcc_ua", "i(vvcc_div2)", "vcc"), ("ls_vcc_ua", "i(vvcc_ls)", "vcc"),
    ("ls_vdd_ua", "i(vvdd_ls)", "vdd"), ("cnt_vdd_ua", "i(vvdd_cnt)", "vdd"),
    ("tdc_vdd_ua", "i(vvdd_tdc)", "vdd"), ("bb_vdd_ua", "i(vvdd_bb)", "vdd"),
    ("buf_vdd_ua", "i(vvdd_buf)", "vdd"),
]
STANDBY_QUIET = (100e-9, 120e-9)  # supplies up and settled, ref not started
STANDBY_RUN = (140e-9, 160e-9)    # two whole reference cycles with ref running
AGREE_REL, AGREE_ABS = 2e-3, 1e-6


def standby_figures(table):
    t = column(table, "time")
    if t[-1] < STANDBY_RUN[1] * (1 - 1e-9):
        raise StatesError(f"record ends at {t[-1]:.4g} s, before {STANDBY_RUN[1]:.3g} s")
    vcc = window_mean(t, column(table, "v(vcc_bgr)"), *STANDBY_RUN)
    vdd = window_mean(t, column(table, "v(vdd_buf)"), *STANDBY_RUN)
    if not (vcc > 1.5 and vdd > 0.5):
        raise StatesError(f"supplies {vcc:.3g} V, {vdd:.3g} V: not the IP's")
    figs = {}
    tot = {"vcc": 0.0, "vdd": 0.0}
    quiet = {"vcc": 0.0, "vdd": 0.0}
    for name, vec, sup in STANDBY_SUPPLIES:
        i = column(table, vec)
        # a source that delivers current reads negative
        figs[name] = -window_mean(t, i, *STANDBY_RUN) * 1e6
        tot[sup] += figs[name] * 1e-6
        quiet[sup] += -window_mean(t, i, *STANDBY_QUIET)
    figs["ip_vcc_ua"] = tot["vcc"] * 1e6
    figs["ip_vdd_ua"] = tot["vdd"] * 1e6
    figs["ip_mw"] = (tot["vcc"] * vcc + tot["vdd"] * vdd) * 1e3
    figs["quiet_ip_mw"] = (quiet["vcc"] * vcc + quiet["vdd"] * vdd) * 1e3
    for sup in ("vcc", "vdd"):
        p = -window_mean(t, column(table, f"i(v{sup}_pll)"), *STANDBY_QUIET)
        figs[f"pll_{sup}_ua"] = p * 1e6
        if abs(p - quiet[sup]) > max(AGREE_REL * abs(p), AGREE_ABS):
            raise StatesError(f"{sup}: before ref starts the blocks' currents add to "
                              f"{quiet[sup] * 1e6:.2f} uA, the top netlist's copy draws "
                              f"{p * 1e6:.2f} uA: the copy is not wired as circuits/pll.spice")
    ca, cb = (window_mean(t, column(table, v), *STANDBY_RUN) for v in ("v(xls.ca)", "v(xls.cb)"))
    tt, et = (window_mean(t, column(table, v), *STANDBY_RUN) for v in ("v(xls.t)", "v(xls.et)"))
    figs["ls_vce_v"] = max(ca - tt, cb - tt, tt - et)
    for name, vec in (("ls_g_v", "v(xls.g)"), ("ls_y_v", "v(xls.y)"), ("buf_g_v", "v(xdco.xb0.g)"),
                      ("buf_x_v", "v(xdco.xb0.x)")):
        figs[name] = window_mean(t, column(table, vec), *STANDBY_RUN)
    return _finite(figs)


# ---- the divider chain's restart ----

RESTART_NDIV = 20              # /5 after the two dividers
RESTART_PERIOD_TOL = 0.45     # a running fb period within this many source periods of NDIV
RESTART_PHASE_RES = 5e-12      # releases at the same phase: within this of each other
RESTART_LEARN_MAX = 30e-9      # a learning restart's off-time is under this


def _group_spread(keys, vals, res):
    """Widest max - min of vals within groups of two or more entries whose keys, in order, lie
    within res of the next (a group: a run of keys with no gap over res)."""
    order = np.argsort(np.asarray(keys, dtype=float))
    groups, last = [], None
    for i in order:
        if last is None or keys[i] - last > res:
            groups.append([])
        groups[-1].append(vals[i])
        last = keys[i]
    spreads = [max(g) - min(g) for g in groups if len(g) > 1]
    return max(spreads) if spreads else 0.0


def chain_restart_figures(table):
    t = column(table, "time")
    vdd = float(np.median(column(table, "v(vdd)")))
    if not vdd > 0.5:
        raise StatesError(f"vdd {vdd:.3g} V: not the IP's")
    th = 0.5 * vdd
    en = column(table, "v(endx)")
    edco = column(table, "v(edx)")
    rel = crossings(t, en, th, True)
    fall = crossings(t, en, th, False)
    fb = column(table, "v(fb)")
    fb_up = crossings(t, fb, th, True, 0.1 * vdd)
    src = crossings(t, column(table, "v(inp)") - column(table, "v(inn)"), 0.0, True, 0.02)
    d1 = np.sort(np.concatenate([crossings(t, column(table, "v(o1p)") - column(table, "v(o1n)"),
                                           0.0, r, 0.05) for r in (True, False)]))
    d2 = np.sort(np.concatenate([crossings(t, column(table, "v(o2p)") - column(table, "v(o2n)"),
                                           0.0, r, 0.05) for r in (True, False)]))
    c5 = crossings(t, column(table, "v(c500)"), th, True, 0.1 * vdd)
    if rel.size < 2:
        raise StatesError(f"{rel.size} releases of en_div: the bench makes 14")
    if src.size < 3:
        raise StatesError("the source pair has no rising crossings")
    tsrc = float(np.median(np.diff(src)))
    figs = {}
    names, tw, ph, gr, ok_all = [], [], [], [], 1
    seen = {}
    for k, r in enumerate(rel):
        before = fall[fall < r]
        nxt = fall[fall > r]
        end = float(nxt[0]) if nxt.size else float(t[-1])
        if k == 0:
            if before.size:
                raise StatesError("en_div fell before its first release: the record starts wrong")
            kind = "dc"
            fb_low = not np.any(fb_up < r)
        else:
            f0 = float(before[-1])
            off = r - f0
            m = (t > f0 + 1e-9) & (t < r - 25e-9)
            standby = bool(np.any(m)) and float(np.max(edco[m])) < th
            if standby:
                kind = f"s{int(round(off / 10e-9)) * 10}" if off > RESTART_LEARN_MAX else "short"
            else:
                if off > RESTART_LEARN_MAX:
                    raise StatesError(f"release {k}: {off * 1e9:.1f} ns off with en_dco high")
                kind = "l20"
            fb_low = not np.any((fb_up > f0) & (fb_up < r))
        if kind == "short":
            raise StatesError(f"release {k}: a standby under {RESTART_LEARN_MAX * 1e9:.0f} ns")
        name = kind if kind == "dc" else f"{kind}_{seen.get(kind, 0)}"
        seen[kind] = seen.get(kind, 0) + 1
        after = fb_up[(fb_up > r) & (fb_up < end)]
        if after.size == 0:
            raise StatesError(f"{name}: no fb edge after the release at {r * 1e9:.4f} ns")
        s_prev = src[src <= r]
        if s_prev.size == 0:
            raise StatesError(f"{name}: no source crossing before the release")
        per = np.diff(after)
        cnt_ok = int(fb_low and per.size >= 2
                     and bool(np.all(np.abs(per / tsrc - RESTART_NDIV) < RESTART_PERIOD_TOL)))
        ok_all &= cnt_ok
        twake = float(after[0] - r)
        phase = float(r - s_prev[-1])
        figs[f"twake_ns_{name}"] = twake * 1e9
        figs[f"phase_ps_{name}"] = phase * 1e12
        figs[f"grid_ns_{name}"] = (twake + phase) * 1e9
        for lab, e in (("d1", d1), ("d2", d2), ("c500", c5)):
            x = e[(e > r) & (e < end)]
            if x.size == 0:
                raise StatesError(f"{name}: no {lab} edge after the release")
            figs[f"{lab}_ns_{name}"] = float(x[0] - r) * 1e9
        figs[f"count_ok_{name}"] = cnt_ok
        names.append(name)
        tw.append(twake)
        ph.append(phase)
        gr.append(twake + phase)
    tw, gr = np.array(tw), np.array(gr)
    figs["twake_min_ns"] = float(tw.min()) * 1e9
    figs["twake_max_ns"] = float(tw.max()) * 1e9
    figs["twake_spread_ps"] = float(tw.max() - tw.min()) * 1e12
    figs["offtime_spread_ps"] = _group_spread(ph, list(tw), RESTART_PHASE_RES) * 1e12
    figs["grid_min_ns"] = float(gr.min()) * 1e9
    figs["grid_max_ns"] = float(gr.max()) * 1e9
    lv = np.round((gr - gr.min()) / tsrc).astype(int)
    figs["grid_levels"] = int(np.unique(lv).size)
    figs["grid_level_spread_ps"] = _group_spread(list(lv * 1.0), list(gr), 0.5) * 1e12
    figs["count_ok_all"] = int(ok_all)
    figs["releases"] = int(rel.size)
    return _finite(figs)


# ---- gathering the runs of one bench ----

def gather(bench, folder, points):
    files = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "figures.json")))
    if len(files) != points:
        raise StatesError(f"{len(files)} runs of {bench} under {folder}, not {points}")
    runs = []
    for f in files:
        with open(f, encoding="ascii") as fh:
            try:
                d = json.load(fh)
            except json.JSONDecodeError as exc:
                raise StatesError(f"{f}: {exc}") from None
        if not isinstance(d, dict) or not isinstance(d.get("figures"), dict) or "point" not in d:
            raise StatesError(f"{f}: not a figures file")
        runs.append(d)
    names = list(runs[0]["figures"])
    for d in runs[1:]:
        if set(d["figures"]) != set(names):
            raise StatesError(f"{d['point']}: other figures than {runs[0]['point']}")
    lines = []
    for n in names:
        vals = [(float(d["figures"][n]), d["point"]) for d in runs]
        lo, hi = min(vals), max(vals)
        lines.append(f"{n}: least {lo[0]:.5g} ({lo[1]}), greatest {hi[0]:.5g} ({hi[1]})")
    return lines, runs


# ---- command line ----

KINDS = {"bgr": "bgr_startup.txt", "ramps": "supply_ramps.txt", "wake": "bbpfd_wake.txt",
         "restart": "bbpfd_restart.txt", "standby": "standby.txt",
         "divrestart": "restart.txt"}


def _fmt(v):
    return f"{v}" if isinstance(v, int) else f"{v:.6g}"


def main(argv):
    args = list(argv[1:])
    if args and args[0] == "gather":
        if len(args) != 4:
            raise StatesError("usage: python3 -m measure.states gather BENCH FOLDER POINTS")
        lines, runs = gather(args[1], args[2], int(args[3]))
        print(f"{args[1]}: {len(runs)} runs")
        for ln in lines:
            print(ln)
        return 0
    if not args or args[0] not in KINDS or len(args) > 2:
        raise StatesError("usage: python3 -m measure.states {bgr|ramps|wake|restart|standby|divrestart} [TABLE]")
    kind = args[0]
    if len(args) == 2:
        path = args[1]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            raise StatesError("no table given and SIGNOFF_DIR is not set")
        path = os.path.join(d, KINDS[kind])
    table = read_wrdata(path)
    temp = os.environ.get("SIGNOFF_TEMP")
    if kind == "bgr":
        if temp is None:
            raise StatesError("SIGNOFF_TEMP is not set: the PTAT formula needs the temperature")
        figs = bgr_figures(table, float(temp))
    elif kind == "ramps":
        figs = ramp_figures(table)
    elif kind == "wake":
        figs = wake_figures(table)
    elif kind == "restart":
        figs = restart_figures(table)
    elif kind == "divrestart":
        figs = chain_restart_figures(table)
    else:
        figs = standby_figures(table)
    for name, val in figs.items():
        print(f"{name} = {_fmt(val)}")
    point = "/".join(os.environ.get(f"SIGNOFF_{v}", "?") for v in ("CORNER", "TEMP"))
    with open(os.path.join(os.path.dirname(os.path.abspath(path)), "figures.json"), "w",
              encoding="ascii") as fh:
        json.dump({"point": point, "figures": figs}, fh, indent=1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (StatesError, WaveError, EdgeError, OSError, ValueError) as exc:
        print(f"measure.states: {exc}", file=sys.stderr)
        sys.exit(1)
