# ============================================================================
# supply.py: largest residue shift over the edge positions
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.timing import largest_shift  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

PERIOD = 100e-9
POSITIONS = 5
QUIET = np.arange(12, 16)
RIPPLED = np.arange(16, 24)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shifts = []
    for index in range(POSITIONS):
        wave = read_table(folder / f"supply_{index}.txt", ["time", "r1"])
        quiet = sample(wave["time"], wave["r1"], QUIET * PERIOD + 99.5e-9)
        rippled = sample(wave["time"], wave["r1"], RIPPLED * PERIOD + 99.5e-9)
        shifts.append(largest_shift(quiet, rippled))
        print(f"shift_{index}_mv = {shifts[-1] * 1e3:.5f}")
    print(f"residue_shift_mv = {max(shifts) * 1e3:.5f}")


if __name__ == "__main__":
    main()
