"""States figures: known settling, coupling, decisions and currents; garbled and missing input fails."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import states as S
from measure.wave import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---- helpers ----

def test_band_entry_exponential():
    t = np.linspace(0, 10e-6, 20001)
    tau = 1e-6
    y = 150e-6 * (1 - np.exp(-t / tau))
    got = S.band_entry(t, y, 150e-6, 0.01)
    assert got == pytest.approx(tau * math.log(100), rel=1e-3)     # 4.605 us, not 2x off
    # from above: an overshoot that decays also enters the band at tau ln 100
    y2 = 150e-6 * (1 + np.exp(-t / tau))
    assert S.band_entry(t, y2, 150e-6, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_band_entry_never_settles_raises():
    t = np.linspace(0, 1e-6, 101)
    y = 1.0 + t * 1e6          # still rising at the end
    with pytest.raises(S.NotSettled):
        S.band_entry(t, y, 1.0, 0.01)


def test_window_mean_nonuniform():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    y = 2.0 * t + 1.0
    assert S.window_mean(t, y, 0.5, 7.0) == pytest.approx(2.0 * 3.75 + 1.0, rel=1e-12)
    with pytest.raises(S.StatesError):
        S.window_mean(t, y, 5.0, 11.0)


# ---- bgr start-up ----

def _bgr_table(tau=None, dead=(), vce_peak=None):
    """Currents that settle exponentially after each instance's event; tau[k] in seconds."""
    tau = dict(tau or {})
    t = np.unique(np.concatenate([np.linspace(0, 130e-6, 13001),
                                  np.linspace(0, 2e-6, 2001),
                                  np.linspace(20e-6, 32e-6, 12001)]))
    tab = {"time": t}
    i_div, i_dac = 150e-6, 160e-6
    for k, (t_evt, t_final) in S.BGR_INSTANCES.items():
        tk = tau.get(k, 0.2e-6)
        if k in ("r", "f"):
            g = np.where(t < t_final, 0.0, 1 - np.exp(-(t - t_final) / tk))
        else:
            g = np.where(t < t_evt, 1.0,
                         np.where(t < t_final, 0.0, 1 - np.exp(-(t - t_final) / tk)))
        if k in dead:
            g = g * (t < t_evt) if k not in ("r", "f") else g * 0.0
        tab[f"i(vmdiv_{k})"] = i_div * g
        tab[f"i(vmdac_{k})"] = i_dac * g
        tab[f"v(x{k}.y3)"] = np.full(t.size, 1.0)
        tab[f"v(x{k}.z)"] = np.full(t.size, 1.8)
        tab[f"v(x{k}.x)"] = np.full(t.size, 0.75)
        tab[f"v(x{k}.q6)"] = np.full(t.size, 1.3)
        tab[f"v(x{k}.e6)"] = np.full(t.size, 0.054)
    if vce_peak:
        k, tp, v = vce_peak
        tab[f"v(x{k}.y3)"] = np.where(np.abs(t - tp) < 1e-9, v, tab[f"v(x{k}.y3)"])
    tab["i(vrr2)"] = np.full(t.size, -0.054 / 3.8e3)
    tab["i(vrr1)"] = np.full(t.size, -0.8 / 22e3)
    return tab


def test_bgr_settle_worst_both_orders():
    f = S.bgr_figures(_bgr_table({"f": 2e-6, "b10": 1e-6}), 27.0)
    assert f["settle_us_f"] == pytest.approx(2 * math.log(100), rel=2e-3)
    assert f["settle_us_b10"] == pytest.approx(1 * math.log(100), rel=2e-3)
    assert f["worst_settle_us"] == pytest.approx(f["settle_us_f"])
    g = S.bgr_figures(_bgr_table({"f": 0.5e-6, "b10": 1.5e-6}), 27.0)
    assert g["worst_settle_us"] == pytest.approx(1.5 * math.log(100), rel=2e-3)
    assert g["started_all"] == 1 and g["dc_running"] == 1
    assert g["idiv_ua_r"] == pytest.approx(150.0, rel=1e-4)
    assert g["idac_ua_r"] == pytest.approx(160.0, rel=1e-4)


def test_bgr_dead_state_is_not_started():
    f = S.bgr_figures(_bgr_table(dead=("b15",)), 27.0)
    assert f["started_b15"] == 0
    assert f["started_all"] == 0
    assert f["started_b10"] == 1
    f2 = S.bgr_figures(_bgr_table(dead=("f",)), 27.0)
    assert f2["started_f"] == 0 and f2["started_all"] == 0


def test_bgr_ptat_ctat_and_vce():
    f = S.bgr_figures(_bgr_table(vce_peak=("f", 50e-9, 1.7)), 27.0)
    assert f["r2_kohm"] == pytest.approx(3.8, rel=1e-9)
    assert f["ptat_ua"] == pytest.approx(0.054 / 3.8e3 * 1e6, rel=1e-9)      # 14.2 uA
    assert f["ctat_ua"] == pytest.approx(0.75 / 22e3 * 1e6, rel=1e-9)
    assert f["ptat_formula_ua"] == pytest.approx(0.025865 * math.log(8) / 3.8e3 * 1e6, rel=1e-3)
    assert f["vce_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert f["vce_static_v"] == pytest.approx(1.3 - 0.054)        # XQ6 above XQ4 (1.05)
    f125 = S.bgr_figures(_bgr_table(), 125.0)
    assert f125["ptat_formula_ua"] / f["ptat_formula_ua"] == pytest.approx(398.15 / 300.15, rel=1e-6)


def test_bgr_short_record_fails():
    tab = _bgr_table()
    sel = tab["time"] <= 100e-6
    with pytest.raises(S.StatesError):
        S.bgr_figures({k: v[sel] for k, v in tab.items()}, 27.0)
    del tab["i(vmdac_s05)"]
    with pytest.raises(WaveError):
        S.bgr_figures(tab, 27.0)


# ---- supply ramps ----

def _ramp_table(gpeak):
    """Every copy quiet (g at 0.6 V, Vce 1.2 V) except a peak of g given per copy."""
    t = np.linspace(0, 4.6e-6, 4601)
    tab = {"time": t}
    for k in S.RAMP_COPIES:
        x = f"x{k}"
        tab[f"v(vcc_{k})"] = np.full(t.size, 2.5)
        tab[f"v(vdd_{k})"] = np.full(t.size, 1.2)
        g = np.full(t.size, 0.6)
        if k in gpeak:
            g[3000] = gpeak[k]
        tab[f"v({x}.xls.g)"] = g
        tab[f"v({x}.xls.y)"] = np.full(t.size, 0.6)
        tab[f"v({x}.c500)"] = np.full(t.size, 0.6)
        tab[f"v({x}.en)"] = np.full(t.size, 1.2)
        tab[f"v({x}.xls.st)"] = np.full(t.size, 0.05)
        tab[f"v({x}.xls.ca)"] = np.full(t.size, 2.0)
        tab[f"v({x}.xls.cb)"] = np.full(t.size, 2.1)
        tab[f"v({x}.xls.t)"] = np.full(t.size, 0.9)
        tab[f"v({x}.xls.et)"] = np.full(t.size, 0.1)
    return tab


def test_ramps_gate_voltage_and_acceptance():
    f = S.ramp_figures(_ramp_table({"c10": 1.9, "d30": 1.2}))
    assert f["gox_v_c10"] == pytest.approx(1.9)          # g to vss
    assert f["gox_v_d30"] == pytest.approx(1.2)          # g to vss
    assert f["gox_max_v"] == pytest.approx(1.9)
    assert f["gmax_v"] == pytest.approx(1.9)
    assert f["vce_max_v"] == pytest.approx(1.2)           # cb - t
    assert f["accept_ramp_ns"] == 15 and f["ramp_passes"] == 1
    # the other order: a slow ramp that fails moves the acceptance up
    g = S.ramp_figures(_ramp_table({"d30": 1.6, "c10": 1.2}))
    assert g["accept_ramp_ns"] == 1000
    assert g["gox_max_v"] == pytest.approx(1.6)


def test_ramps_negative_gate_and_none_passes():
    f = S.ramp_figures(_ramp_table({"d1000": -0.9, "c10": 2.0}))
    assert f["gmin_v"] == pytest.approx(-0.9)
    assert f["gox_v_d1000"] == pytest.approx(2.1)         # g - vdd = -2.1
    assert f["accept_ramp_ns"] == -1 and f["ramp_passes"] == 0


def test_ramps_missing_vector_fails():
    tab = _ramp_table({})
    del tab["v(xd30.xls.g)"]
    with pytest.raises(WaveError):
        S.ramp_figures(tab)


# ---- BB-PFD wake ----

def _pulse(t, starts, width, vdd, edge=60e-12):
    v = np.zeros(t.size)
    for s in starts:
        v += np.clip((t - s) / edge, 0, 1) - np.clip((t - s - width) / edge, 0, 1)
    return vdd * v


def _decisions(t, refs, edges, stale_after=None, flip=None):
    """An ideal detector's up level (0 or 1): after the later of each fb edge and its nearest
    reference edge, up = fb late, held to the next decision; a stale detector reads late for
    every edge after stale_after; flip inverts the decision of edge number flip."""
    up = np.zeros(t.size)
    for j, f in enumerate(edges):
        r = refs[np.argmin(np.abs(refs - f))]
        late = f > r
        if stale_after is not None and f > stale_after:
            late = True
        if flip is not None and j == flip:
            late = not late
        up = np.where(t >= max(f, r) + 0.5e-9, 1.0 if late else 0.0, up)
    return up


def _wake_table(stale=(), vdd=1.2):
    """Ideal waveforms: a right detector (a level after the later edge, held) or a stale one
    (always up after the wake)."""
    t = np.arange(0, 2100e-9, 20e-12)
    tab = {"time": t, "v(vdd)": np.full(t.size, vdd)}
    refs = 1e-9 + 10e-9 * np.arange(210)
    ref = _pulse(t, refs, 5e-9, vdd)
    for k, e in S.WAKE_DETECTORS.items():
        pre = [1.02e-9 + 10e-9 * j for j in range(3)]
        post = [S.WAKE_AT + e + 10e-9 * j for j in range(9)]
        fb = _pulse(t, pre + post, 4e-9, vdd)
        up = _decisions(t, refs, pre + post, stale_after=1e-6 if k in stale else None)
        up = np.where(t < 1.5e-9, 0.0, up)
        tab[f"v(ref_{k})"] = ref
        tab[f"v(fb_{k})"] = fb
        tab[f"v(up_{k})"] = vdd * up
        tab[f"v(dn_{k})"] = vdd * (1 - up)
        tab[f"v(xb_{k}.bu)"] = np.full(t.size, vdd - 0.02)
        bd = np.full(t.size, vdd - 0.01)
        bd = np.where((t > 100e-9) & (t < 1900e-9), vdd - 0.3, bd)    # floats down in standby
        tab[f"v(xb_{k}.bd)"] = bd
        tab[f"v(xb_{k}.rst)"] = np.zeros(t.size)
    return tab


def test_wake_right_detector():
    f = S.wake_figures(_wake_table())
    for k, e in S.WAKE_DETECTORS.items():
        assert f[f"first_ok_{k}"] == 1
        assert f[f"wrong8_{k}"] == 0
        assert f[f"pre_ok_{k}"] == 1
        assert f[f"offset_ps_{k}"] == pytest.approx(e * 1e12, abs=1.0)
    assert f["first_ok_all"] == 1 and f["wrong8_max"] == 0
    assert f["bd_min_v"] == pytest.approx(0.9)
    assert f["b_min_v"] == pytest.approx(1.18)
    assert f["resets_all"] == 0


def test_wake_stale_detector_early_and_late():
    f = S.wake_figures(_wake_table(stale=("m33", "p17")))
    assert f["first_ok_m33"] == 0 and f["wrong8_m33"] == 8      # early fb read as late
    assert f["first_ok_p17"] == 1 and f["wrong8_p17"] == 0      # late fb: up is right
    assert f["first_ok_all"] == 0 and f["wrong8_max"] == 8


def test_wake_short_record_fails():
    tab = _wake_table()
    sel = tab["time"] < 2050e-9
    with pytest.raises(S.StatesError):
        S.wake_figures({k: v[sel] for k, v in tab.items()})


def test_wake_unclean_level_is_wrong():
    tab = _wake_table()
    tab["v(up_m19)"] = np.where(tab["time"] > 1.5e-6, 0.6, tab["v(up_m19)"])   # mid-rail
    f = S.wake_figures(tab)
    assert f["first_ok_m19"] == 0 and f["wrong8_m19"] == 8


# ---- BB-PFD restart (the sign-off bench bbpfd_wake) ----

def _restart_table(stale=(), flip_first=(), vdd=1.2, en_late=()):
    """Ideal waveforms of benches/bbpfd_restart.sp: a right detector, a stale one (always up
    after the restart) or one whose first decision alone is flipped."""
    t = np.arange(0, 140e-9, 10e-12)
    tab = {"time": t, "v(vdd)": np.full(t.size, vdd)}
    refs = 1e-9 + 10e-9 * np.arange(14)
    ref = _pulse(t, refs, 5e-9, vdd)
    for k, e in S.RESTART_DETECTORS.items():
        pre = [1.02e-9 + 10e-9 * j for j in range(3)]
        post = [S.RESTART_AT + e + 10e-9 * j for j in range(8)]
        fb = _pulse(t, pre + post, 4e-9, vdd)
        rel = (51.2e-9 if e < 0 else 56.2e-9) + (20e-9 if k in en_late else 0.0)
        en = vdd * (1 - (np.clip((t - 25.1e-9) / 60e-12, 0, 1) - np.clip((t - rel) / 60e-12, 0, 1)))
        up = _decisions(t, refs, pre + post, stale_after=50e-9 if k in stale else None,
                        flip=3 if k in flip_first else None)
        tab[f"v(ref_{k})"] = ref
        tab[f"v(fb_{k})"] = fb
        tab[f"v(en_{k})"] = en
        tab[f"v(up_{k})"] = vdd * up
        tab[f"v(dn_{k})"] = vdd * (1 - up)
    return tab


def test_restart_right_detectors():
    f = S.restart_figures(_restart_table())
    for k, e in S.RESTART_DETECTORS.items():
        assert f[f"first_ok_{k}"] == 1 and f[f"wrong8_{k}"] == 0 and f[f"pre_ok_{k}"] == 1
        assert f[f"offset_ps_{k}"] == pytest.approx(e * 1e12, abs=1.0)
    assert f["wrong_first"] == 0 and f["first_ok_all"] == 1


def test_restart_stale_early_detectors_count_eight():
    f = S.restart_figures(_restart_table(stale=("m19", "p17")))
    assert f["wrong8_m19"] == 8 and f["first_ok_m19"] == 0     # early fb read as late
    assert f["wrong8_p17"] == 0                                # late fb: up is right anyway
    assert f["wrong_first"] == 8 and f["first_ok_all"] == 0


def test_restart_one_wrong_first_decision_counts_one():
    f = S.restart_figures(_restart_table(flip_first=("m004",)))
    assert f["wrong8_m004"] == 1 and f["first_ok_m004"] == 0
    assert f["wrong_first"] == 1


def test_restart_en_not_released_before_fb_fails():
    with pytest.raises(S.StatesError, match="en is not high"):
        S.restart_figures(_restart_table(en_late=("p25",)))


def test_restart_missing_vector_and_short_record_fail():
    tab = _restart_table()
    del tab["v(en_m33)"]
    with pytest.raises(WaveError):
        S.restart_figures(tab)
    tab = _restart_table()
    sel = tab["time"] < 120e-9
    with pytest.raises(S.StatesError):
        S.restart_figures({k: v[sel] for k, v in tab.items()})


def test_restart_moved_offset_fails():
    tab = _restart_table()
    t = tab["time"]
    tab["v(fb_p03)"] = np.interp(t - 0.5e-9, t, tab["v(fb_p03)"])   # every fb edge 0.5 ns later
    with pytest.raises(S.StatesError, match="not the one measured"):
        S.restart_figures(tab)


# ---- standby ----

def _standby_table(pll_extra=0.0):
    t = np.linspace(0, 160e-9, 1601)
    tab = {"time": t, "v(vcc_bgr)": np.full(t.size, 2.5), "v(vdd_buf)": np.full(t.size, 1.2)}
    cur = {}
    for n, (name, vec, sup) in enumerate(S.STANDBY_SUPPLIES):
        cur[vec] = (n + 1) * 10e-6
        tab[vec] = np.full(t.size, -cur[vec])
    vcc = sum(cur[v] for _, v, s in S.STANDBY_SUPPLIES if s == "vcc")
    vdd = sum(cur[v] for _, v, s in S.STANDBY_SUPPLIES if s == "vdd")
    tab["i(vvcc_pll)"] = np.full(t.size, -(vcc + pll_extra))
    tab["i(vvdd_pll)"] = np.full(t.size, -vdd)
    # ref running: the TDC draws 30 uA more from 125 ns
    tab["i(vvdd_tdc)"] = np.where(t > 125e-9, tab["i(vvdd_tdc)"] - 30e-6, tab["i(vvdd_tdc)"])
    for n, v in (("ca", 2.0), ("cb", 2.6), ("t", 1.1), ("et", 0.2), ("g", 0.55), ("y", 0.56)):
        tab[f"v(xls.{n})"] = np.full(t.size, v)
    tab["v(xdco.xb0.g)"] = np.full(t.size, 0.61)
    tab["v(xdco.xb0.x)"] = np.full(t.size, 0.62)
    return tab, vcc, vdd, cur


def test_standby_sums_and_power():
    tab, vcc, vdd, cur = _standby_table()
    f = S.standby_figures(tab)
    assert f["bgr_vcc_ua"] == pytest.approx(10.0)
    assert f["dco_vdd_ua"] == pytest.approx(50.0)
    # the TDC's 30 uA more with ref running are in its figure
    assert f["tdc_vdd_ua"] == pytest.approx(cur["i(vvdd_tdc)"] * 1e6 + 30.0)   # mean, 140 to 160 ns
    assert f["ip_vcc_ua"] == pytest.approx(vcc * 1e6)
    assert f["ip_vdd_ua"] == pytest.approx(vdd * 1e6 + 30.0)
    assert f["ip_mw"] == pytest.approx((vcc * 2.5 + (vdd + 30e-6) * 1.2) * 1e3)
    assert f["quiet_ip_mw"] == pytest.approx((vcc * 2.5 + vdd * 1.2) * 1e3)
    assert f["ls_vce_v"] == pytest.approx(1.5)
    assert (f["ls_g_v"], f["ls_y_v"]) == (pytest.approx(0.55), pytest.approx(0.56))
    assert (f["buf_g_v"], f["buf_x_v"]) == (pytest.approx(0.61), pytest.approx(0.62))


def test_standby_copy_disagrees_fails():
    tab, *_ = _standby_table(pll_extra=20e-6)
    with pytest.raises(S.StatesError):
        S.standby_figures(tab)


# ---- the command and gathering ----

def _run(args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "measure.states", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=60)


def test_command_garbled_and_missing(tmp_path):
    bad = tmp_path / "standby.txt"
    bad.write_text("time i(vvcc_bgr)\n0 1e-6\n1e-9 oops\n")
    r = _run(["standby", str(bad)])
    assert r.returncode != 0 and "not a number" in r.stderr
    r = _run(["standby", str(tmp_path / "none.txt")])
    assert r.returncode != 0
    r = _run(["nonsense"])
    assert r.returncode != 0


def test_command_writes_figures(tmp_path):
    tab, *_ = _standby_table()
    names = list(tab)
    path = tmp_path / "standby.txt"
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*(tab[n] for n in names)):
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    r = _run(["standby", str(path)], {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})
    assert r.returncode == 0, r.stderr
    assert "bgr_vcc_ua = 10" in r.stdout
    d = json.loads((tmp_path / "figures.json").read_text())
    assert d["point"] == "tt/27" and d["figures"]["bgr_vcc_ua"] == pytest.approx(10.0)


def _write_run(folder, bench, point, figs):
    d = folder / "spec" / bench / point.replace("/", "_")
    d.mkdir(parents=True)
    (d / "figures.json").write_text(json.dumps({"point": point, "figures": figs}))


def test_gather_least_greatest_and_count(tmp_path):
    _write_run(tmp_path, "standby", "tt/27", {"ip_mw": 5.0})
    _write_run(tmp_path, "standby", "fast/125", {"ip_mw": 7.5})
    _write_run(tmp_path, "standby", "slow/-40", {"ip_mw": 4.0})
    lines, runs = S.gather("standby", str(tmp_path), 3)
    assert lines == ["ip_mw: least 4 (slow/-40), greatest 7.5 (fast/125)"]
    with pytest.raises(S.StatesError):
        S.gather("standby", str(tmp_path), 9)       # a missing run fails


def test_gather_mismatched_figures_fail(tmp_path):
    _write_run(tmp_path, "wake", "tt/27", {"a": 1})
    _write_run(tmp_path, "wake", "slow/125", {"b": 1})
    with pytest.raises(S.StatesError):
        S.gather("wake", str(tmp_path), 2)
    (tmp_path / "spec" / "wake" / "slow_125" / "figures.json").write_text("{not json")
    with pytest.raises(S.StatesError):
        S.gather("wake", str(tmp_path), 2)


# ---- the divider chain's restart ----

def _chain_restart_table(twakes=(7.0e-9, 7.5e-9, 7.0e-9), phases=(0.0, 0.0, 0.0), skip_fb=False,
                   stop_early=False):
    """Three releases of en_div at 22, 77 + phase and 212 + phase ns: from DC, after a 20 ns
    learning restart (en_dco high) and after a 100 ns standby (en_dco low 112 .. 192 ns); fb
    rises twake after each release and every 10 ns (N = 20 at 2 GHz) while en_div is high."""
    t = np.arange(0, 250e-9, 5e-12)
    vdd = 1.2
    src = 0.18 * np.sin(2 * np.pi * 2e9 * (t + 10e-12))   # rising crossings 10 ps before k 0.5 ns
    rel = [22e-9 + phases[0], 77e-9 + phases[1], 212e-9 + phases[2]]
    fall = [57e-9, 112e-9, 1.0]
    en = np.zeros(t.size)
    for r, f in zip(rel, fall):
        en[(t >= r) & (t < f)] = vdd
    edx = np.where((t > 2e-9) & ~((t > 112e-9) & (t < 192e-9)), vdd, 0.0)
    fb = np.zeros(t.size)
    o1 = np.zeros(t.size)
    o2 = np.zeros(t.size)
    c5 = np.zeros(t.size)
    for r, f, w in zip(rel, fall, twakes):
        for k in range(10):
            a = r + w + k * 10e-9
            if a + 4e-9 < f and not (skip_fb and k == 1):
                fb[(t >= a) & (t < a + 4e-9)] = vdd
        run = (t > r + 0.4e-9) & (t < f)
        o1[run] = 0.2 * np.sign(np.sin(2 * np.pi * 1e9 * (t[run] - r)) + 1e-9)
        o2[run] = 0.2 * np.sign(np.sin(2 * np.pi * 0.5e9 * (t[run] - r)) + 1e-9)
        c5[run & (t > r + 5e-9)] = vdd * (np.sin(2 * np.pi * 0.5e9 * t[run & (t > r + 5e-9)]) > 0)
    if stop_early:
        keep = t < 215e-9
        t, src, en, edx, fb, o1, o2, c5 = (x[keep] for x in (t, src, en, edx, fb, o1, o2, c5))
    tab = {"time": t, "v(vdd)": np.full(t.size, vdd), "v(endx)": en, "v(edx)": edx,
           "v(inp)": 1.5 + src / 2, "v(inn)": 1.5 - src / 2, "v(o1p)": 1.5 + o1 / 2,
           "v(o1n)": 1.5 - o1 / 2, "v(o2p)": 1.5 + o2 / 2, "v(o2n)": 1.5 - o2 / 2,
           "v(c500)": c5, "v(fb)": fb}
    return tab


def test_chain_restart_twake_kinds_and_spread():
    f = S.chain_restart_figures(_chain_restart_table())
    assert f["releases"] == 3
    assert f["twake_ns_dc"] == pytest.approx(7.0, abs=0.01)
    assert f["twake_ns_l20_0"] == pytest.approx(7.5, abs=0.01)
    assert f["twake_ns_s100_0"] == pytest.approx(7.0, abs=0.01)
    # all three at the same phase: the spread over off-times is the 0.5 ns between them
    assert f["offtime_spread_ps"] == pytest.approx(500, abs=10)
    assert f["twake_spread_ps"] == pytest.approx(500, abs=10)
    assert f["count_ok_all"] == 1
    assert f["grid_levels"] == 2          # 7.0 and 7.5 ns from the source edge: two edges
    assert f["d1_ns_dc"] == pytest.approx(0.5, abs=0.02)   # the first change from rest: no edge


def test_chain_restart_phase_moves_twake_not_the_edge():
    # released a quarter period later, the first fb edge at the same source edge: twake shorter by
    # the phase, the edge on the source's grid the same
    f = S.chain_restart_figures(_chain_restart_table(twakes=(7.0e-9, 7.0e-9, 6.875e-9),
                                         phases=(0.0, 0.0, 0.125e-9)))
    # (edges on a 5 ps sample grid: a few ps of rounding)
    assert f["phase_ps_s100_0"] - f["phase_ps_l20_0"] == pytest.approx(125, abs=6)
    assert f["grid_ns_s100_0"] == pytest.approx(f["grid_ns_l20_0"], abs=0.006)
    assert f["grid_levels"] == 1 and f["grid_level_spread_ps"] < 6
    assert f["offtime_spread_ps"] == pytest.approx(0, abs=6)   # dc and l20 at phase 0 agree


def test_chain_restart_lost_fb_edge_is_not_ok():
    f = S.chain_restart_figures(_chain_restart_table(skip_fb=True))
    assert f["count_ok_all"] == 0 and f["count_ok_dc"] == 0


def test_chain_restart_missing_fb_after_release_fails():
    with pytest.raises(S.StatesError):
        S.chain_restart_figures(_chain_restart_table(stop_early=True))
    tab = _chain_restart_table()
    del tab["v(c500)"]
    with pytest.raises((S.StatesError, WaveError, KeyError)):
        S.chain_restart_figures(tab)
