# ============================================================================
# levels.py: residue and chain errors over the 33 DC levels
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fits import (chain_error_pct, decisions, ideal_decisions, outside_reference,  # noqa: E402
                          redundancy_misses, residue_error_pct)
from measure.waves import read_table, sample  # noqa: E402

FIRST_CYCLE, LEVELS, PERIOD = 8, 33, 100e-9

COLUMNS = {
    "residue": ["time", "vin", "vref", "r1", "d1h", "d1l", "cm1"],
    "chain":   ["time", "vin", "vref", "d1h", "d1l", "r2", "d2h", "d2l", "cm1", "cm2"],
}

# Sampling times within the cycle of each level. The residue bench runs on
# bench phases (stage 2 samples at 99 ns); the chain bench on clkgen, whose
# phase 2 ends just after the rising CLK edge at 100 ns and whose phase 1 of
# the next cycle ends just after 150 ns.
TIMES = {
    "residue": {"vin": 45e-9, "d1": 80e-9, "r1": 98.8e-9},
    "chain": {"vin": 45e-9, "d1": 80e-9, "d2": 130e-9, "r2": 149.5e-9},
}

# Output common mode at the end of each phase. In the residue bench stage 2
# keeps d = 0 and clips at the outer levels, so only stage 1 counts there;
# the chain bench has both stages with their own decisions.
PHASE_ENDS = {
    "residue": {"cm1_sampling": ("cm1", 48.8e-9), "cm1_amplify": ("cm1", 98.8e-9)},
    "chain": {"cm1_sampling": ("cm1", 49e-9), "cm1_amplify": ("cm1", 99e-9),
              "cm2_amplify": ("cm2", 149e-9), "cm2_sampling": ("cm2", 99e-9)},
}


def level_starts(figure):
    """Start time of each level's cycle; the residue table runs two cycles on."""
    count = LEVELS + 2 if figure == "residue" else LEVELS
    return (FIRST_CYCLE + np.arange(count)) * PERIOD


def residue(wave, start, half):
    def at(name, offset):
        return sample(wave["time"], wave[name], start + offset)

    times = TIMES["residue"]
    vin, vref = at("vin", times["vin"]), at("vref", times["vin"]).mean()
    applied = ideal_decisions(vin, vref)
    taken = decisions(at("d1h", times["d1"]) > half, at("d1l", times["d1"]) > half)
    r1 = at("r1", times["r1"])
    levels = slice(0, LEVELS)

    # The bench drives the DAC with the ideal code; the comparators are the
    # load, and their decisions are judged apart.
    print(f"decision_mismatches = {int(np.sum(applied[levels] != taken[levels]))}")
    print(f"redundancy_misses = {redundancy_misses(vin[levels], taken[levels], vref)}")
    print(f"error_pct = {residue_error_pct(vin[levels], r1[levels], applied[levels], vref):.6f}")
    print(f"full_scale_error_pct = {residue_error_pct(vin, r1, applied, vref):.6f}")
    common_mode(at, "residue")


def common_mode(at, figure):
    worst = 0.0
    for name, (column, offset) in PHASE_ENDS[figure].items():
        value = np.max(np.abs(at(column, offset))) * 1e3
        worst = max(worst, value)
        print(f"{name}_mv = {value:.3f}")
    print(f"output_cm_mv = {worst:.3f}")


def chain(wave, start, half):
    def at(name, offset):
        return sample(wave["time"], wave[name], start + offset)

    times = TIMES["chain"]
    vin, vref = at("vin", times["vin"]), at("vref", times["vin"]).mean()
    d1 = decisions(at("d1h", times["d1"]) > half, at("d1l", times["d1"]) > half)
    d2 = decisions(at("d2h", times["d2"]) > half, at("d2l", times["d2"]) > half)
    r2 = at("r2", times["r2"])
    print(f"r2_beyond_vref = {outside_reference(vin, r2, vref)}")
    print(f"error_pct = {chain_error_pct(vin, d1, d2, r2, vref):.6f}")
    common_mode(at, "chain")


def main(figure):
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    wave = read_table(folder / f"{figure}.txt", COLUMNS[figure])
    if figure == "residue":
        residue(wave, level_starts(figure), half)
    else:
        chain(wave, level_starts(figure), half)


if __name__ == "__main__":
    main(sys.argv[1])
