"""Known answers for measure/loopsim: gain formula, discrete-time closed loop, lock figures."""
import math

import numpy as np
import pytest

from measure import loopsim
from measure.loopsim import LoopError

CASES = "tests/cases"


def test_lsb_gain_known():
    # 1.5 MHz/LSB * 10 ns / 2.0 GHz = 7.5 ps per LSB per cycle = 0.5 of a 15 ps step
    assert loopsim.lsb_gain(1.5e6, 15e-12, 20, 100e6) == pytest.approx(0.5, rel=1e-12)


def test_gains_known_and_scale():
    g = loopsim.gains(1.5e6, 15e-12, 20, 100e6)
    assert g == {"KP_ACQ": 77, "KI_ACQ": 123, "KP_TRK": 41, "KI_TRK": 16}
    # twice the DCO gain: half the register values; twice the step: twice the values
    g2 = loopsim.gains(3.0e6, 15e-12, 20, 100e6)
    assert g2["KP_ACQ"] == 38 and g2["KI_ACQ"] == 61
    g3 = loopsim.gains(1.5e6, 30e-12, 20, 100e6)
    assert g3["KP_ACQ"] == 154 and g3["KP_TRK"] == 82


def test_gains_out_of_range_fails():
    with pytest.raises(LoopError):
        loopsim.gains(0.1e6, 15e-12, 20, 100e6)       # KI_ACQ would pass 255
    with pytest.raises(LoopError):
        loopsim.gains(-1.5e6, 15e-12, 20, 100e6)


def test_closed_loop_first_order_known():
    # ki = 0 and no delay: H = a / (z - 1 + a); |H| = 1/sqrt(2) where
    # cos(w) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
    kp = 64                                   # a = 64/128 * G = 0.25 with G = 0.5
    a = kp / 128 * 0.5
    w = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a)))
    f3_known = w / (2 * math.pi) * 100e6
    f3, pk = loopsim.closed_loop(kp, 0, 1.5e6, 15e-12, 20, 100e6, delay_frac=0.0)
    assert f3 == pytest.approx(f3_known, rel=0.005)
    assert pk == pytest.approx(0.0, abs=0.01)


def test_closed_loop_chosen_gains_in_rows():
    f3, pk = loopsim.closed_loop(41, 16, 1.5e6, 15e-12, 20, 100e6, delay_frac=0.525)
    assert 3.3e6 < f3 < 3.9e6
    assert 0.6 < pk < 1.2
    # doubled gains widen the loop by well over 1.5x: a factor of 2 is caught
    f3b, _ = loopsim.closed_loop(82, 32, 1.5e6, 15e-12, 20, 100e6, delay_frac=0.525)
    assert f3b > 1.5 * f3


def test_lock_figures_known_both_orders():
    e = [8, 5, 3, 1.5, -1.0, 0.5, -2.5, 1.0] + [0.2] * 10 + [-1.9] + [0.1] * 6
    lock, hold = loopsim.lock_figures(e)
    assert lock == 7                          # the -2.5 at cycle 6 is the last outside
    assert hold == pytest.approx(1.9)
    lock_r, hold_r = loopsim.lock_figures([-x for x in e])
    assert (lock_r, hold_r) == (lock, pytest.approx(1.9))
    # two unequal excursions in the hold window, in both orders: the larger is taken
    base = [0.0] * 30
    assert loopsim.lock_figures(base + [1.2, 0, 0, 1.7] + [0] * 11)[1] == pytest.approx(1.7)
    assert loopsim.lock_figures(base + [1.7, 0, 0, 1.2] + [0] * 11)[1] == pytest.approx(1.7)


def test_lock_figures_never_locked():
    e = [0.0] * 44 + [2.01]
    assert loopsim.lock_figures(e)[0] == 45


def test_lock_figures_short_fails():
    with pytest.raises(LoopError):
        loopsim.lock_figures([0.0] * 10)
    with pytest.raises(LoopError):
        loopsim.lock_figures([0.0] * 20 + [float("nan")])


def test_sample_at_edges_ramp_and_range():
    t = np.linspace(0, 100e-9, 1001)
    ek = loopsim.sample_at_edges(t, 2.0 * t / 1e-9, 1e-9, 10e-9, 10)
    assert ek == pytest.approx(2.0 * (1 + 10 * np.arange(10)))
    with pytest.raises(LoopError):
        loopsim.sample_at_edges(t, t, 1e-9, 10e-9, 11)


def test_figures_case_known(capsys):
    # perr = 8 exp(-(t - 1 ns) / 50 ns): |e| <= 2 from k = 5 ln 4 = 6.93, i.e. cycle 7;
    # the last 15 of 45 cycles start at cycle 30: 8 exp(-6) = 0.0198 steps
    rc = loopsim.main(["figures", "--table", f"{CASES}/model_loop_decay.wrdata",
                       "--t0", "1e-9", "--tref", "10e-9", "--cycles", "45",
                       "--kdco", "1.5e6", "--step", "15e-12", "--ndiv", "20",
                       "--fref", "1e8", "--kp", "41", "--ki", "16"])
    out = capsys.readouterr().out
    assert rc == 0
    assert "lock_cycles = 7\n" in out
    hold = float(out.split("hold_err_steps = ")[1].split()[0])
    assert hold == pytest.approx(8 * math.exp(-6), rel=0.01)


def test_figures_missing_and_garbled_fail(tmp_path):
    args = ["--t0", "1e-9", "--tref", "10e-9", "--kdco", "1.5e6", "--step", "15e-12",
            "--ndiv", "20", "--fref", "1e8", "--kp", "41", "--ki", "16"]
    assert loopsim.main(["figures", "--table", str(tmp_path / "none.wrdata")] + args) == 1
    bad = tmp_path / "bad.wrdata"
    bad.write_text(" time v(perr)\n 0 1\n 1e-9 x\n")
    assert loopsim.main(["figures", "--table", str(bad)] + args) == 1
    short = tmp_path / "short.wrdata"
    short.write_text(" time v(perr)\n 0 1\n 1e-7 1\n")     # ends before cycle 44
    assert loopsim.main(["figures", "--table", str(short)] + args) == 1
    novec = tmp_path / "novec.wrdata"
    novec.write_text(" time v(code)\n 0 1\n 1e-6 1\n")
    assert loopsim.main(["figures", "--table", str(novec)] + args) == 1


def test_acquire_open_loop_drift_known():
    # no gains: the error drifts by -f_err each cycle (DCO fast: feedback ever earlier)
    ek = loopsim.acquire(0, 0, 0, 0, 0.5, 0.5, f_err=2.0, e0=3.0, cycles=5)
    assert ek == pytest.approx([3.0, 1.0, -1.0, -3.0, -5.0])


def test_acquire_chosen_gains_lock_and_sign():
    args = (loopsim.ALPHA_ACQ, loopsim.BETA_ACQ, loopsim.ALPHA_TRK, loopsim.BETA_TRK, 0.5, 0.5)
    lock, hold = loopsim.lock_figures(loopsim.acquire(*args, f_err=2.0, e0=100 / 15))
    assert lock <= 30 and hold <= 2.0
    # the loop with its gain sign flipped runs away
    flipped = loopsim.acquire(*args[:4], 0.5, -0.5, f_err=2.0, e0=100 / 15)
    assert loopsim.lock_figures(flipped)[0] == 45


def test_gains_clamp_acquisition_only():
    # 0.7 MHz/LSB at 15 ps: KI_ACQ would be 265; clamped to the register's top, tracking kept
    g = loopsim.gains(0.7e6, 15e-12, 20, 100e6, clamp_acq=True)
    assert g["KI_ACQ"] == 255
    assert len(g["clamped"]) == 1 and g["clamped"][0].startswith("KI_ACQ ")
    assert g["KP_TRK"] == round(128 * 0.16 / (0.7e6 / (20 * 1e16 * 15e-12)))
    with pytest.raises(loopsim.LoopError):
        loopsim.gains(0.7e6, 15e-12, 20, 100e6)             # without the clamp: fails
    with pytest.raises(loopsim.LoopError):
        loopsim.gains(0.05e6, 15e-12, 20, 100e6, clamp_acq=True)   # tracking too: never clamped
