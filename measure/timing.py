# ============================================================================
# timing.py: cycle counts and edge order
# ============================================================================

import numpy as np


def settle_cycles(values, tolerance, final=None):
    """Cycles until values stay within tolerance of final (the mean of the last three by default)."""
    values = np.asarray(values, float)
    if values.size < 4:
        raise ValueError("need at least four cycles")
    final = values[-3:].mean() if final is None else final
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


def order_margin(earlier, later):
    """Least time from each later edge back to the nearest earlier edge.

    Edges of one phase end lie within a few ns of each other, against a
    100 ns cycle, so the nearest edge is the one of the same phase end. A
    negative margin means the order was broken.
    """
    earlier, later = np.sort(np.asarray(earlier, float)), np.sort(np.asarray(later, float))
    if earlier.size == 0 or later.size == 0:
        raise ValueError("no edges to compare")
    nearest = earlier[np.argmin(np.abs(later[:, None] - earlier[None, :]), axis=1)]
    return float(np.min(later - nearest))


def lead_margin(first, second):
    """Least time from each first edge forward to the nearest second edge."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise ValueError("no edges to compare")
    nearest = second[np.argmin(np.abs(first[:, None] - second[None, :]), axis=1)]
    return float(np.min(nearest - first))


def largest_shift(reference, values):
    """Largest absolute difference of values from the mean of reference."""
    reference, values = np.asarray(reference, float), np.asarray(values, float)
    if reference.size == 0 or values.size == 0:
        raise ValueError("no cycles to compare")
    return float(np.max(np.abs(values - reference.mean())))
