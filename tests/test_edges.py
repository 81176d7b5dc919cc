"""Crossings: known piecewise-linear and sine edges come back exactly; garbled input fails."""
import numpy as np
import pytest

from measure.edges import EdgeError, clock_level, crossings, diff_crossings

TR = 60e-12     # 10-90 ramp of the synthetic clock, linear
DT = 7e-12      # sample step, not a divisor of the edge times


def clock(t, rises, falls, lo=0.0, hi=1.2):
    """Piecewise-linear clock whose 50% points are at the given rise and fall times."""
    bp_t, bp_v = [t[0]], [lo]
    for r, f in sorted([(e, 1) for e in rises] + [(e, 0) for e in falls]):
        a, b = (lo, hi) if f else (hi, lo)
        bp_t += [r - TR / 2, r + TR / 2]
        bp_v += [a, b]
    bp_t.append(t[-1])
    bp_v.append(bp_v[-1])
    return np.interp(t, bp_t, bp_v)


RISES = np.array([1.0e-9, 11.013e-9, 21.0271e-9, 30.9913e-9])
FALLS = RISES + 5e-9
T = np.arange(0.0, 40e-9, DT)
V = clock(T, RISES, FALLS)


def test_rising_edges_exact():
    assert crossings(T, V, 0.6) == pytest.approx(RISES, abs=1e-16)


def test_falling_edges_exact_and_not_the_rising_ones():
    f = crossings(T, V, 0.6, rising=False)
    assert f == pytest.approx(FALLS, abs=1e-16)
    assert not np.allclose(f, RISES, atol=1e-12)


def test_level_moves_the_time():
    # On a ramp of 1.2 V in 60 ps, 0.3 V is 15 ps before the 0.6 V point.
    assert crossings(T, V, 0.3) == pytest.approx(RISES - 15e-12, abs=1e-16)
    assert crossings(T, V, 0.3, rising=False) == pytest.approx(FALLS + 15e-12, abs=1e-16)


def test_sine_zero_crossings():
    f = 100e6
    t = np.arange(0, 50e-9, 5e-12)
    v = np.sin(2 * np.pi * f * t + 0.3)
    r = crossings(t, v, 0.0)
    want = (np.arange(1, 6) - 0.3 / (2 * np.pi)) / f
    assert r == pytest.approx(want, abs=1e-14)
    fl = crossings(t, v, 0.0, rising=False)
    assert fl == pytest.approx(want - 0.5 / f, abs=1e-14)


def ringing():
    """A rise that dips back through the level once (ringing), then a runt glitch."""
    bp = [(0, 0.0), (1.00e-9, 0.0), (1.05e-9, 0.65), (1.08e-9, 0.55), (1.12e-9, 1.2),
          (5.0e-9, 1.2), (5.05e-9, 0.0), (7.0e-9, 0.0), (7.05e-9, 0.70), (7.10e-9, 0.0),
          (9.0e-9, 0.0), (9.06e-9, 1.2), (10e-9, 1.2)]
    t = np.arange(0, 10e-9, 1e-12)
    return t, np.interp(t, *zip(*bp))


def test_hysteresis_removes_ringing_and_runt():
    t, v = ringing()
    plain = crossings(t, v, 0.6)
    assert plain.size == 4          # rise, ring, runt, rise: all counted without hysteresis
    h = crossings(t, v, 0.6, hysteresis=0.12)
    assert h.size == 2
    # The counted time is the last crossing of the level before the signal is confirmed high.
    ring_up = 1.08e-9 + (0.6 - 0.55) / (1.2 - 0.55) * 0.04e-9
    assert h[0] == pytest.approx(ring_up, abs=1e-16)
    assert h[1] == pytest.approx(9.03e-9, abs=1e-16)


def test_hysteresis_falling_mirror():
    t, v = ringing()
    f = crossings(t, v, 0.6, rising=False, hysteresis=0.12)
    assert f == pytest.approx([5.0e-9 + 0.5 * 0.05e-9], abs=1e-16)


def test_diff_pair_and_swapped_halves():
    vp = V
    vn = 1.2 - V
    assert diff_crossings(T, vp, vn) == pytest.approx(RISES, abs=1e-16)
    assert diff_crossings(T, vn, vp) == pytest.approx(FALLS, abs=1e-16)
    assert diff_crossings(T, vp, vn, rising=False, hysteresis=0.1) == pytest.approx(FALLS, abs=1e-16)


def test_no_edge_gives_empty_and_flat_is_not_a_clock():
    flat = np.full(T.size, 0.2)
    assert crossings(T, flat, 0.6).size == 0
    with pytest.raises(EdgeError):
        clock_level(flat)
    assert clock_level(V) == (pytest.approx(0.6), pytest.approx(1.2))


@pytest.mark.parametrize("t, v, kw", [
    ([0, 2, 1, 3], [0, 1, 0, 1], {}),                    # unsorted time
    ([0, 1, 1, 2], [0, 1, 0, 1], {}),                    # repeated time
    ([0, 1, 2], [0, 1], {}),                             # length mismatch
    ([0, 1, 2], [0, np.nan, 1], {}),                     # NaN signal
    ([0, np.nan, 2], [0, 1, 0], {}),                     # NaN time
    ([0, 1, 2], [0, np.inf, 1], {}),                     # infinite
    ([0], [0], {}),                                      # one sample
    ([0, 1, 2], [0, 1, 0], {"hysteresis": -0.1}),        # negative hysteresis
    ([0, 1, 2], [0, 1, 0], {"hysteresis": np.nan}),      # NaN hysteresis
])
def test_garbled_input_raises(t, v, kw):
    with pytest.raises(EdgeError):
        crossings(np.array(t, float), np.array(v, float), 0.5, **kw)


def test_diff_length_mismatch_raises():
    with pytest.raises(EdgeError):
        diff_crossings(T, V, V[:-1])
