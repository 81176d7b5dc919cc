"""Known answers for measure/loopsim: gain formula and registers, discrete-time closed loop,
the model of the logic, the large-signal loop, lock figures."""
import math

import numpy as np
import pytest

from measure import loopsim
from measure.loopsim import LoopError

CASES = "tests/cases"
DEFAULT = {"KP_ACQ": 307, "KI_ACQ": 328, "KP_TRK": 246, "KI_TRK": 262}


def test_lsb_gain_known():
    # 1.5 MHz/LSB * 10 ns / 2.0 GHz = 7.5 ps per LSB per cycle = 0.5 of a 15 ps step
    assert loopsim.lsb_gain(1.5e6, 15e-12, 20, 100e6) == pytest.approx(0.5, rel=1e-12)


def test_gains_known_and_scale():
    # alpha 0.30 / G 0.5 * 2^9 = 307.2, beta 0.040 / 0.5 * 2^12 = 327.7, 0.12 / 0.5 * 2^10 =
    # 245.8, 0.0020 / 0.5 * 2^16 = 262.1
    assert loopsim.gains(1.5e6, 15e-12, 20, 100e6) == DEFAULT
    # twice the DCO gain: half the register values; twice the step: twice the values
    g2 = loopsim.gains(3.0e6, 15e-12, 20, 100e6)
    assert g2["KP_ACQ"] == 154 and g2["KI_ACQ"] == 164
    g3 = loopsim.gains(1.5e6, 30e-12, 20, 100e6)
    assert g3["KP_ACQ"] == 614 and g3["KP_TRK"] == 492


@pytest.mark.parametrize("kdco", [0.3e6, 3e6])
@pytest.mark.parametrize("step", [10e-12, 25e-12])
@pytest.mark.parametrize("ndiv", [16, 20, 24])
def test_gains_cover_the_design_range_without_clamping(kdco, step, ndiv):
    regs = loopsim.gains(kdco, step, ndiv, 100e6, clamp_acq=True)
    assert regs["clamped"] == []
    assert all(1 <= regs[k] <= 4095 for k in loopsim.GAIN_NAMES)
    # resolution: no register below 64 at the range's corners (1.6% steps at worst)
    assert min(regs[k] for k in loopsim.GAIN_NAMES) >= 64


def test_gains_out_of_range_fails():
    with pytest.raises(LoopError):
        loopsim.gains(0.1e6, 25e-12, 24, 100e6)        # KI_ACQ would pass 4095
    with pytest.raises(LoopError):
        loopsim.gains(-1.5e6, 15e-12, 20, 100e6)


def test_gains_clamp_acquisition_only():
    # 0.2 MHz/LSB, 25 ps, N = 24: G = 0.0333; KP_ACQ 4608 and KI_ACQ 4915 pass the top
    g = loopsim.gains(0.2e6, 25e-12, 24, 100e6, clamp_acq=True)
    assert g["KP_ACQ"] == 4095 and g["KI_ACQ"] == 4095
    assert sorted(c.split()[0] for c in g["clamped"]) == ["KI_ACQ", "KP_ACQ"]
    assert g["KP_TRK"] == round(1024 * 0.12 / (0.2e6 / (24 * 1e16 * 25e-12)))
    with pytest.raises(LoopError):
        loopsim.gains(0.2e6, 25e-12, 24, 100e6)                    # without the clamp: fails
    with pytest.raises(LoopError):
        loopsim.gains(0.1e6, 25e-12, 24, 100e6, clamp_acq=True)    # tracking: never clamped


def test_loop_delay_known():
    assert loopsim.loop_delay(1e8) == pytest.approx(1.029)
    assert loopsim.loop_delay(1e8, tail=0.0) == 1.0
    with pytest.raises(LoopError):
        loopsim.loop_delay(1e8, tail=-1e-12)


def test_closed_loop_first_order_known():
    # ki = 0 and no delay: H = a / (z - 1 + a); |H| = 1/sqrt(2) where
    # cos(w) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a)); a = 512 / 2^10 * G = 0.25
    a = 0.25
    w = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a)))
    f3_known = w / (2 * math.pi) * 100e6
    f3, pk = loopsim.closed_loop(512, 0, 1.5e6, 15e-12, 20, 100e6, delay=0.0)
    assert f3 == pytest.approx(f3_known, rel=0.005)
    assert pk == pytest.approx(0.0, abs=0.01)


def test_closed_loop_chosen_gains_in_rows():
    f3, pk = loopsim.closed_loop(246, 262, 1.5e6, 15e-12, 20, 100e6)
    assert 2.4e6 < f3 < 3.1e6
    assert 0.6 < pk < 1.1
    # doubled gains widen the loop by well over 1.5x: a factor of 2 is caught
    f3b, _ = loopsim.closed_loop(492, 524, 1.5e6, 15e-12, 20, 100e6)
    assert f3b > 1.5 * f3
    # more delay, more peaking
    _, pk2 = loopsim.closed_loop(246, 262, 1.5e6, 15e-12, 20, 100e6, delay=2.0)
    assert pk2 > pk + 0.05
    # the acquisition scale differs from the tracking one by the registers' scales
    f3a, _ = loopsim.closed_loop(123, 16, 1.5e6, 15e-12, 20, 100e6, gear="acq")
    f3t, _ = loopsim.closed_loop(246, 262, 1.5e6, 15e-12, 20, 100e6, gear="trk")
    assert f3a == pytest.approx(f3t, rel=0.05)


def test_closed_loop_unstable_fails():
    with pytest.raises(LoopError):
        loopsim.closed_loop(4000, 4000, 3e6, 10e-12, 16, 100e6, gear="acq", delay=2.0)


def test_lock_figures_known_both_orders():
    e = [8, 5, 3, 1.5, -1.0, 0.5, -2.5, 1.0] + [0.2] * 10 + [-1.9] + [0.1] * 6
    lock, hold = loopsim.lock_figures(e)
    assert lock == 8                          # the -2.5 at cycle 7 (ek[6]) is the last outside
    assert hold == pytest.approx(1.9)
    lock_r, hold_r = loopsim.lock_figures([-x for x in e])
    assert (lock_r, hold_r) == (lock, pytest.approx(1.9))
    # two unequal excursions in the hold window, in both orders: the larger is taken
    base = [0.0] * 30
    assert loopsim.lock_figures(base + [1.2, 0, 0, 1.7] + [0] * 11)[1] == pytest.approx(1.7)
    assert loopsim.lock_figures(base + [1.7, 0, 0, 1.2] + [0] * 11)[1] == pytest.approx(1.7)


def test_lock_figures_never_locked():
    e = [0.0] * 44 + [2.01]
    assert loopsim.lock_figures(e)[0] == 46   # cycles + 1, as measure.loop prints it


def test_lock_figures_numbered_from_one_as_measure_loop():
    from measure import loop
    # inside throughout: cycle 1; one excursion at cycle 3: cycle 4; both modules agree
    assert loopsim.lock_figures([0.0] * 20)[0] == 1 == loop.lock_cycle([0.0] * 20)
    e = [0.5, 1.0, -3.0] + [0.1] * 17
    assert loopsim.lock_figures(e)[0] == 4 == loop.lock_cycle(e)
    e2 = [5.0] * 9 + [0.0] * 16                # the 9th cycle the last outside: cycle 10
    assert loopsim.lock_figures(e2)[0] == 10 == loop.lock_cycle(e2)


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
    # perr = 8 exp(-(t - 1 ns) / 50 ns): |e| <= 2 from edge k = 5 ln 4 = 6.93, i.e. k = 7
    # (8 e^-1.4 = 1.97; k = 6 gives 2.41), which is cycle 8 (edge k = 0 is cycle 1);
    # the last 15 of 45 cycles start at cycle 30: 8 exp(-6) = 0.0198 steps
    rc = loopsim.main(["figures", "--table", f"{CASES}/model_loop_decay.wrdata",
                       "--t0", "1e-9", "--tref", "10e-9", "--cycles", "45",
                       "--kdco", "1.5e6", "--step", "15e-12", "--ndiv", "20",
                       "--fref", "1e8", "--kp", "246", "--ki", "262"])
    out = capsys.readouterr().out
    assert rc == 0
    assert "lock_cycles = 8\n" in out
    assert "start_error_steps = 8.000\n" in out
    hold = float(out.split("hold_err_steps = ")[1].split()[0])
    assert hold == pytest.approx(8 * math.exp(-6), rel=0.01)
    assert "bw_est_mhz = " in out and "bw_mhz" not in out


def test_figures_missing_and_garbled_fail(tmp_path):
    args = ["--t0", "1e-9", "--tref", "10e-9", "--kdco", "1.5e6", "--step", "15e-12",
            "--ndiv", "20", "--fref", "1e8", "--kp", "246", "--ki", "262"]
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


def test_decode_known():
    assert [loopsim.decode(c, 0, 1) for c in range(1, 7)] == [-5, -3, -1, 1, 3, 5]
    assert loopsim.decode(7, 1, 0) == 16 and loopsim.decode(0, 0, 1) == -16
    # the bang-bang sign decides at the TDC's ends, also against the count (the fold)
    assert loopsim.decode(0, 1, 0) == 16 and loopsim.decode(7, 0, 1) == -16
    # no bang-bang sign: the count's side
    assert loopsim.decode(7, 0, 0) == 16 and loopsim.decode(0, 1, 1) == -16
    assert loopsim.decode(7, 1, 0, sat=5) == 10
    with pytest.raises(LoopError):
        loopsim.decode(8, 1, 0)


def test_tdc_known():
    assert loopsim.tdc(0.5) == (4, True, False)
    assert loopsim.tdc(-0.5) == (3, False, True)
    assert loopsim.tdc(-3.5)[0] == 0 and loopsim.tdc(3.2)[0] == 7
    assert loopsim.tdc(2.5)[0] == 6 and loopsim.tdc(-2.5)[0] == 1
    # past the fold a late edge reads count 0, the bang-bang detector still says late
    assert loopsim.tdc(400.0, fold=300.0) == (0, True, False)
    assert loopsim.decode(*loopsim.tdc(400.0, fold=300.0)) == 16


def test_logic_first_update_known():
    # the same answers as the RTL's unit bench: 136 + 16 (307 * 2^7 + 328 * 2^4) / 2^17
    lg = loopsim.Logic(DEFAULT)
    assert lg.step(16) == 141
    assert loopsim.Logic(DEFAULT).step(-16) == 130
    # the integrator moves by Ki alone: 16 * 328 * 2^4 / 2^17 = 0.64 LSB
    assert lg.integ == (136 << 17) + 16 * (328 << 4)


def test_logic_modulator_known():
    regs = {"KP_ACQ": 0, "KI_ACQ": 0, "KP_TRK": 512, "KI_TRK": 0}
    lg = loopsim.Logic(regs, preset=100, gear_en=False)
    codes = [lg.step(1) for _ in range(40)]
    assert set(codes) == {100, 101} and codes.count(101) == 10


def test_logic_lock_detector_known():
    lg = loopsim.Logic(DEFAULT)
    for _ in range(15):
        lg.step(1)
    assert not lg.lock and not lg.trk
    lg.step(1)
    assert lg.lock and lg.trk
    lg.step(16)                                # one outside: kept
    assert lg.lock and lg.trk and not lg.lol
    lg.step(1)
    lg.step(16)
    lg.step(-16)                               # two outside: dropped, lol
    assert not lg.lock and not lg.trk and lg.lol
    # the gear reaches the table one edge later
    lg2 = loopsim.Logic(DEFAULT)
    for _ in range(16):
        lg2.step(1)
    assert lg2.trk and lg2.table_gear == "acq"
    lg2.step(1)
    assert lg2.table_gear == "trk"


def test_logic_bad_registers_fail():
    with pytest.raises(LoopError):
        loopsim.Logic({**DEFAULT, "KP_ACQ": 4096})
    with pytest.raises(LoopError):
        loopsim.Logic({k: v for k, v in DEFAULT.items() if k != "KI_TRK"})


def test_acquire_open_loop_drift_known():
    # no gains: the error drifts by -f_err each cycle (DCO fast: feedback ever earlier)
    zero = {k: 0 for k in loopsim.GAIN_NAMES}
    ek = loopsim.acquire(zero, 0.5, f_err=2.0, e0=3.0, cycles=5)
    assert ek == pytest.approx([3.0, 1.0, -1.0, -3.0, -5.0])


def test_acquire_delay_known():
    # delay exactly 1 cycle: the first code (141 from +16) acts over cycle 1 -> 2 only
    ek = loopsim.acquire(DEFAULT, 0.5, f_err=0.0, e0=7.0, cycles=3, delay=1.0)
    assert ek[1] == pytest.approx(7.0)
    assert ek[2] == pytest.approx(7.0 - 0.5 * (141 - 136))
    # 1.5 cycles: half of it acts over cycle 1 -> 2
    ek = loopsim.acquire(DEFAULT, 0.5, f_err=0.0, e0=7.0, cycles=3, delay=1.5)
    assert ek[2] == pytest.approx(7.0 - 0.5 * 0.5 * (141 - 136))


def test_acquire_chosen_gains_lock_and_sign():
    g = 0.5
    lock, hold = loopsim.lock_figures(loopsim.acquire(DEFAULT, g, 2.0, 100 / 15))
    assert lock <= 20 and hold <= 2.0
    # the loop with its gain sign flipped runs away
    flipped = loopsim.acquire(DEFAULT, -g, 2.0, 100 / 15)
    assert loopsim.lock_figures(flipped)[0] == 46


def test_sweep_worst_at_the_design_point():
    rows = loopsim.sweep(1.5e6, 15e-12, 20, 100e6)
    assert len(rows) == 25
    assert max(r[2] for r in rows) <= 20
    assert max(r[3] for r in rows) <= 2.0


# ---- the RTL's reset gains and the trim's arithmetic ----

def test_rtl_gains_are_the_formula_at_the_design_point():
    # the design point: 1.47 MHz/LSB at 2.0 GHz (the local gain), 20.11 ps, N = 20, 100 MHz;
    # D_NOM the trim's count of the secant from code 32 to 224 there (1.515344 MHz/LSB: 37.24,
    # where the local gain would give 36.1)
    p = loopsim.rtl_params()
    regs = loopsim.gains(loopsim.DESIGN_KDCO, 20.11e-12, 20, 100e6)
    assert {k: p[k] for k in loopsim.GAIN_NAMES} == regs
    assert loopsim.DESIGN_KDCO == 1.47e6 and loopsim.DESIGN_SECANT == 1.515344e6
    assert p["D_NOM"] == loopsim.trim_count(loopsim.DESIGN_SECANT, 20, 100e6, p["TRIM_M"]) == 37
    assert loopsim.trim_count(loopsim.DESIGN_KDCO, 20, 100e6, p["TRIM_M"]) == 36
    assert p["TRIM_M"] == 128 and p["SPAN"] == 192


def test_rtl_params_garbled_fails(tmp_path):
    for name in ("jetrelock_ctrl.sv", "jetrelock_seq.sv"):
        (tmp_path / name).write_text((loopsim.RTL_DIR / name).read_text())
    ctrl = tmp_path / "jetrelock_ctrl.sv"
    ctrl.write_text(ctrl.read_text().replace("KI_TRK      = 12'd", "KI_TRK      = 12'h"))
    with pytest.raises(LoopError):
        loopsim.rtl_params(tmp_path)
    with pytest.raises(LoopError):
        loopsim.rtl_params(tmp_path / "missing")


def test_trim_count_known():
    # both edges: 2 x 128 cycles x 192 codes x 1.0 MHz / 2.0 GHz = 24.58: 25 (256 and 280.6);
    # at N = 16 (1.6 GHz) 30.72: 31 (256, 286.7); 2.05 MHz at N = 20: 50.38: 50
    assert loopsim.trim_count(1.0e6, 20, 100e6, 128) == 25
    assert loopsim.trim_count(1.0e6, 16, 100e6, 128) == 31
    assert loopsim.trim_count(2.05e6, 20, 100e6, 128) == 50
    # the counts are whole: from 2.0 GHz + 3 MHz (count 256.38: 256; 280.96: 281) it is 25 still
    assert loopsim.trim_count(1.0e6, 20, 100e6, 128, f_lo=2.003e9) == 25


def test_trim_count_from_the_two_codes_known():
    # tt's band 2 (model/design_tt.par): 1.901406 GHz at code 128, 1.515344 MHz/LSB from 32 to
    # 224: 1.755933 and 2.046876 GHz; counts 224.76 -> 225 and 262.00 -> 262: D 37
    f_lo, f_hi = 1.901406e9 - 96 * 1.515344e6, 1.901406e9 + 96 * 1.515344e6
    assert loopsim.trim_count_from(f_lo, f_hi, 20, 100e6, 128) == 37
    # fast's band 1: 1.821941 GHz, 2.15845 MHz/LSB: counts 206.7 -> 207 and 259.8 -> 260: 53
    f_lo, f_hi = 1.821941e9 - 96 * 2.15845e6, 1.821941e9 + 96 * 2.15845e6
    assert loopsim.trim_count_from(f_lo, f_hi, 20, 100e6, 128) == 53
    with pytest.raises(LoopError):
        loopsim.trim_count_from(f_hi, f_lo, 20, 100e6, 128)      # swapped
    with pytest.raises(LoopError):
        loopsim.trim_count_from(0.0, f_hi, 20, 100e6, 128)


def test_trim_gain_ratio_known():
    # D_true = D_NOM kdco / 1.47 MHz: 37 x 1.47 / 1.47 = 37 over D 37 is 1; at fast's local
    # 2.0529 MHz/LSB with D 53: 37 x 2.0529 / 1.47 / 53 = 0.9749; a doubled D halves it
    assert loopsim.trim_gain_ratio(37, 1.47e6, 37) == pytest.approx(1.0)
    assert loopsim.trim_gain_ratio(53, 2.0529e6, 37) == pytest.approx(0.97494, abs=1e-4)
    assert loopsim.trim_gain_ratio(74, 1.47e6, 37) == pytest.approx(0.5)
    with pytest.raises(LoopError):
        loopsim.trim_gain_ratio(0, 1.47e6, 37)


def test_trimmed_gains_integer_arithmetic_known():
    regs = {"KP_ACQ": 420, "KI_ACQ": 448, "KP_TRK": 336, "KI_TRK": 359}
    # D = D_NOM: R = 256, the registers as they are
    t = loopsim.trimmed_gains(36, regs, 36)
    assert t["ratio"] == 256 and {k: t[k] for k in regs} == regs
    # D = 24: R = floor(9216 / 24) = 384; 420 x 384 / 256 = 630, 359 x 384 = 137856 -> 538.5: 538
    t = loopsim.trimmed_gains(24, regs, 36)
    assert t["ratio"] == 384 and t["KP_ACQ"] == 630 and t["KI_TRK"] == 538
    # D = 50: R = floor(9216 / 50) = 184 (184.32, truncated); 336 x 184 / 256 = 241.5: 241
    t = loopsim.trimmed_gains(50, regs, 36)
    assert t["ratio"] == 184 and t["KP_TRK"] == 241
    # saturation: D = 4, R = 2304; 4000 x 2304 passes 20 bits: 4095
    t = loopsim.trimmed_gains(4, {"KP_ACQ": 4000, "KI_ACQ": 1, "KP_TRK": 1, "KI_TRK": 1}, 36)
    assert t["KP_ACQ"] == 4095 and t["KI_ACQ"] == 9
    with pytest.raises(LoopError):
        loopsim.trimmed_gains(3, regs, 36)          # below D_MIN: cal_fail
    with pytest.raises(LoopError):
        loopsim.trimmed_gains(24.0, regs, 36)       # not a count


def test_trimmed_gains_match_the_rtl_in_icarus(icarus):
    r = icarus("jetrelock_cal_tb")
    assert r.returncode == 0, r.stdout[-2000:]
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("trim: ")]
    assert len(lines) == 1, r.stdout[-2000:]
    f = lines[0].split()
    d, d_nom, ratio = int(f[2]), int(f[4]), int(f[6])
    regs = dict(zip(loopsim.GAIN_NAMES, (int(x) for x in f[8:12])))
    used = dict(zip(loopsim.GAIN_NAMES, (int(x) for x in f[14:18])))
    p = loopsim.rtl_params()
    assert regs == {k: p[k] for k in loopsim.GAIN_NAMES} and d_nom == p["D_NOM"]
    t = loopsim.trimmed_gains(d)
    assert t["ratio"] == ratio
    assert {k: t[k] for k in loopsim.GAIN_NAMES} == used
    assert d != d_nom                               # a case that scales


def test_gains_trimmed_cli(capsys):
    assert loopsim.main(["gains", "--trimmed", "--kdco", "1.0e6", "--ndiv", "20",
                         "--fref", "1e8"]) == 0
    out = capsys.readouterr().out
    t = loopsim.trimmed_gains(25)
    for k in loopsim.GAIN_NAMES:
        assert f"{k}={t[k]}\n" in out
    assert loopsim.main(["gains", "--trimmed", "--kdco", "1.0e6", "--ndiv", "20",
                         "--fref", "1e8", "--d", "3"]) == 1
    assert loopsim.main(["gains", "--kdco", "1.0e6", "--ndiv", "20", "--fref", "1e8"]) == 1
    # D from the frequencies at the trim's two codes: fast's band 1 gives D 53 whatever --kdco
    f_lo, f_hi = 1.821941e9 - 96 * 2.15845e6, 1.821941e9 + 96 * 2.15845e6
    assert loopsim.main(["gains", "--trimmed", "--kdco", "2.0529e6", "--ndiv", "20",
                         "--fref", "1e8", "--f-lo", str(f_lo), "--f-hi", str(f_hi)]) == 0
    out = capsys.readouterr().out
    t = loopsim.trimmed_gains(53)
    for k in loopsim.GAIN_NAMES:
        assert f"{k}={t[k]}\n" in out
    assert "# trimmed: D = 53 " in out and "D_true / D = 0.9749" in out
    # one of the pair alone, both ways at once, or swapped: refused
    assert loopsim.main(["gains", "--trimmed", "--kdco", "2.0529e6", "--ndiv", "20",
                         "--fref", "1e8", "--f-lo", str(f_lo)]) == 1
    assert loopsim.main(["gains", "--trimmed", "--kdco", "2.0529e6", "--ndiv", "20",
                         "--fref", "1e8", "--f-lo", str(f_lo), "--f-hi", str(f_hi),
                         "--d", "53"]) == 1
    assert loopsim.main(["gains", "--trimmed", "--kdco", "2.0529e6", "--ndiv", "20",
                         "--fref", "1e8", "--f-lo", str(f_hi), "--f-hi", str(f_lo)]) == 1
