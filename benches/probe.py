# ============================================================================
# probe.py: test-mode DC transfer, decimator word and model agreement
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.decks import inlined, simulate  # noqa: E402
from measure.serial import decode, sample_levels  # noqa: E402
from measure.sinc2 import FRAME_BITS, SETTLE_BITS, bitstream, probe_error_pct, word  # noqa: E402
from measure.timing import cycle_edges, order_margin  # noqa: E402
from measure.waves import crossings, read_table, sample  # noqa: E402
from model.blocks import dc_parameters  # noqa: E402
from model.modulator import dc_reading  # noqa: E402

NAMES = ["time", "clk", "dclk", "bit", "test_on", "test_out", "top2", "cft1", "cfo1", "dac1", "dac2", "cm1", "cm2", "ftp2"]
RTL = ["rtl/decimator.sv", "rtl/decimator_cosim.sv"]

# A switch counts as open once its gate drive falls below about its
# threshold. Every edge of the phase-2 end lies within a few ns of the
# rising CLK edge.
THRESHOLD = 0.5
WINDOW = 25e-9

# The hazard checks cover the settling bits and the frame; the run goes on
# only to shift the word out.
CLEAR = 100e-9
PERIOD = 100e-9


# ----------------------------------------------------------------------------
# Transistor run with the decimator in co-simulation
# ----------------------------------------------------------------------------

def transient(folder, x_in):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "decimator.vvp"), *(str(ROOT / name) for name in RTL)],
                   check=True)
    text = inlined(ROOT / "benches" / "probe.sp").split("\n", 1)[1]
    text = text[:text.rindex(".end")]
    simulate(folder, "probe", "BAOS probe", f"{text}\n.param xin={x_in}")
    return read_table(folder / "probe.txt", NAMES)


def frame_span(wave, half):
    """From the clear cycle to the end of the frame's last bit."""
    time = wave["time"]
    rises = crossings(time, wave["test_on"], half, +1)
    if rises.size == 0:
        raise ValueError("TEST_ON never rose")
    falls = crossings(time, wave["clk"], half, -1)
    falls = falls[falls > rises[0]]
    last = SETTLE_BITS + FRAME_BITS - 1
    if falls.size <= last + 1:
        raise ValueError(f"the run ends {falls.size} bits after TEST_ON, before the frame does")
    return rises[0], falls[last + 1]


# ----------------------------------------------------------------------------
# Figures of the frame
# ----------------------------------------------------------------------------

def reading(wave, x_in, half):
    bits = bitstream(wave["time"], wave["clk"], wave["bit"], wave["test_on"], 2 * half)
    x, error = probe_error_pct(bits, x_in)
    print(f"x_read = {x:.6f}")
    print(f"dc_error_pct = {error:.6f}")

    # the decimator's first word against the same bits
    levels = sample_levels(wave["time"], wave["dclk"], wave["test_out"], 2 * half)
    serial, _ = decode(levels)
    expected = word(bits[SETTLE_BITS:SETTLE_BITS + FRAME_BITS])
    print(f"word_measure = {expected}")
    print(f"word_decimator = {serial}")
    print(f"word_mismatch = {int(serial != expected)}")
    return x


def floating_plate(wave, begin, end):
    """Bounds of the stage-2 Cf top plate, which floats while stage 2 samples."""
    inside = (wave["time"] > begin) & (wave["time"] < end)
    print(f"cf2_top_min = {np.min(wave['ftp2'][inside]):.6g}")
    print(f"cf2_top_max = {np.max(wave['ftp2'][inside]):.6g}")


def edge_order(wave, half, start, end):
    time = wave["time"]
    clock = crossings(time, wave["clk"], half, +1)
    marks = clock[(clock > start) & (clock < end - WINDOW)]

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
    return marks


def common_mode(wave, marks, half, start, end):
    time = wave["time"]
    falls = crossings(time, wave["clk"], half, -1)
    ends = np.concatenate([marks, falls[(falls > start) & (falls < end)]]) - 1e-9
    worst = 0.0
    for name in ("cm1", "cm2"):
        value = np.max(np.abs(sample(time, wave[name], ends))) * 1e3
        worst = max(worst, value)
        print(f"{name}_mv = {value:.3f}")
    print(f"output_cm_mv = {worst:.3f}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    x_in = float(os.environ["SIGNOFF_XIN"])

    wave = transient(folder, x_in)
    x_read = reading(wave, x_in, half)

    # hazards from the end of the clear cycle to the end of the frame
    test_on, end = frame_span(wave, half)
    start = test_on + 1.5 * PERIOD
    floating_plate(wave, test_on + CLEAR, end)
    marks = edge_order(wave, half, start, end)
    common_mode(wave, marks, half, start, end)

    # the model's DC transfer from block runs at the same corner
    parameters, _ = dc_parameters(folder)
    x_model = dc_reading(x_in, parameters)
    print(f"x_model = {x_model:.6f}")
    print(f"model_agreement_pct = {abs(x_model - x_read) * 50.0:.6f}")


if __name__ == "__main__":
    main()
