"""Tests of measure.settle on synthetic records with known answers."""
import math

import numpy as np
import pytest

from measure import settle
from measure.settle import SettleError

DT = 5e-12
F0 = 2.0e9


def record(segments, tstop, ten=None, amp=0.4, dt=DT):
    """time, vd, ven, vstep. segments: [(t_event, f_from, f_to, tau)] in time order: from each
    event on, f(t) = f_to + (f_from - f_to) exp(-(t - t_event) / tau). With ten, the ring is
    stopped before ten (vd a 1 mV ripple around 0) and starts at ten; ven rises at ten, vstep
    toggles at every later event."""
    t = np.arange(0.0, tstop, dt)
    f = np.full_like(t, segments[0][1])
    for te, fa, fb, tau in segments:
        m = t >= te
        f[m] = fb + (fa - fb) * np.exp(-(t[m] - te) / tau)
    phase = 2 * np.pi * np.cumsum(f) * dt
    vd = amp * np.sin(phase + 0.3)
    ven = np.full_like(t, 1.2)
    vstep = np.zeros_like(t)
    if ten is not None:
        off = t < ten
        vd[off] = 1e-3 * np.sin(2 * np.pi * 15e9 * t[off])
        ven[off] = 0.0
    level = 0.0
    for te, _, _, _ in segments:
        if ten is not None and te <= ten:
            continue
        level = 1.2 - level
        vstep[t >= te] = level
    return t, vd, ven, vstep


def write(path, t, vd, ven, vstep):
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" time vd ven vstep\n")
        for row in zip(t, vd, ven, vstep):
            fh.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
    return str(path)


def expected_err(delta, tau, after=20e-9):
    return delta * math.exp(-after / tau)


def within_first_period(err, delta, tau, f_final):
    """The judged error lies between the exponential's value 20 ns after the event and its value
    two periods (at most 0.55 ns each here) later: the first judged period starts within a
    period of 20 ns and its frequency is the mean over it."""
    hi = expected_err(delta, tau) / f_final
    lo = expected_err(delta, tau, after=21.1e-9) / f_final
    return lo <= err <= hi


# ---- crossings and events ----

def test_crossings_of_a_sine_give_its_frequency():
    t = np.arange(0, 10e-9, DT)
    tc = settle.rising_crossings(t, 0.4 * np.sin(2 * np.pi * F0 * t + 0.3))
    assert len(tc) == 20
    assert settle.mean_frequency(tc) == pytest.approx(F0, rel=1e-6)


def test_hysteresis_ignores_ripple_around_zero():
    t = np.arange(0, 10e-9, DT)
    assert len(settle.rising_crossings(t, 1e-3 * np.sin(2 * np.pi * 15e9 * t))) == 0


def test_crossings_reject_time_that_does_not_rise():
    with pytest.raises(SettleError):
        settle.rising_crossings(np.array([0.0, 1.0, 1.0]), np.array([-1.0, 1.0, 2.0]))


def test_events_both_edges_in_order():
    t = np.arange(0, 10e-9, DT)
    s = np.where((t >= 2e-9) & (t < 7e-9), 1.2, 0.0)
    ev = settle.events(t, s)
    assert len(ev) == 2
    assert ev[0] == pytest.approx(2e-9, abs=DT)
    assert ev[1] == pytest.approx(7e-9, abs=DT)


def test_events_need_a_switching_signal():
    t = np.arange(0, 10e-9, DT)
    with pytest.raises(SettleError):
        settle.events(t, np.full_like(t, 1.2))


# ---- one segment ----

def test_step_up_error_and_settle_time():
    delta, tau = 0.04 * F0, 5e-9
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, F0 + delta, tau)], 65e-9)
    res = settle.settling(t, vd, [vstep])
    assert len(res) == 1
    te, r = res[0]
    assert te == pytest.approx(5e-9, abs=DT)
    assert r["f_final"] == pytest.approx(F0 + delta, rel=2e-5)
    assert within_first_period(r["err"], delta, tau, F0 + delta)
    # within 0.05 % after tau ln(delta / (tol f)), up to a period
    want_settle = tau * math.log(delta / (settle.TOL * (F0 + delta)))
    assert r["settle"] == pytest.approx(want_settle, abs=0.6e-9)


def test_step_down_has_the_same_magnitude():
    delta, tau = 0.04 * F0, 5e-9
    t, vd, ven, vstep = record([(0.0, F0 + delta, F0 + delta, 1e-9),
                                (5e-9, F0 + delta, F0, tau)], 65e-9)
    (_, r), = settle.settling(t, vd, [vstep])
    assert r["f_final"] == pytest.approx(F0, rel=2e-5)
    assert within_first_period(r["err"], delta, tau, F0)


def test_fast_step_is_within_tolerance():
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 1e-9)], 65e-9)
    (_, r), = settle.settling(t, vd, [vstep])
    assert r["err"] < 1e-5
    assert r["settle"] < 8e-9


def test_enable_from_a_stopped_ring():
    tau = 4e-9
    t, vd, ven, vstep = record([(2e-9, 0.9 * F0, F0, tau)], 62e-9, ten=2e-9)
    (te, r), = settle.settling(t, vd, [ven])
    assert te == pytest.approx(2e-9, abs=DT)
    assert r["f_final"] == pytest.approx(F0, rel=2e-5)
    assert within_first_period(r["err"], 0.1 * F0, tau, F0)


# ---- several events: the worst is picked whichever comes first ----

@pytest.mark.parametrize("taus", [(5e-9, 2e-9), (2e-9, 5e-9)])
def test_worst_event_in_both_orders(taus, tmp_path, capsys):
    d = 0.04 * F0
    segs = [(1e-9, 0.95 * F0, F0, 1e-9), (61e-9, F0, F0 + d, taus[0]),
            (121e-9, F0 + d, F0, taus[1])]
    t, vd, ven, vstep = record(segs, 181e-9, ten=1e-9)
    path = write(tmp_path / "settle.dat", t, vd, ven, vstep)
    assert settle.main([path]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
               if " = " in line and not line.startswith("#"))
    err_up, err_down = float(out["ev1_err_pct"]), float(out["ev2_err_pct"])
    assert within_first_period(err_up / 100, d, taus[0], F0 + d)
    assert within_first_period(err_down / 100, d, taus[1], F0)
    assert float(out["err_max_pct"]) == pytest.approx(max(err_up, err_down), rel=1e-3)
    assert float(out["ev1_step_pct"]) == pytest.approx(4.0, rel=1e-3)
    assert float(out["ev2_step_pct"]) == pytest.approx(-100 * d / (F0 + d), rel=1e-3)
    assert out["settled"] == "0"      # e^-4 x 4 % = 0.07 % > 0.05 %


def test_settled_flag_when_all_are_within(tmp_path, capsys):
    segs = [(1e-9, 0.95 * F0, F0, 1e-9), (61e-9, F0, 1.04 * F0, 2e-9),
            (121e-9, 1.04 * F0, F0, 2e-9)]
    path = write(tmp_path / "settle.dat", *record(segs, 181e-9, ten=1e-9))
    assert settle.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "settled = 1" in lines
    assert sum(1 for ln in lines if ln.startswith("ev") and "_err_pct = " in ln) == 3


# ---- what must fail ----

def test_unsettled_final_window_fails():
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 60e-9)], 65e-9)
    with pytest.raises(SettleError, match="not settled"):
        settle.settling(t, vd, [vstep])


def test_ring_that_stops_fails():
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 1e-9)], 65e-9)
    vd[t > 40e-9] = 0.0
    with pytest.raises(SettleError, match="periods"):
        settle.settling(t, vd, [vstep])


def test_segment_too_short_fails():
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 1e-9)], 30e-9)
    with pytest.raises(SettleError, match="long"):
        settle.settling(t, vd, [vstep])


def test_no_event_fails(tmp_path):
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9)], 40e-9)
    path = write(tmp_path / "settle.dat", t, vd, ven, vstep)
    assert settle.main([path]) == 1


def test_garbled_table_fails(tmp_path):
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 1e-9)], 65e-9)
    path = write(tmp_path / "settle.dat", t, vd, ven, vstep)
    with open(path, "a", encoding="ascii") as fh:
        fh.write(" 6.6e-08 0.1 garbage 0\n")
    assert settle.main([path]) == 1


def test_missing_file_and_column_fail(tmp_path):
    assert settle.main([str(tmp_path / "none.dat")]) == 1
    t, vd, ven, vstep = record([(0.0, F0, F0, 1e-9), (5e-9, F0, 1.04 * F0, 1e-9)], 65e-9)
    path = write(tmp_path / "settle.dat", t, vd, ven, vstep)
    assert settle.main([path, "--events", "vbits"]) == 1
