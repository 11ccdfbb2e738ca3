# ============================================================================
# stability.py: phase margins from the stability bench
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loopgain import phase_margin, worst_margin  # noqa: E402
from measure.waves import read_table  # noqa: E402

CONFIGURATIONS = {
    "a": "stage1_mdac",
    "b": "stage1_integrator", "c": "stage2_mdac", "d": "stage2_integrator",
    "e1": "cmfb_stage1_amplify", "e2": "cmfb_stage2_amplify", "e3": "cmfb_sampling",
}

# Every held instance must sit where the operating transient left it.
AGREEMENT_MV = 10
HELD_INSTANCES = 13


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    held = {name: float(value) for name, value in re.findall(r"^(held_\w+)_mv = (\S+)", log, re.M)}
    if sum(name.startswith("held_cm_") for name in held) != HELD_INSTANCES:
        raise ValueError(f"run.log holds {len(held)} held-point lines, not one for each of {HELD_INSTANCES} instances")
    worst = max(held, key=lambda name: abs(held[name]))
    print(f"held_worst_mv = {abs(held[worst]):.3f}")
    if not abs(held[worst]) <= AGREEMENT_MV:
        raise ValueError(f"{worst} of the operating point is {held[worst]} mV from the transient")

    names = ["frequency"] + [f"t{key}_{part}" for key in CONFIGURATIONS for part in ("re", "im")]
    wave = read_table(folder / "loopgain.txt", names)
    margins = {}
    for key, label in CONFIGURATIONS.items():
        gain = wave[f"t{key}_re"] + 1j * wave[f"t{key}_im"]
        margins[key], crossover = phase_margin(wave["frequency"], gain)
        print(f"dc_gain_{label}_db = {20 * math.log10(abs(gain[0])):.2f}")
        print(f"crossover_{label}_mhz = {crossover / 1e6:.2f}")
        print(f"pm_{label}_deg = {margins[key]:.2f}")
    print(f"pm_mdac_deg = {worst_margin(margins, ['a']):.2f}")
    print(f"pm_integrator_deg = {worst_margin(margins, ['b']):.2f}")
    print(f"pm_stage2_deg = {worst_margin(margins, ['c', 'd']):.2f}")
    print(f"pm_cmfb_deg = {worst_margin(margins, ['e1', 'e2', 'e3']):.2f}")


if __name__ == "__main__":
    main()
