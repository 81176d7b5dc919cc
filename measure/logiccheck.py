"""Checks of the logic bench's cases (benches/logic.tcl): each case is a run of the behavioural
loop model (model/run_model.tcl) around the compiled logic, and these are its expected
answers. Each check prints one line, `ok CASE: what` or `FAIL CASE: what (found)`, and the
command prints `checks = N` and `failures = M`; a table that can't be read, or a case this
module does not know, exits 1 (a check that can't run is never a pass).

Logic levels are read against half the largest en_dco level in the run (vdd). Reference edges
are at t0 + k tref; "locked" is the specification's: the phase error within +-2 TDC steps from
that edge to the end of the window, for at least 45 edges.

Cases:
  cold16, cold20, cold24  reset released with the calibration on at N = 16, 20, 24: no
      cal_fail; the logic's lock flag high at the end; the phase locked within 10 us of the
      reset's release; ring and dividers on at the end.
  standby  a cold start, standby from sb_on to sb_off with a 10 C change asleep: ring and
      dividers off through the standby (from 4 cycles after it starts: two synchroniser flops
      and the sequencer's state register), lock low from 5 cycles after; band and fine code
      held while asleep; locked again within
      0.5 us of the wake without a new band search (the band never moves after the wake).
  freqerr  as standby, with a frequency change asleep beyond what the held codes can follow:
      after the wake the band search runs again (the band leaves its held value and the fine
      code goes to 128, the search's trial code), and the loop locks again, no cal_fail.
  lol      a cold start, then a reference phase step of 3 ns: lol rises, lock falls, and the
      loop locks again (phase) within 2 us of the step, lock high at the end, no cal_fail.
  calfail  every band below the target: cal_fail rises and stays, ring and dividers off at the
      end, lock never high.
"""
import argparse
import re
import sys
import warnings

import numpy as np

from measure.wave import WaveError, column, read_wrdata
from measure.model import ModelError, at_edges, first_locked
from measure import loopsim

SEARCH_M = 64          # the band search's window (jetrelock_ctrl's default)
NUMBER_RE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
P_LO, P_HI = 8, 247    # the preset's window (jetrelock_seq)


def read_table(path):
    """A model run's wrdata table as measure.wave.read_wrdata reads it (the same names and
    values, and the same failures: a missing or non-ASCII file, no header of names or a
    repeated one, a row of the wrong width, a token that is not a number, NaN or infinity, no
    rows), parsed by numpy's reader: the logic bench's tables hold about 450,000 rows of 12
    values, which the line-by-line reader takes several seconds over."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            head = fh.readline()
            while head and not head.strip():
                head = fh.readline()
            names = head.split()
            if not names:
                raise WaveError(f"{path}: empty table")
            if NUMBER_RE.fullmatch(names[0]) or names[0].lower() in ("nan", "inf", "-inf"):
                raise WaveError(f"{path}: first line must hold vector names, got {head[:60]!r}")
            if len(set(names)) != len(names):
                raise WaveError(f"{path}: repeated vector name in {names}")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", UserWarning)    # "no data": failed below
                    data = np.loadtxt(fh, dtype=float, comments=None, ndmin=2)
            except ValueError as exc:
                raise WaveError(f"{path}: {exc}") from None
    except UnicodeDecodeError as exc:
        raise WaveError(f"{path}: not an ASCII table (byte {exc.object[exc.start]:#04x})") from None
    if data.size == 0:
        raise WaveError(f"{path}: no data rows")
    if data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[1]} values a row for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinite value")
    return {name: data[:, i].copy() for i, name in enumerate(names)}


def read_par(paths):
    """The model's parameters from its parameter files in order (`name = value ;# comment`,
    later files overriding), as run_model.tcl reads them. A missing file or a line that can't
    be read fails."""
    par = {}
    if not paths:
        raise ModelError("no parameter file")
    for path in paths:
        try:
            lines = open(path).read().splitlines()
        except OSError as exc:
            raise ModelError(f"can't read {path}: {exc}") from exc
        for n, line in enumerate(lines, 1):
            line = re.sub(r";?#.*$", "", line).strip()
            if not line:
                continue
            m = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line)
            if not m:
                raise ModelError(f"{path}:{n}: can't parse '{line}'")
            try:
                par[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise ModelError(f"{path}:{n}: {m.group(2)!r} is not a number") from exc
    for b in range(8):
        for k in (f"fb{b}", f"kb{b}"):
            if k not in par or not par[k] > 0:
                raise ModelError(f"no positive {k} in {', '.join(map(str, paths))}")
    return par


def expected_bands(par, ftarget):
    """The bands the calibration may take for the band table in par at ftarget, by the
    sequencer's rules with ideal counts (jetrelock_seq: successive approximation for the highest
    band whose code-128 count is at or below the target, the nearer of it and the next band,
    then one band's move where the trim's preset lies outside 8 .. 247). Both of two bands are
    returned where the counts lie within 1.5 of a tie (a count's quantisation)."""
    fb = [par[f"fb{b}"] for b in range(8)]
    kb = [par[f"kb{b}"] for b in range(8)]
    cnt = [SEARCH_M * f / ftarget for f in fb]
    below = [b for b in range(8) if cnt[b] <= SEARCH_M]
    b = max(below) if below else 0
    cands = {b}
    if below and b < 7:
        d_lo, d_hi = SEARCH_M - cnt[b], cnt[b + 1] - SEARCH_M
        if abs(d_hi - d_lo) < 1.5:
            cands = {b, b + 1}
        elif d_hi < d_lo:
            cands = {b + 1}
    out = set()
    for c in cands:
        p = 128 + (ftarget - fb[c]) / kb[c]
        if p < P_LO and c > 0:
            c -= 1
        elif p > P_HI and c < 7:
            c += 1
        out.add(c)
    return sorted(out)


def check_corner(log, par, ndiv, fref=1e8):
    """Checks of tb/jetrelock_corner_tb.sv's line against the band table: the band, the trim
    count D (both fb edges of an ideal square wave: within 2 of the count at the band's gain),
    the preset near the target's code, and the gains in use exactly as measure.loopsim's copy
    of the trim's arithmetic gives them from the RTL's reset gains and D_NOM."""
    c = Check("corner")
    lines = [ln for ln in log.splitlines() if ln.startswith("corner: ")]
    if len(lines) != 1:
        raise ModelError(f"the corner bench printed {len(lines)} result lines")
    m = re.fullmatch(r"corner: band (\d+) preset (\d+) D (\d+) ratio (\d+) registers"
                     r" (\d+) (\d+) (\d+) (\d+) in use (\d+) (\d+) (\d+) (\d+)"
                     r" cal_fail (\d) cycles (\d+)", lines[0])
    if not m:
        raise ModelError(f"can't read the corner bench's line: {lines[0]}")
    v = [int(x) for x in m.groups()]
    band, preset, d, ratio = v[:4]
    regs = dict(zip(loopsim.GAIN_NAMES, v[4:8]))
    used = dict(zip(loopsim.GAIN_NAMES, v[8:12]))
    cal_fail, cycles = v[12], v[13]
    ftarget = ndiv * fref
    bands = expected_bands(par, ftarget)
    c(cal_fail == 0, "no cal_fail")
    c(band in bands, f"band {'/'.join(map(str, bands))} (the sequencer's rule)", f"band {band}")
    kb, fbb = par[f"kb{band}"], par[f"fb{band}"]
    p_ideal = 128 + (ftarget - fbb) / kb
    rtl = loopsim.rtl_params()
    d_ideal = loopsim.trim_count(kb, ndiv, fref, rtl["TRIM_M"],
                                 f_lo=fbb + kb * (loopsim.TRIM_LO - 128))
    c(abs(d - d_ideal) <= 2, f"trim count D within 2 of {d_ideal} (both edges)", f"D {d}")
    tol = (192 + 2 * abs(p_ideal - loopsim.TRIM_LO)) / max(d_ideal, 1)
    c(abs(preset - p_ideal) <= tol, f"preset within {tol:.1f} codes of {p_ideal:.1f}",
      f"preset {preset}")
    c(regs == {k: rtl[k] for k in loopsim.GAIN_NAMES}, "gain registers at the RTL's reset values",
      str(regs))
    try:
        t = loopsim.trimmed_gains(d, regs, rtl["D_NOM"])
        want = {k: t[k] for k in loopsim.GAIN_NAMES}
        c(ratio == t["ratio"] and used == want,
          f"gains in use R {t['ratio']}: {' '.join(str(want[k]) for k in loopsim.GAIN_NAMES)}",
          f"R {ratio}: {' '.join(str(used[k]) for k in loopsim.GAIN_NAMES)}")
    except loopsim.LoopError as exc:
        c(False, "gains in use", str(exc))
    print(f"# corner: band {band}, preset {preset} (ideal {p_ideal:.1f}), D {d} (ideal {d_ideal}),"
          f" gain error of the trim {100 * (d_ideal / d - 1):+.1f} %, {cycles} cycles")
    return c


class Check:
    def __init__(self, case):
        self.case, self.n, self.fails = case, 0, 0

    def __call__(self, cond, what, found=""):
        self.n += 1
        if cond:
            print(f"ok {self.case}: {what}")
        else:
            self.fails += 1
            print(f"FAIL {self.case}: {what}" + (f" ({found})" if found else ""))


def _level(tab):
    v = float(np.max(column(tab, "v(en_dco)")))
    if v <= 0:
        raise ModelError("en_dco never rose: no logic level in the run")
    return 0.5 * v


def _at(tab, name, t):
    return float(np.interp(t, column(tab, "time"), column(tab, name)))


def _us(t):
    return "never" if t is None else f"{t * 1e6:.3f} us"


def _first(time, cond):
    """The first time at which cond holds, or None."""
    i = np.nonzero(cond)[0]
    return float(time[i[0]]) if i.size else None


def _locked_after(tab, t0, tref, t_from, t_to=None):
    """(lock time after t_from in s, or None)."""
    time = column(tab, "time")
    t_to = time[-1] if t_to is None else t_to
    k0 = int(np.ceil((t_from - t0) / tref - 1e-9))
    k1 = int(np.floor((t_to - t0) / tref + 1e-9)) + 1
    tk, ek = at_edges(time, column(tab, "v(perr)"), t0, tref, k0, k1)
    try:
        k = first_locked(ek)
    except ModelError:
        return None
    return tk[k] - t_from


def run_case(case, tab, t0, tref, trst, sb_on=None, sb_off=None, pm_t=None, par=None,
             ndiv=20):
    """The checks of one model case (par: the run's parameters, for the band the calibration
    must take; ndiv: its N)."""
    c = Check(case)
    hi = _level(tab)
    time = column(tab, "time")
    end = time[-1]
    cal_fail = column(tab, "v(cal_fail)")
    lock = column(tab, "v(lock)")
    if case.startswith("cold"):
        c(np.max(cal_fail) < hi, "cal_fail stays low")
        if par is not None:
            bands = expected_bands(par, ndiv * 1e8)
            bend = _at(tab, "v(band)", end)
            c(any(abs(bend - b) < 0.1 for b in bands),
              f"band {'/'.join(map(str, bands))} at the end (the sequencer's rule)",
              f"band {bend:.2f}")
        c(_at(tab, "v(lock)", end) > hi, "lock high at the end")
        tl = _locked_after(tab, t0, tref, trst)
        c(tl is not None and tl <= 10e-6, "phase locked within 10 us of the reset's release",
          "never" if tl is None else f"{tl * 1e6:.3f} us")
        c(_at(tab, "v(en_dco)", end) > hi and _at(tab, "v(en_div)", end) > hi,
          "ring and dividers on at the end")
        print(f"# {case}: phase locked {_us(tl)} after the reset's release, lock high from"
              f" {_us(_first(time, lock > hi))}, band {_at(tab, 'v(band)', end):.2f} at the end,"
              f" run to {_us(end)}")
        return c
    if case in ("standby", "freqerr"):
        if sb_on is None or sb_off is None:
            raise ModelError(f"{case} needs --sb-on and --sb-off")
        # standby reaches the sequencer through two synchroniser flops: the ring and dividers
        # go off at the third rising edge after it rises, the lock flag one edge later
        asleep = (time >= sb_on + 4 * tref) & (time <= sb_off)
        c(np.max(column(tab, "v(en_dco)")[asleep]) < hi and
          np.max(column(tab, "v(en_div)")[asleep]) < hi, "ring and dividers off while asleep")
        c(np.max(lock[(time >= sb_on + 5 * tref) & (time <= sb_off)]) < hi, "lock low while asleep")
        band0, code0 = _at(tab, "v(band)", sb_on + 3 * tref), _at(tab, "v(code)", sb_on + 3 * tref)
        bands = column(tab, "v(band)")[asleep]
        codes = column(tab, "v(code)")[asleep]
        c(np.ptp(bands) < 0.1 and np.ptp(codes) < 0.1, "band and fine code held while asleep",
          f"band {bands.min():.2f} .. {bands.max():.2f}, code {codes.min():.2f} .. {codes.max():.2f}")
        after = time > sb_off
        bmoved = np.max(np.abs(column(tab, "v(band)")[after] - band0)) > 0.5
        c(np.max(cal_fail) < hi, "cal_fail stays low")
        tl = _locked_after(tab, t0, tref, sb_off)
        if par is not None:
            bands = expected_bands(par, ndiv * 1e8)
            c(any(abs(band0 - b) < 0.1 for b in bands),
              f"band {'/'.join(map(str, bands))} before the standby", f"band {band0:.2f}")
        if case == "standby":
            c(not bmoved, "no new band search after the wake (the band stays)")
            c(tl is not None and tl <= 0.5e-6, "locked within 0.5 us of the wake",
              "never" if tl is None else f"{tl * 1e6:.3f} us")
        else:
            trial = np.min(np.abs(column(tab, "v(code)")[after] - 128.0)) < 0.5
            c(bmoved and trial, "the band search runs again after the wake",
              f"band moved {bmoved}, code 128 seen {trial}, held band {band0:.1f} code {code0:.1f}")
            c(tl is not None, "locked again after the new search",
              "never" if tl is None else "")
        c(_at(tab, "v(lock)", end) > hi, "lock high at the end")
        print(f"# {case}: band {band0:.2f} and code {code0:.2f} held from the standby, phase"
              f" locked {_us(tl)} after the wake, lock high again from"
              f" {_us(_first(time, after & (lock > hi)))}, band {_at(tab, 'v(band)', end):.2f} at"
              f" the end, run to {_us(end)}")
        return c
    if case == "lol":
        if pm_t is None:
            raise ModelError("lol needs --pm-t")
        c(_at(tab, "v(lock)", pm_t) > hi, "locked before the phase step")
        after = time > pm_t
        c(np.max(column(tab, "v(lol)")[after]) > hi, "lol rises after the phase step")
        c(np.min(lock[after]) < hi, "lock falls after the phase step")
        tl = _locked_after(tab, t0, tref, pm_t)
        c(tl is not None and tl <= 2e-6, "phase locked again within 2 us of the step",
          "never" if tl is None else f"{tl * 1e6:.3f} us")
        c(_at(tab, "v(lock)", end) > hi, "lock high at the end")
        c(np.max(cal_fail) < hi, "cal_fail stays low")
        print(f"# {case}: lol high from {_us(_first(time, after & (column(tab, 'v(lol)') > hi)))},"
              f" lock low from {_us(_first(time, after & (lock < hi)))}, phase locked {_us(tl)}"
              f" after the step, run to {_us(end)}")
        return c
    if case == "calfail":
        rise = np.nonzero(cal_fail > hi)[0]
        c(rise.size > 0, "cal_fail rises")
        if rise.size:
            c(np.min(cal_fail[rise[0]:]) > hi, "cal_fail stays high once risen")
        c(_at(tab, "v(en_dco)", end) < hi and _at(tab, "v(en_div)", end) < hi,
          "ring and dividers off at the end (the safe state)")
        c(np.max(lock) < hi, "lock never high")
        en_dco = column(tab, "v(en_dco)")
        print(f"# {case}: cal_fail high from {_us(_first(time, cal_fail > hi))}, the ring off"
              f" from {_us(_first(time, (time > 0.1e-6) & (en_dco < hi)))}, run to {_us(end)}")
        return c
    raise ModelError(f"unknown case {case!r}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.logiccheck")
    p.add_argument("case")
    p.add_argument("--table", help="the model run's table (model cases)")
    p.add_argument("--log", help="the corner bench's output (case corner)")
    p.add_argument("--par", nargs="+", help="the model's parameter files, in order")
    p.add_argument("--ndiv", type=int, default=20)
    p.add_argument("--t0", type=float)
    p.add_argument("--tref", type=float)
    p.add_argument("--trst", type=float)
    p.add_argument("--sb-on", type=float)
    p.add_argument("--sb-off", type=float)
    p.add_argument("--pm-t", type=float)
    a = p.parse_args(argv)
    try:
        if a.case == "plusargs":
            par = read_par(a.par)
            print(" ".join([f"+fb{b}={par[f'fb{b}']:.9g} +kb{b}={par[f'kb{b}']:.9g}"
                            for b in range(8)] + [f"+ndiv={a.ndiv}"]))
            return 0
        if a.case == "corner":
            if not a.log:
                raise ModelError("corner needs --log")
            c = check_corner(open(a.log).read(), read_par(a.par), a.ndiv)
        else:
            if a.table is None or a.t0 is None or a.tref is None or a.trst is None:
                raise ModelError(f"{a.case} needs --table, --t0, --tref and --trst")
            par = read_par(a.par) if a.par else None
            c = run_case(a.case, read_table(a.table), a.t0, a.tref, a.trst, a.sb_on, a.sb_off,
                         a.pm_t, par, a.ndiv)
    except (ModelError, WaveError, OSError) as exc:
        print(f"measure.logiccheck: {exc}", file=sys.stderr)
        return 1
    print(f"checks = {c.n}")
    print(f"failures = {c.fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
