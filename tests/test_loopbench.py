"""The loop bench's presets and alignment edge on synthetic inputs with known answers."""
import numpy as np
import pytest

from measure.loopbench import BenchError, first_edge, main, mean_period, presets

# two bands, 1.5 MHz per code in band 1 around 2.0 GHz (GHz units)
POINTS = [(0, 0, 1.70), (0, 255, 2.02),
          (1, 0, 1.85), (1, 120, 1.99), (1, 136, 2.014), (1, 255, 2.20)]


def test_presets_known():
    r = presets(POINTS, 2.0, 0.003)
    assert r["band"] == 1
    assert r["code"] == pytest.approx(120 + 0.010 / 0.0015)          # 126.67
    assert r["kdco"] == pytest.approx(0.0015)
    # 2.006 GHz lies 16/0.024*0.006 = 4 codes above 126.67: 130.67 -> 131
    assert r["preset"] == 131
    assert r["f_preset"] == pytest.approx(1.99 + 0.0015 * 11)


def test_presets_below_target_sign():
    # a negative offset moves the preset down, never up
    assert presets(POINTS, 2.0, -0.003)["preset"] < presets(POINTS, 2.0, 0.0)["preset"]


def test_presets_rejects_large_offset_and_outside():
    with pytest.raises(BenchError):
        presets(POINTS, 2.0, 0.3)
    with pytest.raises(ValueError):
        presets(POINTS, 2.5, 0.003)


def _clock(t, t0, period, vdd=1.2, edge=50e-12):
    ph = np.mod(t - t0, period)
    return np.clip(ph / edge, 0, 1) * vdd * (ph < period / 2) + \
        np.clip(1 - (ph - period / 2) / edge, 0, 1) * vdd * (ph >= period / 2)


def test_first_edge_known():
    t = np.linspace(0, 60e-9, 60001)
    v = _clock(t, 3e-9, 10e-9)
    assert first_edge(t, v, 25e-9) == pytest.approx(33e-9 + 25e-12, abs=2e-12)
    assert first_edge(t, v, 2e-9) == pytest.approx(3e-9 + 25e-12, abs=2e-12)


def test_first_edge_none_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(BenchError):
        first_edge(t, _clock(t, 3e-9, 10e-9), 19e-9)


def test_cli_garbled_table_fails(tmp_path, capsys):
    p = tmp_path / "t.txt"
    p.write_text(" time v(fb)\n 0.0 abc\n")
    assert main(["edge", str(p), "--vector", "v(fb)", "--after-ns", "1"]) == 1
    assert main(["presets", str(tmp_path / "none"), "--target-ghz", "2", "--foff", "0.003"]) == 1


def test_mean_period_known_and_short():
    t = np.linspace(0, 60e-9, 60001)
    v = _clock(t, 3e-9, 10.1e-9)
    assert mean_period(t, v, 10e-9) == pytest.approx(10.1e-9, rel=1e-4)
    with pytest.raises(BenchError):
        mean_period(t, v, 50e-9)          # one edge left: no period


def test_cli_edge_prints_edge_and_period(tmp_path, capsys):
    t = np.linspace(0, 60e-9, 6001)
    v = _clock(t, 3e-9, 10e-9)
    p = tmp_path / "t.txt"
    p.write_text(" time v(fb)\n" + "\n".join(f" {a:.12e} {b:.6e}" for a, b in zip(t, v)) + "\n")
    assert main(["edge", str(p), "--vector", "v(fb)", "--after-ns", "25"]) == 0
    out = capsys.readouterr().out
    assert "edge_s = 3.30" in out and "period_s = 1.0000" in out


def test_cli_freq_known_and_unsettled(tmp_path, capsys):
    t = np.linspace(0, 12e-9, 12001)
    p = tmp_path / "t.txt"
    vd = np.sin(2 * np.pi * 1.995e9 * t)
    p.write_text(" time vd\n" + "\n".join(f" {a:.12e} {b:.6e}" for a, b in zip(t, vd)) + "\n")
    assert main(["freq", str(p), "--vector", "vd", "--after-ns", "4"]) == 0
    f = float(capsys.readouterr().out.split("=")[1])
    assert f == pytest.approx(1.995e9, rel=2e-4)
    chirp = np.sin(2 * np.pi * (1.5e9 + 1e17 * t) * t)      # sweeping: not settled
    p.write_text(" time vd\n" + "\n".join(f" {a:.12e} {b:.6e}" for a, b in zip(t, chirp)) + "\n")
    assert main(["freq", str(p), "--vector", "vd", "--after-ns", "4"]) == 1
