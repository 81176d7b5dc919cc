"""The logic's reset test in Icarus: every output known after reset, presets loaded."""
import re


def test_rtl_reset_icarus(icarus):
    run = icarus("jetrelock_reset_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout
    checked = re.search(r"^outputs_checked = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    assert checked and unknown, run.stdout
    assert int(checked.group(1)) == 126 and int(unknown.group(1)) == 0
