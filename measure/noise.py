"""Random-jitter budget of jetrelock at 2.0 GHz: a model estimate from simulated sensitivities and
device noise (ngspice has no periodic noise analysis and its devices are silent in transient).

What goes in (all simulated at one corner by benches/noise.tcl, schematic):
  - the ring's impulse sensitivity function (ISF): one transient of the DCO (through dco_dac,
    biased by the bandgap, loaded as in the tuning bench) with small charge kicks into ring node
    p1, each at another phase of the cycle, and check kicks of twice the charge;
  - the device noise into p1 at K phases of the cycle: every ring node held (through 1 Ohm) at
    the voltage that the unkicked transient has at that phase, then .noise of the current in
    p1's holding source, device by device;
  - the noise of dco_dac's two output currents (itune, ineg and their sum) at that bias, device
    by device, and the DCO's frequency sensitivity to each current (small current steps in the
    same transient);
and numbers: the DCO gain per fine LSB (kdco), the TDC step, the loop gains Kp, Ki, the loop
delay D, fref, N, and an assumed reference phase-noise floor.

Formulas (every PSD is single-sided; phase in rad at the output f0 = N fref unless said).

1. ISF. A kick of charge q at phase x of the cycle leaves a lasting time shift dt of the
   zero crossings; the phase shift is dphi = -2 pi dt / T. Gamma'(x) = dphi / q [rad/C]; with
   q_max = C_node V_pp (p1's capacitance where p1 and n1 cross, times p1's peak-to-peak swing)
   the normalised ISF is Gamma(x) = q_max Gamma'(x). The shifts of all kicks come from one least-squares fit of all
   zero crossings (p1-n1 and p3-n3, rising and falling) to t = a_s + m T + c m^2 + sum of the
   shifts of the kicks before it (crossings within EXCLUDE_PERIODS after a kick or BEFORE_S
   before one left out).
   Linearity: every second main kick (charge q, each at its own phase) is followed two periods
   later by a check kick of 2q at about the same phase; Gamma' of the check kicks must match
   the main kicks' Gamma' interpolated linearly at their phases (weighted by |Gamma'|) within
   LIN_TOL, where the ISF is large (a quarter of its peak) and the interpolation holds: the
   linear value between the two main kicks around the check kick lies within INTERP_TOL of the
   quadratic through the three main kicks nearest it.

2. Ring device noise (Hajimiri-Lee with cyclostationary sources). Device d puts a noise current
   of PSD S_d(x, f) into p1 at phase x. Split S_d = S_d,w(x) + S_d,fl(x, f), the white part
   taken at F_WHITE and the flicker part the excess below it. With a_d = sqrt(S_d) the
   effective ISF of the device is Gamma'(x) a_d(x) (the "Gamma_eff" of Hajimiri and Lee, with
   a_d as the noise-modulating function). A device's current enters one node (group "local":
   loads, pair transistors, followers), both nodes of its stage (group "tail": stage 1's tail
   legs, whose current goes to p1 or n1 by the pair's state; n1 = p1 half a cycle later) or all
   eight ring nodes (group "shared": the DCO's two mirror diodes, whose noise moves every tail;
   node m of the ring is p1 delayed by m/8 of a cycle). For a group with node shifts s in
   S_g and n_g copies in the ring (8, 4, 1):
       white:    S_phi,w(f) = n_g mean_x[(sum_s Gamma'(x+s) a_d,w(x+s))^2] / (2 pi f)^2
       flicker:  S_phi,fl(f) = n_g (|S_g| mean_x[Gamma'(x) a_d,fl(x, f)])^2 / (2 pi f)^2
   summed over the devices. For one node and a white source this is Hajimiri and Lee's
   L(df) = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi df)^2), L = S_phi / 2; the flicker part is
   their 1/f^3 term with Gamma_dc = mean Gamma_eff. q_max cancels (Gamma' carries it).
   The flicker part assumes each device's transfer into p1 keeps its sign over the cycle.

3. DAC current noise. With the DCO's measured sensitivities K_t = df/dI(itune) and
   K_n = df/dI(ineg) [Hz/A], and S_t, S_n, S_s the PSDs of itune, ineg and itune + ineg from the
   bias devices (dco_dac, bandgap, the bench's code buffers):
       S_f,dac = K_t^2 S_t + K_n^2 S_n + K_t K_n (S_s - S_t - S_n)    [Hz^2/Hz]
       S_phi,dac = S_f,dac / f^2.
   Check: (K_t - K_n) I_u (one LSB steers I_u from ineg to itune) against kdco.

4. Delta-sigma dither: first-order, one fine LSB at fref, error uniform (variance 1/12 LSB^2),
   shaped by (1 - z^-1), held for each reference period:
       S_f,dsm(f) = 2 kdco^2 (1/12) Tref sinc^2(f Tref) 4 sin^2(pi f Tref),  S_phi = S_f / f^2.

5. TDC quantisation: white at fref in time, variance step^2/12: S_x,tdc = 2 (step^2/12) / fref
   [s^2/Hz]; at the output S_phi = (2 pi f0)^2 |H|^2 S_x,tdc.

6. Reference: L_ref (dBc/Hz, flat, an assumption) at fref: S_phi,ref = 2 10^(L_ref/10); at the
   output N^2 |H|^2 S_phi,ref.

7. Loop (the logic as written, a type-II digital PLL; e in TDC steps, code in fine LSB):
       code[k] = I[k] + (Kp + Ki) e[k],  I[k+1] = I[k] + Ki e[k]   ->  C(z) = Kp + Ki z/(z - 1)
   One LSB held for a reference cycle moves the feedback edge by G = kdco Tref / (f0 step)
   steps. The code computed from e[k] acts D = n + d cycles later and the DCO holds its
   frequency between updates, so the feedback phase moves by G ((1 - d) z^-n + d z^-(n+1))
   code per cycle:
       L(z) = G C(z) ((1 - d) z^-n + d z^-(n+1)) / (z - 1),   z = exp(j 2 pi f / fref)
       H = L / (1 + L)   (reference and TDC noise: low pass)
       1 - H = 1 / (1 + L)   (DCO-side noise: ring, DAC, modulator: high pass)
   evaluated up to fref / 2 (DCO noise aliased from above fref / 2 is not included).

8. Jitter: S_out = |H|^2 (N^2 S_phi,ref + (2 pi f0)^2 S_x,tdc) + |1 - H|^2 (S_phi,ring +
   S_phi,dac + S_phi,dsm); rj = sqrt(integral of S_out from F_LO to F_HI) / (2 pi f0), and
   one rj for each source alone (the sources are independent: the squares add up).

Command line (prints `name = number` lines; exits 1, printing no figure, on any failure):
    python3 -m measure.noise budget --isf ISF.dat --kicks KICKS.txt --noise-dir DIR --phases K
        --step-times T1 T2 --step-current A --kdco HZ --step S --kp KP --ki KI --delay D
        [--fref 1e8 --ndiv 20 --ref-dbc -150 --png FILE --title TEXT]
  ISF.dat: the ISF run's wrdata table (time, v(xdco.p1), v(xdco.n1), v(xdco.p3), v(xdco.n3));
  KICKS.txt: its schedule (`width W`, then `kick T_START CHARGE main|check` lines);
  DIR: the noise run's folder (tran.dat, phase_J.raw and phase_J.txt for J < K, dac_t.raw,
  dac_n.raw, dac_s.raw). Printed: rj_ps and rj_ring_ps, rj_dac_ps, rj_dsm_ps, rj_tdc_ps,
  rj_ref_ps (ps rms, 10 kHz to 50 MHz), and noise_* figures of the parts (see budget()).

    python3 -m measure.noise nodesets --state STATE.raw --phase PHASE.txt --out FILE
        [--clamp NODE=RING ...] [--skip NODE ...]
  The start of one held point's operating point: `.nodeset v(node)=value` lines for every
  circuit node of the noise run's transient (STATE.raw, an ngspice binary raw file), its value
  interpolated linearly at the phase's time (`tk` in PHASE.txt, the noise deck's echo file);
  a --clamp node (a holding source's node, 0 V in the transient) takes the value of its ring
  node; --skip nodes (linear noise outputs) and device-internal nodes (a '#' in the name) get
  none. Each clamped ring node's value must match PHASE.txt's clamp voltage (v<name>, six digits)
  within 1e-5 relative.
  Prints nodesets = COUNT.
"""
import argparse
import math
import pathlib
import sys

import numpy as np

from measure.edges import EdgeError, diff_crossings
from measure.wave import WaveError, column, read_wrdata

F_LO, F_HI = 1e4, 5e7          # the specification's integration band
FREF, NDIV = 1e8, 20
F_WHITE = 1e8                  # where a device's noise counts as white (above its flicker)
PRE_S = 1.5e-9                 # crossings before the first kick that the ISF fit uses
BEFORE_S = 20e-12              # ... and those less than this before a kick's centre
EXCLUDE_PERIODS = 0.8          # crossings this close after a kick are left out of the ISF fit
LIN_TOL = 0.10                 # check kicks (2q) must match the q kicks' ISF within 10%
INTERP_TOL = 0.05              # ... where linear and quadratic interpolation agree within 5%
RESID_MAX = 0.1e-12            # largest rms residual of the ISF fit, s
FREQ_TOL = 0.02                # the DCO must run within 2% of f0 = N fref
GRID = 480                     # phase grid (a multiple of 8)
DAC_UNITS = 4492               # dco_dac's unit currents in itune + ineg (circuits/dco_dac.spice)

# device groups by hierarchical instance (see the module text); the DCO's mirror diodes and
# the always-on copies of the tail switches in their legs feed every stage
SHARED = ("xqdm", "xrdm", "xsdm", "xqdc", "xrdc", "xsdc")
BIAS_TOP = ("xdac", "xbg", "xqr2", "xqr3", "xrr2", "xrr3")
GROUPS = {"local": (8, (0.0,)), "tail": (4, (0.0, 0.5)),
          "shared": (1, tuple(m / 8 for m in range(8)))}


class NoiseError(ValueError):
    """An input the budget can't be computed from."""


# ---------------------------------------------------------------------------------------------
# readers

def read_raw(path):
    """(names, values[point, vector]) of the first plot of an ngspice ASCII raw file."""
    try:
        text = pathlib.Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: {exc}") from None
    lines = text.splitlines()
    hdr, i = {}, 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        k, sep, v = lines[i].partition(":")
        if sep:
            hdr[k.strip()] = v.strip()
        i += 1
    try:
        nv, npt = int(hdr["No. Variables"]), int(hdr["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ngspice raw file (no variable and point counts)") from None
    if hdr.get("Flags", "").split()[:1] != ["real"]:
        raise NoiseError(f"{path}: not a real-valued ASCII raw file")
    names = []
    for j in range(nv):
        try:
            parts = lines[i + 1 + j].split("\t")
            names.append(parts[2])
        except IndexError:
            raise NoiseError(f"{path}: variable list cut short at {j}") from None
    i += 1 + nv
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section where expected")
    tok = []
    for ln in lines[i + 1:]:
        if ln.startswith("Title:"):
            break
        tok.extend(ln.split())
    if len(tok) != npt * (nv + 1):
        raise NoiseError(f"{path}: {len(tok)} values for {npt} points of {nv} vectors")
    try:
        arr = np.array(tok, dtype=float).reshape(npt, nv + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(arr[:, 0], np.arange(npt)):
        raise NoiseError(f"{path}: point indices out of order")
    return names, arr[:, 1:]


def read_raw_binary(path):
    """(names, types, values[point, vector]) of the first plot of an ngspice binary raw file
    (real, float64, little-endian, as ngspice writes it on this machine)."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as exc:
        raise NoiseError(f"{path}: {exc}") from None
    i = data.find(b"Binary:\n")
    if i < 0:
        raise NoiseError(f"{path}: not an ngspice binary raw file (no Binary: line)")
    try:
        lines = data[:i].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise NoiseError(f"{path}: garbled header") from None
    hdr, j = {}, 0
    while j < len(lines) and not lines[j].startswith("Variables:"):
        k, sep, v = lines[j].partition(":")
        if sep:
            hdr[k.strip()] = v.strip()
        j += 1
    try:
        nv, npt = int(hdr["No. Variables"]), int(hdr["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable and point counts") from None
    if hdr.get("Flags", "").split()[:1] != ["real"]:
        raise NoiseError(f"{path}: not a real-valued raw file")
    names, types = [], []
    for m in range(nv):
        try:
            parts = lines[j + 1 + m].split("\t")
            names.append(parts[2])
            types.append(parts[3])
        except IndexError:
            raise NoiseError(f"{path}: variable list cut short at {m}") from None
    body = data[i + len(b"Binary:\n"):]
    if len(body) != 8 * nv * npt:
        raise NoiseError(f"{path}: {len(body)} bytes of values for {npt} points of {nv} vectors")
    arr = np.frombuffer(body, dtype="<f8").reshape(npt, nv)
    if not np.all(np.isfinite(arr)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, types, arr


def nodesets(state, phase, clamps=(), skip=()):
    """{node: voltage}: the whole circuit's node voltages of the transient (read_raw_binary's
    triple) at the phase's time (PHASE.txt's tk), for a held point's .nodeset start.

    clamps: (node, ring node) pairs, the node taking the ring node's value; skip: nodes left
    out. Device-internal nodes (a '#' in the name) are left out: .nodeset can't name them."""
    names, types, arr = state
    p = read_pairs(phase) if not isinstance(phase, dict) else phase
    if "tk" not in p:
        raise NoiseError(f"{phase}: no tk line")
    tk = p["tk"]
    if names[:1] != ["time"]:
        raise NoiseError("the state file's first vector is not time")
    t = arr[:, 0]
    if np.any(np.diff(t) <= 0):
        raise NoiseError("the state file's time is not increasing")
    if not t[0] <= tk <= t[-1]:
        raise NoiseError(f"tk = {tk:g} s outside the transient's {t[0]:g} .. {t[-1]:g} s")
    out = {}
    for m, (name, typ) in enumerate(zip(names, types)):
        if typ != "voltage" or not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in skip:
            continue
        out[node] = float(np.interp(tk, t, arr[:, m]))
    for node, ring in clamps:
        if ring not in out:
            raise NoiseError(f"ring node {ring} is not in the state file")
        key = "v" + ring.rpartition(".")[2]
        if key not in p:
            raise NoiseError(f"{phase}: no {key} line")
        if abs(p[key] - out[ring]) > 1e-5 * max(1.0, abs(p[key])):
            raise NoiseError(f"{ring}: {out[ring]:.7g} V at tk, the phase file holds {p[key]:.7g} V")
        out[node] = out[ring]
    if not out:
        raise NoiseError("the state file holds no node voltage")
    return out


def read_pairs(path):
    """{name: number} from lines `name value` (the noise deck's echo files)."""
    out = {}
    try:
        text = pathlib.Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: {exc}") from None
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) != 2:
            continue
        try:
            v = float(tok[1])
        except ValueError:
            continue
        if not math.isfinite(v):
            raise NoiseError(f"{path}: {tok[0]} is not finite")
        out[tok[0]] = v
    if not out:
        raise NoiseError(f"{path}: no `name value` lines")
    return out


def device_psd(path, f_expect=None):
    """(frequency, {device: PSD [A^2/Hz]}) of an output-noise raw file, device by device.

    The output is a current through a 1-Ohm transresistance, so V/sqrt(Hz) reads as A/sqrt(Hz).
    A device's total is the vector of which other vectors (its sources) are extensions. Every
    value must be finite and not negative, and the devices must add up to onoise_spectrum."""
    names, vals = read_raw(path)
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path}: first vector is not frequency")
    f = vals[:, 0]
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{path}: frequency not increasing and positive")
    if f_expect is not None and (f.size != f_expect.size or not np.allclose(f, f_expect)):
        raise NoiseError(f"{path}: frequency points differ from the first file's")
    if "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no onoise_spectrum (not a noise spectral-density plot)")
    index = {n: k for k, n in enumerate(names)}
    cand = sorted(n for n in names if n.startswith("onoise_") and n != "onoise_spectrum")
    devs = {}
    for k, n in enumerate(cand):
        if k + 1 < len(cand) and cand[k + 1].startswith(n + "_"):
            v = vals[:, index[n]]
            if not np.all(np.isfinite(v)) or np.any(v < 0):
                raise NoiseError(f"{path}: device {n[7:]} has a negative or undefined noise "
                                 "(a fully-on switch's thermal noise can read so): not used")
            devs[n[len("onoise_"):]] = v ** 2
    if not devs:
        raise NoiseError(f"{path}: no device contributions (pts_per_summary not given?)")
    tot = vals[:, index["onoise_spectrum"]] ** 2
    ssum = np.sum(list(devs.values()), axis=0)
    if not np.all(np.isfinite(tot)) or np.any(np.abs(ssum - tot) > 0.01 * tot + 1e-60):
        raise NoiseError(f"{path}: the devices' noise does not add up to onoise_spectrum")
    return f, devs


def group_of(device):
    """'bias', 'shared', 'tail' or 'local' for a device path such as q.xdco.xt1.xqc.qnpn13g2v."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    top = parts[0]
    if top in BIAS_TOP or top.startswith("xbuf_"):
        return "bias"
    if top == "xdco" and len(parts) > 1:
        if parts[1] in SHARED:
            return "shared"
        if parts[1].startswith("xt"):
            return "tail"
    return "local"


# ---------------------------------------------------------------------------------------------
# impulse sensitivity function

def read_kicks(path, rise=1e-12, width=None):
    """Kick schedule written by benches/noise.tcl: lines `kick T_START CHARGE main|check`.

    Returns (centre times, charges, is_check). A kick is a current pulse from T_START: a 1 ps
    rise, flat to T_START + width, a 1 ps fall (charge = current x width, centre at
    T_START + (width + rise) / 2); the width is on the file's `width` line."""
    try:
        lines = pathlib.Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: {exc}") from None
    ts, qs, chk = [], [], []
    for n, ln in enumerate(lines, 1):
        tok = ln.split()
        if not tok or tok[0].startswith("#"):
            continue
        try:
            if tok[0] == "width" and len(tok) == 2:
                width = float(tok[1])
                continue
            if tok[0] != "kick" or len(tok) != 4 or tok[3] not in ("main", "check"):
                raise ValueError
            ts.append(float(tok[1]))
            qs.append(float(tok[2]))
            chk.append(tok[3] == "check")
        except ValueError:
            raise NoiseError(f"{path}:{n}: not `kick T_START CHARGE main|check`: {ln!r}") from None
    ts, qs, chk = np.array(ts), np.array(qs), np.array(chk, dtype=bool)
    if width is None or not width > 0:
        raise NoiseError(f"{path}: no positive `width` line")
    if ts.size < 2 or np.any(np.diff(ts) <= width) or np.any(~(qs > 0)):
        raise NoiseError(f"{path}: kicks must be at least two, in order, apart and of positive charge")
    if (~chk).sum() < 20:
        raise NoiseError(f"{path}: {(~chk).sum()} kicks at distinct phases; at least 20 are needed")
    return ts + 0.5 * (width + rise), qs, chk


def _crossing_sets(table, pairs=(("v(xdco.p1)", "v(xdco.n1)"), ("v(xdco.p3)", "v(xdco.n3)"))):
    t = column(table, "time")
    sets = []
    for a, b in pairs:
        vp, vn = column(table, a), column(table, b)
        swing = float(np.max(vp - vn) - np.min(vp - vn))
        if swing < 0.1:
            raise NoiseError(f"{a} - {b}: swing {swing:.3g} V, not oscillating")
        for rising in (True, False):
            sets.append(diff_crossings(t, vp, vn, rising=rising, hysteresis=0.05 * swing))
    return sets


def fit_shifts(sets, kicks, t_from, t_to, exclude):
    """Least-squares fit of every crossing to a_s + m T + c m^2 + (shifts of earlier kicks).

    Returns (T, shifts [s, positive = later], rms residual, number of crossings used)."""
    rows, rhs = [], []
    nk, ns = kicks.size, len(sets)
    t_guess = None
    for tc in sets:
        tc = tc[(tc > t_from) & (tc < t_to)]
        if tc.size >= 3:
            d = np.diff(tc)
            t_guess = float(np.median(d)) if t_guess is None else t_guess
    if t_guess is None:
        raise NoiseError("too few zero crossings for the ISF fit")
    for s, tc in enumerate(sets):
        tc = tc[(tc > t_from) & (tc < t_to)]
        if tc.size < 3:
            raise NoiseError("too few zero crossings of a ring pair in the kick window")
        for x in tc:
            dk = x - kicks
            # left out: crossings less than `exclude` periods after a kick, and those just
            # before one (the sample after the crossing already holds the kick's charge)
            if np.any((dk > -BEFORE_S) & (dk < exclude * t_guess)):
                continue
            m = round((x - tc[0]) / t_guess)
            row = np.zeros(ns + 2 + nk)
            row[s], row[ns], row[ns + 1] = 1.0, m, (m / 100.0) ** 2
            row[ns + 2:] = dk > 0
            rows.append(row)
            rhs.append(x - tc[0])
    a, y = np.array(rows), np.array(rhs)
    if a.shape[0] < a.shape[1] + 10:
        raise NoiseError(f"{a.shape[0]} crossings for {a.shape[1]} unknowns: kicks too dense")
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise NoiseError("a kick has no crossing after it in its window: kicks too dense")
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - a @ sol
    return float(sol[ns]), sol[ns + 2:], float(np.sqrt(np.mean(resid ** 2))), a.shape[0]


def periodic_rms_mean(x, y):
    """rms and mean over one period of samples y at phases x in [0, 1) (periodic trapezoid)."""
    o = np.argsort(x)
    xs, ys = np.asarray(x, float)[o], np.asarray(y, float)[o]
    xe = np.concatenate([xs, [xs[0] + 1.0]])
    ye = np.concatenate([ys, [ys[0]]])
    dx = np.diff(xe)
    mean = float(np.sum(0.5 * (ye[1:] + ye[:-1]) * dx))
    ms = float(np.sum((ye[1:] ** 2 + ye[1:] * ye[:-1] + ye[:-1] ** 2) / 3.0 * dx))
    return math.sqrt(ms), mean


def on_grid(x, y, m=GRID):
    """Periodic linear interpolation of samples (x in [0, 1)) onto the phases k / m."""
    return np.interp(np.arange(m) / m, *_periodic(np.asarray(x, float) % 1.0, y))


def isf(table, kicks, charges, check, exclude=EXCLUDE_PERIODS):
    """The ISF from one kicked transient.

    kicks: centre times; charges: C; check: True for the kicks of twice the charge placed two
    periods after a main kick (the linearity check, not used in Gamma'). Returns the phases and
    Gamma' [rad/C] of the main kicks and the fit's figures."""
    t = column(table, "time")
    spacing = float(np.min(np.diff(kicks)))
    if t[-1] < kicks[-1] + 0.9 * spacing:
        raise NoiseError(f"the ISF run ends at {t[-1]:.4g} s, before the last kick settled")
    try:
        sets = _crossing_sets(table)
    except EdgeError as exc:
        raise NoiseError(str(exc)) from None
    t_to = min(kicks[-1] + float(np.median(np.diff(kicks))), float(t[-1]))
    period, shifts, resid, used = fit_shifts(sets, kicks, kicks[0] - PRE_S, t_to, exclude)
    if resid > RESID_MAX:
        raise NoiseError(f"ISF fit residual {resid * 1e12:.3g} ps rms: crossings not regular")
    rise0 = sets[0]
    phase = np.empty(kicks.size)
    for k, tk in enumerate(kicks):
        before = rise0[rise0 < tk]
        if before.size == 0:
            raise NoiseError("no rising crossing of p1 - n1 before the first kick")
        phase[k] = ((tk - before[-1]) / period) % 1.0
    gamma = -2 * np.pi * shifts / period / charges          # rad / C
    main = ~check
    lin, nlin = float("nan"), 0
    if check.any():
        # each check kick against the main kicks' ISF at its own phase (the check kick comes
        # after its partner's shift, so the phases differ by that shift): only where the
        # interpolation holds (the linear value between the two main kicks around it within
        # INTERP_TOL of the quadratic through the three nearest) and |Gamma'| is at least a
        # quarter of its largest; weighted by |Gamma'|
        xe, ye = _periodic(phase[main], gamma[main])
        ref = np.interp(phase[check], xe, ye)
        quad = np.array([_quadratic_at(xe, ye, xc) for xc in phase[check]])
        holds = np.abs(quad - ref) <= INTERP_TOL * np.abs(ref)
        ok = holds & (np.abs(ref) >= 0.25 * np.max(np.abs(gamma[main])))
        nlin = int(ok.sum())
        if nlin < 2:
            raise NoiseError(f"linearity check: {nlin} check kicks where the ISF is large and "
                             "its interpolation holds; at least 2 are needed")
        lin = float(np.sum((gamma[check][ok] - ref[ok]) * np.sign(ref[ok]))
                    / np.sum(np.abs(ref[ok])))
        if abs(lin) > LIN_TOL:
            raise NoiseError(f"ISF not linear: twice the charge gives {100 * lin:+.1f}% "
                             f"(weighted over {nlin} check kicks)")
    t0 = kicks[0]
    sel = (t > t0 - 3 * period) & (t < t0 - 0.1 * period)
    if np.count_nonzero(sel) < 10:
        raise NoiseError("too few samples before the first kick for the swing")
    vp1 = column(table, "v(xdco.p1)")[sel]
    return {"phase": phase[main], "gamma": gamma[main], "period": period, "resid": resid,
            "used": used, "lin": lin, "nlin": nlin, "shifts": shifts, "check_phase": phase[check],
            "check_gamma": gamma[check], "vpp": float(vp1.max() - vp1.min())}


def _quadratic_at(xe, ye, x):
    """The quadratic through the three samples of (xe, ye) nearest x, at x."""
    near = np.argsort(np.abs(xe - x))[:3]
    return float(np.polyval(np.polyfit(xe[near] - x, ye[near], 2), 0.0))


def _periodic(x, y):
    o = np.argsort(x)
    xs, ys = np.asarray(x, float)[o], np.asarray(y, float)[o]
    return np.concatenate([xs - 1, xs, xs + 1]), np.concatenate([ys, ys, ys])


# ---------------------------------------------------------------------------------------------
# ring device noise through the ISF

def ring_noise(gamma_grid, psd, f, groups, f_white=F_WHITE):
    """White and flicker phase-noise coefficients of the ring from device PSDs at K phases.

    gamma_grid: Gamma' [rad/C] on the GRID phases; psd: {device: array[K, F]} of A^2/Hz at the
    K equally spaced phases j/K; groups: {device: "local" | "tail" | "shared"} (a device not
    named is left out). Returns (W, FL, W per group, FL per group) with
    S_phi(f) = (W + FL(f)) / (2 pi f)^2 [rad^2/Hz], FL at the .noise frequencies f."""
    m = gamma_grid.size
    iw = int(np.argmin(np.abs(np.log(f / f_white))))
    if abs(math.log(f[iw] / f_white)) > 0.2:
        raise NoiseError(f"no .noise point near {f_white:.3g} Hz")
    w_grp = {g: 0.0 for g in GROUPS}
    fl_grp = {g: np.zeros(f.size) for g in GROUPS}
    for dev, s in psd.items():
        g = groups.get(dev)
        if g is None:
            continue
        copies, shifts = GROUPS[g]
        k = s.shape[0]
        xk = np.arange(k) / k
        p = gamma_grid * np.sqrt(np.maximum(on_grid(xk, s[:, iw], m), 0.0))
        tot = sum(np.roll(p, -int(round(sh * m))) for sh in shifts)
        w_grp[g] += copies * float(np.mean(tot ** 2))
        for i in range(iw):
            ex = np.maximum(s[:, i] - s[:, iw], 0.0)
            if np.any(ex > 0):
                a = np.sqrt(on_grid(xk, ex, m))
                fl_grp[g][i] += copies * (len(shifts) * float(np.mean(gamma_grid * a))) ** 2
    return sum(w_grp.values()), sum(fl_grp.values()), w_grp, fl_grp


def loglog(f_new, f, y):
    """Log-log interpolation of y (>= 0) at f_new; zero where y is zero at both ends."""
    y = np.asarray(y, float)
    pos = y > 0
    if not np.any(pos):
        return np.zeros_like(f_new)
    ly = np.log(np.where(pos, y, y[pos].min() * 1e-30))
    out = np.exp(np.interp(np.log(f_new), np.log(f), ly))
    out[f_new > f[pos].max()] = 0.0
    return out


# ---------------------------------------------------------------------------------------------
# other sources and the loop

def dac_freq_psd(s_t, s_n, s_s, kt, kn):
    """Frequency-noise PSD [Hz^2/Hz] from the itune, ineg and sum current PSDs."""
    return kt ** 2 * s_t + kn ** 2 * s_n + kt * kn * (s_s - s_t - s_n)


def dsm_freq_psd(f, kdco, fref=FREF):
    """First-order modulator's shaped frequency noise [Hz^2/Hz], one LSB at fref, held."""
    tr = 1.0 / fref
    return 2 * kdco ** 2 / 12.0 * tr * np.sinc(f * tr) ** 2 * 4 * np.sin(np.pi * f * tr) ** 2


def tdc_time_psd(step, fref=FREF):
    """TDC quantisation as white timing noise at fref [s^2/Hz]."""
    return 2 * step ** 2 / 12.0 / fref


def ref_phase_psd(l_dbc, ndiv=NDIV):
    """The reference's phase noise at the output [rad^2/Hz]: N^2 x 2 x 10^(L/10), flat."""
    return ndiv ** 2 * 2 * 10 ** (l_dbc / 10)


def lsb_gain(kdco, step, f0, fref=FREF):
    """G: TDC steps of feedback-edge movement per fine LSB held for one reference cycle."""
    return kdco / fref / (f0 * step)


def loop_transfer(f, kp, ki, g, delay, fref=FREF):
    """(L, H, 1 - H) of the discrete-time loop at the frequencies f (module text, item 7)."""
    if not (0.0 <= delay <= 4.0):
        raise NoiseError(f"loop delay {delay} outside 0 .. 4 cycles")
    if not (kp > 0 and ki >= 0 and g > 0):
        raise NoiseError("Kp and G must be positive and Ki not negative")
    n = int(math.floor(delay))
    d = delay - n
    # stability: roots of (z-1)^2 z^(n+1) + G (Kp (z-1) + Ki z)((1-d) z + d)
    char = np.polyadd(np.polymul([1.0, -2.0, 1.0], [1.0] + [0.0] * (n + 1)),
                      g * np.polymul([kp + ki, -kp], [1 - d, d]))
    if np.max(np.abs(np.roots(char))) >= 1.0:
        raise NoiseError("the loop is unstable at these gains and delay")
    z = np.exp(2j * np.pi * np.asarray(f, float) / fref)
    ctrl = kp + ki * z / (z - 1)
    held = (1 - d) * z ** (-n) + d * z ** (-(n + 1))
    lg = g * ctrl * held / (z - 1)
    return lg, lg / (1 + lg), 1 / (1 + lg)


def bandwidth(kp, ki, g, delay, fref=FREF):
    """(-3 dB frequency of H, peaking of |H| in dB), an estimate of the linear loop."""
    f = np.linspace(fref * 1e-4, fref / 2, 20000)
    _, h, _ = loop_transfer(f, kp, ki, g, delay, fref)
    mag = 20 * np.log10(np.abs(h))
    below = np.nonzero(mag < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise NoiseError("no -3 dB point of H below fref / 2")
    i = below[0]
    f3 = f[i - 1] + (f[i] - f[i - 1]) * (-3.0 - mag[i - 1]) / (mag[i] - mag[i - 1])
    return float(f3), float(max(mag.max(), 0.0))


def through_loop(f, dco_side, ref_side, kp, ki, g, delay, fref=FREF):
    """Each source's output phase noise: DCO-side sources (free-running DCO phase noise)
    through |1 - H|^2, reference-side sources (already at the output's scale) through |H|^2."""
    _, h, e = loop_transfer(f, kp, ki, g, delay, fref)
    out = {k: np.abs(e) ** 2 * v for k, v in dco_side.items()}
    out.update({k: np.abs(h) ** 2 * v for k, v in ref_side.items()})
    return out


def integrate(f, s):
    """Trapezoid integral of s over f."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


def rj_seconds(f, s_phi, f0):
    """rms jitter [s] of the phase-noise PSD s_phi [rad^2/Hz] at carrier f0 over f."""
    return math.sqrt(integrate(f, s_phi)) / (2 * np.pi * f0)


def offsets(lo=F_LO, hi=F_HI, per_decade=200):
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    return np.logspace(math.log10(lo), math.log10(hi), n)


# ---------------------------------------------------------------------------------------------
# the budget from a run folder

def window_freqs(table, ends, window=2e-9):
    """The ring's frequency over `window` before each time of `ends` (rising p1 - n1 crossings)."""
    t = column(table, "time")
    try:
        rise = diff_crossings(t, column(table, "v(xdco.p1)"), column(table, "v(xdco.n1)"),
                              rising=True, hysteresis=0.02)
    except EdgeError as exc:
        raise NoiseError(str(exc)) from None
    freqs = []
    for te in ends:
        r = rise[(rise > te - window) & (rise <= te)]
        if r.size < 3:
            raise NoiseError(f"too few crossings in the window before {te:.4g} s")
        freqs.append((r.size - 1) / (r[-1] - r[0]))
    return np.array(freqs)


def sensitivity(table, t_steps, di, window=2e-9, ref=None):
    """K_t, K_n [Hz/A] and the base frequency from the noise deck's transient: +di into itune at
    t_steps[0], +di into ineg at t_steps[1]; each frequency is read over `window` before the
    next event (and before the end of the run). ref: the same deck's transient without the
    steps (the same circuit, start and time step): each window's frequency is then taken as the
    difference from the reference's in the same window, so that whatever the ring still drifts
    after its enable (the same in both runs) drops out; without it, a drift between the windows
    reads as sensitivity."""
    t = column(table, "time")
    if not (t_steps[0] + 2e-9 < t_steps[1] - window and t_steps[1] + 1.5e-9 < t[-1] - window):
        raise NoiseError("the sensitivity windows do not leave time for the steps to settle")
    ends = (t_steps[0], t_steps[1], float(t[-1]))
    freqs = window_freqs(table, ends, window)
    base = freqs[0]
    if ref is not None:
        tr = column(ref, "time")
        if abs(float(tr[-1]) - ends[2]) > 1e-12:
            raise NoiseError("the reference transient does not end with the stepped one")
        freqs = freqs - window_freqs(ref, ends, window)
    kt = (freqs[1] - freqs[0]) / di
    kn = (freqs[2] - freqs[1]) / di
    return kt, kn, base


def load_phases(folder, k):
    """{device: array[K, F]} and the frequencies from phase_0.raw .. phase_{K-1}.raw."""
    if k < 4:
        raise NoiseError("at least 4 noise phases are needed")
    psd, f0 = {}, None
    for j in range(k):
        f, devs = device_psd(pathlib.Path(folder) / f"phase_{j}.raw", f0)
        f0 = f if f0 is None else f0
        if j == 0:
            psd = {d: np.zeros((k, f.size)) for d in devs}
        if set(devs) != set(psd):
            raise NoiseError(f"phase {j}: a different device list from phase 0")
        for d, v in devs.items():
            psd[d][j] = v
    return f0, psd


def bias_sum(devs):
    return np.sum([v for d, v in devs.items() if group_of(d) == "bias"], axis=0)


def budget(a):
    """All figures and PSDs of the budget from the parsed command line."""
    f0 = a.ndiv * a.fref
    tab = read_wrdata(a.isf)
    res = isf(tab, *read_kicks(a.kicks))
    f_dco = 1.0 / res["period"]
    if abs(f_dco / f0 - 1) > FREQ_TOL:
        raise NoiseError(f"the DCO runs at {f_dco / 1e9:.4f} GHz, not within {100 * FREQ_TOL:.0f}%"
                         f" of {f0 / 1e9:.3f} GHz: another band or code is needed")
    ggrid = on_grid(res["phase"], res["gamma"])
    fn, psd = load_phases(a.noise_dir, a.phases)
    ring_groups = {d: group_of(d) for d in psd if group_of(d) != "bias"}
    w, fl, w_grp, fl_grp = ring_noise(ggrid, psd, fn, ring_groups)
    # node capacitance and q_max (only for the normalised ISF figures)
    p0 = read_pairs(pathlib.Path(a.noise_dir) / "phase_0.txt")
    for key in ("itune", "ineg", "cnode"):
        if key not in p0 or not p0[key] > 0:
            raise NoiseError(f"phase_0.txt: no positive {key}")
    qmax = p0["cnode"] * res["vpp"]
    g_rms, g_dc = periodic_rms_mean(res["phase"], res["gamma"] * qmax)
    # Gamma_eff with the ring node's whole white noise as the modulating function
    iw = int(np.argmin(np.abs(np.log(fn / F_WHITE))))
    k = a.phases
    s_node = np.sum([v[:, iw] for d, v in psd.items() if group_of(d) != "bias"], axis=0)
    alpha = np.sqrt(on_grid(np.arange(k) / k, s_node) / s_node.max())
    geff = ggrid * qmax * alpha
    geff_rms, geff_dc = float(np.sqrt(np.mean(geff ** 2))), float(np.mean(geff))
    # DAC path
    trn = read_wrdata(pathlib.Path(a.noise_dir) / "tran.dat")
    ref = read_wrdata(a.ref_tran) if getattr(a, "ref_tran", None) else None
    kt, kn, _ = sensitivity(trn, a.step_times, a.step_current, ref=ref)
    drift = np.nan
    if ref is not None:
        fr = window_freqs(ref, (a.step_times[0], a.step_times[1]))
        drift = fr[1] - fr[0]
    if not (kt > 0 and kn < 0):
        raise NoiseError(f"sensitivities K_t {kt:.3g}, K_n {kn:.3g} Hz/A: expected itune to "
                         "raise and ineg to lower the frequency")
    i_unit = (p0["itune"] + p0["ineg"]) / DAC_UNITS
    nd = pathlib.Path(a.noise_dir)
    fd, dt = device_psd(nd / "dac_t.raw")
    _, dn = device_psd(nd / "dac_n.raw", fd)
    _, ds = device_psd(nd / "dac_s.raw", fd)
    sf_dac = dac_freq_psd(bias_sum(dt), bias_sum(dn), bias_sum(ds), kt, kn)
    # the same bias devices through the ISF (all eight nodes), a check of both paths
    wb, flb, _, _ = ring_noise(ggrid, psd, fn,
                               {d: "shared" for d in psd if group_of(d) == "bias"})
    # phase-noise PSDs on the offset grid (free-running DCO side, rad^2/Hz)
    f = offsets()
    om2 = (2 * np.pi * f) ** 2
    s_ring = (w + loglog(f, fn, fl)) / om2
    s_ring_w = w / om2
    s_dac = loglog(f, fd, sf_dac) / f ** 2
    s_dsm = dsm_freq_psd(f, a.kdco, a.fref) / f ** 2
    g = lsb_gain(a.kdco, a.step, f0, a.fref)
    s_tdc = (2 * np.pi * f0) ** 2 * tdc_time_psd(a.step, a.fref) * np.ones_like(f)
    s_ref = ref_phase_psd(a.ref_dbc, a.ndiv) * np.ones_like(f)
    out = through_loop(f, {"ring": s_ring, "dac": s_dac, "dsm": s_dsm},
                       {"tdc": s_tdc, "ref": s_ref}, a.kp, a.ki, g, a.delay, a.fref)
    total = sum(out.values())
    bw, pk = bandwidth(a.kp, a.ki, g, a.delay, a.fref)
    # the ring's 1/f^3 corner: where its flicker term equals its white term
    flf = loglog(f, fn, fl)
    above = np.nonzero(flf > w)[0]
    corner = float(f[above[-1]]) if above.size else float("nan")
    i1 = int(np.argmin(np.abs(f - 1e6)))
    sdac_1m = float(loglog(np.array([1e6]), fd, sf_dac)[0]) / 1e12
    sisf_1m = (wb + float(loglog(np.array([1e6]), fn, flb)[0])) / (2 * np.pi * 1e6) ** 2
    # textbook Hajimiri-Lee for the ring node (all ring devices as one source at one node)
    l_hl = 8 * geff_rms ** 2 * s_node.max() / (2 * qmax ** 2 * (2 * np.pi * 1e6) ** 2)
    figs = {"rj_ps": rj_seconds(f, total, f0) * 1e12}
    for name, s in out.items():
        figs[f"rj_{name}_ps"] = rj_seconds(f, s, f0) * 1e12
    figs.update({
        "noise_f_dco_ghz": f_dco / 1e9,
        "noise_loop_bw_mhz": bw / 1e6,
        "noise_loop_peaking_db": pk,
        "noise_lsb_gain": g,
        "noise_dco_l1m_dbc": 10 * math.log10((s_ring[i1] + s_dac[i1] + s_dsm[i1]) / 2),
        "noise_ring_l1m_dbc": 10 * math.log10(s_ring[i1] / 2),
        "noise_ring_white_l1m_dbc": 10 * math.log10(s_ring_w[i1] / 2),
        "noise_ring_hl_l1m_dbc": 10 * math.log10(l_hl),
        "noise_ring_corner_hz": corner,
        "noise_dac_l1m_dbc": 10 * math.log10(s_dac[i1] / 2),
        "noise_dac_isf_check_db": 10 * math.log10(sisf_1m / sdac_1m),
        "noise_gamma_rms": g_rms,
        "noise_gamma_dc": g_dc,
        "noise_gamma_eff_rms": geff_rms,
        "noise_gamma_eff_dc": geff_dc,
        "noise_qmax_fc": qmax * 1e15,
        "noise_cnode_ff": p0["cnode"] * 1e15,
        "noise_vpp_v": res["vpp"],
        "noise_isf_lin_pct": 100 * res["lin"],
        "noise_isf_lin_kicks": res["nlin"],
        "noise_isf_resid_ps": res["resid"] * 1e12,
        "noise_kt_mhz_per_ua": kt / 1e12,
        "noise_kn_mhz_per_ua": kn / 1e12,
        "noise_kdco_check_mhz": (kt - kn) * i_unit / 1e6,
    })
    if ref is not None:
        # the reference run's own frequency change from the base window to the itune window
        figs["noise_sens_drift_mhz"] = drift / 1e6
    for gname in GROUPS:
        figs[f"noise_ring_{gname}_l1m_dbc"] = 10 * math.log10(
            max((w_grp[gname] + float(loglog(np.array([1e6]), fn, fl_grp[gname])[0]))
                / (2 * np.pi * 1e6) ** 2 / 2, 1e-300))
    free = {"ring (DCO free-running)": s_ring, "DAC (DCO free-running)": s_dac}
    return figs, f, out, total, free, res


def plot(path, f, out, total, free, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, s in free.items():
        ax.semilogx(f, 10 * np.log10(s / 2), ":", lw=1, label=name)
    for name, s in out.items():
        ax.semilogx(f, 10 * np.log10(np.maximum(s, 1e-30) / 2), lw=1.2, label=name)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label="total (closed loop)")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at 2.0 GHz (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _parser():
    ap = argparse.ArgumentParser(prog="python3 -m measure.noise")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("budget")
    b.add_argument("--isf", required=True)
    b.add_argument("--kicks", required=True, help="the kick schedule file")
    b.add_argument("--noise-dir", required=True)
    b.add_argument("--phases", type=int, required=True)
    b.add_argument("--step-times", type=float, nargs=2, required=True)
    b.add_argument("--step-current", type=float, required=True)
    b.add_argument("--ref-tran", help="the noise deck's transient without the current steps "
                   "(wrdata of time, v(xdco.p1), v(xdco.n1)): the sensitivities from the "
                   "difference")
    b.add_argument("--kdco", type=float, required=True)
    b.add_argument("--step", type=float, required=True)
    b.add_argument("--kp", type=float, required=True)
    b.add_argument("--ki", type=float, required=True)
    b.add_argument("--delay", type=float, required=True)
    b.add_argument("--fref", type=float, default=FREF)
    b.add_argument("--ndiv", type=float, default=NDIV)
    b.add_argument("--ref-dbc", type=float, default=-150.0)
    b.add_argument("--png")
    b.add_argument("--title", default="jetrelock phase noise (model estimate)")
    n = sub.add_parser("nodesets")
    n.add_argument("--state", required=True, help="the transient, an ngspice binary raw file")
    n.add_argument("--phase", required=True, help="the phase's echo file (tk, v<ring node>)")
    n.add_argument("--out", required=True)
    n.add_argument("--clamp", nargs="*", default=[], help="NODE=RING_NODE")
    n.add_argument("--skip", nargs="*", default=[])
    return ap


def main_nodesets(a):
    try:
        clamps = []
        for c in a.clamp:
            node, sep, ring = c.partition("=")
            if not (sep and node and ring):
                raise NoiseError(f"--clamp {c}: not NODE=RING_NODE")
            clamps.append((node, ring))
        ns = nodesets(read_raw_binary(a.state), a.phase, clamps, set(a.skip))
        text = "".join(f".nodeset v({k})={v:.9g}\n" for k, v in ns.items())
        pathlib.Path(a.out).write_text(
            f"* the held point's start: the transient's node voltages at tk (measure.noise)\n{text}")
    except (NoiseError, OSError) as exc:
        print(f"measure.noise: {exc}", file=sys.stderr)
        return 1
    print(f"nodesets = {len(ns)}")
    return 0


def main(argv=None):
    a = _parser().parse_args(argv)
    if a.cmd == "nodesets":
        return main_nodesets(a)
    try:
        for k in ("step_current", "kdco", "step", "fref", "ndiv"):
            v = getattr(a, k)
            if not (math.isfinite(v) and v > 0):
                raise NoiseError(f"--{k.replace('_', '-')} must be a positive number")
        figs, f, out, total, free, _ = budget(a)
        if not math.isfinite(figs["noise_ring_corner_hz"]):
            del figs["noise_ring_corner_hz"]      # no flicker above the white level in the band
        bad = [k for k, v in figs.items() if not math.isfinite(v)]
        if bad:
            raise NoiseError(f"not finite: {bad}")
        if a.png:
            plot(a.png, f, out, total, free, a.title)
    except (NoiseError, WaveError, OSError) as exc:
        print(f"measure.noise: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
