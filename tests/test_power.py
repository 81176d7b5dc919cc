"""Mean delivered power: known currents give known watts; wrong signs and windows fail."""
import numpy as np
import pytest

from measure.power import PowerError, main, mean_power

T = np.linspace(0.0, 100e-9, 1001)          # 0.1 ns samples


def test_constant_currents_two_supplies():
    vdd = np.full(T.size, -10e-3)           # delivering 10 mA
    vcc = np.full(T.size, -2e-3)
    assert mean_power(T, [(1.2, vdd)], 10e-9, 90e-9) == pytest.approx(12e-3, rel=1e-12)
    assert mean_power(T, [(1.2, vdd), (2.5, vcc)], 0, 100e-9) == pytest.approx(17e-3, rel=1e-12)
    # Volts and currents belong together: the other pairing gives another figure.
    assert mean_power(T, [(2.5, vdd), (1.2, vcc)], 0, 100e-9) == pytest.approx(27.4e-3, rel=1e-12)


def test_ramp_with_window_ends_between_samples():
    i = -(1e-3 + 1e5 * T)                   # 1 mA rising 0.1 mA per ns
    t0, t1 = 12.34e-9, 56.78e-9             # not on samples
    want = 1.2 * (1e-3 + 1e5 * 0.5 * (t0 + t1))
    assert mean_power(T, [(1.2, i)], t0, t1) == pytest.approx(want, rel=1e-12)


def test_pulse_is_time_weighted():
    # 20 mA for the last quarter of the window, 0 before: a quarter of 24 mW.
    i = np.where(T >= 75e-9, -20e-3, 0.0)
    t = T.copy()
    p = mean_power(t, [(1.2, i)], 0, 100e-9)
    # The step from 0 to 20 mA is a 0.1 ns ramp in the sampled record: half a sample lost.
    assert p == pytest.approx(6e-3 * (25.05 / 25.0), rel=1e-9)


def test_wrong_sign_raises():
    with pytest.raises(PowerError):
        mean_power(T, [(1.2, np.full(T.size, +10e-3))], 0, 100e-9)
    with pytest.raises(PowerError):
        mean_power(T, [(1.2, np.full(T.size, -10e-3)), (2.5, np.full(T.size, 1e-3))], 0, 100e-9)


@pytest.mark.parametrize("t0, t1", [
    (-1e-9, 50e-9),        # starts before the record
    (50e-9, 101e-9),       # ends after it
    (50e-9, 50e-9),        # empty
    (60e-9, 50e-9),        # reversed
    (np.nan, 50e-9),
])
def test_bad_window_raises(t0, t1):
    with pytest.raises(PowerError):
        mean_power(T, [(1.2, np.full(T.size, -1e-3))], t0, t1)


def test_garbled_input_raises():
    i = np.full(T.size, -1e-3)
    with pytest.raises(PowerError):
        mean_power(T, [], 0, 50e-9)
    with pytest.raises(PowerError):
        mean_power(T, [(1.2, i[:-1])], 0, 50e-9)
    bad = i.copy()
    bad[5] = np.nan
    with pytest.raises(PowerError):
        mean_power(T, [(1.2, bad)], 0, 50e-9)
    tt = T.copy()
    tt[[5, 6]] = tt[[6, 5]]
    with pytest.raises(PowerError):
        mean_power(tt, [(1.2, i)], 0, 50e-9)
    with pytest.raises(PowerError):
        mean_power(T, [1.2], 0, 50e-9)


def test_main_last_cycles(tmp_path, capsys):
    t = np.linspace(0, 450e-9, 4501)
    ivdd = np.where(t >= 300e-9, -10e-3, -50e-3)   # start-up draws more; the last 15 cycles 10 mA
    ivcc = np.full(t.size, -2e-3)
    p = tmp_path / "loop.txt"
    np.savetxt(p, np.column_stack([t, ivdd, ivcc]), fmt="%.12e",
               header="time i(vvdd) i(vvcc)", comments="")
    assert main([str(p), "--supply", "1.2=i(vvdd)", "--supply", "2.5=i(vvcc)"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("power_mw = ")
    assert float(out.split("=")[1]) == pytest.approx(17.0, rel=1e-9)
    assert main([str(p), "--supply", "1.2=i(vdd)"]) == 1
    assert main([str(p), "--supply", "1.2"]) == 1
