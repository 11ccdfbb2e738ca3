# ============================================================================
# decimator_rtl.py: self-checking RTL bench of the decimator
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from decimator_model import respond, stimulus, write_vectors  # noqa: E402

SOURCES = [ROOT / "tb" / "decimator_tb.sv", ROOT / "rtl" / "decimator.sv"]
SUMMARY = re.compile(r"^summary: cycles (\d+) words (\d+) checks (\d+) failures (\d+) unknown_outputs (\d+)$")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    rows = stimulus()
    levels, sent = respond(rows)
    write_vectors(folder, rows, levels, sent)

    build = subprocess.run(["iverilog", "-g2012", "-s", "decimator_tb", "-o", "decimator_tb.vvp",
                            *map(str, SOURCES)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", "decimator_tb.vvp", "+vectors=vectors.txt", "+words=words.txt"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"vvp failed:\n{run.stdout}{run.stderr}")

    for line in run.stdout.splitlines():
        if line.startswith("mismatch:"):
            print(line)

    found = [SUMMARY.match(line) for line in run.stdout.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        sys.exit("the bench printed no summary line")
    cycles, received, checks, failures, unknown = map(int, found[0].groups())
    if cycles != len(rows):
        sys.exit(f"the bench ran {cycles} of {len(rows)} cycles")

    print(f"cycles = {cycles}")
    print(f"frames = {len(sent)}")
    print(f"words = {received}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
