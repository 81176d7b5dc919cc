"""The lock transient at several corners in one picture, from the per-cycle phase-error files
that the loop bench writes (measure.loop --cycles-out for the transistors, measure.model
step --cycles-out for the model from the same start; `cycle value` lines in TDC steps).

    python3 -m measure.plot_corners OUT.png LABEL=TRANSISTOR_FILE[,MODEL_FILE] ...

One line a corner for the transistors (solid) and, where given, its model (dashed), with the
+-2-step band. A file that can't be read (measure.agreement.read_cycles), or no corner given,
fails with exit status 1 and writes no picture.
"""
import sys

from measure.agreement import AgreementError, read_cycles


def plot(out, runs, band_steps=2.0):
    """runs: [(label, {cycle: e}, {cycle: e} or None)]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not runs:
        raise AgreementError("no corner to draw")
    fig, ax = plt.subplots(figsize=(8, 4.5), dpi=100)
    ax.axhspan(-band_steps, band_steps, color="tab:green", alpha=0.15,
               label=f"+-{band_steps:g} TDC steps")
    for i, (label, tr, mo) in enumerate(runs):
        color = f"C{i}"
        k = sorted(tr)
        ax.plot(k, [tr[c] for c in k], "o-", ms=3, lw=1, color=color,
                label=f"{label}, transistors")
        if mo:
            k = sorted(mo)
            ax.plot(k, [mo[c] for c in k], "--", lw=1, color=color, label=f"{label}, model")
    ax.axhline(0.0, color="k", lw=0.5)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("phase error (TDC steps)")
    ax.set_title("lock at 2.0 GHz from preset codes 0.3% fast and +100 ps")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(out, format="png")
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m measure.plot_corners OUT.png LABEL=TR[,MODEL] ...", file=sys.stderr)
        return 1
    try:
        runs = []
        for arg in argv[1:]:
            if "=" not in arg:
                raise AgreementError(f"{arg!r}: expected LABEL=FILE[,FILE]")
            label, files = arg.split("=", 1)
            parts = files.split(",")
            if len(parts) > 2 or not parts[0]:
                raise AgreementError(f"{arg!r}: expected LABEL=FILE[,FILE]")
            runs.append((label, read_cycles(parts[0]),
                         read_cycles(parts[1]) if len(parts) == 2 else None))
        plot(argv[0], runs)
    except (AgreementError, OSError, ValueError) as exc:
        print(f"measure.plot_corners: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
