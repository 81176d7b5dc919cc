"""The random-jitter budget (measure/noise.py) on synthetic inputs whose answers are known."""
import math

import numpy as np
import pytest

from measure import loopsim
from measure import noise as nz

F0 = 2.0e9


def close(x, rel):
    """pytest.approx with a relative tolerance only (the default absolute one, 1e-12, would
    accept any value of the tiny figures here)."""
    return pytest.approx(x, rel=rel, abs=0)


# ---- integration -----------------------------------------------------------------------------

def test_white_phase_noise_integrates_to_its_rms():
    f = nz.offsets()
    s = 2 * 10 ** (-100 / 10) * np.ones_like(f)           # L = -100 dBc/Hz, flat
    want = math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * F0)
    assert nz.rj_seconds(f, s, F0) == close(want, rel=1e-9)
    assert want * 1e12 == pytest.approx(7.957, abs=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    f = nz.offsets()
    a = 1e3
    want = math.sqrt(a * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * F0)
    assert nz.rj_seconds(f, a / f ** 2, F0) == close(want, rel=1e-4)


# ---- the loop --------------------------------------------------------------------------------

KDCO, STEP = 1.196e6, 20.11e-12
G = nz.lsb_gain(KDCO, STEP, F0)
KP, KI = 0.12 / G, 0.002 / G


def test_lsb_gain_matches_the_loop_model():
    assert G == close(loopsim.lsb_gain(KDCO, STEP, 20, 1e8), rel=1e-12)
    assert G == close(0.297364, rel=1e-5)


def test_loop_passes_the_reference_at_low_offsets_and_the_dco_far_above():
    _, h, e = nz.loop_transfer(np.array([1e3, 2e3, 5e7]), KP, KI, G, 1.029)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(e[0]) < 1e-3
    # type II: the DCO's noise is suppressed as f^2 at low offsets
    assert abs(e[1]) / abs(e[0]) == close(4.0, rel=0.01)
    assert abs(h[2]) < 0.1
    assert abs(e[2]) == pytest.approx(1.0, abs=0.1)
    assert np.allclose(h + e, 1.0)


def test_bandwidth_agrees_with_the_loop_model():
    bw, pk = nz.bandwidth(KP, KI, G, 1.029)
    # loopsim takes the tracking registers: Kp = KP_TRK / 2^10, Ki = KI_TRK / 2^16
    bw0, pk0 = loopsim.closed_loop(KP * 2 ** 10, KI * 2 ** 16, KDCO, STEP, 20, 1e8, delay=1.029)
    assert bw == close(bw0, rel=2e-3)
    assert pk == pytest.approx(pk0, abs=0.02)
    assert bw == close(2.73e6, rel=0.01)


def test_smaller_gain_lowers_the_bandwidth():
    g_slow = nz.lsb_gain(0.694e6, 22.04e-12, F0)
    bw_slow, _ = nz.bandwidth(KP, KI, g_slow, 1.029)
    bw_tt, _ = nz.bandwidth(KP, KI, G, 1.029)
    assert bw_slow < 0.6 * bw_tt


def test_dco_noise_is_high_passed_and_reference_noise_low_passed():
    f = np.array([1e4, 4.9e7])
    one = np.ones(2)
    out = nz.through_loop(f, {"dco": one}, {"ref": one}, KP, KI, G, 1.029)
    assert out["dco"][0] < 1e-4 and out["dco"][1] > 0.8
    assert out["ref"][0] == close(1.0, 1e-3) and out["ref"][1] < 0.01


def test_reference_floor_at_the_output():
    # -150 dBc/Hz at 100 MHz is 2e-15 rad^2/Hz; N = 20 multiplies it by 400
    assert nz.ref_phase_psd(-150.0, 20) == close(8e-13, 1e-12)


def test_unstable_loop_fails():
    with pytest.raises(nz.NoiseError, match="unstable"):
        nz.loop_transfer(np.array([1e6]), 30.0, 1.0, G, 1.029)


# ---- other sources ---------------------------------------------------------------------------

def test_modulator_noise_is_white_in_phase_at_low_offsets_and_zero_at_fref():
    tr = 1e-8
    f = np.array([1e3, 1e8])
    s_phi = nz.dsm_freq_psd(f, KDCO) / f ** 2
    want = 2 * KDCO ** 2 / 12 * 4 * math.pi ** 2 * tr ** 3
    assert s_phi[0] == close(want, rel=1e-6)
    assert s_phi[1] == pytest.approx(0.0, abs=want * 1e-12)


def test_tdc_quantisation_carries_step_squared_over_twelve():
    s = nz.tdc_time_psd(STEP)
    assert s * 1e8 / 2 == close(STEP ** 2 / 12, rel=1e-12)


def test_dac_frequency_noise_with_and_without_correlation():
    kt, kn, st, sn = 2.4e12, -3.7e12, 4e-23, 1e-23
    assert nz.dac_freq_psd(st, sn, st + sn, kt, kn) == close(kt ** 2 * st + kn ** 2 * sn, 1e-9)
    full = (math.sqrt(st) + math.sqrt(sn)) ** 2
    assert nz.dac_freq_psd(st, sn, full, kt, kn) == close(
        (kt * math.sqrt(st) + kn * math.sqrt(sn)) ** 2, 1e-9)


# ---- ring noise through the ISF --------------------------------------------------------------

A = 1e14                                # rad/C
X = np.arange(nz.GRID) / nz.GRID


def psd_table(s_white, f, fc=0.0, k=8):
    return np.tile(s_white * (1 + fc / f), (k, 1))


def test_white_noise_at_one_node_follows_hajimiri_and_lee():
    f = 1e3 * 10 ** (np.arange(25) / 4)
    s = 1.6e-23
    w, fl, _, _ = nz.ring_noise(A * np.sin(2 * np.pi * X), {"d": psd_table(s, f)}, f,
                                {"d": "local"})
    assert w == close(8 * A ** 2 / 2 * s, rel=1e-3)
    assert np.all(fl == 0)


def test_tail_noise_cancels_for_an_odd_isf_and_shared_noise_adds_coherently():
    f = 1e3 * 10 ** (np.arange(25) / 4)
    s = 1e-23
    w, _, _, _ = nz.ring_noise(A * np.sin(2 * np.pi * X), {"d": psd_table(s, f)}, f,
                               {"d": "tail"})
    assert w == pytest.approx(0.0, abs=1e-6 * A ** 2 * s)
    c = 1e13
    w, _, _, _ = nz.ring_noise(np.full(nz.GRID, c), {"d": psd_table(s, f)}, f,
                               {"d": "shared"})
    assert w == close((8 * c) ** 2 * s, rel=1e-9)
    w1, _, _, _ = nz.ring_noise(np.full(nz.GRID, c), {"d": psd_table(s, f)}, f,
                                {"d": "local"})
    assert w1 == close(8 * c ** 2 * s, rel=1e-9)


def test_flicker_goes_through_the_isf_mean():
    f = 1e3 * 10 ** (np.arange(25) / 4)
    s, fc, c = 1e-23, 1e6, 2e13
    g = c + A * np.sin(2 * np.pi * X)
    _, fl, _, _ = nz.ring_noise(g, {"d": psd_table(s, f, fc)}, f, {"d": "local"})
    i = 8                                     # 100 kHz
    excess = s * fc / f[i] - s * fc / 1e8
    assert fl[i] == close(8 * c ** 2 * excess, rel=1e-3)


def test_device_groups():
    assert nz.group_of("n.xdac.xt3.xmb.nsg13_hv_pmos") == "bias"
    assert nz.group_of("n.xbg.xr2.nr1") == "bias"
    assert nz.group_of("n.xbuf_t4.xm1.nsg13_lv_nmos") == "bias"
    assert nz.group_of("q.xdco.xqdc.qnpn13g2v") == "shared"
    assert nz.group_of("n.xdco.xsdc.nsg13_lv_nmos") == "shared"
    assert nz.group_of("q.xdco.xqdm.qnpn13g2") == "shared"
    assert nz.group_of("q.xdco.xt1.xqc.qnpn13g2v") == "tail"
    assert nz.group_of("q.xdco.xs1.xq4.qnpn13g2") == "local"
    assert nz.group_of("n.xdco.xs1.xra.nr1") == "local"


# ---- the ISF from a synthetic kicked run ------------------------------------------------------

T = 500e-12
Q = 0.25e-15


def gamma_true(x):
    return -1.2e14 * np.sin(2 * np.pi * (x - 0.2)) + 1e13


def gamma_sharp(x):
    """An ISF large over about a fifth of the cycle, as the redesigned ring's: two peaks."""
    d1 = (x - 0.45 + 0.5) % 1.0 - 0.5
    d2 = (x - 0.95 + 0.5) % 1.0 - 0.5
    return -1.5e14 * np.exp(-(d1 / 0.055) ** 2) + 1.3e14 * np.exp(-(d2 / 0.055) ** 2)


def kicked_run(n=24, every=4, check_gain=1.0, dt=5e-12, gamma=None):
    """Sinusoidal ring pairs whose crossings shift after each kick by -Gamma'(x) q T / 2 pi."""
    gamma = gamma_true if gamma is None else gamma
    t0 = 4e-9
    space = (1.5 + 1.0 / n) * T
    kicks, qs, chk = [], [], []
    t = t0
    for j in range(n):
        kicks.append(t)
        qs.append(Q)
        chk.append(False)
        if j % every == 0:
            kicks.append(t + 2 * T)
            qs.append(2 * Q)
            chk.append(True)
            t += 2 * T
        t += space
    kicks, qs, chk = np.array(kicks), np.array(qs), np.array(chk)
    shifts, tau, xs = [], 0.0, []
    for tk, q, c in zip(kicks, qs, chk):
        x = ((tk - tau) / T) % 1.0
        d = -gamma(x) * q * T / (2 * np.pi) * (check_gain if c else 1.0)
        shifts.append(d)
        xs.append(x)
        tau += d
    time = np.arange(0.0, t + T, dt)
    tau_t = np.zeros_like(time)
    for tk, d in zip(kicks, shifts):
        u = np.clip((time - tk) / (0.3 * T), 0, 1)
        tau_t += d * u * u * (3 - 2 * u)
    ph = 2 * np.pi * (time - tau_t) / T
    tab = {"time": time,
           "v(xdco.p1)": 2.3 + 0.2 * np.sin(ph), "v(xdco.n1)": 2.3 - 0.2 * np.sin(ph),
           "v(xdco.p3)": 2.3 + 0.2 * np.sin(ph - 0.75 * np.pi),
           "v(xdco.n3)": 2.3 - 0.2 * np.sin(ph - 0.75 * np.pi)}
    return tab, kicks, qs, chk, np.array(xs), np.array(shifts)


def test_isf_recovers_the_kicks_with_their_sign():
    tab, kicks, qs, chk, xs, shifts = kicked_run()
    r = nz.isf(tab, kicks, qs, chk)
    assert r["period"] == close(T, rel=1e-6)
    assert r["shifts"] == pytest.approx(shifts, abs=2e-15)
    assert r["phase"] == pytest.approx(xs[~chk], abs=2e-3)
    assert r["gamma"] == pytest.approx(gamma_true(xs[~chk]), rel=0.02, abs=2e12)
    # a kick that delays the crossings has a negative Gamma'
    k = int(np.argmax(shifts[~chk]))
    assert shifts[~chk][k] > 0 and r["gamma"][k] < 0
    assert abs(r["lin"]) < 0.02
    assert r["vpp"] == close(0.4, rel=0.01)


def test_isf_fails_where_twice_the_charge_is_not_twice_the_shift():
    tab, kicks, qs, chk, _, _ = kicked_run(check_gain=1.3)
    with pytest.raises(nz.NoiseError, match="not linear"):
        nz.isf(tab, kicks, qs, chk)


def test_isf_linearity_check_on_a_sharp_isf():
    # 40 kicks, a check after every second one: the peaks hold enough usable check kicks, and
    # a check gain of 1.3 is still caught
    tab, kicks, qs, chk, xs, _ = kicked_run(n=40, every=2, gamma=gamma_sharp, dt=2e-12)
    r = nz.isf(tab, kicks, qs, chk)
    assert r["nlin"] >= 2 and abs(r["lin"]) < 0.05
    tab, kicks, qs, chk, _, _ = kicked_run(n=40, every=2, gamma=gamma_sharp, dt=2e-12,
                                           check_gain=1.3)
    with pytest.raises(nz.NoiseError, match="not linear"):
        nz.isf(tab, kicks, qs, chk)


def test_isf_with_too_few_usable_check_kicks_fails():
    # 10 kicks, a check after every second one, on the sharp ISF: one check kick lies where the
    # ISF is large and its interpolation holds, and one is not enough
    tab, kicks, qs, chk, _, _ = kicked_run(n=10, every=2, gamma=gamma_sharp, dt=2e-12)
    with pytest.raises(nz.NoiseError, match="at least 2 are needed"):
        nz.isf(tab, kicks, qs, chk)


def test_isf_fails_on_a_run_that_stops_early():
    tab, kicks, qs, chk, _, _ = kicked_run()
    cut = tab["time"] < kicks[-1]
    short = {k: v[cut] for k, v in tab.items()}
    with pytest.raises(nz.NoiseError, match="ends"):
        nz.isf(short, kicks, qs, chk)


def test_isf_fails_on_a_flat_ring():
    tab, kicks, qs, chk, _, _ = kicked_run()
    tab["v(xdco.p3)"] = tab["v(xdco.n3)"].copy()
    with pytest.raises(nz.NoiseError, match="not oscillating"):
        nz.isf(tab, kicks, qs, chk)


def test_kick_file(tmp_path):
    p = tmp_path / "kicks.txt"
    lines = ["# schedule", "width 6e-12"]
    lines += [f"kick {6e-9 + k * 0.76e-9:.9e} 2.5e-16 main" for k in range(20)]
    lines.append(f"kick {6e-9 + 20 * 0.76e-9:.9e} 5e-16 check")
    p.write_text("\n".join(lines) + "\n")
    c, q, chk = nz.read_kicks(p)
    assert c[0] == pytest.approx(6e-9 + 3.5e-12, rel=0, abs=1e-16)
    assert q[-1] == 5e-16 and chk[-1] and not chk[0]
    p.write_text("\n".join(lines[:10]) + "\nkick 7e-9 lots main\n")
    with pytest.raises(nz.NoiseError, match="not `kick"):
        nz.read_kicks(p)
    p.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(nz.NoiseError, match="at least 20"):
        nz.read_kicks(p)


# ---- sensitivity from frequency steps ---------------------------------------------------------

def test_sensitivity_reads_both_steps_with_their_signs():
    f0, kt, kn, di = 2.0e9, 1.1e12, -2.8e12, 4e-6
    t = np.arange(0, 15e-9, 2e-12)
    f = np.where(t < 6e-9, f0, np.where(t < 11e-9, f0 + kt * di, f0 + kt * di + kn * di))
    ph = 2 * np.pi * np.cumsum(f) * 2e-12
    tab = {"time": t, "v(xdco.p1)": 2.3 + 0.2 * np.sin(ph), "v(xdco.n1)": 2.3 - 0.2 * np.sin(ph)}
    a, b, base = nz.sensitivity(tab, (6e-9, 11e-9), di)
    assert a == close(kt, rel=0.01)
    assert b == close(kn, rel=0.01)
    assert base == close(f0, rel=1e-4)


def test_sensitivity_takes_the_start_up_drift_out_with_the_reference_run():
    # the ring still settles after its enable (an exponential of 2 ns): without the reference
    # the drift between the windows reads as sensitivity; with it, the steps alone remain
    f0, kt, kn, di = 2.0e9, 3.3e12, -5.3e12, 4e-6
    t = np.arange(0, 15e-9, 2e-12)
    drift = 20e6 * np.exp(-t / 2e-9)
    step = np.where(t < 6e-9, 0, np.where(t < 11e-9, kt * di, kt * di + kn * di))

    def table(fr):
        ph = 2 * np.pi * np.cumsum(fr) * 2e-12
        return {"time": t, "v(xdco.p1)": 2.3 + 0.2 * np.sin(ph),
                "v(xdco.n1)": 2.3 - 0.2 * np.sin(ph)}
    tab, ref = table(f0 + drift + step), table(f0 + drift)
    a, _, _ = nz.sensitivity(tab, (6e-9, 11e-9), di)
    assert abs(a / kt - 1) > 0.1
    a, b, _ = nz.sensitivity(tab, (6e-9, 11e-9), di, ref=ref)
    assert a == close(kt, rel=0.01)
    assert b == close(kn, rel=0.01)
    with pytest.raises(nz.NoiseError, match="does not end"):
        nz.sensitivity(tab, (6e-9, 11e-9), di, ref={k: v[:-10] for k, v in ref.items()})


# ---- raw files ---------------------------------------------------------------------------------

def write_raw(path, f, vectors, plotname="Noise Spectral Density Curves"):
    names = ["frequency"] + list(vectors)
    out = ["Title: * test", "Date: today", f"Plotname: {plotname}", "Flags: real",
           f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    for k, n in enumerate(names):
        out.append(f"\t{k}\t{n}\t{'frequency grid=3' if k == 0 else 'voltage-density'}")
    out.append("Values:")
    for p, fp in enumerate(f):
        out.append(f" {p}\t{fp:.15e}")
        for n in vectors:
            out.append(f"\t{vectors[n][p]:.15e}")
        out.append("")
    path.write_text("\n".join(out) + "\n")


def noise_vectors(f, a=2e-12, b=3e-12):
    v = {"onoise_n.xdco.xs1.xra.nr1": np.full(f.size, a),
         "onoise_n.xdco.xs1.xra.nr1_body thermal noise": np.full(f.size, a),
         "onoise_q.xdco.xs1.xq4.qnpn13g2": np.full(f.size, b),
         "onoise_q.xdco.xs1.xq4.qnpn13g2_ic": np.full(f.size, b),
         "onoise_spectrum": np.full(f.size, math.hypot(a, b))}
    return v


def test_device_psd_reads_each_device(tmp_path):
    f = np.array([1e3, 1e6, 1e8])
    p = tmp_path / "phase_0.raw"
    write_raw(p, f, noise_vectors(f))
    ff, devs = nz.device_psd(p)
    assert ff == pytest.approx(f)
    assert set(devs) == {"n.xdco.xs1.xra.nr1", "q.xdco.xs1.xq4.qnpn13g2"}
    assert devs["q.xdco.xs1.xq4.qnpn13g2"] == close(9e-24, rel=1e-9)
    assert devs["n.xdco.xs1.xra.nr1"] == close(4e-24, rel=1e-9)


def test_device_psd_fails_on_undefined_noise_or_a_wrong_sum(tmp_path):
    f = np.array([1e3, 1e6, 1e8])
    v = noise_vectors(f)
    v["onoise_q.xdco.xs1.xq4.qnpn13g2"] = np.array([3e-12, float("nan"), 3e-12])
    p = tmp_path / "bad.raw"
    write_raw(p, f, v)
    with pytest.raises(nz.NoiseError, match="negative or undefined"):
        nz.device_psd(p)
    v = noise_vectors(f)
    v["onoise_spectrum"] = v["onoise_spectrum"] * 2
    write_raw(p, f, v)
    with pytest.raises(nz.NoiseError, match="add up"):
        nz.device_psd(p)


def test_raw_reader_fails_on_garbled_or_missing_files(tmp_path):
    f = np.array([1e3, 1e6, 1e8])
    p = tmp_path / "x.raw"
    write_raw(p, f, noise_vectors(f))
    text = p.read_text().splitlines()
    p.write_text("\n".join(text[:-6]) + "\n")             # cut short
    with pytest.raises(nz.NoiseError):
        nz.read_raw(p)
    p.write_text("\n".join(text).replace("3.000000000000000e-12", "3.0e-1x", 1))
    with pytest.raises(nz.NoiseError):
        nz.read_raw(p)
    with pytest.raises(nz.NoiseError):
        nz.read_raw(tmp_path / "missing.raw")


def test_command_line_prints_no_figure_when_inputs_are_missing(tmp_path, capsys):
    rc = nz.main(["budget", "--isf", str(tmp_path / "isf.dat"), "--kicks",
                  str(tmp_path / "kicks.txt"), "--noise-dir", str(tmp_path), "--phases", "16",
                  "--step-times", "6e-9", "11e-9", "--step-current", "4e-6", "--kdco", "0.694e6",
                  "--step", "22.04e-12", "--kp", "0.40355", "--ki", "0.0067257",
                  "--delay", "1.029"])
    out = capsys.readouterr()
    assert rc == 1
    assert "rj_ps" not in out.out
    assert "measure.noise:" in out.err


# ---- the held points' start ------------------------------------------------------------------

def write_binary_raw(path, names, types, table):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{j}\t{n}\t{t}" for j, (n, t) in enumerate(zip(names, types))]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode()
                     + np.ascontiguousarray(table, dtype="<f8").tobytes())


def state_file(path):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    names = ["time", "v(xdco.p1)", "v(cl_p1)", "v(np1)", "v(q.xbg.xq5.qnpn13g2#collci)",
             "i(vcl_p1)", "v(xbg.x)"]
    types = ["time", "voltage", "voltage", "voltage", "voltage", "current", "voltage"]
    table = np.column_stack([t, 2.0 + 0.1 * t / 1e-9, np.zeros(4), np.ones(4), np.full(4, 0.5),
                             np.full(4, 1e-4), np.array([0.7, 0.8, 0.9, 1.0])])
    write_binary_raw(path, names, types, table)


def test_nodesets_interpolate_the_transient_and_hold_the_clamps(tmp_path):
    p = tmp_path / "state.raw"
    state_file(p)
    ns = nz.nodesets(nz.read_raw_binary(p), {"tk": 1.5e-9, "vp1": 2.15},
                     clamps=[("cl_p1", "xdco.p1")], skip={"np1"})
    assert set(ns) == {"xdco.p1", "cl_p1", "xbg.x"}       # no internal, current or skipped node
    assert ns["xdco.p1"] == close(2.15, rel=1e-12)
    assert ns["cl_p1"] == ns["xdco.p1"]                     # 0 V in the transient, its ring's here
    assert ns["xbg.x"] == close(0.85, rel=1e-12)


def test_nodesets_fail_on_a_wrong_clamp_or_a_time_outside_the_run(tmp_path):
    p = tmp_path / "state.raw"
    state_file(p)
    st = nz.read_raw_binary(p)
    with pytest.raises(nz.NoiseError, match="phase file holds"):
        nz.nodesets(st, {"tk": 1.5e-9, "vp1": 2.0}, clamps=[("cl_p1", "xdco.p1")])
    with pytest.raises(nz.NoiseError, match="outside"):
        nz.nodesets(st, {"tk": 4e-9, "vp1": 2.4}, clamps=[("cl_p1", "xdco.p1")])
    with pytest.raises(nz.NoiseError, match="no tk"):
        nz.nodesets(st, {"vp1": 2.4})


def test_binary_raw_reader_fails_on_a_cut_file(tmp_path):
    p = tmp_path / "state.raw"
    state_file(p)
    data = p.read_bytes()
    p.write_bytes(data[:-8])
    with pytest.raises(nz.NoiseError, match="bytes"):
        nz.read_raw_binary(p)
    p.write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(nz.NoiseError):
        nz.read_raw_binary(p)
    with pytest.raises(nz.NoiseError):
        nz.read_raw_binary(tmp_path / "missing.raw")


def test_nodesets_command_writes_the_lines(tmp_path, capsys):
    p = tmp_path / "state.raw"
    state_file(p)
    (tmp_path / "phase_0.txt").write_text("tk 1.5E-09\nvp1 2.15\n")
    out = tmp_path / "ns.inc"
    rc = nz.main(["nodesets", "--state", str(p), "--phase", str(tmp_path / "phase_0.txt"),
                  "--out", str(out), "--clamp", "cl_p1=xdco.p1", "--skip", "np1"])
    assert rc == 0
    assert "nodesets = 3" in capsys.readouterr().out
    assert ".nodeset v(cl_p1)=2.15\n" in out.read_text()
    rc = nz.main(["nodesets", "--state", str(tmp_path / "none.raw"), "--phase",
                  str(tmp_path / "phase_0.txt"), "--out", str(out)])
    assert rc == 1
