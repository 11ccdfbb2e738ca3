# ============================================================================
# test_decimator_words.py: tests of the decimator bench's reference
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from decimator_model import (  # noqa: E402
    RESET_PULSE, TEST_ON_PULSE, Row, first_order, respond, second_order, stimulus, write_vectors)
from measure.serial import encode  # noqa: E402
from measure.sinc2 import reading  # noqa: E402


def running(bits):
    return [Row(1, 1, bit) for bit in bits]


def test_all_ones_word_leaves_at_the_last_frame_bit():
    rows = running([1] * (12 + 128 + 20))
    levels, sent = respond(rows)
    assert sent == [4096]
    assert levels[:139] == [0] * 139
    assert levels[139:154] == encode(4096)
    assert levels[154:] == [0] * 6


def test_frames_follow_back_to_back():
    rows = running([0] * 12 + [1] * 128 + [0] * 128 + [0] * 15)
    assert respond(rows)[1] == [4096, 0]


def test_drop_mid_frame_restarts_with_settling():
    rows = running([1] * 80) + [Row(1, 0, 1)] + running([1] * (12 + 128 + 15))
    levels, sent = respond(rows)
    assert sent == [4096]
    assert levels.index(1) == 80 + 1 + 139


def test_drop_while_a_word_leaves_loses_it():
    rows = running([1] * 145) + [Row(1, 0, 0)] + running([0] * 20)
    assert respond(rows)[1] == []


def test_pulses():
    rows = running([1] * 160)
    rows[50] = rows[50]._replace(pulse=TEST_ON_PULSE)
    assert respond(rows)[1] == [4096]
    rows[50] = rows[50]._replace(pulse=RESET_PULSE)
    assert respond(rows)[1] == []


def test_loop_bits_read_their_input():
    assert abs(reading(respond(running([0] * 12 + second_order(0.6, 128) + [0] * 15))[1][0]) - 0.6) < 0.01
    assert sum(first_order(0.25, 128)) == 32


def test_stimulus_is_fixed():
    first, second = stimulus(), stimulus()
    assert first == second
    assert len(respond(first)[1]) > 20


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        respond([Row(1, 1, 2)])
    with pytest.raises(ValueError):
        respond([Row(1, 1, 0, pulse=3)])


def test_vector_file(tmp_path):
    rows = running([1] * 155)
    levels, sent = respond(rows)
    write_vectors(tmp_path, rows, levels, sent)
    lines = (tmp_path / "vectors.txt").read_text().splitlines()
    assert len(lines) == 155
    assert lines[139] == "1 1 1 0 1"
    assert (tmp_path / "words.txt").read_text() == "4096\n"
