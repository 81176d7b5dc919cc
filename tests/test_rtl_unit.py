"""The logic's open-loop unit bench in Icarus: decoder, first update, modulator, registers, lock."""
import re


def test_rtl_unit_icarus(icarus):
    run = icarus("jetrelock_unit_tb")
    assert run.returncode == 0, run.stdout + run.stderr
    m = re.search(r"^checks = (\d+) failures = (\d+)$", run.stdout, re.M)
    assert m, run.stdout
    assert int(m.group(1)) == 45 and int(m.group(2)) == 0, run.stdout
