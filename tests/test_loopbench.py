"""The loop bench's presets and alignment edge on synthetic inputs with known answers."""
import numpy as np
import pytest

from measure.loopbench import (BenchError, first_edge, main, mean_period, read_point_lines,
                               search_next, search_preset)

# a DCO whose frequency is linear in the DAC's unit count u = 201 * band + code:
# 1.2 GHz at u = 0, 1.2 MHz per unit (Hz)
def _f(band, code, f0=1.2e9, k=1.2e6):
    return f0 + k * (201 * band + code)


def test_search_next_known():
    # 2.006e9 Hz lies at u = (2.006e9 - 1.2e9) / 1.2e6 = 671.67: band 3 holds it at code 68.67,
    # nearest its mid code (band 2 would need 269.67, off its range)
    pts = [(0, 64, _f(0, 64)), (0, 192, _f(0, 192))]
    assert search_next(pts, 2.006e9, 201) == (3, 57, 81)
    # the same from points above the target, in either order
    pts = [(6, 192, _f(6, 192)), (6, 64, _f(6, 64))]
    assert search_next(pts, 2.006e9, 201) == (3, 57, 81)


def test_search_next_uses_the_nearest_points():
    # curved tuning: only the two points nearest the target set the secant
    pts = [(3, 0, 1.0e9), (3, 100, 2.0e9), (3, 200, 2.1e9)]
    band, lo, hi = search_next(pts, 2.05e9, 201)
    assert (band, lo, hi) == (3, 138, 162)          # u = 150


def test_search_next_rejects():
    with pytest.raises(BenchError):
        search_next([(3, 64, 2.0e9)], 2.0e9, 201)                       # one point
    with pytest.raises(BenchError):
        search_next([(3, 64, 2.1e9), (3, 192, 2.0e9)], 2.0e9, 201)      # falls with the code
    with pytest.raises(BenchError):
        search_next([(0, 0, _f(0, 0)), (0, 255, _f(0, 255))], 9e9, 201)  # beyond every band
    with pytest.raises(BenchError):
        search_next([(0, 0, 1e9), (0, 300, 2e9)], 1.5e9, 201)           # code off the range
    with pytest.raises(BenchError):
        # band 0 code 201 and band 1 code 0 are the same unit count: no slope
        search_next([(0, 201, 1.9e9), (1, 0, 1.9e9)], 2.0e9, 201)


def test_search_preset_known():
    pts = [(2, 120, 1.99e9), (2, 136, 2.014e9), (3, 0, 1.8e9)]
    r = search_preset(pts, 2, 2.006e9)
    # 1.5 MHz per code: 2.006 GHz at 120 + 16e6 / 1.5e6 = 130.67 -> 131
    assert r["preset"] == 131
    assert r["kdco"] == pytest.approx(1.5e6)
    assert r["f_preset"] == pytest.approx(1.99e9 + 1.5e6 * 11)
    assert r["extrapolated"] == 0
    # below the measured span: extrapolated from the nearest segment, and said so
    r = search_preset(pts, 2, 1.98e9)
    assert r["preset"] == 113 and r["extrapolated"] == 7


def test_search_preset_sign_and_rejects():
    pts = [(2, 120, 1.99e9), (2, 136, 2.014e9)]
    assert search_preset(pts, 2, 1.994e9)["preset"] < search_preset(pts, 2, 2.006e9)["preset"]
    with pytest.raises(BenchError):
        search_preset(pts, 3, 2.0e9)                                    # band not measured
    with pytest.raises(BenchError):
        search_preset([(2, 120, 2.0e9), (2, 136, 1.99e9)], 2, 2.0e9)    # falls with the code
    with pytest.raises(BenchError):
        search_preset(pts, 2, 2.5e9)                                    # past code 255
    with pytest.raises(BenchError):
        search_preset(pts + [(2, 120, 1.9e9)], 2, 2.0e9)                # a point twice


def test_point_lines(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("# band code f_hz\n3 64 1.9e9\n\n3 192 2.1e9  # second\n")
    assert read_point_lines(p) == [(3, 64, 1.9e9), (3, 192, 2.1e9)]
    p.write_text("3 64\n")
    with pytest.raises(BenchError):
        read_point_lines(p)
    p.write_text("3 x 1e9\n")
    with pytest.raises(BenchError):
        read_point_lines(p)
    p.write_text("# nothing\n")
    with pytest.raises(BenchError):
        read_point_lines(p)


def test_cli_next_and_preset(tmp_path, capsys):
    p = tmp_path / "p.txt"
    p.write_text(f"0 64 {_f(0, 64)}\n0 192 {_f(0, 192)}\n")
    assert main(["next", str(p), "--target-hz", "2.006e9", "--band-units", "201"]) == 0
    out = capsys.readouterr().out
    assert "band = 3" in out and "code_lo = 57" in out and "code_hi = 81" in out
    p.write_text(f"3 57 {_f(3, 57)}\n3 81 {_f(3, 81)}\n")
    assert main(["preset", str(p), "--band", "3", "--target-hz", "2.006e9"]) == 0
    out = capsys.readouterr().out
    assert "preset = 69" in out and "kdco_mhz = 1.2" in out
    assert main(["preset", str(tmp_path / "none.txt"), "--band", "3", "--target-hz", "2e9"]) == 1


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


def test_cli_edge_alone(tmp_path, capsys):
    t = np.linspace(0, 40e-9, 4001)
    v = _clock(t, 3e-9, 10e-9)
    p = tmp_path / "t.txt"
    p.write_text(" time v(fb)\n" + "\n".join(f" {a:.12e} {b:.6e}" for a, b in zip(t, v)) + "\n")
    assert main(["edge", str(p), "--vector", "v(fb)", "--after-ns", "30"]) == 1   # one edge: no period
    capsys.readouterr()
    assert main(["edge", str(p), "--vector", "v(fb)", "--after-ns", "30", "--no-period"]) == 0
    out = capsys.readouterr().out
    assert "edge_s = 3.30" in out and "period_s" not in out
