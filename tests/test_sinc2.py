# ============================================================================
# test_sinc2.py: tests of the sinc2 word and bitstream
# ============================================================================

import numpy as np
import pytest

from measure.sinc2 import WEIGHTS, bitstream, probe_error_pct, reading, word
from measure.waves import WaveError


def test_weights_are_two_boxcars():
    assert WEIGHTS.sum() == 4096
    boxcars = np.convolve(np.ones(64), np.ones(64)).astype(int)
    assert np.array_equal(WEIGHTS, np.append(boxcars, 0))
    assert WEIGHTS[0] == 1 and WEIGHTS[63] == 64 and WEIGHTS[64] == 63 and WEIGHTS[127] == 0


def test_all_ones_and_zeros():
    assert reading(word(np.ones(128, int))) == 1.0
    assert reading(word(np.zeros(128, int))) == -1.0


def test_known_density():
    # 4 ones in 5 bits is mean(y) = 0.6; the sinc2 frame reads it within a few 1e-3
    bits = np.array([1, 1, 0, 1, 1] * 26)[:128]
    assert abs(reading(word(bits)) - 0.6) < 0.01


def test_frame_of_wrong_length_fails():
    with pytest.raises(ValueError):
        word(np.ones(127, int))
    with pytest.raises(ValueError):
        word(np.full(128, 2))


def test_error_in_percent_of_full_scale():
    bits = [0] * 12 + [1] * 128
    x, error = probe_error_pct(bits, 0.9)
    assert x == 1.0
    # 0.1 Vref is 80 mV, which is 5 % of 1.6 V
    assert error == pytest.approx(5.0)


def test_settling_bits_are_dropped():
    bits = [1] * 12 + [0] * 128
    x, _ = probe_error_pct(bits, 0.0)
    assert x == -1.0


def test_too_few_bits_fails():
    with pytest.raises(WaveError):
        probe_error_pct([1] * 139, 0.0)


def clock_record(bits, vdd=1.8, period=100.0):
    """A record with CLK, BIT changing after each rising edge, and TEST_ON rising at the second edge."""
    time, clk, bit, test_on = [], [], [], []
    for cycle, value in enumerate(bits):
        start = cycle * period
        for offset, level in ((0.0, 0.0), (0.1, vdd), (50.0, vdd), (50.1, 0.0)):
            time.append(start + offset)
            clk.append(level)
            bit.append(vdd * value)
            test_on.append(vdd if cycle >= 2 and offset > 0 else 0.0)
    return [np.array(item) for item in (time, clk, bit, test_on)]


def test_bitstream_samples_on_falling_edges_after_test_on():
    pattern = [0, 0, 1, 0, 1, 1, 0]
    time, clk, bit, test_on = clock_record(pattern)
    assert bitstream(time, clk, bit, test_on, 1.8).tolist() == pattern[2:]


def test_bitstream_without_test_on_fails():
    time, clk, bit, test_on = clock_record([0, 1, 0])
    with pytest.raises(WaveError):
        bitstream(time, clk, bit, test_on * 0, 1.8)
