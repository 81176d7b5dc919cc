"""Reads the Icarus logs of the logic's benches run on gates (benches/logic_gates.tcl).

Three commands:
  bench  a self-checking bench (tb/jetrelock_regs_tb.sv, _unit_, _cal_): one line
         `checks = N failures = M`, and one `FAIL ...` line per failed check. The case passes
         with M = 0; M must equal the count of FAIL check lines (a log whose FAIL lines and
         count disagree is garbled).
  reset  the reset test (tb/jetrelock_reset_tb.sv): `outputs_checked = N` and
         `unknown_outputs = M` lines; each FAIL line is a failure, and so is any unknown output
         bit; N must be the 126 output bits of its two instances.
  compare  the same bench's log from the RTL and from gates (same stimulus, same plusargs):
         the two must be equal line for line (every printed value, each check's outcome, the
         time the bench ends, and the outputs' trace that benches/logic_gates.tcl adds, a
         `trace` line at each edge of clk); the first line that differs is printed, a mismatch
         between the RTL and the netlist. Each log must end its run with its count lines (a bench's
         `checks = N failures = M`, the reset test's two counts, the corner bench's
         `corner: band ...` line), once: two logs cut alike before them fail.
Any: a missing or empty log, a count line missing, given twice or not a number, a log that
stops before its counts (the simulator ended without them) fails: the command exits 1, since a
check that can't run is never a pass. Prints `ok NAME: ...` or `FAIL NAME: ...` lines, then
`checks = N` and `failures = M`.
"""
import argparse
import re
import sys

RESET_BITS = 126    # 63 output bits of each of the reset test's two instances


class LogError(Exception):
    pass


def _read(path):
    try:
        text = open(path, errors="replace").read()
    except OSError as exc:
        raise LogError(f"can't read {path}: {exc}") from exc
    if not text.strip():
        raise LogError(f"{path} is empty")
    return text


def _one(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise LogError(f"{len(found)} lines of {what} (one wanted)")
    return found[0]


# a failed check of the benches (their expect tasks): `FAIL <what>: ...`; the simulator's own
# $fatal line is not a check
_FAIL = re.compile(r"^FAIL (.*)$", re.M)


def read_bench(path):
    """(checks, [FAIL lines]) of a self-checking bench's log."""
    text = _read(path)
    checks, fails = _one(text, r"^checks = (\d+) failures = (\d+)\s*$", "`checks = N failures = M`")
    checks, fails = int(checks), int(fails)
    lines = _FAIL.findall(text)
    if len(lines) != fails:
        raise LogError(f"the count says {fails} failures, the log has {len(lines)} FAIL lines")
    if checks == 0 or fails > checks:
        raise LogError(f"{checks} checks, {fails} failures: not a bench's count")
    return checks, lines


def read_reset(path):
    """(outputs checked, largest count of unknown bits, [FAIL lines]) of the reset test's log."""
    text = _read(path)
    n = int(_one(text, r"^outputs_checked = (\d+)\s*$", "`outputs_checked = N`"))
    unk = int(_one(text, r"^unknown_outputs = (\d+)\s*$", "`unknown_outputs = M`"))
    if n != RESET_BITS:
        raise LogError(f"{n} output bits checked, {RESET_BITS} wanted")
    return n, unk, _FAIL.findall(text)


# the count lines that end a finished log, by the kind of bench that printed it: the
# self-checking benches' `checks = N failures = M`, the reset test's two counts, the corner
# bench's one result line (tb/jetrelock_corner_tb.sv, read by measure.logiccheck)
_COUNTS = {
    "bench": [r"^checks = \d+ failures = \d+\s*$"],
    "reset": [r"^outputs_checked = \d+\s*$", r"^unknown_outputs = \d+\s*$"],
    "corner": [r"^corner: band \d+ .* cycles \d+\s*$"],
}


def log_counts(path, text=None):
    """The kind of a finished log (bench, reset or corner) by its count lines: each of that
    kind's lines exactly once and no other kind's. A log without them (cut before its counts),
    with a count line twice or with two kinds' counts raises LogError."""
    text = _read(path) if text is None else text
    kinds = []
    for kind, pats in _COUNTS.items():
        found = [len(re.findall(p, text, re.M)) for p in pats]
        if any(found):
            if found != [1] * len(pats):
                raise LogError(f"{path}: {kind} count lines found {found} times (once each wanted)")
            kinds.append(kind)
    if not kinds:
        raise LogError(f"{path} stops before its counts (no count line)")
    if len(kinds) > 1:
        raise LogError(f"{path} has the count lines of {' and '.join(kinds)}")
    return kinds[0]


def compare(rtl_path, gates_path):
    """None if the two logs are equal line for line, else (line number, RTL's line, gates').
    Each log must have its count lines (log_counts): a log cut before them raises LogError,
    even where both are cut alike."""
    ta, tb = _read(rtl_path), _read(gates_path)
    log_counts(rtl_path, ta)
    log_counts(gates_path, tb)
    a = ta.splitlines()
    b = tb.splitlines()
    for i in range(max(len(a), len(b))):
        x = a[i] if i < len(a) else "(end of log)"
        y = b[i] if i < len(b) else "(end of log)"
        if x != y:
            return i + 1, x, y
    return None


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.gatelog")
    p.add_argument("kind", choices=["bench", "reset", "compare"])
    p.add_argument("--log", required=True, help="the log (compare: the gates' log)")
    p.add_argument("--rtl", help="compare: the RTL's log")
    p.add_argument("--name", required=True)
    a = p.parse_args(argv)
    try:
        if a.kind == "compare":
            if not a.rtl:
                raise LogError("compare needs --rtl")
            d = compare(a.rtl, a.log)
            n = len(_read(a.log).splitlines())
            if d is None:
                print(f"ok {a.name}: the gates' log equals the RTL's ({n} lines)")
            else:
                print(f"FAIL {a.name}: gates against RTL, line {d[0]}: RTL '{d[1]}', gates '{d[2]}'")
            print("checks = 1")
            print(f"failures = {0 if d is None else 1}")
            return 0
        if a.kind == "bench":
            checks, lines = read_bench(a.log)
            nfail = len(lines)
        else:
            checks, unk, lines = read_reset(a.log)
            nfail = len(lines) + (1 if unk and not lines else 0)
    except LogError as exc:
        print(f"FAIL {a.name}: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"FAIL {a.name}: {line}")
    if a.kind == "bench":
        print(f"ok {a.name}: {checks} checks, {nfail} failures" if not nfail
              else f"FAIL {a.name}: {checks} checks, {nfail} failures")
    else:
        print(f"{'ok' if not nfail else 'FAIL'} {a.name}: {checks} output bits checked, "
              f"{unk} unknown at the worst check")
    print(f"checks = {checks}")
    print(f"failures = {nfail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
