"""Known answers for the logic bench's corner checks (measure.logiccheck): the model's parameter
files, the band the sequencer's rule takes, and the corner bench's line against the trim's
arithmetic."""
import numpy as np
import pytest

from measure import logiccheck, loopsim, model
from tests.test_model_figures import T0, TREF, _table

# a band table at 2.0 GHz: band 2 at 1.90 GHz (0.10 below), band 3 at 2.20 (0.20 above)
PAR = ("fb0 = 1.25e9\nfb1 = 1.59e9\nfb2 = 1.90e9\nfb3 = 2.20e9\nfb4 = 2.48e9\nfb5 = 2.76e9\n"
       "fb6 = 3.01e9\nfb7 = 3.25e9\n" + "".join(f"kb{b} = 1.5e6 ;# Hz/LSB\n" for b in range(8)))


def _par(tmp_path, text=PAR, name="p.par"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_read_par_order_and_garbled(tmp_path):
    a = _par(tmp_path)
    b = _par(tmp_path, "# a later file\nfb2 = 1.95e9   ;# moved\n", "b.par")
    par = logiccheck.read_par([a, b])
    assert par["fb2"] == 1.95e9 and par["fb3"] == 2.20e9 and par["kb7"] == 1.5e6
    with pytest.raises(model.ModelError):
        logiccheck.read_par([_par(tmp_path, PAR + "fb1 1.6e9\n", "g.par")])    # no '='
    with pytest.raises(model.ModelError):
        logiccheck.read_par([_par(tmp_path, PAR + "fb1 = fast\n", "h.par")])   # no number
    with pytest.raises(model.ModelError):
        logiccheck.read_par([str(tmp_path / "missing.par")])
    with pytest.raises(model.ModelError):
        logiccheck.read_par([_par(tmp_path, PAR.replace("fb5 = 2.76e9\n", ""), "i.par")])


def test_expected_bands_nearer_tie_and_preset_step(tmp_path):
    par = logiccheck.read_par([_par(tmp_path)])
    assert logiccheck.expected_bands(par, 2.0e9) == [2]          # 0.10 below against 0.20 above
    # the other way round: band 3 nearer
    par2 = dict(par, fb2=1.80e9, fb3=2.05e9)
    assert logiccheck.expected_bands(par2, 2.0e9) == [3]
    # within 1.5 counts of a tie (64 x 0.05 / 2.0 = 1.6 counts each side: not a tie; 0.04: tie)
    par3 = dict(par, fb2=1.96e9, fb3=2.04e9)
    assert logiccheck.expected_bands(par3, 2.0e9) == [2, 3]
    # band 2 nearer but its fine range does not reach: preset 128 + 0.15 GHz / 0.5 MHz = 428
    # above 247, the band moves up once
    par4 = dict(par, fb2=1.85e9, fb3=2.16e9, kb2=0.5e6)
    assert logiccheck.expected_bands(par4, 2.0e9) == [3]
    # every band above the target: band 0
    par5 = {**par, **{f"fb{b}": 2.1e9 + 0.1e9 * b for b in range(8)}}
    assert logiccheck.expected_bands(par5, 2.0e9) == [0]


def _line(band=2, preset=194, d=None, used=None, cal_fail=0):
    rtl = loopsim.rtl_params()
    regs = [rtl[k] for k in loopsim.GAIN_NAMES]
    d = loopsim.trim_count(1.5e6, 20, 1e8, rtl["TRIM_M"], f_lo=1.90e9 - 96 * 1.5e6) if d is None else d
    t = loopsim.trimmed_gains(d)
    used = [t[k] for k in loopsim.GAIN_NAMES] if used is None else used
    return (f"corner: band {band} preset {preset} D {d} ratio {t['ratio']} registers "
            + " ".join(map(str, regs)) + " in use " + " ".join(map(str, used))
            + f" cal_fail {cal_fail} cycles 542\n")


def test_check_corner_pass_and_each_fault(tmp_path, capsys):
    par = logiccheck.read_par([_par(tmp_path)])
    # D at 1.5 MHz/LSB, N = 20: 2 x 128 x 192 x 1.5 / 2000 = 36.9: 37; preset 128 + 66.7 = 194.7
    c = logiccheck.check_corner(_line(), par, 20)
    assert c.fails == 0 and c.n == 6
    assert logiccheck.check_corner(_line(band=3), par, 20).fails == 2   # band, and its preset
    assert logiccheck.check_corner(_line(d=40), par, 20).fails >= 1       # D 3 off
    assert logiccheck.check_corner(_line(preset=150), par, 20).fails == 1
    bad = [loopsim.trimmed_gains(37)[k] for k in loopsim.GAIN_NAMES]
    bad[3] += 1
    assert logiccheck.check_corner(_line(used=bad), par, 20).fails == 1   # one gain one off
    assert logiccheck.check_corner(_line(cal_fail=1), par, 20).fails == 1
    with pytest.raises(model.ModelError):
        logiccheck.check_corner("no line here\n", par, 20)
    with pytest.raises(model.ModelError):
        logiccheck.check_corner("corner: band 2 preset x\n", par, 20)


def test_cold_case_checks_the_band(tmp_path):
    par = logiccheck.read_par([_par(tmp_path)])
    t = np.linspace(0, 3e-6, 3001)
    perr = np.where(t < 1e-6, 10.0, 0.2)
    good = model.read_wrdata(_table(tmp_path / "g.txt", t, perr=perr, band=2.0, lock=1.2,
                                    en_div=1.2))
    c = logiccheck.run_case("cold20", good, T0, TREF, 1e-9, par=par)
    assert c.fails == 0 and c.n == 5
    wrong = model.read_wrdata(_table(tmp_path / "w.txt", t, perr=perr, band=3.0, lock=1.2,
                                     en_div=1.2))
    assert logiccheck.run_case("cold20", wrong, T0, TREF, 1e-9, par=par).fails == 1


def test_read_table_as_read_wrdata_and_its_failures(tmp_path):
    good = tmp_path / "t.txt"
    good.write_text(" time v(perr) v(lock)\n 0.0e+00 1.5e-10 0\n\n 1.0e-08 -2.5e-11 1.2\n")
    a, b = model.read_wrdata(str(good)), logiccheck.read_table(str(good))
    assert list(a) == list(b) == ["time", "v(perr)", "v(lock)"]
    for k in a:
        assert np.array_equal(a[k], b[k])
    assert b["v(perr)"][1] == -2.5e-11 and b["v(lock)"][1] == 1.2
    bad = {
        "width.txt": " time v(x)\n 0 1\n 1 2 3\n",
        "word.txt": " time v(x)\n 0 1\n 1 high\n",
        "nan.txt": " time v(x)\n 0 1\n 1 nan\n",
        "inf.txt": " time v(x)\n 0 inf\n",
        "nohead.txt": " 0 1\n 1 2\n",
        "twice.txt": " time v(x) v(x)\n 0 1 2\n",
        "norows.txt": " time v(x)\n",
        "empty.txt": "",
        "hash.txt": " time v(x)\n 0 1 # note\n",
    }
    for name, text in bad.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(model.WaveError):
            logiccheck.read_table(str(tmp_path / name))
    (tmp_path / "bytes.txt").write_bytes(b" time v(x)\n 0 \xb51\n")
    with pytest.raises(model.WaveError):
        logiccheck.read_table(str(tmp_path / "bytes.txt"))
    with pytest.raises(OSError):
        logiccheck.read_table(str(tmp_path / "missing.txt"))


def test_figure_lines_known_times(tmp_path, capsys):
    # locked from the edge at 1.003 us (1.002 us after a release at 1 ns), lock flag from 0.8 us
    t = np.linspace(0, 3e-6, 3001)
    tab = model.read_wrdata(_table(tmp_path / "c.txt", t, perr=np.where(t < 1e-6, 10.0, 0.2),
                                   band=2.0, lock=np.where(t >= 0.8e-6, 1.2, 0.0), en_div=1.2))
    capsys.readouterr()
    assert logiccheck.run_case("cold20", tab, T0, TREF, 1e-9).fails == 0
    out = capsys.readouterr().out
    assert ("# cold20: phase locked 1.002 us after the reset's release, lock high from 0.800 us,"
            " band 2.00 at the end, run to 3.000 us") in out
    # cal_fail from 1.5 us with the ring off from then; one that falls again fails its check
    on = np.where(t >= 1.5e-6, 1.2, 0.0)
    tab = model.read_wrdata(_table(tmp_path / "f.txt", t, cal_fail=on, en_dco=1.2 - on))
    assert logiccheck.run_case("calfail", tab, T0, TREF, 1e-9).fails == 0
    assert ("# calfail: cal_fail high from 1.500 us, the ring off from 1.500 us, run to 3.000 us"
            in capsys.readouterr().out)
    blip = np.where((t >= 1.5e-6) & (t < 2e-6), 1.2, 0.0)
    tab = model.read_wrdata(_table(tmp_path / "g.txt", t, cal_fail=blip, en_dco=1.2 - on))
    assert logiccheck.run_case("calfail", tab, T0, TREF, 1e-9).fails == 1
