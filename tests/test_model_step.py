"""measure.model step: the lock cycle of a run that locks at its last cycle and of one that
never locks are told apart (cycles + 1 and locked = 0 for the latter, as measure.loop has it)."""
import numpy as np

from measure import model

T0, TREF, STEP = 3e-9, 10e-9, 20e-12


def _run(tmp_path, capsys, perr_at_edges):
    # perr held at each cycle's value from just before its edge (k = 0 .. 44)
    t = np.linspace(0, T0 + 45 * TREF, 45 * 40 + 1)
    k = np.clip(np.floor((t - T0 + TREF / 2) / TREF).astype(int), 0, 44)
    p = tmp_path / "step.txt"
    with open(p, "w", encoding="ascii") as fh:
        fh.write(" time v(perr)\n")
        for ti, ki in zip(t, k):
            fh.write(f" {ti:.9e} {perr_at_edges[ki]:.6f}\n")
    rc = model.main(["step", "--table", str(p), "--t0", str(T0), "--tref", str(TREF),
                     "--trst", "1e-9", "--step", str(STEP), "--cycles", "45"])
    return rc, capsys.readouterr().out


def test_step_locks_at_the_last_cycle(tmp_path, capsys):
    e = [5.0] * 44 + [0.5]                      # inside the band from cycle 45 only
    rc, out = _run(tmp_path, capsys, e)
    assert rc == 0
    assert "lock_cycles = 45\n" in out and "locked = 1\n" in out


def test_step_never_locks(tmp_path, capsys):
    e = [0.5] * 44 + [5.0]                      # outside the band at the last cycle
    rc, out = _run(tmp_path, capsys, e)
    assert rc == 0
    assert "lock_cycles = 46\n" in out and "locked = 0\n" in out


def test_step_locks_early(tmp_path, capsys):
    e = [8.0, 4.0, 3.0] + [0.25] * 42           # in the band from cycle 4
    rc, out = _run(tmp_path, capsys, e)
    assert "lock_cycles = 4\n" in out and "locked = 1\n" in out
