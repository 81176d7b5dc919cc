"""Tests of measure.blocks on synthetic band tables and waveforms with known answers."""
import os

import numpy as np
import pytest

from measure import blocks
from measure.blocks import BlockError


# ---- bands ----

def ladder(f128=(1.3e9, 1.55e9, 1.8e9, 2.1e9, 2.4e9, 2.7e9, 3.0e9, 3.3e9), k=None):
    """{(band, code): f} for codes 32 and 224 of lines with the given code-128 frequencies and
    slopes (default: 1 MHz/LSB times band + 1)."""
    k = k or [1e6 * (b + 1) for b in range(8)]
    return {(b, c): f128[b] + k[b] * (c - 128) for b in range(8) for c in (32, 224)}


def test_band_line_midpoint_and_slope():
    f, k = blocks.band_line(32, 1.9e9, 224, 2.092e9)
    assert k == pytest.approx(1.0e6)
    assert f == pytest.approx(1.996e9)


def test_band_line_falling_or_swapped_codes_fail():
    with pytest.raises(BlockError):
        blocks.band_line(32, 2.1e9, 224, 2.0e9)
    with pytest.raises(BlockError):
        blocks.band_line(224, 2.0e9, 32, 2.1e9)
    with pytest.raises(BlockError):
        blocks.band_line(32, float("nan"), 224, 2.1e9)


def test_band_figures_known_ladder():
    r = blocks.band_figures(ladder(), 2.0e9)
    assert r["fb"][3] == pytest.approx(2.1e9)
    assert r["kb"][3] == pytest.approx(4e6)
    assert r["frange"][3] == pytest.approx(4e6 * 255)
    # 2.0 GHz lies between band 2 (1.8) and band 3 (2.1): step 0.3 GHz; nearest is band 3
    assert r["pair"] == (2, 3)
    assert r["kband"] == pytest.approx(0.3e9)
    assert r["near"] == 3
    assert r["code"] == pytest.approx(128 - 0.1e9 / 4e6)


def test_band_figures_nearest_band_from_below():
    f = (1.3e9, 1.55e9, 1.95e9, 2.3e9, 2.5e9, 2.7e9, 3.0e9, 3.3e9)
    r = blocks.band_figures(ladder(f), 2.0e9)
    assert r["near"] == 2 and r["pair"] == (2, 3)
    assert r["code"] == pytest.approx(128 + 0.05e9 / 3e6)


def test_band_figures_missing_point_fails():
    pts = ladder()
    del pts[(5, 224)]
    with pytest.raises(BlockError, match="band 5 code 224"):
        blocks.band_figures(pts, 2.0e9)


def test_band_figures_bands_out_of_order_fail():
    f = (1.3e9, 1.55e9, 2.1e9, 1.8e9, 2.4e9, 2.7e9, 3.0e9, 3.3e9)
    with pytest.raises(BlockError, match="does not rise from band 2"):
        blocks.band_figures(ladder(f), 2.0e9)


def test_band_figures_target_outside_fails():
    with pytest.raises(BlockError):
        blocks.band_figures(ladder(), 3.5e9)


def test_drift_sign():
    assert blocks.drift(2.40375e9, 2.38331e9) == pytest.approx(-0.0085033, rel=1e-4)
    assert blocks.drift(2.0e9, 2.01e9) == pytest.approx(0.005)
    with pytest.raises(BlockError):
        blocks.drift(0.0, 2e9)


def write_table(path, cols):
    names = list(cols)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" " + " ".join(names) + "\n")
        for row in zip(*cols.values()):
            fh.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


def test_bands_command_on_tables(tmp_path, capsys):
    pts = ladder()
    t = np.arange(0.0, 10e-9, 5e-12)
    for (b, c), f in pts.items():
        write_table(os.path.join(tmp_path, f"tune_b{b}_c{c}.dat"),
                    {"time": t, "vd": 0.4 * np.sin(2 * np.pi * f * t)})
    assert blocks.main(["bands", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    vals = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert float(vals["fb3"]) == pytest.approx(2.1e9, rel=2e-4)
    assert float(vals["kb3"]) == pytest.approx(4e6, rel=0.02)
    assert int(vals["band"]) == 3
    os.remove(os.path.join(tmp_path, "tune_b7_c32.dat"))
    assert blocks.main(["bands", str(tmp_path)]) == 1
    assert "fb0" not in capsys.readouterr().out


# ---- the divider chain ----

def square(t, edges, first_high, lo, hi, ramp=10e-12):
    """A wave toggling at each edge time (linear ramps of `ramp` centred on it)."""
    v = np.full(t.shape, hi if first_high else lo, dtype=float)
    level = first_high
    for e in edges:
        level = not level
        a, b = (hi, lo) if not level else (lo, hi)
        x = np.clip((t - (e - ramp / 2)) / ramp, 0.0, 1.0)
        v = np.where(t >= e - ramp / 2, a + (b - a) * x, v)
    return v


def chain_table(t_en=4e-9, tstop=50e-9, f=2.0e9, d1=60e-12, d2=70e-12, dls=150e-12,
                dcnt=250e-12, wake_clocks=2, vdd=1.2):
    """Synthetic chain: the DCO's pair falls at k / f + 0.1 ns; each divider toggles d after its
    input's falling crossing (from en on); c500 rises dls after each rise of the second divider;
    fb rises dcnt after every fifth c500 rise, the first after `wake_clocks` of them."""
    t = np.arange(0.0, tstop, 2e-12)
    T = 1.0 / f
    dco_fall = 0.1e-9 + T * np.arange(int(tstop / T))
    vdp = -0.4 * np.sin(2 * np.pi * f * (t - 0.1e-9))   # falls through zero at dco_fall
    e1 = dco_fall[dco_fall > t_en] + d1                   # first divider toggles
    vd1 = square(t, e1, True, -0.35, 0.35)                # first toggle falls
    e1_fall = e1[0::2]
    e2 = e1_fall + d2
    vd2 = square(t, e2, True, -0.35, 0.35)                # falls first, then rises
    e2_rise = e2[1::2]
    c_rise = e2_rise + dls
    c_edges = np.sort(np.concatenate((c_rise, c_rise + 0.5 * 2 * T * 2)))
    c500 = square(t, c_edges[c_edges < tstop], False, 0.0, vdd)
    fb_r = c_rise[wake_clocks - 1::5] + dcnt
    fb_edges = np.sort(np.concatenate((fb_r, fb_r + 2 * 4 * T * 2)))
    fb = square(t, fb_edges[fb_edges < tstop], False, 0.0, vdd)
    en = square(t, [t_en], False, 0.0, vdd, ramp=50e-12)
    tab = {"time": t, "vdp": vdp, "vd1": vd1, "vd2": vd2, "c500": c500, "fb": fb, "en": en}
    return tab, fb_r[0] - t_en


def test_chain_delay_and_wake():
    tab, twake = chain_table()
    r = blocks.chain_figures(tab, 1.2, 30e-9)
    assert r["tdiv"] == pytest.approx(60e-12 + 70e-12 + 150e-12 + 250e-12, abs=2e-12)
    assert r["twake"] == pytest.approx(twake, abs=2e-12)
    assert r["fdco"] == pytest.approx(2.0e9, rel=1e-4)
    assert r["twake_less"] == pytest.approx(twake - 10e-9, abs=2e-12)
    stages = r["traces"][-1][1]
    assert stages["counter"] == pytest.approx(250e-12, abs=2e-12)
    assert stages["div2_1"] == pytest.approx(60e-12, abs=2e-12)


def test_chain_too_short_for_the_bias_fails():
    tab, _ = chain_table(tstop=30e-9)
    with pytest.raises(BlockError, match="under the 30.0 ns"):
        blocks.chain_figures(tab, 1.2, 30e-9)


def test_chain_fb_before_enable_fails():
    tab, _ = chain_table()
    tab["fb"] = np.where((tab["time"] > 1e-9) & (tab["time"] < 2e-9), 1.2, tab["fb"])
    with pytest.raises(BlockError, match="before en_div"):
        blocks.chain_figures(tab, 1.2, 30e-9)


def test_chain_dco_off_target_fails():
    tab, _ = chain_table(f=2.1e9)
    with pytest.raises(BlockError, match="off"):
        blocks.chain_figures(tab, 1.2, 30e-9)


def test_chain_no_enable_fails():
    tab, _ = chain_table()
    tab["en"] = np.zeros_like(tab["time"])
    with pytest.raises(BlockError):
        blocks.chain_figures(tab, 1.2, 30e-9)


def test_chain_missing_vector_fails(tmp_path, capsys):
    tab, _ = chain_table()
    del tab["vd2"]
    p = os.path.join(tmp_path, "chain.txt")
    write_table(p, tab)
    assert blocks.main(["chain", p, "--vdd", "1.2"]) == 1
    assert "tdiv" not in capsys.readouterr().out


# ---- settling after a code step ----

def step_wave(f0=2.0e9, df=20e6, edge=6e-9, td=80e-12, tau=300e-12, tstop=14e-9, dt=5e-12):
    t = np.arange(0.0, tstop, dt)
    t1 = edge + td
    x = np.maximum(t - t1, 0.0)
    phase = f0 * t + df * (x - tau * (1 - np.exp(-x / tau)))
    vd = 0.6 * np.sin(2 * np.pi * phase)
    vstep = np.where(t < edge, 0.0, 1.2)
    return t, vd, vstep


@pytest.mark.parametrize("df", [20e6, -20e6])
def test_step_fit_known_time_constant(df):
    t, vd, vs = step_wave(df=df)
    r = blocks.step_fit(t, vd, vs, 3e-9)
    assert r["tau"] == pytest.approx(300e-12, rel=0.05)
    assert r["td"] == pytest.approx(80e-12, abs=20e-12)
    assert r["f1"] - r["f0"] == pytest.approx(df, rel=0.01)


def test_step_fit_slower_step():
    t, vd, vs = step_wave(tau=700e-12, td=0.0)
    r = blocks.step_fit(t, vd, vs, 3e-9)
    assert r["tau"] == pytest.approx(700e-12, rel=0.05)


def test_step_fit_no_step_fails():
    t, vd, vs = step_wave(df=0.0)
    with pytest.raises(BlockError, match="lost"):
        blocks.step_fit(t, vd, vs, 3e-9)


def test_step_fit_no_edge_fails():
    t, vd, _ = step_wave()
    with pytest.raises(BlockError):
        blocks.step_fit(t, vd, np.zeros_like(t), 3e-9)


# ---- the logic's output delay ----

def tco_wave(t_rise=210e-12, t_fall=195e-12, vdd=1.2, dt=1e-12):
    """Clock edges at 1, 11, 21 ns; Q rises t_rise after the second and falls t_fall after the
    third (40 ps ramps)."""
    t = np.arange(0.0, 25e-9, dt)

    def ramp(t0, up):
        x = np.clip((t - t0) / 40e-12 + 0.5, 0.0, 1.0)
        return x if up else 1.0 - x
    clk = sum(ramp(e, True) - ramp(e + 5e-9, True) for e in (1e-9, 11e-9, 21e-9)) * vdd
    q = (ramp(11e-9 + t_rise, True) - ramp(21e-9 + t_fall, True)) * vdd
    return t, clk, q


def test_tco_known_rise_and_fall_both_orders():
    for tr, tf in ((210e-12, 195e-12), (150e-12, 300e-12)):
        t, clk, q = tco_wave(tr, tf)
        r = blocks.tco_figures(t, clk, q, 1.2)
        assert r["rise"] == pytest.approx(tr, abs=2e-12)
        assert r["fall"] == pytest.approx(tf, abs=2e-12)
        assert r["tco"] == pytest.approx(0.5 * (tr + tf), abs=2e-12)


def test_tco_no_output_edge_or_late_edge_fails():
    t, clk, _ = tco_wave()
    with pytest.raises(BlockError):
        blocks.tco_figures(t, clk, np.zeros_like(t), 1.2)
    # an output edge 6 ns after the clock is no clock-to-output delay
    t, clk, q = tco_wave(6e-9, 195e-12)
    with pytest.raises(BlockError, match="not the flop"):
        blocks.tco_figures(t, clk, q, 1.2)


# ---- the detectors ----

def _tdc_tables():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "tdc_tables", os.path.join(os.path.dirname(__file__), "test_tdc.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_detector_tdc_transitions_and_resolve(tmp_path):
    tt = _tdc_tables()
    edges = [-50.0, -31.0, -10.0, 4.0, 25.0, 44.0, 70.0]     # unequal steps, in ps

    def code(o):
        n = sum(1 for e in edges if o > e)
        return [1] * n + [0] * (7 - n)
    n = len(tt.SWEEP) + 2
    p = tt.make_table(tmp_path / "t.txt", tt.SWEEP, code,
                      settle_of=lambda k: 1.3e-9 if k > n // 2 else 0.5e-9)
    r = blocks.detector_figures(str(p))
    for k, e in enumerate(edges, start=1):
        assert r[f"tq{k}"] == pytest.approx(e * 1e-12, abs=1.01e-12)
    assert r["centre"] == pytest.approx(r["tq4"])
    assert r["step"] == pytest.approx((edges[-1] - edges[0]) / 6 * 1e-12, abs=0.4e-12)
    assert r["tres_tdc"] == pytest.approx(1.31e-9, abs=0.02e-9)


def test_detector_tdc_falling_code_fails(tmp_path):
    tt = _tdc_tables()
    p = tt.make_table(tmp_path / "t.txt", tt.SWEEP,
                      lambda o: list(reversed(tt.thermo(15.0, 0.0)(o))))
    with pytest.raises(Exception):
        blocks.detector_figures(str(p))
    assert blocks.main(["detector", str(p)]) == 1


def test_detector_bbpfd_offset_and_resolve_both_signs(tmp_path, capsys):
    tt = _tdc_tables()
    sweep = [x * 0.5 for x in range(-8, 17)]                  # -4 .. +8 ps
    for zero in (1.75, -2.25):
        p = tt.make_table(tmp_path / "b.txt", sweep, tt.thermo(15.0, 0.0),
                          bb_of=lambda o, z=zero: int(o > z), settle_of=lambda k: 0.7e-9, skip=1,
                          rst_of=(0.36e-9, 0.35e-9))
        text = open(p).read()
        for a, b in (("v(ref)", "v(ref_z)"), ("v(fb)", "v(fb_z)"), ("v(up)", "v(up_z)"),
                     ("v(dn)", "v(dn_z)"), ("v(rst)", "v(xbz.rst)")):
            text = text.replace(a, b, 1)
        open(p, "w").write(text)
        r = blocks.detector_figures(str(p), "z")
        assert r["bboff"] == pytest.approx(zero * 1e-12, abs=0.26e-12)
        assert r["tres_bb"] == pytest.approx(0.71e-9, abs=0.02e-9)
        assert r["trst_bb"] == pytest.approx(0.36e-9, abs=0.005e-9)
        assert r["twrst_bb"] == pytest.approx(0.35e-9, abs=0.005e-9)
    # up and dn swapped: not clean, refused
    p = tt.make_table(tmp_path / "s.txt", sweep, tt.thermo(15.0, 0.0),
                      bb_of=lambda o: int(o < 1.0), skip=1)
    text = open(p).read()
    for a, b in (("v(ref)", "v(ref_z)"), ("v(fb)", "v(fb_z)"), ("v(up)", "v(up_z)"),
                 ("v(dn)", "v(dn_z)")):
        text = text.replace(a, b, 1)
    open(p, "w").write(text)
    assert blocks.main(["detector", str(p), "--bbpfd", "z"]) == 1
    assert "bboff" not in capsys.readouterr().out


def test_bands_from_two_folders(tmp_path, capsys):
    pts = ladder()
    lo, hi = tmp_path / "lo", tmp_path / "hi"
    lo.mkdir()
    hi.mkdir()
    t = np.arange(0.0, 9e-9, 2e-12)
    for (b, c), f in pts.items():
        d = lo if b < 4 else hi
        write_table(os.path.join(d, f"tune_b{b}_c{c}.dat"), {"time": t, "vd": np.sin(2 * np.pi * f * t)})
    got = blocks.read_bands([str(lo), str(hi)])
    for k, f in pts.items():
        assert got[k] == pytest.approx(f, rel=1e-4)
    # one point missing from both: fails; one point in both: fails
    os.remove(os.path.join(hi, "tune_b5_c224.dat"))
    with pytest.raises(BlockError):
        blocks.read_bands([str(lo), str(hi)])
    write_table(os.path.join(hi, "tune_b5_c224.dat"), {"time": t, "vd": np.sin(2 * np.pi * 2e9 * t)})
    write_table(os.path.join(lo, "tune_b5_c224.dat"), {"time": t, "vd": np.sin(2 * np.pi * 2e9 * t)})
    with pytest.raises(BlockError, match="more than one"):
        blocks.read_bands([str(lo), str(hi)])


# ---- the bands the calibration reaches ----

def lines(f128, k=1.2e6):
    return {b: f for b, f in enumerate(f128)}, {b: k for b in range(len(f128))}


TT = (1.38e9, 1.62e9, 1.86e9, 2.09e9, 2.32e9, 2.55e9, 2.78e9, 3.01e9)


def test_reach_search_from_band_4_down():
    fb, kb = lines(TT)
    # 4 above, 2 below (kept), 3 above: b = 2, then 2 or 3; bands 2 .. 4
    assert blocks.search_reach(fb, kb, 2.0e9) == (2, 4, [])
    # with the preset band 3 and 4 always: the same run
    assert blocks.search_reach(fb, kb, 2.0e9, always=(3, 4)) == (2, 4, [])


def test_reach_search_up_and_unmeasured_trials():
    slow = tuple(f * 0.85 for f in TT)          # band 4 1.97, band 5 2.17 GHz
    fb, kb = lines(slow)
    lo, hi, need = blocks.search_reach(fb, kb, 2.0e9)
    # band 4 within 3 % of the target: kept or not, so 2 .. 3 and 5 .. 6 reached
    assert (lo, hi, need) == (2, 6, [])
    # nothing measured yet: band 4 first (and the always bands)
    assert blocks.search_reach({}, {}, 2.0e9, always=(3, 4)) == (3, 4, [3, 4])
    fb4 = {4: 2.32e9}
    assert blocks.search_reach(fb4, {4: 1.2e6}, 2.0e9, always=(3, 4))[2] == [2, 3]


def test_reach_no_trial_kept_counts_band_0():
    fast = tuple(f * 1.15 for f in TT)          # band 1 1.86 (kept), band 2 2.14 GHz
    fb, kb = lines(fast)
    assert blocks.search_reach(fb, kb, 2.0e9) == (1, 4, [])
    fb, kb = lines(tuple(f * 1.2 for f in TT))  # band 1 1.94 GHz: within 3 %, B0 may run
    assert blocks.search_reach(fb, kb, 2.0e9) == (0, 4, [])
    fb, kb = lines(tuple(f * 1.5 for f in TT))  # every band above: B0, band 0
    assert blocks.search_reach(fb, kb, 2.0e9)[:2] == (0, 4)


def test_reach_trim_moves_where_the_fine_range_misses():
    # band 2 at 1.86 GHz with 0.5 MHz/LSB: 2.0 GHz needs code 408, past 247: the trim moves up
    fb, kb = lines(TT, k=0.5e6)
    lo, hi, need = blocks.search_reach(fb, kb, 2.0e9)
    assert (lo, hi) == (2, 4)


def test_reach_bad_margin_or_band_fails():
    with pytest.raises(BlockError):
        blocks.search_reach({}, {}, 2.0e9, margin=0.0)
    with pytest.raises(BlockError):
        blocks.search_reach({}, {}, 2.0e9, always=(9,))


def test_band_figures_subset_and_gaps():
    pts = {k: v for k, v in ladder().items() if 2 <= k[0] <= 4}
    r = blocks.band_figures(pts, 2.0e9, bands=[2, 3, 4])
    assert r["near"] == 3 and r["pair"] == (2, 3)
    assert set(r["fb"]) == {2, 3, 4}
    with pytest.raises(BlockError, match="consecutive"):
        blocks.band_figures(ladder(), 2.0e9, bands=[2, 4])
    # 2.0 GHz outside bands 4 .. 5
    with pytest.raises(BlockError, match="outside"):
        blocks.band_figures(ladder(), 2.0e9, bands=[4, 5])


def test_band_check_inside_outside_and_held():
    t = np.linspace(0, 1.1e-6, 12)
    # reset: band 0 rising toward the preset with the dividers on, then BIAS (en_div low)
    band = np.array([0, 3, 3, 4, 3.4, 2.6, 2, 2, 2, 3, 3, 3], dtype=float)
    on = np.array([1.2, 1.2, 0] + [1.2] * 9)
    r = blocks.band_check(t, band, on, 2, 4, 0.6)
    assert r["band_min"] == 2 and r["band_max"] == 4
    assert r["t_bias"] == pytest.approx(t[2])
    with pytest.raises(BlockError, match="band 2.000"):
        blocks.band_check(t, band, on, 3, 4, 0.6)
    band2 = band.copy()
    band2[5] = 4.6                                # band 5 while the dividers run
    with pytest.raises(BlockError, match="outside"):
        blocks.band_check(t, band2, on, 2, 4, 0.6)
    off = on.copy()
    off[5] = 0.0                                  # ... but not while they are held
    assert blocks.band_check(t, band2, off, 2, 4, 0.6)["band_max"] == 4
    band3 = band.copy()
    band3[1] = 0.0                                # band 0 before the first BIAS: not checked
    assert blocks.band_check(t, band3, on, 2, 4, 0.6)["band_min"] == 2
    band3[8] = 0.0                                # ... but after it
    with pytest.raises(BlockError, match="band 0.000"):
        blocks.band_check(t, band3, on, 2, 4, 0.6)
    with pytest.raises(BlockError, match="never falls"):
        blocks.band_check(t, band, np.full(12, 1.2), 2, 4, 0.6)
    with pytest.raises(BlockError):
        blocks.band_check(t, band, np.zeros(12), 2, 4, 0.6)
    with pytest.raises(BlockError):
        blocks.band_check(t[:5], band, on, 2, 4, 0.6)


def test_bandcheck_reads_table_and_fails_on_garble(tmp_path):
    p = tmp_path / "loop.wrdata"
    rows = ["time v(perr) v(band) v(en_div)"]
    for k in range(6):
        rows.append(f"{k * 1e-7:.3e} 0 {3 if k < 3 else 2.2} {0 if k == 1 else 1.2}")
    p.write_text("\n".join(rows) + "\n")
    assert blocks.main(["bandcheck", str(p), "--bands", "2", "3", "--vth", "0.12"]) == 0
    assert blocks.main(["bandcheck", str(p), "--bands", "3", "4", "--vth", "0.12"]) == 1
    p.write_text("\n".join(rows[:4] + ["1e-7 0 x 1.2"]) + "\n")
    assert blocks.main(["bandcheck", str(p), "--bands", "2", "3", "--vth", "0.12"]) == 1
    p.write_text("\n".join(rows[:4] + ["1e-7 0"]) + "\n")
    assert blocks.main(["bandcheck", str(p), "--bands", "2", "3", "--vth", "0.12"]) == 1
    assert blocks.main(["bandcheck", str(tmp_path / "none"), "--bands", "2", "3",
                        "--vth", "0.12"]) == 1
