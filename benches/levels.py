# ============================================================================
# levels.py: residue and chain errors from the pipeline level bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fits import chain_error_pct, decisions, redundancy_misses, residue_error_pct  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

NAMES = ["time", "vin", "vref", "r1", "r2", "d1h", "d1l", "d2h", "d2l"]
FIRST_CYCLE, LEVELS, PERIOD = 6, 33, 100e-9


def main(figure):
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    wave = read_table(folder / "levels.txt", NAMES)
    time = wave["time"]
    start = (FIRST_CYCLE + np.arange(LEVELS)) * PERIOD

    def at(name, offset):
        return sample(time, wave[name], start + offset)

    vin, vref = at("vin", 45e-9), at("vref", 45e-9).mean()
    d1 = decisions(at("d1h", 80e-9) > half, at("d1l", 80e-9) > half)
    r1 = at("r1", 99.5e-9)
    if figure == "residue":
        print(f"redundancy_misses = {redundancy_misses(vin, d1, vref)}")
        print(f"error_pct = {residue_error_pct(vin, r1, d1, vref):.6f}")
    else:
        d2 = decisions(at("d2h", 130e-9) > half, at("d2l", 130e-9) > half)
        r2 = at("r2", 149.5e-9)
        print(f"error_pct = {chain_error_pct(vin, d1, d2, r2, vref):.6f}")


if __name__ == "__main__":
    main(sys.argv[1])
