"""Tests of measure.tuning on synthetic waveforms and band tables with known answers."""
import os

import numpy as np
import pytest

from measure import tuning
from measure.tuning import TuningError


def linear_band(band, f0, f255, codes=(0, 128, 255)):
    return [(band, c, f0 + (f255 - f0) * c / 255.0) for c in codes]


def ladder(*first):
    """Eight bands (codes 0, 128, 255, linear): the given (f0, f255) pairs for bands 0, 1, ...,
    then bands of the last one's width, each starting a quarter width above the one before
    (75 % overlap), so that a test's pair of interest holds the least overlap."""
    ends = list(first)
    while len(ends) < 8:
        f0, f1 = ends[-1]
        w = f1 - f0
        ends.append((f0 + 0.25 * w, f1 + 0.25 * w))
    pts = []
    for band, (f0, f1) in enumerate(ends):
        pts += linear_band(band, f0, f1)
    return pts


def write_table(path, columns):
    """A wrdata-like table: one header line of names, then one row a sample."""
    names = list(columns)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            fh.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def write_point(folder, band, code, t, v):
    return write_table(os.path.join(folder, f"tune_b{band}_c{code}.dat"), {"time": t, "vd": v})


def ring_wave(f_hz, tstop=6e-9, step=5e-12, startup_f=None):
    t = np.arange(0.0, tstop, step)
    phase = 2 * np.pi * f_hz * t
    if startup_f is not None:  # a different frequency during the first nanosecond
        phase = np.where(t < 1e-9, 2 * np.pi * startup_f * t,
                         2 * np.pi * startup_f * 1e-9 + 2 * np.pi * f_hz * (t - 1e-9))
    return t, 0.4 * np.sin(phase + 0.3)


# ---- frequency from zero crossings ----

def test_frequency_of_a_sine():
    t, v = ring_wave(2.0e9)
    assert tuning.frequency(t, v) == pytest.approx(2.0e9, rel=1e-4)


def test_frequency_inverted_wave_is_the_same():
    t, v = ring_wave(1.7e9)
    assert tuning.frequency(t, -v) == pytest.approx(1.7e9, rel=1e-4)


def test_frequency_skips_startup():
    t, v = ring_wave(2.4e9, startup_f=1.0e9)
    assert tuning.frequency(t, v, tskip=1.5e-9) == pytest.approx(2.4e9, rel=1e-4)
    with pytest.raises(TuningError):  # the start-up inside the window is not a settled wave
        tuning.frequency(t, v, tskip=0.0)


def test_frequency_rejects_a_drifting_wave():
    t = np.arange(0.0, 6e-9, 5e-12)
    v = np.sin(2 * np.pi * (1.5e9 * t + 0.5 * 1.0e17 * t ** 2))  # chirp: 1.5 GHz to 2.1 GHz
    with pytest.raises(TuningError):
        tuning.frequency(t, v)


def test_frequency_needs_enough_cycles():
    t, v = ring_wave(0.5e9, tstop=6e-9)
    with pytest.raises(TuningError):
        tuning.frequency(t, v, tskip=2e-9)


def test_frequency_rejects_bad_vectors():
    with pytest.raises(TuningError):
        tuning.frequency([0.0, 1.0, 0.5], [0.0, 1.0, -1.0])
    with pytest.raises(TuningError):
        tuning.frequency([0.0], [0.0])


def test_frequency_needs_a_real_swing():
    # The CML pair swings 0.3 to 0.45 V a side: at least about 0.6 V peak-to-peak differential;
    # the threshold is 0.5 V peak-to-peak in every judged period.
    t, v = ring_wave(2.0e9)                          # 0.8 V peak-to-peak
    assert tuning.frequency(t, 0.65 * v) == pytest.approx(2.0e9, rel=1e-4)    # 0.52 V passes
    for scale in (0.6, 0.5, 1e-6):                   # 0.48 V, 0.4 V (a factor 2 down), 0.8 uV
        with pytest.raises(TuningError, match="swing"):
            tuning.frequency(t, scale * v)


def test_frequency_rejects_a_wave_that_dies_within_the_window():
    t, v = ring_wave(2.0e9)
    v = np.where(t < 4.5e-9, v, 1e-6 * v)            # full swing, then microvolts
    with pytest.raises(TuningError, match="swing"):
        tuning.frequency(t, v)


def test_frequency_rejects_a_ringing_down_wave():
    t, v = ring_wave(2.0e9)
    # 0.9 V peak-to-peak decaying with 20 ns: still 0.67 V at 6 ns, but 9 % less swing in the
    # second half of the judged periods than in the first
    with pytest.raises(TuningError, match="decays"):
        tuning.frequency(t, 1.125 * v * np.exp(-t / 20e-9))
    # the same in the other direction (a swing that grows) is no decay; a 0.5 % fall is within
    # the 2 % tolerance
    assert tuning.frequency(t, v * np.exp(t / 20e-9)) == pytest.approx(2.0e9, rel=1e-4)
    assert tuning.frequency(t, v * np.exp(-t / 400e-9)) == pytest.approx(2.0e9, rel=1e-4)


def test_loopbench_freq_rejects_a_small_or_dying_record(tmp_path, capsys):
    from measure import loopbench
    t, v = ring_wave(2.0e9, tstop=12e-9)
    p = tmp_path / "t.txt"
    for vd, rc in ((v, 0), (1e-6 * v, 1), (1.125 * v * np.exp(-t / 20e-9), 1)):
        p.write_text(" time vd\n" + "\n".join(f" {a:.12e} {b:.9e}" for a, b in zip(t, vd)) + "\n")
        assert loopbench.main(["freq", str(p), "--vector", "vd", "--after-ns", "4"]) == rc
    capsys.readouterr()


# ---- band tables and overlap ----

def test_overlap_known_value():
    # band 0: 1.0..1.4, band 1: 1.3..1.7 (both 0.4 wide, overlap 0.1 -> 25 %)
    pts = ladder((1.0, 1.4), (1.3, 1.7))
    assert tuning.least_overlap(pts) == pytest.approx(25.0)


def test_overlap_uses_the_narrower_band_both_ways_round():
    # lower band narrow (0.2 wide), upper wide (0.8): overlap 0.1 -> 50 % of the narrower
    a = ladder((1.0, 1.2), (1.1, 1.9))
    # lower band wide, upper narrow: overlap 0.1 of the 0.2-wide band -> 50 %
    b = ladder((1.0, 1.8), (1.7, 1.9))
    assert tuning.least_overlap(a) == pytest.approx(50.0)
    assert tuning.least_overlap(b) == pytest.approx(50.0)
    # not the share of the wider band (12.5 %)
    assert tuning.least_overlap(a) != pytest.approx(12.5)


def test_least_overlap_picks_the_worst_pair_in_either_order():
    # 0 with 1: 50 %, 1 with 2: 20 %, the rest 75 %
    bad_last = ladder((1.0, 1.4), (1.2, 1.6), (1.52, 1.92))
    assert tuning.least_overlap(bad_last) == pytest.approx(20.0)
    bad_first = ladder((1.0, 1.4), (1.32, 1.72), (1.52, 1.92))
    assert tuning.least_overlap(bad_first) == pytest.approx(20.0)   # 0 with 1: 20 %, 1 with 2: 50 %
    assert tuning.least_overlap(list(reversed(bad_last))) == pytest.approx(20.0)


def test_a_gap_is_negative():
    pts = ladder((1.0, 1.4), (1.5, 1.9))
    assert tuning.least_overlap(pts) == pytest.approx(-25.0)


def test_band_not_rising_with_code_fails():
    pts = [(0, 0, 1.0), (0, 128, 1.3), (0, 255, 1.2)] + ladder((1.0, 1.4), (1.1, 1.5))[3:]
    with pytest.raises(TuningError):
        tuning.least_overlap(pts)


def test_missing_band_or_garbled_rows_fail():
    with pytest.raises(TuningError):
        tuning.least_overlap(linear_band(0, 1.0, 1.4) + linear_band(2, 1.3, 1.7))
    with pytest.raises(TuningError):
        tuning.band_table([(0, 0, 1.0), (0, 255)])
    with pytest.raises(TuningError):
        tuning.band_table([(0, 0, 1.0), (0, 300, 1.2)])
    with pytest.raises(TuningError):
        tuning.band_table([(0, 0, 1.0), (0, 0, 1.1)])
    with pytest.raises(TuningError):
        tuning.band_table([(0, "x", 1.0), (0, 255, 1.1)])
    with pytest.raises(TuningError):
        tuning.band_table([])


# ---- pick_code ----

def test_pick_code_known_answer():
    pts = linear_band(0, 1.6, 2.1) + linear_band(1, 1.8, 2.3)
    # 2.0 GHz: band 0 at 80 % of its range, band 1 at 40 %: band 1 centres it better
    band, code = tuning.pick_code(pts, 2.0)
    assert band == 1
    assert code == pytest.approx(0.4 * 255, abs=1e-6)


def test_pick_code_other_way_round():
    pts = linear_band(0, 1.85, 2.35) + linear_band(1, 1.95, 2.45)
    # 2.0 GHz: band 0 at 30 %, band 1 at 10 %: band 0
    band, code = tuning.pick_code(list(reversed(pts)), 2.0)
    assert band == 0
    assert code == pytest.approx(0.3 * 255, abs=1e-6)


def test_pick_code_interpolates_piecewise():
    pts = [(3, 0, 1.0), (3, 128, 2.0), (3, 255, 2.2)]
    band, code = tuning.pick_code(pts, 2.1)
    assert band == 3
    assert code == pytest.approx(128 + 0.5 * 127)


def test_pick_code_outside_every_band_fails():
    pts = linear_band(0, 1.6, 2.1) + linear_band(1, 1.8, 2.3)
    with pytest.raises(TuningError):
        tuning.pick_code(pts, 2.5)
    with pytest.raises(TuningError):
        tuning.pick_code(pts, 1.5)


def test_kdco_is_the_local_slope():
    pts = [(0, 0, 1.8), (0, 128, 2.056), (0, 255, 2.2)]   # 2 MHz/LSB below 128, ~1.13 above
    assert tuning.kdco(pts, 2.0) == pytest.approx(0.002)
    assert tuning.kdco(pts, 2.1) == pytest.approx(0.144 / 127)


# ---- files and figures ----

def test_figures_from_files(tmp_path):
    for band in range(8):
        for code in (0, 255):
            f = (1.0 + 0.3 * band + 0.4 * code / 255) * 1e9
            t, v = ring_wave(f)
            write_point(str(tmp_path), band, code, t, v)
    pts = tuning.read_points(str(tmp_path))
    fig = tuning.figures(pts, f_target=1.5)
    assert fig["fmin_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert fig["fmax_ghz"] == pytest.approx(3.5, rel=1e-4)        # band 7 code 255
    assert fig["band_overlap_pct"] == pytest.approx(25.0, abs=0.05)
    # 1.5 GHz: band 0 at 125 % (outside), band 1 at 50 %: slope 0.4 GHz / 255
    assert fig["kdco_mhz"] == pytest.approx(400.0 / 255, rel=1e-3)


def eight_bands():
    """Bands 0..7 at codes 0, 128, 255: band b from 1.2 + 0.25 b GHz, 0.4 GHz wide (37.5 %
    overlap), except band 5, 0.1 GHz higher: 12.5 % with band 4, 62.5 % with band 6."""
    pts = []
    for b in range(8):
        f0 = 1.2 + 0.25 * b + (0.1 if b == 5 else 0.0)
        pts += linear_band(b, f0, f0 + 0.4)
    return pts


def test_figures_of_the_whole_table():
    fig = tuning.figures(eight_bands(), f_target=2.0)
    assert fig["fmin_ghz"] == pytest.approx(1.2)
    assert fig["fmax_ghz"] == pytest.approx(1.2 + 7 * 0.25 + 0.4)
    assert fig["band_overlap_pct"] == pytest.approx(12.5)
    # 2.0 GHz: band 2 (1.7 .. 2.1) at 75 %, band 3 (1.95 .. 2.35) at 12.5 %: band 2
    assert fig["kdco_mhz"] == pytest.approx(400.0 / 255)
    assert [round(p, 6) for _, _, p in tuning.band_overlaps(eight_bands())] == \
        [37.5, 37.5, 37.5, 37.5, 12.5, 62.5, 37.5]


@pytest.mark.parametrize("drop, named", [
    (lambda b, c: b == 3, "band 3"),                      # a middle band
    (lambda b, c: b == 0, "band 0"),                      # the lowest band (fmin's)
    (lambda b, c: b == 7, "band 7"),                      # the highest band (fmax's)
    (lambda b, c: (b, c) == (7, 255), "band 7 code 255"),
    (lambda b, c: (b, c) == (0, 0), "band 0 code 0"),
    (lambda b, c: (b, c) == (4, 0), "band 4 code 0"),     # 128 and 255 are left
    (lambda b, c: (b, c) == (5, 255), "band 5 code 255"),
])
def test_a_missing_band_or_end_code_fails_and_is_named(drop, named):
    pts = [p for p in eight_bands() if not drop(p[0], p[1])]
    with pytest.raises(TuningError, match=named):
        tuning.figures(pts, f_target=2.0)
    with pytest.raises(TuningError, match=named):
        tuning.band_overlaps(pts)
    with pytest.raises(TuningError, match=named):
        tuning.least_overlap(pts)


def test_every_missing_point_is_named_and_a_ninth_band_fails():
    pts = [p for p in eight_bands() if p[0] != 2 and (p[0], p[1]) != (6, 255)]
    with pytest.raises(TuningError) as exc:
        tuning.figures(pts)
    assert "band 2" in str(exc.value) and "band 6 code 255" in str(exc.value)
    with pytest.raises(TuningError, match="band 8"):
        tuning.figures(eight_bands() + linear_band(8, 3.4, 3.8))


def test_figures_need_the_end_codes():
    pts = ladder((1.0, 1.4), (1.3, 1.7))
    pts = [p for p in pts if p[:2] != (0, 0)] + [(0, 16, 1.0 + 0.4 * 16 / 255)]
    with pytest.raises(TuningError, match="band 0 code 0"):
        tuning.figures(pts, f_target=1.35)


def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert tuning.main([str(tmp_path / "nothing")]) != 0
    assert tuning.main([str(tmp_path)]) != 0            # empty folder
    bad = tmp_path / "tune_b0_c0.dat"
    bad.write_text(" time vd\n 0.0 abc\n")
    assert tuning.main([str(tmp_path)]) != 0
    bad.write_text(" time other\n 0.0 1.0\n 1e-12 2.0\n")
    assert tuning.main([str(tmp_path)]) != 0


def test_main_prints_figures_and_pick(tmp_path, capsys):
    for band in range(8):
        for code in (0, 255):
            t, v = ring_wave((1.0 + 0.3 * band + 0.4 * code / 255) * 1e9)
            write_point(str(tmp_path), band, code, t, v)
    assert tuning.main(["--target", "1.5", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ") for ln in out.splitlines() if not ln.startswith("#"))
    assert float(figs["fmin_ghz"]) == pytest.approx(1.0, rel=1e-4)
    assert float(figs["fmax_ghz"]) == pytest.approx(3.5, rel=1e-4)
    assert float(figs["band_overlap_pct"]) == pytest.approx(25.0, abs=0.05)
    assert tuning.main(["--pick", "1.5", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "band = 1" in out and "code = 127.5" in out


# ---- settling after a code step ----

def stepped_wave(f0, f1, t_edge, tau, tstop=8e-9, step=2e-12):
    t = np.arange(0.0, tstop, step)
    f = np.where(t < t_edge, f0, f1 + (f0 - f1) * np.exp(-(t - t_edge) / tau))
    phase = 2 * np.pi * np.cumsum(f) * step
    vstep = np.where(t < t_edge, 0.0, 1.2)
    return t, np.sin(phase), vstep


def test_settling_known_time_constant():
    # exponential settling: within 10 % after tau * ln(10) = 2.3 tau, plus up to one period
    tau = 0.4e-9
    t, v, vs = stepped_wave(2.0e9, 2.2e9, 3e-9, tau)
    (edge, step, settle), = tuning.settling(t, v, vs)
    assert edge == pytest.approx(3e-9, abs=3e-12)
    assert step == pytest.approx(0.2e9, rel=0.02)
    assert 2.3 * tau - 0.1e-9 < settle < 2.3 * tau + 0.6e-9


def test_settling_falling_step_and_fast_step():
    t, v, vs = stepped_wave(2.2e9, 2.0e9, 3e-9, 0.05e-9)
    (edge, step, settle), = tuning.settling(t, v, vs)
    assert step == pytest.approx(-0.2e9, rel=0.02)
    assert settle < 0.8e-9


def test_settling_fails_without_a_step():
    t, v, vs = stepped_wave(2.0e9, 2.0e9, 3e-9, 0.1e-9)
    with pytest.raises(TuningError):
        tuning.settling(t, v, vs)
    with pytest.raises(TuningError):
        tuning.settling(t, v, np.zeros_like(t))


def test_settling_a_sample_exactly_at_mid_level_is_one_edge():
    # the step buffer's output passes its mid level on a sample (0.6 V of 0 .. 1.2 V)
    tau = 0.4e-9
    t, v, vs = stepped_wave(2.0e9, 2.2e9, 3e-9, tau)
    k = int(np.searchsorted(t, 3e-9))
    vs[k] = 0.6
    (edge, step, settle), = tuning.settling(t, v, vs)
    assert edge == pytest.approx(t[k], abs=1e-15)
    assert step == pytest.approx(0.2e9, rel=0.02)
    assert 2.3 * tau - 0.1e-9 < settle < 2.3 * tau + 0.6e-9
    # falling, with the mid sample too
    t, v, vs = stepped_wave(2.2e9, 2.0e9, 3e-9, 0.05e-9)
    vs[k] = 0.6
    (edge, step, settle), = tuning.settling(t, v, vs)
    assert edge == pytest.approx(t[k], abs=1e-15)
    assert step == pytest.approx(-0.2e9, rel=0.02)


def test_settling_up_and_down_steps_with_mid_samples():
    step_t = 2e-12
    t = np.arange(0.0, 12e-9, step_t)
    f = np.where(t < 4e-9, 2.0e9, np.where(t < 8e-9, 2.2e9, 2.0e9))
    v = np.sin(2 * np.pi * np.cumsum(f) * step_t)
    vs = np.where((t >= 4e-9) & (t < 8e-9), 1.2, 0.0)
    k1, k2 = int(np.searchsorted(t, 4e-9)), int(np.searchsorted(t, 8e-9))
    vs[k1] = vs[k2] = 0.6
    res = tuning.settling(t, v, vs)
    assert [e for e, _, _ in res] == pytest.approx([t[k1], t[k2]], abs=1e-15)
    assert [s for _, s, _ in res] == pytest.approx([0.2e9, -0.2e9], rel=0.02)
    for _, _, settle in res:            # an ideal step: within 10 % after its first period
        assert 0 < settle < 0.6e-9


# ---- supply pushing ----

def write_push(folder, side, f_hz, vcc):
    t, v = ring_wave(f_hz)
    return write_table(os.path.join(folder, f"tune_push_{side}.dat"),
                       {"time": t, "vd": v, "vs": np.full_like(t, vcc)})


def test_pushing_known_answer(tmp_path, capsys):
    for band in range(8):
        for code in (0, 255):
            t, v = ring_wave((1.0 + 0.3 * band + 0.4 * code / 255) * 1e9)
            write_point(str(tmp_path), band, code, t, v)
    # 2.000 GHz at 2.45 V, 1.990 GHz at 2.55 V: -100 MHz/V
    write_push(str(tmp_path), "lo", 2.000e9, 2.45)
    write_push(str(tmp_path), "hi", 1.990e9, 2.55)
    assert tuning.main([str(tmp_path)]) == 0
    figs = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines()
                if not ln.startswith("#"))
    assert float(figs["push_mhz_per_v"]) == pytest.approx(-100.0, rel=1e-3)


def test_pushing_needs_both_records_and_two_supplies(tmp_path):
    for band in range(8):
        for code in (0, 255):
            t, v = ring_wave((1.0 + 0.3 * band + 0.4 * code / 255) * 1e9)
            write_point(str(tmp_path), band, code, t, v)
    write_push(str(tmp_path), "lo", 2.0e9, 2.45)
    assert tuning.main([str(tmp_path)]) != 0                 # the hi record is missing
    write_push(str(tmp_path), "hi", 2.0e9, 2.45)
    assert tuning.main([str(tmp_path)]) != 0                 # the same supply twice


def test_plot_writes_a_png_of_each_run(tmp_path, capsys):
    for band in range(8):
        for code in (0, 255):
            t, v = ring_wave((1.0 + 0.3 * band + 0.4 * code / 255) * 1e9)
            write_point(str(tmp_path), band, code, t, v)
    out = tmp_path / "tune.png"
    assert tuning.main(["--plot", str(out), f"tt={tmp_path}", f"slow={tmp_path}"]) == 0
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (600, 340)         # two panels of 3.0 x 3.4 in at 100 dpi


def test_plot_fails_on_a_missing_point_or_a_bad_argument(tmp_path, capsys):
    for band in range(8):
        for code in (0, 128) if band == 3 else (0, 255):     # band 3 lacks code 255
            t, v = ring_wave((1.0 + 0.3 * band + 0.4 * code / 255) * 1e9)
            write_point(str(tmp_path), band, code, t, v)
    out = tmp_path / "tune.png"
    assert tuning.main(["--plot", str(out), f"tt={tmp_path}"]) == 1
    assert "band 3 code 255" in capsys.readouterr().err
    assert tuning.main(["--plot", str(out), str(tmp_path)]) == 1
    assert "LABEL=DIR" in capsys.readouterr().err
    assert not out.exists()
