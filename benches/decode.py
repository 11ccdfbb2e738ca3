# ============================================================================
# decode.py: stage-1 DAC lines against the decisions, every cycle
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waves import read_table, sample  # noqa: E402

PERIOD = 100e-9
CYCLES = np.arange(3, 9)
NAMES = ["time", "d1h", "d1l", "dpa1", "dpb1", "dpc1", "dna1", "dnb1", "dnc1"]

# Each unit has a line that closes it to REFP and one to REFN, both active
# high at clkgen's outputs. Units A and B follow D1L, C and D follow D1H,
# and units C and D share their lines.
UNITS = {"a": ("dpa1", "dna1", "d1l"), "b": ("dpb1", "dnb1", "d1l"), "c": ("dpc1", "dnc1", "d1h")}


def decode_errors(wave, half):
    """Units whose lines do not take the side that their decision bit asks for."""
    def at(name, offset):
        return sample(wave["time"], wave[name], CYCLES * PERIOD + offset) > half

    errors = 0
    for positive, negative, decision in UNITS.values():
        # decision bits in phase 1, DAC lines late in phase 2
        wanted = at(decision, 30e-9)
        to_refp = at(positive, 85e-9)
        to_refn = at(negative, 85e-9)
        errors += int(np.sum((to_refp != wanted) | (to_refn != ~wanted)))
    return errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    wave = read_table(folder / "decode.txt", NAMES)
    print(f"decode_checks = {len(CYCLES) * len(UNITS)}")
    print(f"decode_errors = {decode_errors(wave, half)}")


if __name__ == "__main__":
    main()
