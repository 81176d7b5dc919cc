"""Reader for ngspice `wrdata` tables written with `set wr_vecnames` and `set wr_singlescale`.

The first line holds the vector names (the first is the scale, `time`, `frequency` or the swept
source), each following line one value per name. Anything else is an error: a missing file, an
empty table, a row of the wrong width, a token that is not a number, or a NaN.
"""
import math

import numpy as np


class WaveError(ValueError):
    """A wrdata table that can't be read as written."""


def read_wrdata(path):
    """Return an ordered dict-like {name: numpy array} of the table at `path`."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except UnicodeDecodeError as exc:
        raise WaveError(f"{path}: not an ASCII table (byte {exc.object[exc.start]:#04x} "
                        f"at offset {exc.start})") from None
    if not lines:
        raise WaveError(f"{path}: empty table")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveError(f"{path}: first line must hold vector names, got {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector name in {names}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        tok = ln.split()
        if len(tok) != len(names):
            raise WaveError(f"{path}:{k}: {len(tok)} values for {len(names)} names")
        try:
            vals = [float(x) for x in tok]
        except ValueError as exc:
            raise WaveError(f"{path}:{k}: not a number: {ln[:60]!r}") from exc
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise WaveError(f"{path}:{k}: NaN or infinite value")
        rows.append(vals)
    if not rows:
        raise WaveError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, i].copy() for i, name in enumerate(names)}


def column(table, name):
    """One vector of a table, failing plainly where it is missing."""
    try:
        return table[name]
    except KeyError:
        raise WaveError(f"no vector {name!r}; the table has {sorted(table)}") from None


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True
