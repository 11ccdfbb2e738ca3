# ============================================================================
# sinc2.py: sinc-squared DC word of the test-mode bitstream
# ============================================================================

import numpy as np

from .waves import WaveError, crossings, sample

SETTLE_BITS = 12
FRAME_BITS = 128

# Two 64-bit boxcars convolved: 1, 2, ..., 64, 63, ..., 1, 0 (sum 4096)
WEIGHTS = np.concatenate([np.arange(1, 65), np.arange(63, -1, -1)])


def word(bits):
    """W = sum of w_k b_k over one 128-bit frame of 0/1 bits."""
    bits = np.asarray(bits)
    if bits.shape != (FRAME_BITS,):
        raise ValueError(f"a frame holds {FRAME_BITS} bits, not {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return int(np.dot(WEIGHTS, bits))


def reading(value):
    """The probe's reading x = W/2048 - 1, in units of Vref."""
    return value / 2048.0 - 1.0


def bitstream(time, clk, bit, test_on, vdd):
    """BIT sampled on each falling CLK edge after TEST_ON has risen."""
    half = vdd / 2
    starts = crossings(time, test_on, half, +1)
    if starts.size == 0:
        raise WaveError("TEST_ON never rose")
    edges = crossings(time, clk, half, -1)
    edges = edges[edges > starts[0]]
    levels = sample(time, bit, edges)
    return (levels > half).astype(int)


def probe_error_pct(bits, x_in):
    """Reading of the frame after the settling bits, and its error in % of 1.6 V full scale."""
    if len(bits) < SETTLE_BITS + FRAME_BITS:
        raise WaveError(f"only {len(bits)} bits after TEST_ON; {SETTLE_BITS + FRAME_BITS} are needed")
    x = reading(word(bits[SETTLE_BITS:SETTLE_BITS + FRAME_BITS]))
    return x, abs(x - x_in) * 50.0
