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


def _nearest(points, edges):
    """For each point, the edge closest to it in time."""
    points, edges = np.asarray(points, float), np.asarray(edges, float)
    if points.size == 0 or edges.size == 0:
        raise ValueError("no edges to compare")
    return edges[np.argmin(np.abs(points[:, None] - edges[None, :]), axis=1)]


def order_margin(earlier, later):
    """Least time from each later edge back to the nearest earlier edge.

    Edges of one phase end lie within a few ns of each other, against a
    100 ns cycle, so the nearest edge is the one of the same phase end. A
    negative margin means the order was broken.
    """
    later = np.asarray(later, float)
    return float(np.min(later - _nearest(later, earlier)))


def lead_margin(first, second):
    """Least time from each first edge forward to the nearest second edge."""
    first = np.asarray(first, float)
    return float(np.min(_nearest(first, second) - first))


def largest_shift(reference, values):
    """Largest absolute difference of values from the mean of reference."""
    reference, values = np.asarray(reference, float), np.asarray(values, float)
    if reference.size == 0 or values.size == 0:
        raise ValueError("no cycles to compare")
    return float(np.max(np.abs(values - reference.mean())))
