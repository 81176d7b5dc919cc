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
import sys

import numpy as np

from measure.wave import WaveError, column, read_wrdata
from measure.model import ModelError, at_edges, first_locked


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


def run_case(case, tab, t0, tref, trst, sb_on=None, sb_off=None, pm_t=None):
    c = Check(case)
    hi = _level(tab)
    time = column(tab, "time")
    end = time[-1]
    cal_fail = column(tab, "v(cal_fail)")
    lock = column(tab, "v(lock)")
    if case in ("cold16", "cold20", "cold24"):
        c(np.max(cal_fail) < hi, "cal_fail stays low")
        c(_at(tab, "v(lock)", end) > hi, "lock high at the end")
        tl = _locked_after(tab, t0, tref, trst)
        c(tl is not None and tl <= 10e-6, "phase locked within 10 us of the reset's release",
          "never" if tl is None else f"{tl * 1e6:.3f} us")
        c(_at(tab, "v(en_dco)", end) > hi and _at(tab, "v(en_div)", end) > hi,
          "ring and dividers on at the end")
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
        return c
    if case == "calfail":
        rise = np.nonzero(cal_fail > hi)[0]
        c(rise.size > 0, "cal_fail rises")
        if rise.size:
            c(np.min(cal_fail[rise[0]:]) > hi, "cal_fail stays high once risen")
        c(_at(tab, "v(en_dco)", end) < hi and _at(tab, "v(en_div)", end) < hi,
          "ring and dividers off at the end (the safe state)")
        c(np.max(lock) < hi, "lock never high")
        return c
    raise ModelError(f"unknown case {case!r}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.logiccheck")
    p.add_argument("case")
    p.add_argument("--table", required=True)
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--tref", type=float, required=True)
    p.add_argument("--trst", type=float, required=True)
    p.add_argument("--sb-on", type=float)
    p.add_argument("--sb-off", type=float)
    p.add_argument("--pm-t", type=float)
    a = p.parse_args(argv)
    try:
        c = run_case(a.case, read_wrdata(a.table), a.t0, a.tref, a.trst, a.sb_on, a.sb_off, a.pm_t)
    except (ModelError, WaveError, OSError) as exc:
        print(f"measure.logiccheck: {exc}", file=sys.stderr)
        return 1
    print(f"checks = {c.n}")
    print(f"failures = {c.fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
