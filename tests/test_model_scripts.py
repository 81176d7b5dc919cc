"""The model's build and run scripts refuse bad input before building anything."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _tcl(*args):
    return subprocess.run(["tclsh", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, timeout=60)


def test_cosim_unknown_parameter_fails(tmp_path):
    r = _tcl(ROOT / "model" / "cosim.tcl", "-out", tmp_path, "KP_BOGUS=3")
    assert r.returncode != 0 and "no parameter KP_BOGUS" in r.stderr


def test_cosim_needs_out_and_numbers(tmp_path):
    assert _tcl(ROOT / "model" / "cosim.tcl").returncode != 0
    r = _tcl(ROOT / "model" / "cosim.tcl", "-out", tmp_path, "-edge", "fast")
    assert r.returncode != 0


def test_cosim_drive_is_level_or_inverter(tmp_path):
    r = _tcl(ROOT / "model" / "cosim.tcl", "-out", tmp_path, "-drive", "buffer")
    assert r.returncode == 2 and "-drive must be level or inverter" in r.stderr


def test_run_model_garbled_parameters_fail(tmp_path):
    par = tmp_path / "bad.par"
    par.write_text("kdco = 1.5e6\nthis line has no value\n")
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "-par", par)
    assert r.returncode != 0 and "can't parse" in r.stderr
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "kdco=fast")
    assert r.returncode != 0 and "not a number" in r.stderr
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "-par", tmp_path / "none.par")
    assert r.returncode != 0


def test_run_model_tdc_transitions_all_or_none_and_rising(tmp_path):
    rm = ROOT / "model" / "run_model.tcl"
    r = _tcl(rm, "-out", tmp_path, "tq1=-60e-12", "tq2=-40e-12")
    assert r.returncode != 0 and "2 of tq1 .. tq7" in r.stderr
    tqs = [f"tq{k}={v}e-12" for k, v in enumerate((-60, -40, -20, 0, 20, 45, 40), start=1)]
    r = _tcl(rm, "-out", tmp_path, *tqs)
    assert r.returncode != 0 and "do not rise" in r.stderr
    # the former detector delay is no parameter any more; a resolve time must be positive
    r = _tcl(rm, "-out", tmp_path, "tdet=1e-9")
    assert r.returncode != 0 and "unknown parameter tdet" in r.stderr
    r = _tcl(rm, "-out", tmp_path, "tres_bb=0")
    assert r.returncode != 0 and "tres_bb" in r.stderr
    # the BB-PFD's reset: its delay and width must be positive, and a resolve time must leave
    # room for the model's ordering of its flops
    r = _tcl(rm, "-out", tmp_path, "trst_bb=0")
    assert r.returncode != 0 and "trst_bb" in r.stderr
    r = _tcl(rm, "-out", tmp_path, "twrst_bb=-1e-10")
    assert r.returncode != 0 and "twrst_bb" in r.stderr
    r = _tcl(rm, "-out", tmp_path, "tres_bb=5e-12")
    assert r.returncode != 0 and "must exceed 10 ps" in r.stderr


def test_design_par_refuses_a_run_without_every_key(tmp_path):
    dp = ROOT / "model" / "design_par.tcl"
    blk = tmp_path / "run" / "spec" / "model" / "tt" / "blocks"
    blk.mkdir(parents=True)
    (blk / "blocks.par").write_text("step = 2e-11 ;# s\ncentre = 1e-12\n")
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                          cwd=ROOT).stdout.strip()
    r = _tcl(dp, "-run", tmp_path / "run", "-corner", "tt", "-commit", head, "-date", "2026-12-20")
    assert r.returncode != 0 and "has no tq1" in r.stderr
    r = _tcl(dp, "-run", tmp_path / "run", "-corner", "tt", "-commit", "nosuchcommit",
             "-date", "2026-12-20")
    assert r.returncode != 0 and "not a commit" in r.stderr
    (blk / "blocks.par").write_text("step = fast\n")
    r = _tcl(dp, "-run", tmp_path / "run", "-corner", "tt", "-commit", head, "-date", "2026-12-20")
    assert r.returncode != 0 and "can't parse" in r.stderr
