"""Figures of the model's runs (measure.model), the agreement with the transistors
(measure.agreement) and the logic bench's checks (measure.logiccheck), on synthetic records
whose answers are known."""
import numpy as np
import pytest

from measure import agreement, logiccheck, model

T0, TREF = 3e-9, 10e-9
NAMES = ["time", "v(perr)", "v(x)", "v(pm)", "v(code)", "v(band)", "v(lock)", "v(lol)",
         "v(cal_fail)", "v(en_dco)", "v(en_div)", "v(stby)"]


def _table(path, time, **cols):
    data = {n: np.zeros_like(time) for n in NAMES}
    data["time"] = time
    data["v(en_dco)"] = np.full_like(time, 1.2)
    for k, v in cols.items():
        data[f"v({k})"] = np.broadcast_to(v, time.shape).astype(float)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" ".join(NAMES) + "\n")
        for row in zip(*(data[n] for n in NAMES)):
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return path


def test_first_locked_and_hold():
    e = np.r_[np.full(10, 5.0), np.full(50, 0.5)]
    assert model.first_locked(e) == 10
    e2 = np.r_[np.full(10, 5.0), np.full(30, 0.5)]
    with pytest.raises(model.ModelError):
        model.first_locked(e2)             # 30 cycles held, 45 asked
    assert model.first_locked(e2, hold=30) == 10


def test_coldstart_known_lock_time(tmp_path):
    t = np.linspace(0, 2e-6, 20001)
    perr = np.where(t < T0 + 63 * TREF - 1e-9, 10.0, 0.3)   # locked from edge 63
    tab = model.read_wrdata(_table(tmp_path / "c.txt", t, perr=perr))
    us, k = model.coldstart(tab, T0, TREF, 1e-9)
    assert k == 63 and us == pytest.approx((T0 + 63 * TREF - 1e-9) * 1e6)
    # with an end before the lock has held 45 cycles: refused
    with pytest.raises(model.ModelError):
        model.coldstart(tab, T0, TREF, 1e-9, t_end=T0 + 100 * TREF)


def test_relock_counts_from_the_wake(tmp_path):
    t = np.linspace(0, 3e-6, 30001)
    wake = 1.0e-6
    perr = np.where((t > 0.8e-6) & (t < wake + 0.2e-6), -20.0, 0.1)
    tab = model.read_wrdata(_table(tmp_path / "r.txt", t, perr=perr))
    us, _ = model.relock(tab, T0, TREF, wake)
    assert 0.19 < us < 0.21


def _relock_table(path, relock_at):
    """A relock run: locked from cycle 100, standby 4 .. 5 us, out of lock from 4.5 us to
    relock_at (s), the run 3e-9 .. 7 us."""
    t = np.linspace(0, 7e-6, 70001)
    perr = np.where((t < T0 + 100 * TREF) | ((t > 4.5e-6) & (t < relock_at)), 30.0, 0.2)
    cal = np.zeros_like(t)
    return _table(path, t, perr=perr, cal_fail=cal)


def test_relock_cli_never_relocked_is_a_figure(tmp_path, capsys):
    args = ["relock", "--t0", str(T0), "--tref", str(TREF), "--trst", "1e-9", "--step",
            "20e-12", "--sleep", "4e-6", "--wake", "5e-6"]
    ok = _relock_table(tmp_path / "a.txt", 5.3e-6)
    assert model.main(args + ["--table", str(ok)]) == 0
    out = capsys.readouterr().out
    assert "relocked = 1" in out
    r = float(next(l for l in out.splitlines() if l.startswith("relock_us")).split("=")[1])
    assert 0.29 < r < 0.31
    # never back within +-2 steps: the window from the wake to the end, 2 us, and relocked 0
    bad = _relock_table(tmp_path / "b.txt", 1.0)
    assert model.main(args + ["--table", str(bad)]) == 0
    out = capsys.readouterr().out
    assert "relocked = 0" in out and "relock_us = 2.0000" in out
    # a garbled table still fails
    (tmp_path / "c.txt").write_text("time v(perr)\n0 1\n")
    assert model.main(args + ["--table", str(tmp_path / "c.txt")]) == 1


def test_response_gain_and_phase(tmp_path):
    t = np.linspace(0, 4e-6, 40001)
    fm, amp = 1e6, 0.02
    pm = amp * np.sin(2 * np.pi * fm * t)
    x = 0.5 * amp * np.sin(2 * np.pi * fm * t - np.pi / 4) + 0.3   # -6.02 dB, -45 deg, offset
    tab = model.read_wrdata(_table(tmp_path / "b.txt", t, x=x, pm=pm))
    (f, db, deg), = model.response(tab, T0, TREF, [(fm, 1e-6, 3e-6)])
    assert db == pytest.approx(-6.02, abs=0.05) and deg == pytest.approx(-45, abs=1.0)


def test_bandwidth_of_a_first_order_response():
    fc = 2.5e6
    f = np.array([0.5, 1, 1.5, 2, 2.5, 3, 4, 5]) * 1e6
    db = -10 * np.log10(1 + (f / fc) ** 2)
    bw, pk = model.bandwidth(list(zip(f, db, np.zeros_like(f))))
    assert bw == pytest.approx(fc, rel=0.03) and pk == 0.0
    db2 = db.copy(); db2[1] = 1.2                        # a peak of 1.2 dB
    assert model.bandwidth(list(zip(f, db2, f * 0)))[1] == pytest.approx(1.2)
    with pytest.raises(model.ModelError):
        model.bandwidth(list(zip(f[:3], db[:3], f[:3] * 0)))   # never below -3 dB


def test_spur_level(tmp_path):
    t = np.linspace(0, 3e-6, 60001)
    a_ns = 1e-4                                          # 0.1 ps peak at 12.5 MHz
    x = a_ns * np.sin(2 * np.pi * 12.5e6 * t)
    tab = model.read_wrdata(_table(tmp_path / "s.txt", t, x=x))
    dbc, fo = model.spur(tab, T0, TREF, 2.0e9, cycles=256)
    want = 20 * np.log10(2 * np.pi * 2.0e9 * a_ns * 1e-9 / 2)
    assert dbc == pytest.approx(want, abs=0.3) and fo == pytest.approx(12.5e6, rel=0.02)


def test_model_cli_refuses_garbled_and_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(perr)\n0 1\n1e-9 nope\n")
    args = ["--t0", "3e-9", "--tref", "1e-8", "--trst", "1e-9", "--step", "2e-11"]
    assert model.main(["coldstart", "--table", str(bad), *args]) == 1
    assert model.main(["coldstart", "--table", str(tmp_path / "none"), *args]) == 1
    for name, text in (("short.txt", "time v(perr)\n0 1\n1e-9\n"),
                       ("nan.txt", "time v(perr)\n0 1\n1e-9 nan\n"),
                       ("head.txt", "0 1\n1e-9 2\n")):
        (tmp_path / name).write_text(text)
        assert model.main(["coldstart", "--table", str(tmp_path / name), *args]) == 1


def _cycles(path, vals):
    path.write_text("# test\n" + "".join(f"{k} {v}\n" for k, v in enumerate(vals, start=1)))
    return path


def test_agreement_known_answer_both_orders(tmp_path):
    tr = np.r_[5.0, 4.0, 2.0, np.zeros(42)]
    mo = tr.copy(); mo[1] = 3.0; mo[20] = 0.5             # largest difference 1.0 at cycle 2
    a = agreement.read_cycles(_cycles(tmp_path / "t", tr))
    b = agreement.read_cycles(_cycles(tmp_path / "m", mo))
    pct, k, peak = agreement.model_error_pct(a, b)
    assert pct == pytest.approx(20.0) and k == 2 and peak == 5.0
    mo2 = tr.copy(); mo2[1] = 3.0; mo2[20] = 1.5          # now cycle 21 is the largest
    pct2, k2, _ = agreement.model_error_pct(a, agreement.read_cycles(_cycles(tmp_path / "m2", mo2)))
    assert pct2 == pytest.approx(30.0) and k2 == 21


def test_agreement_refuses_bad_files(tmp_path):
    g = tmp_path / "g"
    g.write_text("1 0.5\n3 0.2\n")
    with pytest.raises(agreement.AgreementError):
        agreement.model_error_pct(agreement.read_cycles(g), agreement.read_cycles(g))
    h = tmp_path / "h"
    h.write_text("1 0.5\n2 x\n")
    assert agreement.main([str(h), str(h)]) == 1
    assert agreement.main([str(tmp_path / "none"), str(h)]) == 1


def test_logiccheck_calfail_pass_and_fail(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 2001)
    on = np.where(t < 1e-6, 1.2, 0.0)
    good = _table(tmp_path / "g.txt", t, cal_fail=np.where(t < 1e-6, 0, 1.2), en_dco=np.r_[on[:-1], 0],
                  en_div=on)
    # en_dco must reach vdd somewhere for the logic level: it does before 1 us
    c = logiccheck.run_case("calfail", logiccheck.read_wrdata(good), T0, TREF, 1e-9)
    assert c.fails == 0 and c.n == 4
    bad = _table(tmp_path / "b.txt", t, cal_fail=0.0, en_div=on)
    c = logiccheck.run_case("calfail", logiccheck.read_wrdata(bad), T0, TREF, 1e-9)
    assert c.fails >= 2
    with pytest.raises(model.ModelError):
        logiccheck.run_case("nocase", logiccheck.read_wrdata(good), T0, TREF, 1e-9)


def test_plot_corners_writes_a_png_and_refuses_bad_input(tmp_path):
    from measure import plot_corners
    tr = _cycles(tmp_path / "t", [5.0, 3.0, -1.0] + [0.2] * 42)
    mo = _cycles(tmp_path / "m", [5.0, 3.2, -0.8] + [0.1] * 42)
    out = tmp_path / "p.png"
    assert plot_corners.main([str(out), f"tt={tr},{mo}", f"slow={tr}"]) == 0
    head = out.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    import struct
    w, h = struct.unpack(">II", head[16:24])
    assert 700 <= w <= 900 and 400 <= h <= 500
    bad = tmp_path / "bad"
    bad.write_text("1 x\n")
    assert plot_corners.main([str(tmp_path / "q.png"), f"tt={bad}"]) == 1
    assert not (tmp_path / "q.png").exists()
    assert plot_corners.main([str(tmp_path / "q.png")]) == 1
