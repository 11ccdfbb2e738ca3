# ============================================================================
# levels.py: residue and chain errors over the 33 DC levels
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fits import chain_error_pct, decisions, redundancy_misses, residue_error_pct  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

FIRST_CYCLE, LEVELS, PERIOD = 16, 33, 100e-9

# Sampling times within the cycle of each level. The residue bench runs on
# bench phases (stage 2 samples at 99 ns); the chain bench on clkgen, whose
# phase 2 ends just after the rising CLK edge at 100 ns and whose phase 1 of
# the next cycle ends just after 150 ns.
TIMES = {
    "residue": {"vin": 45e-9, "d1": 80e-9, "r1": 98.8e-9},
    "chain": {"vin": 45e-9, "d1": 80e-9, "d2": 130e-9, "r2": 149.5e-9},
}


def main(figure):
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    times = TIMES[figure]
    names = ["time", "vin", "vref", "d1h", "d1l"] + (["r1"] if figure == "residue" else ["r2", "d2h", "d2l"])
    wave = read_table(folder / f"{figure}.txt", names)
    start = (FIRST_CYCLE + np.arange(LEVELS)) * PERIOD

    def at(name, offset):
        return sample(wave["time"], wave[name], start + offset)

    vin, vref = at("vin", times["vin"]), at("vref", times["vin"]).mean()
    d1 = decisions(at("d1h", times["d1"]) > half, at("d1l", times["d1"]) > half)
    if figure == "residue":
        print(f"redundancy_misses = {redundancy_misses(vin, d1, vref)}")
        print(f"error_pct = {residue_error_pct(vin, at('r1', times['r1']), d1, vref):.6f}")
    else:
        d2 = decisions(at("d2h", times["d2"]) > half, at("d2l", times["d2"]) > half)
        print(f"error_pct = {chain_error_pct(vin, d1, d2, at('r2', times['r2']), vref):.6f}")


if __name__ == "__main__":
    main(sys.argv[1])
