# ============================================================================
# waves.py: read wrdata tables written by the benches
# ============================================================================

import numpy as np


class WaveError(ValueError):
    """A table that is missing, empty or not in the expected form."""


def read_table(path, names):
    """Columns of an ngspice wrdata file with wr_vecnames and wr_singlescale set."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise WaveError(f"{path} holds no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    keys = [key.lower() for key in header]
    table = {}
    for name in names:
        if name.lower() not in keys:
            raise WaveError(f"{path} has no column {name} (it has {' '.join(header)})")
        table[name] = data[:, keys.index(name.lower())]
    time = table.get(names[0])
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: the first column does not rise")
    return table


def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction +1 rising, -1 falling."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    """Values interpolated at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sampling time lies outside the record")
    return np.interp(at, time, values)
