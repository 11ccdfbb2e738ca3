# ============================================================================
# test_decode.py: stage-1 DAC decode check against known lines
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("decode", BENCHES / "decode.py")
decode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decode)

# decisions of cycles 3 to 8: +1, 0, -1, 0, +1, -1
HIGH = [1, 0, 0, 0, 1, 0]
LOW = [1, 1, 0, 1, 1, 0]


def wave(swap_a=False):
    """Decision bits held all cycle, DAC lines high from 60 ns to the cycle's end."""
    time = np.arange(0, 900e-9, 1e-9)
    cycle = (time // decode.PERIOD).astype(int)
    late = (time % decode.PERIOD) >= 60e-9

    def bits(values):
        level = np.zeros(time.size)
        for index, n in enumerate(decode.CYCLES):
            level[cycle == n] = values[index]
        return level

    high, low = bits(HIGH), bits(LOW)
    unit_a = high if swap_a else low
    return {"time": time, "d1h": 1.8 * high, "d1l": 1.8 * low,
            "dpa1": 1.8 * unit_a * late, "dna1": 1.8 * (1 - unit_a) * late,
            "dpb1": 1.8 * low * late, "dnb1": 1.8 * (1 - low) * late,
            "dpc1": 1.8 * high * late, "dnc1": 1.8 * (1 - high) * late}


def test_a_right_decode_has_no_error():
    assert decode.decode_errors(wave(), 0.9) == 0


def test_unit_a_reading_the_high_bit_fails_in_each_zero_cycle():
    assert decode.decode_errors(wave(swap_a=True), 0.9) == 2


def test_both_lines_of_a_unit_on_is_an_error():
    record = wave()
    record["dna1"] = np.full(record["time"].size, 1.8)
    # unit A is on both sides in the four cycles whose D1L is high
    assert decode.decode_errors(record, 0.9) == 4
