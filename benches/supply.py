# ============================================================================
# supply.py: largest residue shift over the edge positions
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.timing import largest_shift, worst_shift  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

PERIOD = 100e-9
POSITIONS = (2, 13, 25, 37, 47.5)
QUIET = np.arange(8, 12)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = read_table(folder / "supply.txt", ["time", "r1"])

    def residue(cycles):
        return sample(wave["time"], wave["r1"], cycles * PERIOD + 98.8e-9)

    quiet = residue(QUIET)
    blocks = [residue(12 + 4 * block + np.arange(4)) for block in range(len(POSITIONS))]
    for block, values in enumerate(blocks):
        print(f"shift_{block}_mv = {largest_shift(quiet, values) * 1e3:.5f}")
    print(f"residue_shift_mv = {worst_shift(quiet, blocks) * 1e3:.5f}")


if __name__ == "__main__":
    main()
