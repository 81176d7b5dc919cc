"""The wake run's figures (measure.wake) on synthetic edge trains and model traces whose
error sequences are known."""
import numpy as np
import pytest

from measure.wake import WakeError, main, model_figures, split_trains, transistor_figures

P = 10e-9
T0 = 3.2e-9
CENTRE = 5e-12
STEP = 20e-12


def run(n_pre=30, n_off=14, n_post=40, start=100e-12, first=-1.9e-9, ratio=0.75):
    """Edges of a run: n_pre cycles settling from `start` (x0.8 a cycle), the feedback stopped
    for n_off reference cycles, then n_post cycles settling from `first` (x `ratio`)."""
    ref = T0 + P * np.arange(n_pre + n_off + n_post)
    e_pre = start * 0.8 ** np.arange(n_pre)
    e_post = first * ratio ** np.arange(n_post)
    # (1.9 ns x 0.75**13 = 45 ps, x 0.75**14 = 34 ps: no cycle within 5 ps of the band's edge)
    fb = np.concatenate([ref[:n_pre] + CENTRE + e_pre, ref[n_pre + n_off:] + CENTRE + e_post])
    t_wake = ref[n_pre + n_off] - 6e-9
    fall = ref[n_pre] - 4e-9
    rise = ref[n_pre + n_off] - 8e-9
    return ref, fb, e_pre, e_post, t_wake, fall, rise


def first_in(e, limit=2 * STEP):
    out = np.flatnonzero(np.abs(e) > limit)
    return int(out[-1]) + 1


def test_known_run():
    ref, fb, e_pre, e_post, t_wake, fall, rise = run()
    f = transistor_figures(ref, fb, ref[-1] + 1e-9, CENTRE, STEP, T0 - 1e-9, t_wake, fall, rise)
    k = first_in(e_post)  # 0-based index of the first locked cycle after the wake
    assert f["relock_cycles"] == k + 1
    assert f["relock_us"] == pytest.approx((ref[30 + 14 + k] - t_wake) * 1e6, abs=1e-9)
    assert f["first_error_steps"] == pytest.approx(-1.9e-9 / STEP)
    assert f["lock_cycles"] == first_in(e_pre) + 1
    assert f["start_error_ps"] == pytest.approx(100.0)
    assert f["before_err_steps"] == pytest.approx(100 * 0.8 ** 20 / 20, rel=1e-6)
    assert f["off_ns"] == pytest.approx((rise - fall) * 1e9)
    assert f["twake_ns"] == pytest.approx((fb[30] - rise) * 1e9)


def test_slower_relock_is_longer_and_late_start_has_its_sign():
    ref, fb, *_, t_wake, fall, rise = run(ratio=0.75)
    a = transistor_figures(ref, fb, ref[-1] + 1e-9, CENTRE, STEP, T0 - 1e-9, t_wake, fall, rise)
    ref, fb, *_, t_wake, fall, rise = run(ratio=0.9, first=+1.9e-9, n_post=70)
    b = transistor_figures(ref, fb, ref[-1] + 1e-9, CENTRE, STEP, T0 - 1e-9, t_wake, fall, rise)
    assert b["relock_us"] > 1.5 * a["relock_us"]
    assert b["first_error_steps"] == pytest.approx(+95.0)


def test_no_relock_within_hold_gives_a_lower_bound():
    ref, fb, *_, t_wake, fall, rise = run(ratio=0.95, n_post=40)
    t_end = ref[-1] + 1e-9
    f = transistor_figures(ref, fb, t_end, CENTRE, STEP, T0 - 1e-9, t_wake, fall, rise)
    assert f["relocked"] == 0
    assert f["relock_us"] == pytest.approx((t_end - t_wake) * 1e6)
    assert f["relock_cycles"] == 41
    a = transistor_figures(*run()[:2], run()[0][-1] + 1e-9, CENTRE, STEP, T0 - 1e-9,
                           *run()[4:])
    assert a["relocked"] == 1 and a["relock_us"] < f["relock_us"]


def test_no_gap_or_two_gaps_fail():
    ref = T0 + P * np.arange(50)
    with pytest.raises(WakeError):
        split_trains(ref + CENTRE, P)
    fb = np.concatenate([ref[:10], ref[20:30], ref[40:]]) + CENTRE
    with pytest.raises(WakeError):
        split_trains(fb, P)


def test_unlocked_before_standby_fails():
    ref, fb, e_pre, e_post, t_wake, fall, rise = run(n_pre=12, start=4e-9)
    with pytest.raises(WakeError):
        transistor_figures(ref, fb, ref[-1] + 1e-9, CENTRE, STEP, T0 - 1e-9, t_wake, fall, rise,
                           before=10)


def model_trace(first_steps=-95.0, ratio=0.8, n=90, vdd=1.2):
    """A model run: perr constant per cycle, standby from cycle 30.3 to 44.3, en_div high
    except from 31.3 to 45.2 (cycles)."""
    t = np.linspace(0, T0 + n * P, 20001)
    k = np.floor((t - T0) / P + 0.5)
    perr = np.where(t < T0 + 31.3 * P, 0.3, first_steps * ratio ** np.clip(k - 46, 0, None))
    en = np.where((t > T0 + 31.3 * P) & (t < T0 + 45.2 * P), 0.0, vdd)
    return t, perr, en


def test_model_figures_known():
    t, perr, en = model_trace()
    sleep, wake = T0 + 30.3 * P, T0 + 44.3 * P
    twake = 8.1e-9
    f = model_figures(t, perr, en, T0, P, sleep, wake, twake, 1.2)
    # first compared edge: nearest en_div's rise (45.2) + 8.1 ns -> reference edge 46
    assert f["model_first_error_steps"] == pytest.approx(-95.0)
    e = -95.0 * 0.8 ** np.arange(40)
    k = int(np.flatnonzero(np.abs(e) > 2)[-1]) + 1
    assert f["model_relock_cycles"] == k + 1
    assert f["model_relock_us"] == pytest.approx((T0 + (46 + k) * P - wake) * 1e6, abs=1e-6)
    assert f["model_before_err_steps"] == pytest.approx(0.3)
    assert f["model_off_ns"] == pytest.approx(13.9 * P * 1e9, abs=0.1)


def test_model_not_relocked_gives_the_run_end():
    t, perr, en = model_trace(ratio=0.97)
    f = model_figures(t, perr, en, T0, P, T0 + 30.3 * P, T0 + 44.3 * P, 8.1e-9, 1.2)
    assert f["model_relocked"] == 0
    assert f["model_relock_us"] == pytest.approx((t[-1] - (T0 + 44.3 * P)) * 1e6)


def test_main_rejects_missing_file(tmp_path, capsys):
    rc = main(["transistors", str(tmp_path / "none.txt"), "--centre-ps", "5", "--step-ps", "20",
               "--t-start-ns", "2", "--wake-ns", "400", "--vdd", "1.2"])
    assert rc == 1
    assert "measure.wake" in capsys.readouterr().err


def test_main_on_a_table(tmp_path, capsys):
    ref, fb, e_pre, e_post, t_wake, fall, rise = run()
    vdd = 1.2
    # piecewise-linear clocks with 50 ps edges (mid-swing at the edge time + 25 ps, for both)
    # and en_div's complement, on one time grid
    pts = {0.0, ref[-1] + 2e-9}
    for e in np.concatenate([ref, fb]):
        pts.update([e, e + 50e-12, e + P / 2, e + P / 2 + 50e-12])
    pts.update([fall, fall + 50e-12, rise, rise + 50e-12])
    t = np.array(sorted(pts))

    def clock(edges):
        v = np.zeros_like(t)
        for e in edges:
            v += np.interp(t, [e, e + 50e-12, e + P / 2, e + P / 2 + 50e-12], [0, vdd, vdd, 0],
                           left=0, right=0)
        return v

    vref, vfb = clock(ref), clock(fb)
    endn = np.interp(t, [fall, fall + 50e-12, rise, rise + 50e-12], [0, vdd, vdd, 0],
                     left=0, right=0)
    p = tmp_path / "loop.txt"
    with open(p, "w") as fh:
        fh.write("time v(ref) v(fb) v(en_div_n)\n")
        for row in zip(t, vref, vfb, endn):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    cyc = tmp_path / "cycles.txt"
    rc = main(["transistors", str(p), "--centre-ps", str(CENTRE * 1e12), "--step-ps",
               str(STEP * 1e12), "--t-start-ns", str((T0 - 1e-9) * 1e9), "--wake-ns",
               str(t_wake * 1e9), "--vdd", "1.2", "--cycles-out", str(cyc)])
    out = capsys.readouterr().out
    assert rc == 0, out
    figs = dict(line.split(" = ") for line in out.splitlines())
    k = first_in(e_post)
    assert int(figs["relock_cycles"]) == k + 1
    assert float(figs["twake_ns"]) == pytest.approx((fb[30] - rise) * 1e9, abs=0.002)
    assert int(figs["relocked"]) == 1
    lines = [ln.split() for ln in cyc.read_text().splitlines() if not ln.startswith("#")]
    assert len(lines) == 40 and lines[0][0] == "1"
    assert float(lines[0][1]) == pytest.approx(-1.9e-9 / STEP, abs=0.01)


def test_model_unlocked_before_standby_shows():
    t, perr, en = model_trace()
    perr = np.where(t < T0 + 25.5 * P, 3.0, perr)
    f = model_figures(t, perr, en, T0, P, T0 + 30.3 * P, T0 + 44.3 * P, 8.1e-9, 1.2, before=10)
    assert f["model_before_err_steps"] == pytest.approx(3.0)
