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
