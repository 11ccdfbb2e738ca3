# ============================================================================
# offset.py: test-mode offset from the integrator's drift
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fits import FULL_SCALE, integrator_drift  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

PERIOD, FIRST, CYCLES = 100e-9, 9, 8
VREF = 0.8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = read_table(folder / "offset.txt", ["time", "u1"])
    cycles = FIRST + np.arange(CYCLES)
    states = sample(wave["time"], wave["u1"], cycles * PERIOD + 98.7e-9)
    y = np.where(cycles % 2, 1, -1)
    drift, step = integrator_drift(states, y)
    if abs(step / (VREF / 4) - 1) > 0.2:
        raise ValueError(f"the feedback step is {step * 1e3:.1f} mV, not about {VREF / 4 * 1e3:.0f} mV: the stage did not integrate")

    # x enters the integrator at a quarter, as does y
    offset = 4 * drift
    print(f"feedback_step_mv = {step * 1e3:.3f}")
    print(f"test_offset_mv = {offset * 1e3:.4f}")
    print(f"test_offset_pct = {abs(offset) / FULL_SCALE * 100:.5f}")


if __name__ == "__main__":
    main()
