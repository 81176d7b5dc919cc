"""The lock plot: a PNG of about 800 x 500 from a synthetic run; a table without v(ref) fails."""
import struct

import numpy as np
import pytest

from measure.plot_lock import main

import clocks  # tests/clocks.py

P = 10e-9
TR = 80e-12


def clock(t, rises, lo=0.0, hi=1.2):
    return clocks.clock(t, rises, P, TR, lo, hi)


def write_run(path, names=("time", "v(ref)", "v(fb)", "fine")):
    n = 45
    ref = 2e-9 + P * np.arange(n)
    fb = ref + 40e-12 + 100e-12 * 0.8 ** np.arange(n)
    t = np.arange(0.0, ref[-1] + 8e-9, 13e-12)
    code = np.interp(t, ref, 120 + np.round(20 * 0.8 ** np.arange(n)))
    cols = {"time": t, "v(ref)": clock(t, ref), "v(fb)": clock(t, fb), "fine": code}
    np.savetxt(path, np.column_stack([cols[k] for k in names]), fmt="%.12e",
               header=" ".join(names), comments="")


def png_size(path):
    with open(path, "rb") as fh:
        head = fh.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.mark.parametrize("names", [("time", "v(ref)", "v(fb)", "fine"),
                                   ("time", "v(ref)", "v(fb)")])
def test_writes_a_png(tmp_path, names):
    tab, out = tmp_path / "run.txt", tmp_path / "lock.png"
    write_run(tab, names)
    assert main([str(tab), str(out), "--centre-ps", "40", "--step-ps", "15"]) == 0
    w, h = png_size(out)
    assert (w, h) == (800, 500)


def test_fails_without_ref(tmp_path):
    tab, out = tmp_path / "run.txt", tmp_path / "lock.png"
    write_run(tab, ("time", "v(fb)", "fine"))
    assert main([str(tab), str(out), "--step-ps", "15"]) == 1
    assert not out.exists()


def test_fails_on_a_named_code_that_is_absent(tmp_path):
    tab, out = tmp_path / "run.txt", tmp_path / "lock.png"
    write_run(tab, ("time", "v(ref)", "v(fb)"))
    assert main([str(tab), str(out), "--code", "v(fine)"]) == 1
    assert not out.exists()


def test_fails_on_a_bad_step(tmp_path):
    tab, out = tmp_path / "run.txt", tmp_path / "lock.png"
    write_run(tab)
    assert main([str(tab), str(out), "--step-ps", "0"]) == 1
    assert not out.exists()
