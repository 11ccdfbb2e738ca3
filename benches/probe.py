# ============================================================================
# probe.py: probe reading and edge order from the probe bench
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.sinc2 import bitstream, probe_error_pct  # noqa: E402
from measure.timing import lead_margin, order_margin  # noqa: E402
from measure.waves import crossings, read_table  # noqa: E402

NAMES = ["time", "clk", "bit", "test_on", "top2", "cft1", "cfo1", "dac1", "dac2"]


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

    # end of phase 2: TOP2, then CFT1, then CFO1 and the stage-1 DAC
    start = crossings(time, wave["test_on"], half, +1)[0] + 150e-9
    def falls(name):
        edges = crossings(time, wave[name], half, -1)
        return edges[edges > start]

    print(f"cft1_after_top2_ns = {order_margin(falls('top2'), falls('cft1')) * 1e9:.4f}")
    print(f"cfo1_after_cft1_ns = {order_margin(falls('cft1'), falls('cfo1')) * 1e9:.4f}")
    print(f"dac1_after_cft1_ns = {order_margin(falls('cft1'), falls('dac1')) * 1e9:.4f}")

    # y_held moves only after phase 2 has ended, and before the stage-2 DAC closes
    edges = [crossings(time, wave["bit"], half, sign) for sign in (+1, -1)]
    moves = sorted(t for group in edges for t in group if t > start)
    if moves:
        rises = crossings(time, wave["dac2"], half, +1)
        print(f"bit_after_cfo1_ns = {order_margin(falls('cfo1'), moves) * 1e9:.4f}")
        print(f"dac2_after_bit_ns = {lead_margin(moves, rises[rises > start]) * 1e9:.4f}")


if __name__ == "__main__":
    main()
