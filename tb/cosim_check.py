# ============================================================================
# cosim_check.py: d_cosim run of the decimator against the sinc2 word
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.serial import decode, sample_levels  # noqa: E402
from measure.sinc2 import FRAME_BITS, SETTLE_BITS, bitstream, word  # noqa: E402
from measure.waves import read_table  # noqa: E402

VDD = 1.8
SOURCES = [ROOT / "rtl" / "decimator_cosim.sv", ROOT / "rtl" / "decimator.sv"]


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", "decimator_cosim.vvp", *map(str, SOURCES)],
                   cwd=folder, check=True)
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(ROOT / "tb" / "cosim_check.sp")],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "cosim_check"
    run(folder)
    wave = read_table(folder / "cosim.txt", ["time", "clk", "bit", "test_on", "test_out"])

    bits = bitstream(wave["time"], wave["clk"], wave["bit"], wave["test_on"], VDD)
    expected = word(bits[SETTLE_BITS:SETTLE_BITS + FRAME_BITS])
    levels = sample_levels(wave["time"], wave["clk"], wave["test_out"], VDD)
    value, _ = decode(levels)

    print(f"bits = {len(bits)}")
    print(f"expected_word = {expected}")
    print(f"cosim_word = {value}")
    if value != expected:
        sys.exit(f"d_cosim gave {value}, the sinc2 word is {expected}")


if __name__ == "__main__":
    main()
