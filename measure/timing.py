# ============================================================================
# timing.py: cycle counts and edge order
# ============================================================================

import numpy as np

from .waves import crossings


def settle_cycles(values, tolerance, final=None):
    """Cycles until values stay within tolerance of final (the mean of the last three by default)."""
    values = np.asarray(values, float)
    if values.size < 4:
        raise ValueError("need at least four cycles")
    final = values[-3:].mean() if final is None else final
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


def cycle_edges(edges, marks, window, required=True):
    """The one edge within window of each mark (NaN where a cycle has none).

    A cycle with two edges is an error (a glitch), and so is a missing edge
    where one is required in every cycle.
    """
    edges, marks = np.asarray(edges, float), np.asarray(marks, float)
    if marks.size == 0:
        raise ValueError("no cycles to align the edges to")
    aligned = np.full(marks.size, np.nan)
    for index, mark in enumerate(marks):
        inside = edges[np.abs(edges - mark) <= window]
        if inside.size > 1:
            raise ValueError(f"{inside.size} edges in the cycle at {mark:.4g} s")
        if inside.size == 1:
            aligned[index] = inside[0]
        elif required:
            raise ValueError(f"no edge in the cycle at {mark:.4g} s")
    return aligned


def order_margin(earlier, later):
    """Least time from each cycle's earlier edge to its later edge; negative if the order broke."""
    gaps = np.asarray(later, float) - np.asarray(earlier, float)
    if not np.any(np.isfinite(gaps)):
        raise ValueError("no cycle holds both edges")
    return float(np.nanmin(gaps))


def power_good(time, supplies):
    """The time at which the last of the supplies first rises through its level.

    supplies holds (values, level) pairs.
    """
    latest = None
    for values, level in supplies:
        rises = crossings(time, values, level, +1)
        if rises.size == 0:
            raise ValueError(f"a supply never reaches {level:.3g} V")
        latest = rises[0] if latest is None else max(latest, rises[0])
    if latest is None:
        raise ValueError("no supplies given")
    return float(latest)


def worst_shift(reference, blocks):
    """Largest shift of any block of cycles from the mean of reference."""
    shifts = [largest_shift(reference, block) for block in blocks]
    if not shifts:
        raise ValueError("no blocks to compare")
    return max(shifts)


def largest_shift(reference, values):
    """Largest absolute difference of values from the mean of reference."""
    reference, values = np.asarray(reference, float), np.asarray(values, float)
    if reference.size == 0 or values.size == 0:
        raise ValueError("no cycles to compare")
    return float(np.max(np.abs(values - reference.mean())))
