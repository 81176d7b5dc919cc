"""Plot of a loop run: phase error per reference cycle, and the logic's fine code if recorded.

    python3 -m measure.plot_lock TABLE OUT.png [--centre-ps X --step-ps Y] [--code VECTOR]
                                 [--t-start-ns T]

TABLE is a wrdata table with the vectors time, v(ref) and v(fb) (names may be changed with --ref
and --fb). The upper panel is the phase error of each compared reference cycle (the conventions
of measure.loop: cycle 1 is the first compared edge, positive means the feedback is late), in TDC
steps with the +-2 step band when --step-ps is given, in ps otherwise. The lower panel is the
fine code against the same cycle axis, drawn when the table holds the vector named by --code
(default: the first of "fine", "v(fine)" that the table holds); a --code that the table lacks
fails. Any unreadable table, missing ref or fb, or too few edges fails with exit status 1 and
writes no picture.
"""
import argparse
import sys

import numpy as np

from measure.loop import phase_errors, table_edges
from measure.wave import column, read_wrdata

DEFAULT_CODES = ("fine", "v(fine)")


def plot(table, out, centre_ps=0.0, step_ps=None, code=None, ref="v(ref)", fb="v(fb)",
         period_s=10e-9, band_steps=2.0, t_start=None):
    """Draw the picture of `table` (a read_wrdata dict) to `out`; returns the errors in seconds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if step_ps is not None and not (np.isfinite(step_ps) and step_ps > 0):
        raise ValueError(f"step {step_ps!r} ps must be a finite number > 0")
    ref_e, fb_e, t_end = table_edges(table, ref, fb)
    err = phase_errors(ref_e, fb_e, centre_ps * 1e-12, period_s, t_start=t_start, t_end=t_end)
    cyc = np.arange(1, err.size + 1)
    if code is None:
        code = next((c for c in DEFAULT_CODES if c in table), None)
        code_v = None if code is None else column(table, code)
    else:
        code_v = column(table, code)

    rows = 2 if code_v is not None else 1
    fig, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    ax = axes[0, 0]
    if step_ps is not None:
        y = err / (step_ps * 1e-12)
        ax.axhspan(-band_steps, band_steps, color="tab:green", alpha=0.15,
                   label=f"+-{band_steps:g} TDC steps")
        ax.set_ylabel(f"phase error (TDC steps of {step_ps:g} ps)")
    else:
        y = err * 1e12
        ax.set_ylabel("phase error (ps; no TDC step given)")
    ax.plot(cyc, y, "o-", ms=3, lw=1, label="t(fb) - t(ref) - centre")
    ax.axhline(0.0, color="k", lw=0.5)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right", fontsize=8)
    ax.set_title(f"phase error per reference cycle, centre {centre_ps:g} ps")
    if code_v is not None:
        t = column(table, "time")
        # Same axis as the upper panel: cycle k sits at the k-th compared reference edge.
        first = ref_e[0] if t_start is None else ref_e[ref_e >= t_start][0]
        x = 1.0 + (t - first) / period_s
        keep = x >= 0.5
        axc = axes[1, 0]
        axc.plot(x[keep], code_v[keep], lw=1, color="tab:orange")
        axc.set_ylabel(f"fine code ({code})")
        axc.grid(True, alpha=0.3)
    axes[-1, 0].set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(out, format="png")
    plt.close(fig)
    return err


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.plot_lock",
                                 description="Plot the phase error of a loop run.")
    ap.add_argument("table")
    ap.add_argument("out")
    ap.add_argument("--centre-ps", type=float, default=0.0)
    ap.add_argument("--step-ps", type=float, default=None)
    ap.add_argument("--code", default=None, help="vector holding the fine code")
    ap.add_argument("--ref", default="v(ref)")
    ap.add_argument("--fb", default="v(fb)")
    ap.add_argument("--t-start-ns", type=float, default=None,
                    help="the loop starts here; earlier reference edges are not compared")
    a = ap.parse_args(argv)
    try:
        t_start = None if a.t_start_ns is None else a.t_start_ns * 1e-9
        err = plot(read_wrdata(a.table), a.out, a.centre_ps, a.step_ps, a.code, a.ref, a.fb,
                   t_start=t_start)
    except (OSError, ValueError) as exc:
        print(f"measure.plot_lock: {exc}", file=sys.stderr)
        return 1
    print(f"measure.plot_lock: {err.size} cycles drawn to {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
