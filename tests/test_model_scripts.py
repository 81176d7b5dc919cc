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


def test_run_model_garbled_parameters_fail(tmp_path):
    par = tmp_path / "bad.par"
    par.write_text("kdco = 1.5e6\nthis line has no value\n")
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "-par", par)
    assert r.returncode != 0 and "can't parse" in r.stderr
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "kdco=fast")
    assert r.returncode != 0 and "not a number" in r.stderr
    r = _tcl(ROOT / "model" / "run_model.tcl", "-out", tmp_path, "-par", tmp_path / "none.par")
    assert r.returncode != 0
