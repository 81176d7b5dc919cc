"""Phase error and lock figures on synthetic edge trains whose error sequence is known."""
import numpy as np
import pytest

from measure.loop import (LoopError, figures, hold_error, lock_cycle, main, phase_errors,
                          start_error)

import clocks  # tests/clocks.py

P = 10e-9
T0 = 3.2e-9
CENTRE = 40e-12
STEP = 15e-12


def settle(n=45, start=100e-12, ratio=0.8):
    """A loop settling from +100 ps: error of cycle k is start * ratio**(k-1)."""
    return start * ratio ** np.arange(n)


def trains(err, centre=CENTRE, t0=T0):
    ref = t0 + P * np.arange(err.size)
    return ref, ref + centre + err


# With 15 ps steps the band is +-30 ps: 100 * 0.8**5 = 32.8 ps is out, 0.8**6 = 26.2 ps is in,
# so the error enters the band for good at cycle 7 (cycle 1 = first compared edge).
LOCK_15PS = 7


def test_errors_recovered_exactly():
    err = settle()
    ref, fb = trains(err)
    assert phase_errors(ref, fb, CENTRE) == pytest.approx(err, abs=1e-18)


def test_centre_is_subtracted_with_its_sign():
    err = settle()
    ref, fb = trains(err)
    assert phase_errors(ref, fb, -CENTRE) == pytest.approx(err + 2 * CENTRE, abs=1e-18)


def test_late_feedback_is_positive_and_swapped_edges_flip_the_sign():
    err = settle()
    ref, fb = trains(err)
    e = phase_errors(ref, fb, CENTRE)
    assert e[0] > 0
    swapped = phase_errors(fb, ref, -CENTRE)
    assert swapped == pytest.approx(-e, abs=1e-18)
    assert figures(fb, ref, -CENTRE, STEP)["start_error_ps"] == pytest.approx(-100.0)


def test_figures_of_a_settling_loop():
    ref, fb = trains(settle())
    f = figures(ref, fb, CENTRE, STEP)
    assert f["lock_cycles"] == LOCK_15PS
    assert f["locked"] == 1
    assert f["cycles"] == 45
    assert f["start_error_ps"] == pytest.approx(100.0)
    assert f["hold_err_steps"] == pytest.approx(100 * 0.8 ** 30 / 15.0, rel=1e-9)


def test_factor_two_in_the_step_moves_lock():
    ref, fb = trains(settle())
    # 7.5 ps steps: band +-15 ps, 0.8**8 = 16.8 ps out, 0.8**9 = 13.4 ps in -> cycle 10.
    assert figures(ref, fb, CENTRE, STEP / 2)["lock_cycles"] == 10
    # 30 ps steps: band +-60 ps, 0.8**2 = 64 ps out, 0.8**3 = 51.2 ps in -> cycle 4.
    assert figures(ref, fb, CENTRE, STEP * 2)["lock_cycles"] == 4


def test_lock_counts_the_last_excursion_of_either_sign():
    err = settle() * 0.1
    err[19] = -3.5 * STEP          # cycle 20 out, negative
    ref, fb = trains(err)
    assert figures(ref, fb, CENTRE, STEP)["lock_cycles"] == 21
    err[19] = +3.5 * STEP
    ref, fb = trains(err)
    assert figures(ref, fb, CENTRE, STEP)["lock_cycles"] == 21


def test_never_locked_prints_a_failing_number():
    err = settle() * 0.1
    err[-1] = 2.5 * STEP
    ref, fb = trains(err)
    f = figures(ref, fb, CENTRE, STEP)
    assert f["locked"] == 0
    assert f["lock_cycles"] == 46
    assert f["hold_err_steps"] == pytest.approx(2.5)


def test_only_the_first_45_cycles_are_judged_and_fewer_fail():
    err = np.concatenate([settle(), np.full(10, 5 * STEP)])
    ref, fb = trains(err)
    assert figures(ref, fb, CENTRE, STEP)["lock_cycles"] == LOCK_15PS
    assert figures(ref, fb, CENTRE, STEP, cycles=None)["locked"] == 0
    ref, fb = trains(settle(44))
    with pytest.raises(LoopError):
        figures(ref, fb, CENTRE, STEP)


def test_t_start_sets_cycle_one():
    err = np.concatenate([np.full(5, 300e-12), settle()])
    ref, fb = trains(err)
    f = figures(ref, fb, CENTRE, STEP, t_start=ref[5] - 1e-9)
    assert f["lock_cycles"] == LOCK_15PS
    assert f["start_error_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("err, want", [
    ([1.0, 1.0, 1.0], 1),
    ([5.0, 1.0, 1.0], 2),
    ([1.0, 3.0, 1.0, 1.0], 3),
    ([-2.5, 2.0, -2.0], 2),        # the band's edge is inside, just beyond it is not
    ([1.0, 1.0, 2.01], None),
    ([1.0, 1.0, -2.01], None),
])
def test_lock_cycle(err, want):
    assert lock_cycle(err) == want


def test_lock_cycle_limit():
    assert lock_cycle([3.0, 1.0], limit=4.0) == 1
    assert lock_cycle([3.0, 1.0], limit=2.0) == 2


@pytest.mark.parametrize("err", [[3.0, -5.0], [-5.0, 3.0]])
def test_hold_error_worst_in_both_orders(err):
    assert hold_error(err, last=2) == 5.0


def test_hold_error_window_and_too_few():
    assert hold_error([9.0, 1.0, -1.5], last=2) == 1.5
    with pytest.raises(LoopError):
        hold_error([1.0] * 14, last=15)


def test_start_error():
    assert start_error([-7.0, 2.0]) == -7.0
    with pytest.raises(LoopError):
        start_error([])


@pytest.mark.parametrize("fn", [lock_cycle, hold_error, start_error])
def test_nan_error_raises(fn):
    with pytest.raises(LoopError):
        fn([1.0] * 20 + [np.nan])


def test_missing_feedback_edge_raises():
    ref, fb = trains(settle())
    with pytest.raises(LoopError):
        phase_errors(ref, np.delete(fb, 20), CENTRE)


def test_feedback_stopping_early_raises():
    ref, fb = trains(settle())
    with pytest.raises(LoopError):
        phase_errors(ref, fb[:40], CENTRE)
    with pytest.raises(LoopError):
        phase_errors(ref, fb[:40], CENTRE, t_end=ref[-1] + 1e-9)


def test_last_reference_edge_without_feedback_at_record_end_is_dropped():
    ref, fb = trains(settle(46))
    e = phase_errors(ref, fb[:-1], CENTRE)
    assert e.size == 45
    # With the record's end given, it is dropped only where its window runs past the end.
    assert phase_errors(ref, fb[:-1], CENTRE, t_end=ref[-1] + 1e-9).size == 45
    with pytest.raises(LoopError):
        phase_errors(ref, fb[:-1], CENTRE, t_end=ref[-1] + 6e-9)


def test_double_feedback_edge_raises():
    ref, fb = trains(settle())
    with pytest.raises(LoopError):
        phase_errors(ref, np.sort(np.append(fb, fb[10] + 30e-12)), CENTRE)


def test_missing_reference_edge_raises():
    ref, fb = trains(settle())
    with pytest.raises(LoopError):
        phase_errors(np.delete(ref, 10), fb, CENTRE)


@pytest.mark.parametrize("bad", ["nan", "unsorted", "empty"])
def test_garbled_edges_raise(bad):
    ref, fb = trains(settle())
    if bad == "nan":
        fb[3] = np.nan
    elif bad == "unsorted":
        fb[[3, 4]] = fb[[4, 3]]
    else:
        fb = fb[:0]
    with pytest.raises(LoopError):
        phase_errors(ref, fb, CENTRE)


@pytest.mark.parametrize("step", [0.0, -15e-12, np.nan])
def test_bad_step_raises(step):
    ref, fb = trains(settle())
    with pytest.raises(LoopError):
        figures(ref, fb, CENTRE, step)


# ---- from a wrdata table, as the bench runs it ----

TR = 80e-12


def clock(t, rises, lo=0.0, hi=1.2):
    return clocks.clock(t, rises, P, TR, lo, hi)


def write_table(path, names=("time", "v(ref)", "v(fb)"), n=45):
    ref, fb = trains(settle(n))
    t = np.arange(0.0, ref[-1] + 8e-9, 11e-12)
    cols = {"time": t, "v(ref)": clock(t, ref), "v(fb)": clock(t, fb)}
    data = np.column_stack([cols[k] for k in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def test_main_prints_figures_from_a_table(tmp_path, capsys):
    p = tmp_path / "loop.txt"
    write_table(p)
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15"]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert int(out["lock_cycles"]) == LOCK_15PS
    assert float(out["start_error_ps"]) == pytest.approx(100.0, abs=1e-3)
    assert int(out["cycles"]) == 45


def test_main_fails_without_fb_or_with_a_short_run(tmp_path, capsys):
    p = tmp_path / "loop.txt"
    write_table(p, names=("time", "v(ref)"))
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15"]) == 1
    write_table(p, n=30)
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15"]) == 1
    assert main([str(tmp_path / "absent.txt"), "--centre-ps", "40", "--step-ps", "15"]) == 1
    assert capsys.readouterr().out == ""


# ---- the judged run's length and the window times ----

@pytest.mark.parametrize("cycles", [0, -1, -45, 45.5])
def test_cycles_below_one_or_not_whole_raise(cycles):
    ref, fb = trains(settle(60))
    with pytest.raises(LoopError, match="cycles"):
        figures(ref, fb, CENTRE, STEP, cycles=cycles)


@pytest.mark.parametrize("cycles", ["0", "-1", "-30"])
def test_main_fails_on_cycles_below_one(tmp_path, capsys, cycles):
    p = tmp_path / "loop.txt"
    write_table(p)
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15", "--cycles", cycles]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "cycles" in out.err


def test_window_times_of_the_judged_cycles():
    # reference edges at T0 + k P (k = 0, 1, ...): cycle 45 at T0 + 44 P, cycle 31 at T0 + 30 P
    ref, fb = trains(settle(50))
    f = figures(ref, fb, CENTRE, STEP)
    assert f["t_last_s"] == pytest.approx(T0 + 44 * P, abs=1e-15)
    assert f["hold_start_s"] == pytest.approx(T0 + 30 * P, abs=1e-15)
    # from a later start: cycle 1 is the edge at T0 + 5 P
    f = figures(ref, fb, CENTRE, STEP, t_start=ref[5] - 1e-9)
    assert f["t_last_s"] == pytest.approx(T0 + 49 * P, abs=1e-15)
    assert f["hold_start_s"] == pytest.approx(T0 + 35 * P, abs=1e-15)
    # a shorter judged run: 30 cycles, the hold window is cycles 16 .. 30
    f = figures(ref, fb, CENTRE, STEP, cycles=30)
    assert f["t_last_s"] == pytest.approx(T0 + 29 * P, abs=1e-15)
    assert f["hold_start_s"] == pytest.approx(T0 + 15 * P, abs=1e-15)
    # the window times are the reference's edges, not the feedback's (late by centre + error)
    f = figures(fb, ref, -CENTRE, STEP)
    assert f["t_last_s"] == pytest.approx(fb[44], abs=1e-15)
    assert f["hold_start_s"] == pytest.approx(fb[30], abs=1e-15)


def test_main_prints_the_window_times_beside_the_figures(tmp_path, capsys):
    p = tmp_path / "loop.txt"
    write_table(p, n=48)
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [ln.split(" = ")[0] for ln in lines]
    assert names == ["lock_cycles", "locked", "hold_err_steps", "start_error_ps", "cycles",
                     "t_last_ns", "hold_start_ns"]
    out = dict(ln.split(" = ") for ln in lines)
    assert int(out["lock_cycles"]) == LOCK_15PS and int(out["locked"]) == 1
    assert int(out["cycles"]) == 45
    assert float(out["start_error_ps"]) == pytest.approx(100.0, abs=1e-3)
    assert float(out["hold_err_steps"]) == pytest.approx(100 * 0.8 ** 30 / 15.0, rel=1e-3)
    assert float(out["t_last_ns"]) == pytest.approx((T0 + 44 * P) * 1e9, abs=1e-4)
    assert float(out["hold_start_ns"]) == pytest.approx((T0 + 30 * P) * 1e9, abs=1e-4)
    # --t-start-ns after the first edges moves both; --cycles 20 judges cycles 1 .. 20
    assert main([str(p), "--centre-ps", "40", "--step-ps", "15", "--t-start-ns", "12",
                 "--cycles", "20"]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["t_last_ns"]) == pytest.approx((T0 + 20 * P) * 1e9, abs=1e-4)
    assert float(out["hold_start_ns"]) == pytest.approx((T0 + 6 * P) * 1e9, abs=1e-4)
