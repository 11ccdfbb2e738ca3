# ============================================================================
# stability.py: phase margins from the stability bench
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loopgain import phase_margin  # noqa: E402
from measure.waves import read_table  # noqa: E402

CONFIGURATIONS = {
    "a": "stage1_mdac", "b": "stage1_integrator", "c": "stage2_mdac", "d": "stage2_integrator",
    "e1": "cmfb_stage1_amplify", "e2": "cmfb_stage2_amplify", "e3": "cmfb_sampling",
}


# The held instances must sit where the operating transient left them.
AGREEMENT_MV = 10


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    for name in ("op_cm_stage1", "op_cm_stage2", "op_cmc_stage1", "op_cmc_stage2"):
        found = re.search(rf"^{name}_mv_from_tran = (\S+)", log, re.M)
        if not found:
            raise ValueError(f"run.log has no line {name}_mv_from_tran")
        if not abs(float(found[1])) <= AGREEMENT_MV:
            raise ValueError(f"{name} of the operating point is {found[1]} mV from the transient")
    names = ["frequency"] + [f"t{key}_{part}" for key in CONFIGURATIONS for part in ("re", "im")]
    wave = read_table(folder / "loopgain.txt", names)
    margins = {}
    for key, label in CONFIGURATIONS.items():
        gain = wave[f"t{key}_re"] + 1j * wave[f"t{key}_im"]
        margins[key], crossover = phase_margin(wave["frequency"], gain)
        print(f"dc_gain_{label}_db = {20 * math.log10(abs(gain[0])):.2f}")
        print(f"crossover_{label}_mhz = {crossover / 1e6:.2f}")
        print(f"pm_{label}_deg = {margins[key]:.2f}")
    print(f"pm_mdac_deg = {margins['a']:.2f}")
    print(f"pm_integrator_deg = {margins['b']:.2f}")
    print(f"pm_stage2_deg = {min(margins['c'], margins['d']):.2f}")
    print(f"pm_cmfb_deg = {min(margins['e1'], margins['e2'], margins['e3']):.2f}")


if __name__ == "__main__":
    main()
