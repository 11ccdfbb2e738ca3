# ============================================================================
# probe.py: probe reading and edge order from the probe bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.sinc2 import bitstream, probe_error_pct  # noqa: E402
from measure.timing import cycle_edges, order_margin  # noqa: E402
from measure.waves import crossings, read_table, sample  # noqa: E402

NAMES = ["time", "clk", "bit", "test_on", "top2", "cft1", "cfo1", "dac1", "dac2", "cm1", "cm2"]

# A switch counts as open once its gate drive falls below about its
# threshold. Every edge of the phase-2 end lies within a few ns of the
# rising CLK edge.
THRESHOLD = 0.5
WINDOW = 25e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    x_in = float(os.environ["SIGNOFF_XIN"])
    wave = read_table(folder / "probe.txt", NAMES)
    time, half = wave["time"], vddd / 2

    bits = bitstream(time, wave["clk"], wave["bit"], wave["test_on"], vddd)
    x, error = probe_error_pct(bits, x_in)
    print(f"x_read = {x:.6f}")
    print(f"dc_error_pct = {error:.6f}")

    # one phase-2 end a cycle, from the clear cycle on
    start = crossings(time, wave["test_on"], half, +1)[0] + 150e-9
    clock = crossings(time, wave["clk"], half, +1)
    marks = clock[(clock > start) & (clock < time[-1] - WINDOW)]

    def edges(name, direction, level=THRESHOLD, required=True):
        return cycle_edges(crossings(time, wave[name], level, direction), marks, WINDOW, required)

    top2, cft1, cfo1, dac1 = (edges(name, -1) for name in ("top2", "cft1", "cfo1", "dac1"))
    dac2 = edges("dac2", +1)

    # TOP2, then CFT1, then CFO1 and the stage-1 DAC
    print(f"cft1_after_top2_ns = {order_margin(top2, cft1) * 1e9:.4f}")
    print(f"cfo1_after_cft1_ns = {order_margin(cft1, cfo1) * 1e9:.4f}")
    print(f"dac1_after_cft1_ns = {order_margin(cft1, dac1) * 1e9:.4f}")

    # y_held moves after phase 2 has ended and before the stage-2 DAC closes
    rises = cycle_edges(crossings(time, wave["bit"], half, +1), marks, WINDOW, required=False)
    falls = cycle_edges(crossings(time, wave["bit"], half, -1), marks, WINDOW, required=False)
    if np.any(np.isfinite(rises) & np.isfinite(falls)):
        raise ValueError("BIT rose and fell in one cycle")
    moves = np.where(np.isfinite(rises), rises, falls)
    if np.sum(np.isfinite(moves)) < 2:
        raise ValueError("BIT moved in fewer than two cycles, so the edge order cannot be read")
    print(f"bit_moves = {int(np.sum(np.isfinite(moves)))}")
    print(f"bit_after_cfo1_ns = {order_margin(cfo1, moves) * 1e9:.4f}")
    print(f"dac2_after_bit_ns = {order_margin(moves, dac2) * 1e9:.4f}")

    # output common mode of both integrators at the end of each phase
    falls = crossings(time, wave["clk"], half, -1)
    ends = np.concatenate([marks, falls[(falls > start) & (falls < time[-1])]]) - 1e-9
    worst = 0.0
    for name in ("cm1", "cm2"):
        value = np.max(np.abs(sample(time, wave[name], ends))) * 1e3
        worst = max(worst, value)
        print(f"{name}_mv = {value:.3f}")
    print(f"output_cm_mv = {worst:.3f}")


if __name__ == "__main__":
    main()
