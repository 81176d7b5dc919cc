"""The logic's open-loop unit bench in Icarus: decoder, first update, modulator, registers, lock."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_rtl_unit_icarus(tmp_path):
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    assert srcs, "no RTL sources"
    vvp = tmp_path / "unit.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *srcs,
                    str(ROOT / "tb" / "jetrelock_unit_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    m = re.search(r"^checks = (\d+) failures = (\d+)$", run.stdout, re.M)
    assert m, run.stdout
    assert int(m.group(1)) == 22 and int(m.group(2)) == 0, run.stdout
