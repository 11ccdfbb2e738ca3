# ============================================================================
# decimator_model.py: cycle reference and stimulus of the decimator bench
# ============================================================================

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.serial import encode  # noqa: E402
from measure.sinc2 import FRAME_BITS, SETTLE_BITS, word  # noqa: E402

# Pulses between two falling edges, 60 to 80 ns into a 100 ns cycle
NO_PULSE = 0
TEST_ON_PULSE = 1
RESET_PULSE = 2

SEED = 20240611


class Row(NamedTuple):
    rst_n: int
    test_on: int
    bit: int
    pulse: int = NO_PULSE


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def respond(rows):
    """TEST_OUT after each falling edge, and the words that leave whole."""
    levels, sent = [], []
    framing, settled, frame, queue, pending = False, 0, [], [], None

    for row in rows:
        if row.rst_n not in (0, 1) or row.test_on not in (0, 1) or row.bit not in (0, 1):
            raise ValueError(f"row {row} holds a level other than 0 or 1")
        if row.pulse not in (NO_PULSE, TEST_ON_PULSE, RESET_PULSE):
            raise ValueError(f"row {row} holds an unknown pulse")

        if not row.rst_n or not row.test_on:
            framing, settled, frame, queue, pending = False, 0, [], [], None
        elif not framing:
            settled += 1
            framing = settled == SETTLE_BITS
        else:
            frame.append(row.bit)
            if len(frame) == FRAME_BITS:
                pending = word(frame)
                queue, frame = encode(pending), []

        level = queue.pop(0) if queue else 0
        if row.pulse == RESET_PULSE:
            framing, settled, frame, queue, pending, level = False, 0, [], [], None, 0
        elif pending is not None and not queue:
            sent.append(pending)
            pending = None
        levels.append(level)

    return levels, sent


# ----------------------------------------------------------------------------
# Bitstreams
# ----------------------------------------------------------------------------

def first_order(density, count):
    """Bits of a first-order loop holding the given density of ones."""
    bits, total = [], 0.0
    for _ in range(count):
        total += density
        bit = int(total >= 1.0)
        total -= bit
        bits.append(bit)
    return bits


def second_order(x, count):
    """Bits of the test-mode loop (a1 = b1 = 1/4, c1 = 1, a2 = 1/2) at input x."""
    u1 = u2 = 0.0
    y = -1.0
    bits = []
    for _ in range(count):
        u2 = u2 + u1 - 0.5 * y
        u1 = u1 + 0.25 * (x - y)
        y = 1.0 if u2 >= 0 else -1.0
        bits.append(int(y > 0))
    return bits


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def stimulus():
    """Rows of the bench: reset, directed and random frames, drops and pulses."""
    rng = np.random.default_rng(SEED)
    rows = []

    def random_bits(count):
        return [int(bit) for bit in rng.integers(0, 2, count)]

    def run(bits, test_on=1, rst_n=1):
        rows.extend(Row(rst_n, test_on, bit) for bit in bits)

    def frames(*patterns):
        for pattern in patterns:
            run(pattern)

    # reset with TEST_ON already high, then release into a run
    run(random_bits(4), test_on=1, rst_n=0)
    run(random_bits(SETTLE_BITS))
    frames(random_bits(FRAME_BITS), random_bits(FRAME_BITS))
    run(random_bits(16))

    # idle, with a TEST_ON pulse that no falling edge sees
    run(random_bits(6), test_on=0)
    rows[-3] = rows[-3]._replace(pulse=TEST_ON_PULSE)

    # directed frames back to back
    run(random_bits(SETTLE_BITS))
    frames([0] * FRAME_BITS,
           [1] * FRAME_BITS,
           [1, 0] * (FRAME_BITS // 2),
           [0, 1] * (FRAME_BITS // 2))
    for step in range(9):
        frames(first_order(step / 8, FRAME_BITS))
    for x in (-0.6, 0.0, 0.6):
        frames(second_order(x, FRAME_BITS))
    frames(*(random_bits(FRAME_BITS) for _ in range(3)))

    # TEST_ON falls while a word leaves, then mid-frame and mid-settling
    run(random_bits(5))
    run(random_bits(3), test_on=0)
    run(random_bits(SETTLE_BITS + FRAME_BITS + 70))
    run(random_bits(1), test_on=0)
    run(random_bits(5))
    run(random_bits(2), test_on=0)
    run(random_bits(SETTLE_BITS))
    frames(random_bits(FRAME_BITS), random_bits(FRAME_BITS))

    # a TEST_ON glitch mid-frame that no falling edge sees
    start = len(rows)
    frames(random_bits(FRAME_BITS))
    rows[start + 40] = rows[start + 40]._replace(pulse=TEST_ON_PULSE)

    # a short reset pulse mid-frame, and a reset of three cycles
    start = len(rows)
    run(random_bits(30 + SETTLE_BITS + FRAME_BITS + 20))
    rows[start + 30] = rows[start + 30]._replace(pulse=RESET_PULSE)
    run(random_bits(3), rst_n=0)
    run(random_bits(SETTLE_BITS))
    frames(random_bits(FRAME_BITS))

    # let the last word leave
    run(random_bits(20))
    run([0] * 10, test_on=0)
    return rows


def write_vectors(folder, rows, levels, sent):
    """The bench's vector file (one row a cycle) and its word file."""
    with open(Path(folder) / "vectors.txt", "w") as stream:
        for row, level in zip(rows, levels):
            stream.write(f"{row.rst_n} {row.test_on} {row.bit} {row.pulse} {level}\n")
    with open(Path(folder) / "words.txt", "w") as stream:
        stream.write("".join(f"{value}\n" for value in sent))
