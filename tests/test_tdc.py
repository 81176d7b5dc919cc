"""Tests of measure.tdc on synthetic wrdata tables whose answers are known.

Each table is a sweep of reference cycles (100 MHz, 20 ps edges) with the feedback edge moved
by a known offset each cycle; the outputs switch a known time after the later edge to the code
that a TDC with a known step and centre would give.
"""
import numpy as np
import pytest

from measure import tdc
from measure.wave import WaveError

VDD = 1.2
EDGE = 20e-12
PERIOD = 10e-9
T0 = 1e-9


def _pwl(transitions, times, start=0.0):
    """Values at `times` of a signal that ramps (EDGE long) to each (t, level) in transitions."""
    v = np.full(len(times), start)
    level = start
    for t, new in sorted(transitions):
        if new == level:
            continue
        frac = np.clip((times - t) / EDGE, 0.0, 1.0)
        v = np.where(times >= t, level + (new - level) * frac, v)
        level = new
    return v


def make_table(path, offsets_ps, code_of, bb_of=None, settle_of=None, skip=2, late_move=None,
               rst_of=None):
    """Write a wrdata table: code_of(offset_ps) -> 7 levels (1, 0 or 0.5 for mid-rail).
    rst_of = (delay, width) in s adds v(rst), a reset pulse that long after each later edge."""
    offs = [offsets_ps[0]] * skip + list(offsets_ps)
    names = [f"q{i}" for i in range(7)] + (["up", "dn"] if bb_of else [])
    trans = {n: [] for n in names}
    ref, fb, key, rst = [], [], [], []
    for k, o in enumerate(offs):
        tr = T0 + k * PERIOD
        tf = tr + o * 1e-12
        ref += [(tr, VDD), (tr + 4.5e-9, 0.0)]
        fb += [(tf, VDD), (tf + 4.5e-9, 0.0)]
        later = max(tr, tf)
        settle = settle_of(k) if settle_of else 0.4e-9
        code = list(code_of(o))
        if bb_of:
            up = bb_of(o)
            code += [up, 1 - up]
        for n, lv in zip(names, code):
            trans[n].append((later + settle, lv * VDD))
        key += [tr, tr + 4.5e-9, tf, tf + 4.5e-9, later + settle]
        if rst_of:
            rst += [(later + rst_of[0], VDD), (later + sum(rst_of), 0.0)]
            key += [later + rst_of[0], later + sum(rst_of)]
    if late_move is not None:
        k, name = late_move
        tr = T0 + (k + skip) * PERIOD
        trans[name].append((tr + 6e-9, VDD - trans[name][k + skip][1]))
        key.append(tr + 6e-9)
    tend = T0 + len(offs) * PERIOD
    pts = set([0.0, tend])
    for t in key + [t for n in names for t, _ in trans[n]]:
        pts.update([t - 1e-12, t, t + EDGE / 2, t + EDGE, t + EDGE + 1e-12])
    times = np.array(sorted(set(round(p, 15) for p in pts if 0.0 <= p <= tend)))
    cols = {"time": times, "v(vdd)": np.full(len(times), VDD),
            "v(ref)": _pwl(ref, times), "v(fb)": _pwl(fb, times)}
    for n in names:
        cols[f"v({n})"] = _pwl(trans[n], times)
    if rst_of:
        cols["v(rst)"] = _pwl(rst, times)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def thermo(step, centre):
    """Code of an ideal TDC: q_i is set when offset > centre + (i - 3) * step."""
    def code(o):
        n = sum(1 for i in range(7) if o > centre + (i - 3) * step)
        return [1] * n + [0] * (7 - n)
    return code


SWEEP = list(range(-120, 121, 2))


def test_known_step_and_centre(tmp_path):
    p = make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, -10.0), bb_of=lambda o: int(o > 3))
    r = tdc.measure(p)
    # transitions at -10 + (k - 4) * 15 on a 2 ps grid: each read within 1 ps
    assert r["step_ps"] == pytest.approx(15.0, abs=0.4)
    assert r["centre_ps"] == pytest.approx(-10.0, abs=1.01)
    assert r["monotonic"] == 1
    assert r["held"] == 1
    assert r["valid_ns"] == pytest.approx(0.41, abs=0.02)
    assert r["bb_zero_ps"] == pytest.approx(3.0, abs=1.01)
    assert r["bb_clean"] == 1
    assert r["cycles"] == len(SWEEP)


def test_double_step_is_read_as_double(tmp_path):
    p = make_table(tmp_path / "t.txt", list(range(-150, 151, 2)), thermo(30.0, 20.0))
    r = tdc.measure(p)
    assert r["step_ps"] == pytest.approx(30.0, abs=0.4)
    assert r["centre_ps"] == pytest.approx(20.0, abs=1.01)
    assert r["monotonic"] == 1


def test_centre_is_the_three_to_four_transition(tmp_path):
    p = make_table(tmp_path / "t.txt", SWEEP, thermo(12.0, 25.0))
    r = tdc.measure(p)
    assert r["t4_ps"] == r["centre_ps"]
    assert r["centre_ps"] == pytest.approx(25.0, abs=1.01)
    assert r["t1_ps"] == pytest.approx(25.0 - 3 * 12.0, abs=1.01)
    assert r["t7_ps"] == pytest.approx(25.0 + 3 * 12.0, abs=1.01)


def test_bubble_gives_not_monotonic(tmp_path):
    base = thermo(15.0, 0.0)

    def code(o):
        return [1, 1, 0, 1, 0, 0, 0] if o == 10 else base(o)
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, code))
    assert r["monotonic"] == 0


def test_falling_count_gives_not_monotonic(tmp_path):
    base = thermo(15.0, 0.0)

    def code(o):
        return base(o - 30) if o == 40 else base(o)   # one cycle reads a lower count
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, code))
    assert r["monotonic"] == 0


def test_swapped_sign_is_caught(tmp_path):
    """A code whose count falls as fb moves late: not monotonic, negative step."""
    base = thermo(15.0, 0.0)
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, lambda o: base(-o)))
    assert r["monotonic"] == 0
    assert r["step_ps"] == pytest.approx(-15.0, abs=0.4)


def test_mid_rail_level_gives_not_monotonic(tmp_path):
    base = thermo(15.0, 0.0)

    def code(o):
        c = base(o)
        return [0.5 if (o == 0 and i == 3) else b for i, b in enumerate(c)]
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, code))
    assert r["monotonic"] == 0


def test_missing_code_gives_not_monotonic(tmp_path):
    def code(o):   # the count jumps from 2 to 4: no offset reads 3
        n = 0 if o < -40 else 1 if o < -25 else 2 if o < -10 else 4 if o < 5 else \
            5 if o < 20 else 6 if o < 35 else 7
        return [1] * n + [0] * (7 - n)
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, code))
    assert r["monotonic"] == 0


def test_worst_settle_either_order(tmp_path):
    n = len(SWEEP) + 2
    for first, second in ((0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)):
        def settle(k, a=first, b=second):
            return a if k < n // 2 else b
        r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0),
                                   settle_of=settle))
        assert r["valid_ns"] == pytest.approx(0.91, abs=0.02)


def test_narrow_and_wide_step_either_order(tmp_path):
    for a, b in ((6.0, 24.0), (24.0, 6.0)):
        edges = [-45.0, -30.0, -15.0, 0.0, 0.0 + a, 0.0 + a + b, 0.0 + a + b + 15.0]

        def code(o, e=edges):
            n = sum(1 for x in e if o > x)
            return [1] * n + [0] * (7 - n)
        r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, code))
        assert r["min_step_ps"] == pytest.approx(6.0, abs=2.01)
        assert r["max_step_ps"] == pytest.approx(24.0, abs=2.01)


def test_output_moving_before_next_edge_is_not_held(tmp_path):
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0),
                               late_move=(30, "q2")))
    assert r["held"] == 0


def test_bb_swapped_sign_is_not_clean(tmp_path):
    p = make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0), bb_of=lambda o: int(o < 0))
    assert tdc.measure(p)["bb_clean"] == 0


def test_short_sweep_raises(tmp_path):
    p = make_table(tmp_path / "t.txt", list(range(-30, 31, 2)), thermo(15.0, 0.0))
    with pytest.raises(tdc.TdcError):
        tdc.measure(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        tdc.measure(tmp_path / "none.txt")


def test_missing_vector_raises(tmp_path):
    p = make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0))
    lines = p.read_text().splitlines()
    lines[0] = lines[0].replace("v(q3)", "v(qx)")
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        tdc.measure(p)


def test_garbled_row_raises(tmp_path):
    p = make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0))
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        tdc.measure(p)


def test_main_exits_nonzero_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(tdc.TdcError):
        tdc.main(["measure.tdc"])
    (tmp_path / "tdc.txt").write_text("time v(vdd)\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        tdc.main(["measure.tdc"])


def test_frequency_share():
    samples = [{"up": 1, "dn": 0}] * 9 + [{"up": 0, "dn": 1}]
    assert tdc.right_share(samples, "up", "dn") == pytest.approx(90.0)
    assert tdc.right_share(samples, "dn", "up") == pytest.approx(10.0)
    with pytest.raises(tdc.TdcError):
        tdc.right_share([], "up", "dn")


# ---- up and down sweeps (hyst_ps) ----
SWEEP_UD = list(range(-120, 121, 2)) + list(range(118, -121, -2))


def with_memory(edges_up, edges_down):
    """A TDC whose transitions lie at edges_up while the offset rises, edges_down while it falls."""
    state = {"prev": None}

    def code(o):
        down = state["prev"] is not None and o < state["prev"]
        state["prev"] = o
        e = edges_down if down else edges_up
        n = sum(1 for x in e if o > x)
        return [1] * n + [0] * (7 - n)
    return code


EDGES = [-45.0, -30.0, -15.0, 0.0, 15.0, 30.0, 45.0]


def test_up_down_without_memory_reads_zero_hysteresis(tmp_path):
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, thermo(15.0, -10.0)))
    assert r["hyst_ps"] == pytest.approx(0.0, abs=0.3)
    assert r["hyst_mid_ps"] == pytest.approx(0.0, abs=0.3)
    assert r["step_ps"] == pytest.approx(15.0, abs=0.4)
    assert r["centre_ps"] == pytest.approx(-10.0, abs=1.01)
    assert r["monotonic"] == 1
    assert r["cycles_up"] == 121 and r["cycles_down"] == 121
    assert r["cycles"] == len(SWEEP_UD)


def test_hysteresis_worst_transition_either_order(tmp_path):
    """The down sweep's transitions 2 and 6 lie lower by 8 and 4 ps (then by 4 and 8 ps)."""
    for a, b in ((8.0, 4.0), (4.0, 8.0)):
        down = list(EDGES)
        down[1] -= a
        down[5] -= b
        r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, with_memory(EDGES, down)))
        # brackets 2 ps wide: an 8 ps shift proves 6 ps, the midpoints differ by 8 ps
        assert r["hyst_ps"] == pytest.approx(6.0, abs=0.3)
        assert r["hyst_mid_ps"] == pytest.approx(8.0, abs=0.3)
        assert r["monotonic"] == 1   # each sweep alone is a clean thermometer


def test_hysteresis_is_positive_for_a_higher_down_sweep(tmp_path):
    down = [x + 6.0 for x in EDGES]
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, with_memory(EDGES, down)))
    assert r["hyst_ps"] == pytest.approx(4.0, abs=0.3)
    assert r["hyst_mid_ps"] == pytest.approx(6.0, abs=0.3)
    # step and centre are the up sweep's
    assert r["centre_ps"] == pytest.approx(0.0, abs=1.01)
    assert r["step_ps"] == pytest.approx(15.0, abs=0.4)


def test_step_and_centre_come_from_the_up_sweep(tmp_path):
    up = [x * 2.0 + 20.0 for x in EDGES]   # 30 ps step, centre +20 ps on the way up
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, with_memory(up, EDGES)))
    assert r["step_ps"] == pytest.approx(30.0, abs=0.4)
    assert r["centre_ps"] == pytest.approx(20.0, abs=1.01)
    assert r["hyst_ps"] == pytest.approx(64.0, abs=1.01)   # transition 7: 110 against 45


def test_up_only_sweep_prints_no_hysteresis(tmp_path):
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP, thermo(15.0, 0.0)))
    assert "hyst_ps" not in r
    assert "cycles_down" not in r


def test_bubble_on_the_down_sweep_gives_not_monotonic(tmp_path):
    base = thermo(15.0, 0.0)
    seen = {"n": 0}

    def code(o):
        if o == 10:
            seen["n"] += 1
            if seen["n"] == 2:       # the second visit of +10 ps is on the down sweep
                return [1, 1, 0, 1, 0, 0, 0]
        return base(o)
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, code))
    assert r["monotonic"] == 0


def test_short_down_sweep_raises(tmp_path):
    offs = list(range(-120, 121, 2)) + list(range(118, 59, -2))   # down to +60 ps only
    with pytest.raises(tdc.TdcError):
        tdc.measure(make_table(tmp_path / "t.txt", offs, thermo(15.0, 0.0)))


def test_garbled_sweep_order_raises(tmp_path):
    up_down_up = SWEEP_UD + list(range(-118, 121, 2))
    with pytest.raises(tdc.TdcError):
        tdc.measure(make_table(tmp_path / "t.txt", up_down_up, thermo(15.0, 0.0)))
    with pytest.raises(tdc.TdcError):
        tdc.split_sweep([0.0, 2.0, 2.0, 4.0])          # a repeated offset
    with pytest.raises(tdc.TdcError):
        tdc.split_sweep([4.0, 2.0, 0.0, 2.0])          # starts downward


def test_split_sweep_known_answer():
    up, down = tdc.split_sweep([0.0, 4.0, 8.0, 4.0, 0.0])
    assert up == [0, 1, 2] and down == [2, 3, 4]
    up, down = tdc.split_sweep([0.0, 4.0, 8.0])
    assert up == [0, 1, 2] and down is None


def test_transition_on_a_grid_point_is_no_hysteresis(tmp_path):
    """A transition exactly on a grid point, read one step apart on the two sweeps."""
    up = list(EDGES)
    down = list(EDGES)
    down[3] -= 1e-6        # 0 ps reads 1 on the way down, 0 on the way up
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, with_memory(up, down)))
    assert r["hyst_ps"] == pytest.approx(0.0, abs=0.05)
    assert r["hyst_mid_ps"] == pytest.approx(2.0, abs=0.3)


def test_hysteresis_helper_known_answers_and_garbled_input():
    ok = [(-2.0, 0.0)] * 7
    far = [(-2.0, 0.0)] * 6 + [(-9.0, -7.0)]
    nearer = [(-2.0, 0.0)] * 6 + [(-6.0, -4.0)]
    assert tdc.hysteresis(ok, far) == pytest.approx((5.0, 7.0))
    assert tdc.hysteresis(far, ok) == pytest.approx((5.0, 7.0))
    assert tdc.hysteresis([(-2.0, 0.0)] * 5 + far[6:] + nearer[6:], ok)[0] == pytest.approx(5.0)
    assert tdc.hysteresis(ok, [(-2.0, 0.0)] * 5 + nearer[6:] + far[6:])[0] == pytest.approx(5.0)
    with pytest.raises(tdc.TdcError):
        tdc.hysteresis(ok[:3], ok[:3])
    with pytest.raises(tdc.TdcError):
        tdc.hysteresis(ok, [(0.0, -2.0)] * 7)


# ---- an uneven grid: fine in the middle, coarse margins (bracket_ps) ----
# The tdc bench's sweep: 4 ps from -76 to +84 ps, 12 ps beyond it out to -100 and +108 ps.
BENCH_UP = [-100, -88] + list(range(-76, 85, 4)) + [96, 108]
BENCH_UD = BENCH_UP + BENCH_UP[-2::-1]


def test_bracket_is_the_grid_step(tmp_path):
    r = tdc.measure(make_table(tmp_path / "t.txt", SWEEP_UD, thermo(15.0, -10.0)))
    assert r["bracket_ps"] == pytest.approx(2.0, abs=0.05)


def test_bench_sweep_reads_fine_where_the_transitions_lie(tmp_path):
    r = tdc.measure(make_table(tmp_path / "t.txt", BENCH_UD, thermo(21.0, -3.0)))
    assert r["bracket_ps"] == pytest.approx(4.0, abs=0.05)
    assert r["step_ps"] == pytest.approx(21.0, abs=0.7)
    assert r["centre_ps"] == pytest.approx(-3.0, abs=2.01)
    assert r["hyst_ps"] == pytest.approx(0.0, abs=0.05)
    assert r["monotonic"] == 1
    assert r["cycles_up"] == 45 and r["cycles_down"] == 45


def test_transition_in_the_coarse_margin_shows_in_the_bracket(tmp_path):
    """t7 at +90 ps lies between the coarse points +84 and +96: a 12 ps bracket, read at +90."""
    edges = [-50.0, -30.0, -10.0, 10.0, 30.0, 50.0, 90.0]
    r = tdc.measure(make_table(tmp_path / "t.txt", BENCH_UD, with_memory(edges, edges)))
    assert r["bracket_ps"] == pytest.approx(12.0, abs=0.05)
    assert r["t7_ps"] == pytest.approx(90.0, abs=0.05)
    assert r["monotonic"] == 1
    low = [-95.0] + edges[1:6] + [50.0 + 20.0]     # now t1 in the lower margin (-100 .. -88)
    r = tdc.measure(make_table(tmp_path / "t.txt", BENCH_UD, with_memory(low, low)))
    assert r["bracket_ps"] == pytest.approx(12.0, abs=0.05)
    assert r["t1_ps"] == pytest.approx(-94.0, abs=0.05)


def test_transition_beyond_the_bench_sweep_raises(tmp_path):
    for centre in (-40.0, 45.0):      # t1 below -100 ps, then t7 above +108 ps
        with pytest.raises(tdc.TdcError, match="widen it"):
            tdc.measure(make_table(tmp_path / "t.txt", BENCH_UD, thermo(21.0, centre)))


def test_widest_bracket_either_order_and_garbled():
    fine, coarse = (-4.0, 0.0), (84.0, 96.0)
    assert tdc.widest_bracket([fine] * 6 + [coarse]) == pytest.approx(12.0)
    assert tdc.widest_bracket([coarse] + [fine] * 6) == pytest.approx(12.0)
    with pytest.raises(tdc.TdcError):
        tdc.widest_bracket([])
    with pytest.raises(tdc.TdcError):
        tdc.widest_bracket([fine, (0.0, 0.0)])


def test_reset_times_known_delay_and_width(tmp_path):
    sweep = [x * 0.5 for x in range(-8, 17)]
    p = make_table(tmp_path / "r.txt", sweep, thermo(15.0, 0.0), rst_of=(0.36e-9, 0.35e-9), skip=1)
    r = tdc.reset_times(tdc.read_wrdata(str(p)), "rst")
    assert len(r) >= 20
    assert all(d == pytest.approx(0.36e-9, abs=2e-12) for d, _ in r)
    assert all(w == pytest.approx(0.35e-9, abs=2e-12) for _, w in r)


def test_reset_times_missing_reset_raises(tmp_path):
    sweep = [x * 0.5 for x in range(-8, 17)]
    p = make_table(tmp_path / "r.txt", sweep, thermo(15.0, 0.0), rst_of=(3e-9, 0.35e-9), skip=1)
    with pytest.raises(tdc.TdcError, match="no reset"):
        tdc.reset_times(tdc.read_wrdata(str(p)), "rst")
    p = make_table(tmp_path / "n.txt", sweep, thermo(15.0, 0.0), skip=1)
    with pytest.raises(WaveError):
        tdc.reset_times(tdc.read_wrdata(str(p)), "rst")


# ---- spread over mismatch samples ----

SPREAD_EDGES = [-61 + 20 * k for k in range(7)]   # odd offsets on the even grid: read exactly


def edge_code(edges):
    """Code of a TDC whose count reaches k + 1 above edges[k]."""
    def code(o):
        n = sum(1 for e in edges if o > e)
        return [1] * n + [0] * (7 - n)
    return code


def spread_run(root, shifts, moves, skip_table=None):
    """A mismatch run's folders: sample k's edges shifted by shifts[k], its 3 -> 4 edge moved
    further by moves[k]."""
    for k, (c, m) in enumerate(zip(shifts, moves), start=1):
        d = root / "spec" / "tdc" / f"tt_sample_{k}"
        d.mkdir(parents=True)
        if k == skip_table:
            continue
        edges = [e + c + (m if i == 3 else 0) for i, e in enumerate(SPREAD_EDGES)]
        make_table(d / "tdc.txt", SWEEP_UD, edge_code(edges))
    return root


def test_spread_known_answer():
    base = {f"t{k}_ps": -60.0 + 20 * (k - 1) for k in range(1, 8)}
    figs = []
    for c, m in zip([0, 10, -10], [0, 8, -8]):
        f = {n: v + c for n, v in base.items()}
        f["t4_ps"] += m
        f.update(step_ps=20.0, monotonic=1, min_step_ps=20.0 - abs(m))
        figs.append(f)
    r = tdc.spread(figs)
    assert r["samples"] == 3
    assert r["t4_sigma_ps"] == pytest.approx(18.0, abs=1e-9)     # 0, +18, -18: n - 1 in the sum
    assert r["t1_sigma_ps"] == pytest.approx(10.0, abs=1e-9)     # the common shift alone
    assert r["t4_rel_sigma_ps"] == pytest.approx(8.0 * 6 / 7, abs=1e-9)   # shift taken out
    assert r["t1_rel_sigma_ps"] == pytest.approx(8.0 / 7, abs=1e-9)
    assert r["s3_sigma_ps"] == pytest.approx(8.0, abs=1e-9)
    assert r["s1_sigma_ps"] == pytest.approx(0.0, abs=1e-9)
    assert r["rel_sigma_per_step"] == pytest.approx(8.0 * 6 / 7 / 20.0, abs=1e-9)
    assert r["min_step_ps"] == 12.0
    figs[1]["monotonic"] = 0
    assert tdc.spread(figs)["monotonic"] == 0


def test_spread_from_sample_tables(tmp_path, capsys):
    root = spread_run(tmp_path / "mm", [0, 10, -10], [0, 8, -8])
    assert tdc.main(["tdc", "--spread", "3", str(root)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines()
               if " = " in ln and not ln.startswith("*"))
    assert float(out["t4_sigma_ps"]) == pytest.approx(18.0, abs=0.01)
    assert float(out["t4_rel_sigma_ps"]) == pytest.approx(8.0 * 6 / 7, abs=0.01)
    assert float(out["t7_sigma_ps"]) == pytest.approx(10.0, abs=0.01)
    assert float(out["s4_sigma_ps"]) == pytest.approx(8.0, abs=0.01)
    assert float(out["step_ps"]) == pytest.approx(20.0, abs=0.01)
    assert float(out["min_step_ps"]) == pytest.approx(12.0, abs=0.01)
    assert out["monotonic"] == "1"


def test_spread_missing_table_fails(tmp_path):
    root = spread_run(tmp_path / "mm", [0, 10, -10], [0, 8, -8], skip_table=2)
    with pytest.raises(OSError):
        tdc.main(["tdc", "--spread", "3", str(root)])


def test_spread_missing_sample_folder_fails(tmp_path):
    root = spread_run(tmp_path / "mm", [0, 10, -10], [0, 8, -8])
    with pytest.raises(tdc.TdcError, match="missing"):
        tdc.main(["tdc", "--spread", "4", str(root)])
    with pytest.raises(tdc.TdcError, match="unexpected"):
        tdc.main(["tdc", "--spread", "2", str(root)])
    with pytest.raises(tdc.TdcError):
        tdc.main(["tdc", "--spread", "3", str(tmp_path / "none")])


def test_spread_of_one_sample_fails():
    with pytest.raises(tdc.TdcError):
        tdc.spread([{f"t{k}_ps": 0.0 for k in range(1, 8)}])
