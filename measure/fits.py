# ============================================================================
# fits.py: residue and chain transfer errors, offset removed
# ============================================================================

import numpy as np

FULL_SCALE = 1.6


def decisions(high, low):
    """1.5-bit decision d = H + L - 1 from thermometer bits."""
    high, low = np.asarray(high, int), np.asarray(low, int)
    if np.any(high & ~low & 1):
        raise ValueError("a high bit is set without its low bit")
    return high + low - 1


def ideal_decisions(vin, vref):
    """Decisions of an ideal 1.5-bit sub-ADC, thresholds at +-Vref/4."""
    vin = np.asarray(vin, float)
    return np.where(vin > vref / 4, 1, np.where(vin < -vref / 4, -1, 0))


def residue_error_pct(vin, vres, d, vref):
    """Largest residue error against 2 vin - d Vref, common offset removed, in % FS."""
    vin, vres, d = map(np.asarray, (vin, vres, d))
    if not (vin.size == vres.size == d.size) or vin.size < 2:
        raise ValueError("vin, vres and d need one value each per level, at least two levels")
    error = vres - (2 * vin - d * vref)
    error = error - error.mean()
    return float(np.max(np.abs(error)) / FULL_SCALE * 100)


def redundancy_misses(vin, d, vref):
    """Levels inside full scale whose decision leaves the residue outside +-Vref."""
    vin, d = np.asarray(vin), np.asarray(d)
    inside = np.abs(vin) <= vref
    return int(np.sum(inside & (np.abs(2 * vin - d * vref) > vref)))


def outside_reference(vin, residue, vref):
    """Levels inside full scale whose residue lies beyond +-Vref."""
    vin, residue = np.asarray(vin, float), np.asarray(residue, float)
    if vin.size != residue.size or vin.size == 0:
        raise ValueError("vin and the residue need one value each per level")
    return int(np.sum((np.abs(vin) <= vref) & (np.abs(residue) > vref)))


def chain_error_pct(vin, d1, d2, r2, vref):
    """Input-referred error of d1/2 + d2/4 + r2/4 (Vref units for d), common offset removed, in % FS."""
    vin, d1, d2, r2 = map(np.asarray, (vin, d1, d2, r2))
    if not (vin.size == d1.size == d2.size == r2.size) or vin.size < 2:
        raise ValueError("each input needs one value per level, at least two levels")
    error = d1 * vref / 2 + d2 * vref / 4 + r2 / 4 - vin
    error = error - error.mean()
    return float(np.max(np.abs(error)) / FULL_SCALE * 100)


def integrator_drift(states, y):
    """Drift per cycle of integrator states fed back by known decisions y.

    The states follow u[n] = a + b n - g sum(y[:n+1]); the fit returns the
    drift b and the feedback step g, both in the states' unit.
    """
    states, y = np.asarray(states, float), np.asarray(y, float)
    if states.size != y.size or states.size < 4:
        raise ValueError("need one decision per state and at least four cycles")
    steps = np.arange(states.size)
    basis = np.column_stack([np.ones(states.size), steps, -np.cumsum(y)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the decisions do not separate drift from feedback")
    (_, drift, step), *_ = np.linalg.lstsq(basis, states, rcond=None)
    return float(drift), float(step)
