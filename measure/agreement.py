"""The model's agreement with the transistors on the closed loop's step response (the
specification's model_agreement row).

Both runs start from the same preset codes, the same frequency offset and the same phase error
at their first compared edge (the loop bench runs the model from the transistor run's start),
and each writes the phase error of every judged cycle, in TDC steps, one `cycle value` line a
cycle (measure.loop --cycles-out, measure.model step --cycles-out; `#` lines are comments):

    model_error_pct = 100 * max_k |e_model[k] - e_transistor[k]| / max_k |e_transistor[k]|

over the cycles both files hold, which must be the same cycles 1 .. n with n >= 15.
Command line: python3 -m measure.agreement TRANSISTOR_FILE MODEL_FILE prints model_error_pct,
the cycle of the largest difference and the transistors' peak; a missing, garbled or
mismatched file exits 1.
"""
import sys

import numpy as np


class AgreementError(ValueError):
    """Two step responses that can't be compared."""


def read_cycles(path):
    """{cycle: error} of a cycles file."""
    out = {}
    with open(path, encoding="ascii") as fh:
        for n, line in enumerate(fh, start=1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            tok = line.split()
            if len(tok) != 2:
                raise AgreementError(f"{path}:{n}: expected 'cycle value', got {line!r}")
            try:
                k, e = int(tok[0]), float(tok[1])
            except ValueError:
                raise AgreementError(f"{path}:{n}: not a cycle and a number: {line!r}") from None
            if not np.isfinite(e) or k in out:
                raise AgreementError(f"{path}:{n}: repeated cycle or non-finite value")
            out[k] = e
    if not out:
        raise AgreementError(f"{path}: no cycles")
    return out


def model_error_pct(tr, mo):
    """(pct, cycle of the largest difference, transistors' peak) of two {cycle: error}."""
    if sorted(tr) != list(range(1, len(tr) + 1)) or sorted(mo) != list(range(1, len(mo) + 1)):
        raise AgreementError("cycles must run 1 .. n without a gap")
    n = min(len(tr), len(mo))
    if n < 15:
        raise AgreementError(f"only {n} cycles in common, at least 15 needed")
    a = np.array([tr[k] for k in range(1, n + 1)])
    b = np.array([mo[k] for k in range(1, n + 1)])
    peak = float(np.max(np.abs(a)))
    if peak <= 0:
        raise AgreementError("the transistors' step response is zero: nothing to compare")
    d = np.abs(b - a)
    i = int(np.argmax(d))
    return 100.0 * float(d[i]) / peak, i + 1, peak


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.agreement TRANSISTOR_FILE MODEL_FILE", file=sys.stderr)
        return 1
    try:
        pct, k, peak = model_error_pct(read_cycles(argv[0]), read_cycles(argv[1]))
    except (AgreementError, OSError) as exc:
        print(f"measure.agreement: {exc}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {pct:.2f}")
    print(f"model_error_cycle = {k}")
    print(f"transistor_peak_steps = {peak:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
