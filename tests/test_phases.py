"""Tests of measure.phases on synthetic eight-phase records with known spacings."""
import os

import numpy as np
import pytest

from measure import phases
from measure.phases import PhaseError

T = 500e-12


def record(offsets_ps, tstop=20e-9, dt=2e-12, period=T, drop=None):
    """clk0..clk7: square-ish waves (tanh edges) with their rising edges at k T/8 + offset_k."""
    t = np.arange(0.0, tstop, dt)
    tab = {"time": t}
    for k in range(8):
        if drop == k:
            tab[f"v(clk{k})"] = np.full_like(t, 0.6)
            continue
        ph = 2 * np.pi * (t - k * period / 8 - offsets_ps[k] * 1e-12) / period
        tab[f"v(clk{k})"] = 0.6 + 0.6 * np.tanh(6 * np.sin(ph))
    return tab


def test_even_phases_have_no_error():
    fig = phases.figures(record([0.0] * 8))
    assert fig["f_ghz"] == pytest.approx(2.0, rel=1e-4)
    assert fig["spacing_err_ps"] < 0.05
    assert fig["spacing_min_ps"] == pytest.approx(62.5, abs=0.05)


def test_one_late_phase_gives_its_offset():
    # clk3 3 ps late: clk2 -> clk3 is 3 ps long, clk3 -> clk4 3 ps short
    fig = phases.figures(record([0, 0, 0, 3.0, 0, 0, 0, 0]))
    assert fig["spacing_err_ps"] == pytest.approx(3.0, abs=0.05)
    assert fig["spacing_max_ps"] == pytest.approx(65.5, abs=0.05)
    assert fig["spacing_min_ps"] == pytest.approx(59.5, abs=0.05)


def test_last_pair_wraps_to_the_next_clk0():
    fig = phases.figures(record([0, 0, 0, 0, 0, 0, 0, -2.0]))   # clk7 early
    assert fig["spacing_err_ps"] == pytest.approx(2.0, abs=0.05)


def test_a_dead_phase_fails():
    with pytest.raises(PhaseError):
        phases.figures(record([0.0] * 8, drop=5))


def test_phases_out_of_order_fail():
    with pytest.raises(PhaseError, match="out of order"):
        phases.figures(record([0] * 8) | {"v(clk1)": record([0] * 8)["v(clk6)"]})


def test_too_short_a_record_fails():
    with pytest.raises(PhaseError, match="periods"):
        phases.figures(record([0.0] * 8, tstop=10e-9))


def test_main_reads_the_folder(tmp_path, capsys):
    tab = record([0.0] * 8)
    with open(os.path.join(tmp_path, "phases.dat"), "w", encoding="ascii") as fh:
        cols = ["time"] + [f"v(clk{k})" for k in range(8)]
        fh.write(" " + " ".join(cols) + "\n")
        for i in range(len(tab["time"])):
            fh.write(" " + " ".join(f"{tab[c][i]:.9e}" for c in cols) + "\n")
    assert phases.main([str(tmp_path)]) == 0
    assert "spacing_err_ps = " in capsys.readouterr().out
    assert phases.main([str(tmp_path / "none")]) != 0


# ---------------------------------------------------------------- spacing sigma
def test_sigma_of_one_late_phase():
    # clk3 3 ps late: errors +3 and -3 ps, six zeros: rms sqrt(18 / 8) = 1.5 ps
    fig = phases.figures(record([0, 0, 0, 3.0, 0, 0, 0, 0]))
    assert fig["spacing_sigma_ps"] == pytest.approx(1.5, abs=0.03)


def test_sigma_of_alternating_phases():
    # +-1 ps alternately: every error is 2 ps, so the rms is 2 (not 1, not 4)
    fig = phases.figures(record([1, -1, 1, -1, 1, -1, 1, -1]))
    assert fig["spacing_sigma_ps"] == pytest.approx(2.0, abs=0.03)
    assert fig["spacing_err_ps"] == pytest.approx(2.0, abs=0.05)


def test_sigma_needs_eight_finite_errors():
    with pytest.raises(PhaseError):
        phases.spacing_sigma([1e-12] * 7)
    with pytest.raises(PhaseError):
        phases.spacing_sigma([1e-12] * 7 + [float("nan")])


# ---------------------------------------------------------------- the split along the path
def pulses(t, first, period, high, tr=30e-12, lo=0.0, hi=1.2):
    """A wave that rises at first + n period (centred ramps of tr) and falls high later."""
    bp_t, bp_v = [t[0]], [lo]
    r = first - period * np.ceil((first - t[0]) / period)
    while r < t[-1] + period:
        bp_t += [r - tr / 2, r + tr / 2, r + high - tr / 2, r + high + tr / 2]
        bp_v += [lo, hi, hi, lo]
        r += period
    keep = np.flatnonzero(np.diff(bp_t, prepend=-np.inf) > 0)
    return np.interp(t, np.asarray(bp_t)[keep], np.asarray(bp_v)[keep])


def nodes(ring_ps, fol_ps=None, first_ps=None, clk_ps=None, duty2=0.5, tstop=20e-9, dt=2e-12):
    """A phases_nodes.dat table: each level's phase k at k T/8 + the level's delay + the sum of
    the offsets (ps) of that level and the ones before it. x falls at its time; clk2's first
    inverter output stays low for duty2 of the period (its rise is not the edge measured)."""
    zero = [0.0] * 8
    fol_ps, first_ps, clk_ps = fol_ps or zero, first_ps or zero, clk_ps or zero
    delay = {"ring": 0.0, "follower": 10e-12, "gate": 12e-12, "first": 60e-12, "clk": 110e-12}
    t = np.arange(0.0, tstop, dt)
    tab = {"time": t}
    for k in range(8):
        off = {"ring": ring_ps[k]}
        off["follower"] = off["ring"] + fol_ps[k]
        off["gate"] = off["follower"]
        off["first"] = off["gate"] + first_ps[k]
        off["clk"] = off["first"] + clk_ps[k]
        for level, vec, rising in phases.LEVELS:
            at = k * T / 8 + delay[level] + off[level] * 1e-12
            if rising:
                w = pulses(t, at, T, T / 2)
            else:
                low = duty2 * T if k == 2 else T / 2
                w = 1.2 - pulses(t, at, T, low)
            name = vec(k)
            if level == "gate":      # as an extraction names it: xdco.xb0_g
                name = name.replace(".g)", "_g)")
            tab[name] = w
    return tab


def test_split_gives_each_level_its_positions():
    ring = [1, -1, 1, -1, 1, -1, 1, -1]
    levels, period = phases.split(nodes(ring, first_ps=[0, 0, 0, 0, 0, 2.0, 0, 0]))
    assert period == pytest.approx(T, rel=1e-4)
    for level in ("ring", "follower", "gate"):
        assert levels[level][0] * 1e12 == pytest.approx(ring, abs=0.02)
    want = np.array(ring, dtype=float) + np.array([-0.25] * 5 + [1.75] + [-0.25] * 2)
    assert levels["first"][0] * 1e12 == pytest.approx(want, abs=0.02)
    assert levels["clk"][0] * 1e12 == pytest.approx(want, abs=0.02)
    # the mean delay of each level after the ring node: 10, 12, 60 and 110 ps (+0.25 from phase 5)
    assert (levels["clk"][1] - levels["ring"][1]) * 1e12 == pytest.approx(110.25, abs=0.05)


def test_split_takes_the_falling_edge_of_the_first_inverter():
    # clk2's x rises 0.2 T later than the others' (a longer low time): a split that took x's
    # rising edges would put phase 2 of the first inverter 100 ps late
    levels, _ = phases.split(nodes([0.0] * 8, duty2=0.7))
    assert np.max(np.abs(levels["first"][0])) * 1e12 < 0.02


def test_split_clk_agrees_with_the_row():
    ring = [0, 0.5, -1.0, 0, 2.0, 0, -0.5, 0]
    tab = nodes(ring, clk_ps=[0, 0, 0, 1.5, 0, 0, 0, 0])
    levels, _ = phases.split(tab)
    worst = np.max(np.abs(phases.errors_of(levels["clk"][0]))) * 1e12
    assert worst == pytest.approx(phases.figures(tab)["spacing_err_ps"], abs=0.02)


def test_pooled_sigmas_and_parts():
    one, _ = phases.split(nodes([1, -1, 1, -1, 1, -1, 1, -1]))
    two, _ = phases.split(nodes([0.0] * 8, first_ps=[0, 0, 0, 0, 0, 2.0, 0, 0]))
    recs = [{lv: pos for lv, (pos, _) in r.items()} for r in (one, two)]
    out = phases.pooled(recs)
    # ring: record one alone holds 8 x 1 ps^2 over 7 x 2 degrees of freedom; spacing errors:
    # eight of 2 ps and eight of 0 over 16
    assert out["ring"]["sigma_phase_ps"] == pytest.approx(np.sqrt(8 / 14), abs=0.01)
    assert out["ring"]["sigma_spacing_ps"] == pytest.approx(np.sqrt(2.0), abs=0.01)
    assert out["ring"]["worst_min_ps"] == pytest.approx(0.0, abs=0.02)
    assert out["ring"]["worst_max_ps"] == pytest.approx(2.0, abs=0.02)
    # the first inverter adds phase 5's 2 ps in record two only: 1.75^2 + 7 x 0.25^2 = 3.5
    fi = out["first inverter"]
    assert fi["sigma_phase_ps"] == pytest.approx(np.sqrt(3.5 / 14), abs=0.01)
    assert fi["sigma_spacing_ps"] == pytest.approx(np.sqrt(8 / 16), abs=0.01)
    assert fi["worst_max_ps"] == pytest.approx(2.0, abs=0.02)
    assert out["follower stage"]["sigma_phase_ps"] < 0.02
    assert out["follower"]["sigma_phase_ps"] == pytest.approx(np.sqrt(8 / 14), abs=0.01)
    assert out["second inverter"]["worst_max_ps"] < 0.02
    back = phases.pooled(recs[::-1])["ring"]
    assert (back["worst_min_ps"], back["worst_max_ps"]) == pytest.approx((0.0, 2.0), abs=0.02)


def test_pooled_keeps_the_follower_level_beside_its_part():
    # the ring even, the follower of phase 2 alone 4 ps late: the follower level and the part
    # the follower adds both hold it (3.5^2 + 7 x 0.5^2 = 14 ps^2 over 7, and the ring nothing)
    one, _ = phases.split(nodes([0.0] * 8, fol_ps=[0, 0, 4.0, 0, 0, 0, 0, 0]))
    out = phases.pooled([{lv: pos for lv, (pos, _) in one.items()}])
    assert out["ring"]["sigma_phase_ps"] < 0.02
    for name in ("follower", "follower stage"):
        assert out[name]["sigma_phase_ps"] == pytest.approx(np.sqrt(2.0), abs=0.02)
        assert out[name]["worst_max_ps"] == pytest.approx(4.0, abs=0.02)
    # a ring offset shows in the level and not in the part
    two, _ = phases.split(nodes([0, 0, 3.0, 0, 0, 0, 0, 0]))
    out = phases.pooled([{lv: pos for lv, (pos, _) in two.items()}])
    assert out["follower"]["worst_max_ps"] == pytest.approx(3.0, abs=0.02)
    assert out["follower stage"]["worst_max_ps"] < 0.02


def test_split_fails_on_a_missing_or_dead_node():
    tab = nodes([0.0] * 8)
    del tab["v(xdco.e4)"]
    with pytest.raises(PhaseError, match="e4"):
        phases.split(tab)
    tab = nodes([0.0] * 8)
    tab["v(xdco.xb3.x)"] = np.full_like(tab["time"], 0.6)
    with pytest.raises(PhaseError):
        phases.split(tab)
    with pytest.raises(PhaseError):
        phases.pooled([])


def test_split_main_reads_folders(tmp_path, capsys):
    for name, ring in (("a", [0.0] * 8), ("b", [1, -1, 1, -1, 1, -1, 1, -1])):
        tab = nodes(ring)
        folder = tmp_path / name
        folder.mkdir()
        cols = list(tab)
        with open(folder / "phases_nodes.dat", "w", encoding="ascii") as fh:
            fh.write(" " + " ".join(cols) + "\n")
            for i in range(0, len(tab["time"])):
                fh.write(" " + " ".join(f"{tab[c][i]:.9e}" for c in cols) + "\n")
    assert phases.main(["split", str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out
    assert "first inverter" in out and "sigma_phase_ps" in out
    assert phases.main(["split", str(tmp_path / "none")]) != 0
    assert phases.main(["split"]) != 0


def test_split_ring_diff_and_the_port_name_of_x():
    # n1 (clk4's ring node) 2 ps late alone: the pair p1 - n1 crosses rising 1 ps late at
    # clk0 and n1 - p1 1 ps late at clk4 (equal slopes: half of a 2 ps shift of one half)
    tab = nodes([0, 0, 0, 0, 2.0, 0, 0, 0])
    t = tab["time"]
    for k in range(8):       # ring nodes as sine-like waves, so that the difference is clean
        at = k * T / 8 + (2e-12 if k == 4 else 0.0)
        tab[f"v(xdco.{phases.RING[k]})"] = 2.2 + 0.17 * np.sin(2 * np.pi * (t - at) / T)
    tab = {("v(xdco.x%d)" % int(k[9]) if k.startswith("v(xdco.xb") and k.endswith(".x)") else k): v
           for k, v in tab.items()}
    levels, _ = phases.split(tab)
    want = np.array([1.0, 0, 0, 0, 1.0, 0, 0, 0]) - 0.25
    assert levels["ring_diff"][0] * 1e12 == pytest.approx(want, abs=0.03)
    assert levels["ring"][0][4] * 1e12 == pytest.approx(2.0 - 0.25, abs=0.03)
