"""The logic's reset test in Icarus: every output known after reset, presets loaded."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_rtl_reset_icarus(tmp_path):
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    assert srcs, "no RTL sources"
    vvp = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *srcs,
                    str(ROOT / "tb" / "jetrelock_reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout
    checked = re.search(r"^outputs_checked = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    assert checked and unknown, run.stdout
    assert int(checked.group(1)) == 63 and int(unknown.group(1)) == 0
