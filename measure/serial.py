# ============================================================================
# serial.py: the decimator's serial word on TEST_OUT
# ============================================================================

import numpy as np

from .waves import WaveError, crossings, sample

WORD_BITS = 13
SERIAL_BITS = WORD_BITS + 2


class SerialError(ValueError):
    """A serial word that is missing, cut short or fails its parity."""


def parity(value):
    """The odd parity bit of a 13-bit word."""
    return 1 - bin(value).count("1") % 2


def encode(value):
    """Levels of one serial word: start bit, word MSB first, parity."""
    if not 0 <= value < 2**WORD_BITS:
        raise ValueError(f"{value} does not fit in {WORD_BITS} bits")
    bits = [(value >> shift) & 1 for shift in range(WORD_BITS - 1, -1, -1)]
    return [1] + bits + [parity(value)]


def decode(levels, start=0):
    """The first word at or after index start, and the index just past it."""
    levels = np.asarray(levels)
    if not np.all((levels == 0) | (levels == 1)):
        raise SerialError("levels must be 0 or 1")
    ones = np.nonzero(levels[start:])[0]
    if ones.size == 0:
        raise SerialError("no start bit")
    first = start + int(ones[0])
    end = first + SERIAL_BITS
    if end > levels.size:
        raise SerialError(f"the word starting at level {first} is cut short")
    bits = levels[first + 1:end - 1]
    value = int("".join(str(int(bit)) for bit in bits), 2)
    if levels[end - 1] != parity(value):
        raise SerialError(f"the word {value} starting at level {first} fails its parity")
    return value, end


def words(levels):
    """Every word in a record of levels; one cut short by the record's end fails."""
    levels = np.asarray(levels)
    found, start = [], 0
    while np.any(levels[start:] == 1):
        value, start = decode(levels, start)
        found.append(value)
    return found


def sample_levels(time, clk, test_out, vdd):
    """TEST_OUT read at each rising CLK edge, half a cycle after it moves."""
    half = vdd / 2
    edges = crossings(time, clk, half, +1)
    if edges.size == 0:
        raise WaveError("CLK never rose")
    return (sample(time, test_out, edges) > half).astype(int)
