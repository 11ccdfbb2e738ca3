# ============================================================================
# loopgain.py: phase margin from a loop-gain sweep
# ============================================================================

import numpy as np


def phase_margin(freq, gain):
    """Phase margin in degrees of the return ratio T (positive real at low frequency).

    The first fall of |T| through 1 is the crossover. A sweep that never
    crosses, that starts below 1, or whose T is not positive at its lowest
    frequency (positive feedback), is an error.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or freq.size != gain.size or np.any(np.diff(freq) <= 0):
        raise ValueError("need a rising frequency sweep of three points or more")
    if gain[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency, so the loop has the wrong sign")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1 in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    x0, x1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    f0, f1 = np.log10(freq[k - 1]), np.log10(freq[k])
    share = x0 / (x0 - x1)
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + at), float(10 ** (f0 + share * (f1 - f0)))


def worst_margin(margins, keys):
    """Smallest phase margin among the named configurations."""
    missing = [key for key in keys if key not in margins]
    if missing or not keys:
        raise ValueError(f"no phase margin for {' '.join(missing) or 'any configuration'}")
    return min(margins[key] for key in keys)
