"""Edge counting of the divider chain on synthetic waveforms whose answers are known."""
import numpy as np
import pytest

from measure import dividers as d
from measure.wave import WaveError

FIN = 2.0e9
TIN = 1.0 / FIN
VDD = 1.2


def test_crossings_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.3)
    up = d.crossings(t, v, 0.0, +1)
    down = d.crossings(t, v, 0.0, -1)
    both = d.crossings(t, v, 0.0, 0)
    assert up.size == 10 and down.size == 10 and both.size == 20
    # first upward crossing where 2 pi f t = 0.3
    assert up[0] == pytest.approx(0.3 / (2 * np.pi * 1e9), abs=1e-13)
    assert np.diff(up) == pytest.approx(np.full(9, 1e-9), abs=1e-13)
    # a falling edge is half a period after a rising one, never the same
    assert down[0] - up[0] == pytest.approx(0.5e-9, abs=1e-13)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0])),   # time goes back
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),  # NaN
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),        # lengths differ
    (np.array([0.0]), np.array([0.0])),                       # too short
])
def test_crossings_garbled_raise(t, v):
    with pytest.raises(d.DividerError):
        d.crossings(t, v)


def _train(n_in, ratio, offset=0.3):
    e_in = np.arange(n_in) * TIN
    e_out = e_in[::ratio] + offset * TIN
    return e_in, e_out


@pytest.mark.parametrize("ratio", [2, 4, 5, 6, 16, 24])
def test_right_ratio_passes(ratio):
    e_in, e_out = _train(200, ratio)
    assert d.divides(e_out, e_in, ratio)
    # a factor of 2 either way fails
    assert not d.divides(e_out, e_in, 2 * ratio)
    if ratio % 2 == 0:
        assert not d.divides(e_out, e_in, ratio // 2)


def test_skipped_and_extra_edges_fail():
    e_in, e_out = _train(200, 5)
    assert not d.divides(e_out, np.delete(e_in, 57), 5)          # a skipped input edge
    assert not d.divides(np.delete(e_out, 6), e_in, 5)            # a skipped output edge
    extra = np.sort(np.append(e_out, e_out[4] + 2.1 * TIN))
    assert not d.divides(extra, e_in, 5)                          # an extra output edge
    assert not d.divides(e_out, np.sort(np.append(e_in, 40.6 * TIN)), 5)  # an extra input edge


def test_output_edges_on_input_edges_pass():
    # a chain delay of a whole number of input periods: every output edge lands within a
    # picosecond of an input edge, on either side (simulator jitter), and still divides by 4
    e_in = np.arange(200) * TIN
    jitter = np.tile([-0.8e-12, 0.6e-12, 0.9e-12, -0.5e-12], 13)[:50]
    e_out = e_in[::4] + 3 * TIN + jitter
    assert d.divides(e_out, e_in, 4)
    assert not d.divides(e_out, e_in, 5)
    assert not d.divides(np.delete(e_out, 7), e_in, 4)            # a skipped output edge
    assert not d.divides(e_out, np.delete(e_in, 90), 4)           # a skipped input edge


def test_wandering_delay_fails():
    # an output that slips by more than half an input period is not a clean divide
    e_in, e_out = _train(200, 4)
    e_out = e_out.copy()
    e_out[20:] += 0.7 * TIN
    assert not d.divides(e_out, e_in, 4)


def test_too_few_periods_fail():
    e_in, e_out = _train(200, 6)
    assert not d.divides(e_out[:2], e_in, 6)          # one period is not enough
    assert not d.divides(np.array([]), e_in, 6)       # a stalled output


def test_high_counts_and_polarity():
    clk = np.arange(60) * 1e-9
    rise = clk[::5] + 0.1e-9
    fall = clk[2::5] + 0.1e-9
    assert d.high_counts(rise, fall, clk).tolist() == [2] * 11
    # swapped polarity: the falls are taken as rises
    assert d.high_counts(fall, rise, clk).tolist() == [3] * 11


def test_fmax_takes_the_unbroken_run():
    assert d.fmax_of([(1.6, True), (2.0, True), (2.4, False), (2.8, True)]) == 2.0
    assert d.fmax_of([(1.6, True), (2.0, False), (2.4, True), (2.8, True)]) == 1.6
    assert d.fmax_of([(1.6, False), (2.0, True)]) == 0.0
    assert d.fmax_of([(1.6, True), (2.0, True), (2.4, True)]) == 2.4


# ---- a synthetic chain table, built like the bench's ----

D1, D2, D3, D4 = 40e-12, 45e-12, 150e-12, 200e-12   # stage delays
TRST = 2e-9
SEG = {4: 44 * TIN, 5: 70 * TIN, 6: 84 * TIN}


def _level(t, edges, start_high=False):
    """0/1 waveform that toggles at each edge time."""
    n = np.searchsorted(np.sort(edges), t, side="right")
    return ((n + int(start_high)) % 2).astype(float)


def _chain(invert_fb=False, drop_fb=None, order=(4, 5, 6), delays=(D1, D2, D3, D4)):
    D1, D2, D3, D4 = delays
    t = np.arange(0, TRST + sum(SEG.values()), TIN / 40)
    inp = 1.5 + 0.15 * np.sin(2 * np.pi * FIN * t)
    inn = 1.5 - 0.15 * np.sin(2 * np.pi * FIN * t)
    in_fall = (np.arange(int(t[-1] / TIN) + 1) + 0.5) * TIN
    o1_edges = in_fall + D1                          # first /2 toggles on input falls
    o1 = _level(t, o1_edges)
    o1_fall = o1_edges[1::2]
    o2_edges = o1_fall + D2                          # second /2 toggles on its input's falls
    o2 = _level(t, o2_edges)
    o2_rise = o2_edges[0::2]
    c_edges = o2_edges + D3
    c500 = _level(t, c_edges)
    clk_rise = c_edges[0::2]
    # counter: fb rises every n clocks in each window, high for HIGH_CLOCKS[n] clocks
    fb_edges = []
    first = {4: (0, 0), 5: (0, 1), 6: (1, 0)}[order[0]]
    s1 = np.full_like(t, first[0] * VDD)     # the first code holds from the start, as in the bench
    s0 = np.full_like(t, first[1] * VDD)
    a = TRST
    for n in order:
        b = a + SEG[n]
        code = {4: (0, 0), 5: (0, 1), 6: (1, 0)}[n]
        m = (t >= a) & (t < b)
        s1[m] = code[0] * VDD
        s0[m] = code[1] * VDD
        ck = clk_rise[(clk_rise > a) & (clk_rise < b)]
        for k in range(0, ck.size - d.HIGH_CLOCKS[n], n):
            fb_edges += [ck[k] + D4, ck[k + d.HIGH_CLOCKS[n]] + D4]
        a = b
    s1[t >= a] = s1[t < a][-1]
    s0[t >= a] = s0[t < a][-1]
    fb_edges = np.array(fb_edges)
    if drop_fb is not None:
        fb_edges = np.delete(fb_edges, [drop_fb, drop_fb + 1])
    fb = _level(t, fb_edges, start_high=False)
    if invert_fb:
        fb = 1.0 - fb
    rstb = np.where(t > TRST - 0.5e-9, VDD, 0.0)
    cml = lambda x: 1.5 + 0.15 * (2 * x - 1)
    return {
        "time": t, "v(vcc)": np.full_like(t, 2.5), "v(vdd)": np.full_like(t, VDD),
        "v(inp)": inp, "v(inn)": inn, "v(o1p)": cml(o1), "v(o1n)": cml(1 - o1),
        "v(o2p)": cml(o2), "v(o2n)": cml(1 - o2), "v(c500)": c500 * VDD, "v(fb)": fb * VDD,
        "v(s0)": s0, "v(s1)": s1, "v(rstb)": rstb,
        "i(vmbg)": np.full_like(t, 3e-4), "i(vmd1)": np.full_like(t, 7e-4),
        "i(vmd2)": np.full_like(t, 7.2e-4), "i(vmls)": np.full_like(t, 2e-4),
        "i(vmlv)": np.full_like(t, 5e-5), "i(vmdc)": np.full_like(t, 4e-5),
    }


def test_chain_passes_and_measures():
    fin, ok, _ = d.judge_run(_chain(), VDD)
    assert fin == pytest.approx(FIN, rel=1e-3)
    assert ok == {4: True, 5: True, 6: True}
    # delay: DCO edge -> o1 -> o2 -> c500 -> fb, the sum of the stage delays
    assert d.chain_delay(_chain(), VDD, 4) == pytest.approx(D1 + D2 + D3 + D4, abs=15e-12)  # steps sampled at 12.5 ps


@pytest.mark.parametrize("delays", [
    (300e-12, D2, D3, D4),          # first /2 slower than half its 500 ps input period
    (D1, 600e-12, D3, D4),          # second /2 slower than half its 1 ns input period
    (D1, D2, 1.2e-9, D4),           # level shift slower than half its 2 ns input period
    (D1, D2, D3, 1.2e-9),           # counter slower than half its clock period
    (300e-12, 600e-12, 1.2e-9, 1.2e-9),
    (200e-12, 40e-12, 150e-12, 45e-12),   # unequal stages the other way round
])
def test_chain_delay_of_slow_stages(delays):
    tab = _chain(delays=delays)
    st = d.chain_stage_delays(tab, VDD, 4)
    assert list(st) == ["counter", "shift", "div2_2", "div2_1"]
    want = dict(zip(["div2_1", "div2_2", "shift", "counter"], delays))
    for k in st:   # each edge is a 0/1 step between samples 12.5 ps apart
        assert st[k] == pytest.approx(want[k], abs=15e-12), k
    assert d.chain_delay(tab, VDD, 4) == pytest.approx(sum(delays), abs=15e-12)


def test_chain_delay_fails_without_the_edges_it_traces():
    tab = _chain()
    tab["v(inp)"] = np.full_like(tab["time"], 1.5)     # no input edge to trace back to
    tab["v(inn)"] = np.full_like(tab["time"], 1.5)
    with pytest.raises(d.DividerError):
        d.chain_delay(tab, VDD, 4)
    tab = _chain()
    tab["v(fb)"] = np.zeros_like(tab["time"])          # no fb edge
    with pytest.raises(d.DividerError):
        d.chain_delay(tab, VDD, 4)
    tab = _chain()
    del tab["v(o2n)"]
    with pytest.raises(WaveError):
        d.chain_delay(tab, VDD, 4)


def test_chain_order_of_ratios_does_not_matter():
    _, ok, _ = d.judge_run(_chain(order=(6, 4, 5)), VDD)
    assert ok == {4: True, 5: True, 6: True}


def test_chain_with_a_missing_fb_pulse_fails():
    # the /5 window's second pulse is dropped (pulses of /4 come first: 3 of them, 2 edges each)
    _, ok, _ = d.judge_run(_chain(drop_fb=2 * 4), VDD)
    assert ok[5] is False and ok[4] is True and ok[6] is True


def test_chain_with_inverted_fb_fails():
    _, ok, _ = d.judge_run(_chain(invert_fb=True), VDD)
    assert ok[5] is False


def test_block_powers():
    p = d.block_powers(_chain(), 2e-9, 30e-9)
    assert p["cml_div2_1"] == pytest.approx(2.5 * 7e-4)
    assert p["cml2cmos"] == pytest.approx(2.5 * 2e-4 + VDD * 5e-5)
    assert p["div456"] == pytest.approx(VDD * 4e-5)
    tab = _chain()
    tab["i(vmdc)"] = -tab["i(vmdc)"]      # a meter wired backwards
    with pytest.raises(d.DividerError):
        d.block_powers(tab, 2e-9, 30e-9)


def test_chain_garbled_raises():
    tab = _chain()
    del tab["v(fb)"]
    with pytest.raises(WaveError):
        d.judge_run(tab, VDD)
    tab = _chain()
    tab["v(inp)"] = np.full_like(tab["time"], 1.5)   # no stimulus
    tab["v(inn)"] = np.full_like(tab["time"], 1.5)
    with pytest.raises(d.DividerError):
        d.judge_run(tab, VDD)
    tab = _chain()
    tab["v(s1)"] = np.full_like(tab["time"], VDD)    # select stuck: /6 and an illegal code
    tab["v(s0)"] = np.full_like(tab["time"], VDD)
    with pytest.raises(d.DividerError):
        d.judge_run(tab, VDD)


def test_main_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        d.main(["dividers", str(tmp_path)])


def test_main_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "div_0.txt").write_text(" time v(inp)\n 0.0 x\n")
    with pytest.raises(WaveError):
        d.main(["dividers", str(tmp_path)])


def test_a_run_that_stopped_raises():
    tab = _chain()
    d.check_length(tab, FIN)                      # the synthetic run has the planned length
    cut = tab["time"] < 40e-9
    short = {k: v[cut] for k, v in tab.items()}
    with pytest.raises(d.DividerError):
        d.check_length(short, FIN)


def test_cml_levels():
    lo, hi, below = d.cml_levels(_chain(), 5e-9)
    assert lo == pytest.approx(0.30) and hi == pytest.approx(0.30)
    assert below == pytest.approx(2.5 - 1.65)
    tab = _chain()
    tab["v(o2n)"] = 1.5 + 0.5 * (tab["v(o2n)"] - 1.5)   # one output at half swing
    lo, hi, _ = d.cml_levels(tab, 5e-9)
    assert lo == pytest.approx(0.15) and hi == pytest.approx(0.30)


def test_input_swing():
    # the synthetic source swings 0.30 V on each side; one side halved, then a side doubled
    lo, hi = d.input_swing(_chain(), 2e-9)
    assert lo == pytest.approx(0.30, abs=2e-3) and hi == pytest.approx(0.30, abs=2e-3)
    tab = _chain()
    tab["v(inn)"] = 1.5 + 0.5 * (tab["v(inn)"] - 1.5)
    lo, hi = d.input_swing(tab, 2e-9)
    assert lo == pytest.approx(0.15, abs=2e-3) and hi == pytest.approx(0.30, abs=2e-3)
    tab = _chain()
    tab["v(inp)"] = 1.5 + 2.0 * (tab["v(inp)"] - 1.5)
    lo, hi = d.input_swing(tab, 2e-9)
    assert lo == pytest.approx(0.30, abs=2e-3) and hi == pytest.approx(0.60, abs=4e-3)
    # no stimulus, or nothing after the start: no figure
    tab = _chain()
    tab["v(inp)"] = np.full_like(tab["time"], 1.5)
    tab["v(inn)"] = np.full_like(tab["time"], 1.5)
    with pytest.raises(d.DividerError):
        d.input_swing(tab, 2e-9)
    with pytest.raises(d.DividerError):
        d.input_swing(_chain(), 1.0)
    tab = _chain()
    del tab["v(inn)"]
    with pytest.raises(WaveError):
        d.input_swing(tab, 2e-9)


def test_select_skew_glitch_is_not_a_window():
    t = np.linspace(0, 30e-9, 3001)
    s0 = np.where((t > 10e-9) & (t < 20.05e-9), VDD, 0.0)   # s0 falls 50 ps after s1 rises
    s1 = np.where(t > 20e-9, VDD, 0.0)
    wins = d.mode_windows(t, s0, s1, VDD)
    assert [w[0] for w in wins] == [4, 5, 6]
    s0 = np.where((t > 10e-9) & (t < 19.95e-9), VDD, 0.0)   # s0 falls 50 ps before s1 rises
    wins = d.mode_windows(t, s0, s1, VDD)
    assert [w[0] for w in wins] == [4, 5, 6]
    s0 = np.where((t > 10e-9) & (t < 15e-9), VDD, 0.0)      # a real /4 stretch of 5 ns
    wins = d.mode_windows(t, s0, s1, VDD)
    assert [w[0] for w in wins] == [4, 5, 4, 6]


# ---- recovery of the counter from states off its cycle ----

def test_counter_cycles_and_off_cycle_states():
    # /4: 001 100 110 011, /5 adds 000, /6 adds 000 and 111 (A B C)
    assert set(d.cycle_of(0, 0)) == {(0, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 1)}
    assert set(d.cycle_of(0, 1)) == {(0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 1)}
    assert len(d.cycle_of(1, 0)) == 6
    assert set(d.off_cycle_states(1, 0)) == {(0, 1, 0), (1, 0, 1)}
    # every state of every ratio reaches its cycle within two clocks (RECOVER_CLOCKS is ample)
    for s1, s0 in d.RATIOS:
        cyc = set(d.cycle_of(s1, s0))
        assert len(cyc) == d.RATIOS[(s1, s0)]
        for x in [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]:
            y = d.next_state(d.next_state(x, s1, s0), s1, s0)
            assert y in cyc, (s1, s0, x)


def test_plain_johnson_ring_would_lock_up():
    # the first pass's /6 logic, A' = not C: 010 and 101 swap for ever (the fault that was fixed)
    nxt = lambda x: (1 - x[2], x[0], x[1])
    assert nxt((0, 1, 0)) == (1, 0, 1) and nxt((1, 0, 1)) == (0, 1, 0)
    # the counter's logic leaves the pair
    assert d.next_state((0, 1, 0), 1, 0) == (0, 0, 1)


def test_recovery_plan_covers_every_off_cycle_state():
    planned = [((s1, s0), (a, b, c)) for (s1, s0, a, b, c) in d.RECOVERY]
    need = {((s1, s0), x) for (s1, s0) in d.RATIOS for x in d.off_cycle_states(s1, s0)}
    assert set(planned) == need and len(planned) == len(need) == 9   # each state once


def test_plan_by_corner_ends_at_the_dco_top():
    assert d.corner_of(2.375) == "slow" and d.corner_of(2.5) == "tt" and d.corner_of(2.625) == "fast"
    assert d.plan_ghz(2.5) == (1.0, 2.0, 2.4, 3.4)
    assert d.plan_ghz(2.375) == (1.0, 2.0, 2.4, 2.8)
    assert d.plan_ghz(2.625) == (1.0, 2.0, 2.4, 4.2)
    # each top lies at or above the extracted DCO's highest frequency there (3.388, 2.651, 4.198)
    for c, top in (("tt", 3.388), ("slow", 2.651), ("fast", 4.198)):
        assert d.TOP_GHZ[c] >= top
    for bad in (0.0, -2.5, float("nan")):
        with pytest.raises(d.DividerError):
            d.corner_of(bad)


TCK = 2e-9


def _recovery_table(row, states=None, dly=200e-12):
    """A table of the two recovery instances; `states` overrides an instance's state sequence."""
    t = np.arange(0, 60e-9, 10e-12)
    ck_rise = 1e-9 + np.arange(29) * TCK
    ckx = ((t >= 1e-9) & (((t - 1e-9) % TCK) < TCK / 2)).astype(float) * VDD
    tab = {"time": t, "v(ckx)": ckx}
    for k, (s1, s0, a, b, c) in enumerate(row, start=1):
        if states is not None and states[k - 1] is not None:
            seq = states[k - 1]
        else:
            seq = [(a, b, c)]
            for _ in range(ck_rise.size):
                seq.append(d.next_state(seq[-1], s1, s0))
        # the state after clock edge j holds from ck_rise[j] + dly
        idx = np.searchsorted(ck_rise + dly, t, side="right")
        st = np.array([seq[min(i, len(seq) - 1)] for i in idx])
        tab[f"v(fbr{k})"] = st[:, 0] * VDD
        tab[f"v(xr{k}.a)"] = st[:, 0] * VDD
        tab[f"v(xr{k}.nb)"] = (1 - st[:, 1]) * VDD
        tab[f"v(xr{k}.c)"] = st[:, 2] * VDD
        tab[f"v(r{k}s1)"] = np.full_like(t, s1 * VDD)
        tab[f"v(r{k}s0)"] = np.full_like(t, s0 * VDD)
    return tab


def test_recovery_passes_from_planned_states():
    row = d.RECOVERY
    ok, lines = d.judge_recovery(_recovery_table(row), VDD, row)
    assert ok == [True] * 9, lines


def test_recovery_catches_a_lock_up():
    row = ((1, 0, 0, 1, 0), (1, 0, 1, 0, 1))
    stuck = [(0, 1, 0), (1, 0, 1)] * 20         # the lock-up pair: fb toggles every clock
    ok, _ = d.judge_recovery(_recovery_table(row, states=[stuck, None]), VDD, row)
    assert ok == [False, True]
    # a counter that settles into the wrong ratio (/5 where /6 is asked) fails too
    wrong = [(1, 0, 1)] + d.cycle_of(0, 1) * 8
    ok, _ = d.judge_recovery(_recovery_table(row, states=[None, wrong]), VDD, row)
    assert ok == [True, False]


def test_recovery_garbled_raises():
    row = ((1, 0, 0, 1, 0), (0, 1, 1, 1, 1))
    tab = _recovery_table(row)
    other = ((1, 0, 1, 0, 1), (0, 1, 1, 1, 1))         # plan says 101, the run started at 010
    with pytest.raises(d.DividerError):
        d.judge_recovery(tab, VDD, other)
    other = ((0, 1, 0, 1, 0), (0, 1, 1, 1, 1))         # plan says /5, the run was /6
    with pytest.raises(d.DividerError):
        d.judge_recovery(tab, VDD, other)
    del tab["v(fbr2)"]
    with pytest.raises(WaveError):
        d.judge_recovery(tab, VDD, row)
    tab = _recovery_table(row)
    tab["v(ckx)"] = np.zeros_like(tab["time"])          # no clock
    with pytest.raises(d.DividerError):
        d.judge_recovery(tab, VDD, row)


def test_recovery_judges_every_instance_of_the_plan():
    # the nine counters of a recovery run: a lock-up in the eighth alone fails the eighth alone
    row = d.RECOVERY
    stuck = [(0, 1, 0), (1, 0, 1)] * 20
    states = [None] * 9
    states[7] = stuck
    ok, lines = d.judge_recovery(_recovery_table(row, states=states), VDD, row)
    assert ok == [True] * 7 + [False, True] and len(lines) == 9


def test_recovery_clock_and_length():
    tab = _recovery_table(d.RECOVERY)
    assert d.recovery_clock(tab, VDD) == pytest.approx(1 / TCK, rel=1e-3)
    # a recovery run is judged against its own length (no reset time at its start)
    fin = 4 / TCK
    cycles = 55e-9 * fin
    d.check_length(tab, fin, start=0.0, cycles=cycles)
    with pytest.raises(d.DividerError):
        d.check_length(tab, fin, start=0.0, cycles=2 * cycles)
    tab["v(ckx)"] = np.zeros_like(tab["time"])
    with pytest.raises(d.DividerError):
        d.recovery_clock(tab, VDD)
