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


@pytest.mark.parametrize("volts", [0.0, -1.2, np.inf, np.nan])
def test_a_supply_of_0_volts_or_less_raises(volts):
    i = np.full(T.size, -10e-3)
    with pytest.raises(PowerError, match="above 0"):
        mean_power(T, [(volts, i)], 0, 100e-9)
    with pytest.raises(PowerError, match="above 0"):       # beside a good supply, either order
        mean_power(T, [(1.2, i), (volts, np.full(T.size, -2e-3))], 0, 100e-9)
    with pytest.raises(PowerError, match="above 0"):
        mean_power(T, [(volts, np.full(T.size, -2e-3)), (1.2, i)], 0, 100e-9)


def test_the_same_current_array_twice_raises():
    i = np.full(T.size, -10e-3)
    with pytest.raises(PowerError, match="same current vector"):
        mean_power(T, [(1.2, i), (2.5, i)], 0, 100e-9)
    # two supplies that happen to draw equal currents are two vectors: 1.2 * 10 + 2.5 * 10 mW
    assert mean_power(T, [(1.2, i), (2.5, i.copy())], 0, 100e-9) == pytest.approx(37e-3)


def _two_supply_table(tmp_path):
    """450 ns: vdd draws 50 mA before 300 ns and 10 mA after, vcc 2 mA before 200 ns and 4 mA
    after; power (mW) is 1.2 * ivdd + 2.5 * ivcc."""
    t = np.linspace(0, 450e-9, 4501)                # 0.1 ns samples
    ivdd = np.where(t >= 300e-9, -10e-3, -50e-3)
    ivcc = np.where(t >= 200e-9, -4e-3, -2e-3)
    p = tmp_path / "loop.txt"
    np.savetxt(p, np.column_stack([t, ivdd, ivcc]), fmt="%.12e",
               header="time i(vvdd) i(vvcc)", comments="")
    return p


def _power(capsys):
    out = capsys.readouterr().out
    assert out.count("\n") == 1 and out.startswith("power_mw = ")
    return float(out.split("=")[1])


SUP = ["--supply", "1.2=i(vvdd)", "--supply", "2.5=i(vvcc)"]


def test_main_rejects_a_vector_given_twice_and_a_0_volt_supply(tmp_path, capsys):
    p = str(_two_supply_table(tmp_path))
    assert main([p, "--supply", "1.2=i(vvdd)", "--supply", "1.2=i(vvdd)"]) == 1
    assert main([p, "--supply", "1.2=i(vvdd)", "--supply", "2.5=i(vvdd)"]) == 1
    assert main([p, "--supply", "1.2=i(vvdd)", "--supply", "2.5=i(vvcc)",
                 "--supply", "2.5=i(vvcc)"]) == 1
    assert main([p, "--supply", "0=i(vvdd)", "--supply", "2.5=i(vvcc)"]) == 1
    assert main([p, "--supply", "1.2=i(vvdd)", "--supply", "0.0=i(vvcc)"]) == 1
    assert main([p, "--supply=-1.2=i(vvdd)"]) == 1
    assert capsys.readouterr().out == ""
    assert main([p] + SUP) == 0                                  # the two vectors once each
    assert _power(capsys) == pytest.approx(1.2 * 10 + 2.5 * 4, rel=1e-9)


def test_main_time_window(tmp_path, capsys):
    p = str(_two_supply_table(tmp_path))
    # 100 .. 150 ns: 1.2 * 50 + 2.5 * 2 = 65 mW
    assert main([p] + SUP + ["--t-start-ns", "100", "--t-stop-ns", "150"]) == 0
    assert _power(capsys) == pytest.approx(65.0, rel=1e-9)
    # 320 .. 440 ns: 1.2 * 10 + 2.5 * 4 = 22 mW, unlike the last 15 cycles' window ...
    assert main([p] + SUP + ["--t-start-ns", "320", "--t-stop-ns", "440"]) == 0
    assert _power(capsys) == pytest.approx(22.0, rel=1e-9)
    # ... and a window across the vcc step (150 .. 250 ns): half at 2 mA, half at 4 mA, the
    # step being a 0.1 ns ramp in the sampled record
    assert main([p] + SUP + ["--t-start-ns", "150", "--t-stop-ns", "250"]) == 0
    assert _power(capsys) == pytest.approx(60.0 + 2.5 * 3.0, abs=0.01)
    # the window may be the whole record
    assert main([p] + SUP + ["--t-start-ns", "0", "--t-stop-ns", "450"]) == 0
    want = (1.2 * (50 * 300 + 10 * 150) + 2.5 * (2 * 200 + 4 * 250)) / 450
    assert _power(capsys) == pytest.approx(want, rel=1e-3)


def test_main_last_cycles_given(tmp_path, capsys):
    p = str(_two_supply_table(tmp_path))
    assert main([p] + SUP + ["--last-cycles", "15"]) == 0
    assert _power(capsys) == pytest.approx(22.0, rel=1e-9)
    # the last 30 cycles, 150 .. 450 ns: vdd 50 mA for 150 ns of 300, vcc 2 mA for 50 ns
    assert main([p] + SUP + ["--last-cycles", "30"]) == 0
    want = 1.2 * (50 + 10) / 2 + 2.5 * (2 * 50 + 4 * 250) / 300
    assert _power(capsys) == pytest.approx(want, rel=1e-3)
    # a period of 20 ns: 15 cycles are 300 ns, 150 .. 450 ns as well
    assert main([p] + SUP + ["--last-cycles", "15", "--period-ns", "20"]) == 0
    assert _power(capsys) == pytest.approx(want, rel=1e-3)


@pytest.mark.parametrize("extra", [
    ["--t-start-ns", "100"],                                  # one end only
    ["--t-stop-ns", "150"],
    ["--t-start-ns", "100", "--t-stop-ns", "150", "--last-cycles", "15"],   # two windows
    ["--t-start-ns", "-1", "--t-stop-ns", "150"],             # starts before the record
    ["--t-start-ns", "100", "--t-stop-ns", "451"],            # ends after it
    ["--t-start-ns", "100", "--t-stop-ns", "450.1"],          # by one sample
    ["--t-start-ns", "150", "--t-stop-ns", "100"],            # reversed
    ["--t-start-ns", "150", "--t-stop-ns", "150"],            # empty
    ["--t-start-ns", "nan", "--t-stop-ns", "150"],
    ["--last-cycles", "0"],
    ["--last-cycles", "-15"],
    ["--last-cycles", "46"],                                  # 460 ns: longer than the record
    ["--period-ns", "0"],
    ["--period-ns", "-10"],
])
def test_main_bad_window_fails(tmp_path, capsys, extra):
    p = str(_two_supply_table(tmp_path))
    assert main([p] + SUP + extra) == 1
    assert capsys.readouterr().out == ""
