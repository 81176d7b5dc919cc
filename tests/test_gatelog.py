"""Known answers for measure.gatelog, the reader of the logic's Icarus logs on gates: a passing
and a failing log of each kind, and logs that are missing, empty, cut short or garbled, which
must fail."""
import pytest

from measure import gatelog

PASS = ("ok   case 1 band: 2.000\nok   case 1 preset: 169.000\n"
        "checks = 13 failures = 0\njetrelock_cal_tb.sv:111: $finish called at 120000 (1ps)\n")
FAILING = ("FAIL BAND_PRE: got 3 (0x3), want 5 (0x5)\n"
           "FAIL nsel output: got 1 (0x1), want 0 (0x0)\n"
           "checks = 30 failures = 2\n"
           "FATAL: jetrelock_regs_tb.sv:55: register bench: 2 failures\n")
RESET_PASS = "outputs_checked = 126\nunknown_outputs = 0\n"
RESET_FAIL = ("FAIL in reset, before any clock edge: 3 unknown output bits\n"
              "outputs_checked = 126\nunknown_outputs = 3\nFATAL: reset test: 1 failures\n")


def _log(tmp_path, text, name="x.log"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_bench_pass_and_fail(tmp_path, capsys):
    assert gatelog.read_bench(_log(tmp_path, PASS)) == (13, [])
    assert gatelog.main(["bench", "--log", _log(tmp_path, PASS), "--name", "calibrate"]) == 0
    out = capsys.readouterr().out
    assert "ok calibrate: 13 checks, 0 failures" in out and "failures = 0" in out
    checks, lines = gatelog.read_bench(_log(tmp_path, FAILING))
    assert checks == 30 and len(lines) == 2 and lines[0].startswith("BAND_PRE")
    assert gatelog.main(["bench", "--log", _log(tmp_path, FAILING), "--name", "registers"]) == 0
    out = capsys.readouterr().out
    assert "FAIL registers: BAND_PRE" in out and "failures = 2" in out and "checks = 30" in out


@pytest.mark.parametrize("text", [
    "",                                                     # empty
    "ok   case 1 band: 2.000\n",                            # cut short: no counts
    PASS + "checks = 13 failures = 0\n",                    # counts twice
    PASS.replace("failures = 0", "failures = none"),        # not a number
    FAILING.replace("failures = 2", "failures = 1"),        # count and FAIL lines disagree
    "FAIL x: got 1\nchecks = 0 failures = 1\n",             # more failures than checks
])
def test_bench_garbled_fails(tmp_path, text):
    path = _log(tmp_path, text)
    with pytest.raises(gatelog.LogError):
        gatelog.read_bench(path)
    assert gatelog.main(["bench", "--log", path, "--name", "c"]) == 1


def test_missing_log_fails(tmp_path):
    path = str(tmp_path / "none.log")
    with pytest.raises(gatelog.LogError):
        gatelog.read_bench(path)
    assert gatelog.main(["reset", "--log", path, "--name", "reset"]) == 1


def test_reset_pass_fail_and_garbled(tmp_path, capsys):
    assert gatelog.read_reset(_log(tmp_path, RESET_PASS)) == (126, 0, [])
    assert gatelog.main(["reset", "--log", _log(tmp_path, RESET_FAIL), "--name", "reset"]) == 0
    out = capsys.readouterr().out
    assert "FAIL reset: in reset" in out and "failures = 1" in out
    # unknown bits with no FAIL line still fail the case
    assert gatelog.main(["reset", "--log", _log(tmp_path, "outputs_checked = 126\nunknown_outputs = 2\n"),
                         "--name", "reset"]) == 0
    assert "failures = 1" in capsys.readouterr().out
    for bad in ["outputs_checked = 63\nunknown_outputs = 0\n",       # one instance's bits only
                "outputs_checked = 126\n",                            # no unknown count
                RESET_PASS.replace("126", "x")]:
        with pytest.raises(gatelog.LogError):
            gatelog.read_reset(_log(tmp_path, bad))


def test_compare_equal_differing_and_missing(tmp_path, capsys):
    rtl = _log(tmp_path, PASS, "rtl.log")
    assert gatelog.compare(rtl, _log(tmp_path, PASS, "g.log")) is None
    assert gatelog.main(["compare", "--rtl", rtl, "--log", _log(tmp_path, PASS, "g.log"),
                         "--name", "calibrate"]) == 0
    out = capsys.readouterr().out
    assert "ok calibrate: the gates' log equals the RTL's (4 lines)" in out and "failures = 0" in out
    # one value moved: line 2
    moved = PASS.replace("169.000", "170.000")
    assert gatelog.compare(rtl, _log(tmp_path, moved, "m.log"))[0] == 2
    assert gatelog.main(["compare", "--rtl", rtl, "--log", _log(tmp_path, moved, "m.log"),
                         "--name", "calibrate"]) == 0
    out = capsys.readouterr().out
    assert "FAIL calibrate: gates against RTL, line 2" in out and "failures = 1" in out
    # the gates' log ends after its counts, without the simulator's last line, or is longer:
    # a difference, in both orders
    short = "".join(PASS.splitlines(True)[:3])
    assert gatelog.compare(rtl, _log(tmp_path, short, "s.log")) == (4, PASS.splitlines()[3], "(end of log)")
    assert gatelog.compare(_log(tmp_path, short, "s.log"), rtl)[2] == PASS.splitlines()[3]
    # a missing log, or no --rtl: fails
    assert gatelog.main(["compare", "--rtl", str(tmp_path / "none.log"), "--log", rtl, "--name", "c"]) == 1
    assert gatelog.main(["compare", "--log", rtl, "--name", "c"]) == 1


def test_compare_logs_cut_before_their_counts_fail(tmp_path, capsys):
    cut = "".join(PASS.splitlines(True)[:2])            # no `checks = ... failures = ...` line
    a, b = _log(tmp_path, cut, "a.log"), _log(tmp_path, cut, "b.log")
    with pytest.raises(gatelog.LogError):
        gatelog.compare(a, b)                           # equal, but neither finished
    assert gatelog.main(["compare", "--rtl", a, "--log", b, "--name", "calibrate"]) == 1
    assert capsys.readouterr().out == ""
    # one log cut, the other whole: fails in both orders
    whole = _log(tmp_path, PASS, "w.log")
    for x, y in ((whole, a), (a, whole)):
        with pytest.raises(gatelog.LogError):
            gatelog.compare(x, y)
    # the reset test's and the corner bench's counts end their logs; one of the pair missing fails
    assert gatelog.log_counts(_log(tmp_path, RESET_PASS, "r.log")) == "reset"
    with pytest.raises(gatelog.LogError):
        gatelog.log_counts(_log(tmp_path, "outputs_checked = 126\n", "r1.log"))
    corner = "corner: band 3 preset 140 D 40 ratio 256 registers 1 2 3 4 in use 1 2 3 4 cal_fail 0 cycles 812\n"
    assert gatelog.log_counts(_log(tmp_path, corner, "c.log")) == "corner"
    # counts twice, or two kinds' counts: garbled
    for bad in (PASS + "checks = 13 failures = 0\n", PASS + RESET_PASS):
        with pytest.raises(gatelog.LogError):
            gatelog.log_counts(_log(tmp_path, bad, "g.log"))


def test_compare_catches_an_output_trace_that_differs(tmp_path):
    # benches/logic_gates.tcl's trace lines (one a clock edge) come before the counts: one
    # output bit that differs in one cycle fails the comparison, with the summary lines equal
    trace = ("trace 13217 dut 100 000000000000001 0001 1 0 01 0 0 0 00000000\n"
             "trace 18217 dut 100 000000000000011 0001 1 0 01 0 0 0 00000000\n")
    rtl = _log(tmp_path, trace + PASS, "rtl.log")
    assert gatelog.compare(rtl, _log(tmp_path, trace + PASS, "g.log")) is None
    other = trace.replace("000000000000011 0001 1", "000000000000111 0001 1")
    assert gatelog.compare(rtl, _log(tmp_path, other + PASS, "o.log"))[0] == 2
    unknown = trace.replace("0001 1 0 01", "0001 1 x 01", 1)
    assert gatelog.compare(rtl, _log(tmp_path, unknown + PASS, "u.log"))[0] == 1
