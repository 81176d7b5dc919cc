"""Shared test helpers: the logic's Icarus benches."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def icarus(tmp_path):
    """Compile rtl/*.sv with tb/NAME.sv in Icarus and run it; returns the finished process."""
    def run(tb_name):
        srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
        assert srcs, "no RTL sources"
        vvp = tmp_path / f"{tb_name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(vvp), *srcs,
                        str(ROOT / "tb" / f"{tb_name}.sv")], check=True)
        return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                              timeout=60)
    return run
