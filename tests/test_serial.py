# ============================================================================
# test_serial.py: tests of the serial word decoder
# ============================================================================

import numpy as np
import pytest

from measure.serial import SerialError, decode, encode, sample_levels, words

# 2731 is 0 1010 1010 1011, seven ones, so the odd parity bit is 0
KNOWN = [0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 0]


def test_known_word():
    assert decode(KNOWN) == (2731, 18)
    assert encode(2731) == KNOWN[3:18]


def test_parity_is_odd():
    for value in (0, 1, 3, 4095, 4096):
        levels = encode(value)
        assert sum(levels[1:]) % 2 == 1
        assert decode(levels)[0] == value


def test_flipped_parity_fails():
    levels = list(KNOWN)
    levels[17] = 1
    with pytest.raises(SerialError, match="parity"):
        decode(levels)


def test_missing_start_bit_fails():
    with pytest.raises(SerialError, match="start"):
        decode([0] * 20)


def test_truncated_word_fails():
    with pytest.raises(SerialError, match="short"):
        decode(KNOWN[:15])


def test_levels_must_be_bits():
    with pytest.raises(SerialError):
        decode([0, 1, 2])


def test_words_in_sequence():
    levels = [0] * 4 + encode(4096) + [0] * 100 + encode(819) + [0] * 3
    assert words(levels) == [4096, 819]


def test_word_too_wide():
    with pytest.raises(ValueError):
        encode(8192)


def test_levels_read_at_rising_edges():
    # CLK rises at 50, 150, 250 and 350 ns, TEST_OUT moves at the falling edges
    time = np.arange(0, 401) * 1e-9
    clk = np.where((time % 100e-9) < 50e-9, 0.0, 1.8)
    test_out = np.where(time < 100e-9, 1.8, np.where(time < 200e-9, 0.0, 1.8))
    assert list(sample_levels(time, clk, test_out, 1.8)) == [1, 0, 1, 1]
