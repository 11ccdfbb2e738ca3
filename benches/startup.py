# ============================================================================
# startup.py: settling from power-up, and test mode held from reset
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fits import decisions  # noqa: E402
from measure.timing import power_good, settle_cycles  # noqa: E402
from measure.waves import crossings, read_table, sample  # noqa: E402

PERIOD = 100e-9
CLEAR = 100e-9
TOLERANCE = 1.6e-3
# A dead stage (bias off, outputs at a rail) can hold a constant residue.
# Its final residue must also lie near the ideal one, and its output
# common mode near VCM, or it has not started at all.
ALIVE_RESIDUE = 16e-3
ALIVE_COMMON_MODE = 50e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    wave = read_table(folder / "startup.txt", ["time", "vdda", "vddd", "vin", "vref", "vcm", "r1", "r1cm", "d1h", "d1l"])
    time = wave["time"]

    up = power_good(time, [(wave["vdda"], 0.9 * vdd), (wave["vddd"], 0.9 * vddd)])
    ends = np.arange(np.ceil(up / PERIOD), np.floor(time[-1] / PERIOD)) * PERIOD + 99.5e-9
    ends = ends[ends < time[-1]]
    residue = sample(time, wave["r1"], ends)
    first = settle_cycles(residue, TOLERANCE)
    # whole clock cycles from the supplies at 90 % to the first settled amplify end
    settled = int(np.ceil((ends[min(first, len(ends) - 1)] - up) / PERIOD))

    last = ends[-3:]
    d = decisions(sample(time, wave["d1h"], last - 20e-9).mean() > vddd / 2, sample(time, wave["d1l"], last - 20e-9).mean() > vddd / 2)
    ideal = 2 * sample(time, wave["vin"], last).mean() - d * sample(time, wave["vref"], last).mean()
    residue_miss = abs(residue[-3:].mean() - ideal)
    common_miss = abs(sample(time, wave["r1cm"], last).mean() - sample(time, wave["vcm"], last).mean())
    alive = residue_miss < ALIVE_RESIDUE and common_miss < ALIVE_COMMON_MODE
    print(f"residue_from_ideal_mv = {residue_miss * 1e3:.4f}")
    print(f"output_cm_from_vcm_mv = {common_miss * 1e3:.4f}")
    print(f"alive = {int(alive)}")
    # A stage that never came alive has not settled within the run.
    print(f"settle_cycles = {settled if alive and first < len(ends) else len(ends)}")

    test = read_table(folder / "startup_test.txt", ["time", "clk", "bit", "test_on", "rst_n", "ftp2"])
    release = crossings(test["time"], test["rst_n"], vddd / 2, +1)
    if release.size == 0:
        raise ValueError("RST_N never rose in the test-mode run")
    rises = crossings(test["time"], test["test_on"], vddd / 2, +1)
    if rises.size == 0:
        raise ValueError("TEST_ON never rose with TEST_EN held high from power-up")
    print(f"test_on_after_reset_ns = {(rises[0] - release[0]) * 1e9:.2f}")
    toggles = sum(crossings(test["time"], test["bit"], vddd / 2, sign).size for sign in (+1, -1))
    print(f"test_bit_toggles = {toggles}")

    # the stage-2 Cf top plate floats while stage 2 samples, from the end of
    # the clear cycle on
    floating = test["time"] > rises[0] + CLEAR
    print(f"test_plate_min = {np.min(test['ftp2'][floating]):.6g}")


if __name__ == "__main__":
    main()
