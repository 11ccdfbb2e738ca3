# ============================================================================
# ota_offset.py: OTA offset contributors ranked by Pelgrom sigma
# ============================================================================

import argparse
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = Path(__file__).with_suffix(".sp")
CLOCKED = Path(__file__).with_name("ota_offset_cmfb.sp")
BUILD = ROOT / "build" / "design" / "ota_offset"

CORNERS = {
    "typical": ("tt", 27, 1.80),
    "slow":    ("ss", -40, 1.62),
    "fast":    ("ff", 85, 1.98),
}

STEP = 1e-3
DEVICE_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")
SIZE = re.compile(r"\b([wl])=([\d.]+)")


# ----------------------------------------------------------------------------
# Kit and netlist
# ----------------------------------------------------------------------------

def pelgrom(pdk):
    """Vth mismatch coefficient of each FET model, in V um."""
    text = (pdk / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    found = re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([\d.eE+-]+)", text)
    return {model: float(value) for model, value in found}


def flatten(cells, blocks):
    """Subcircuit bodies at top level, with a source in series with each gate."""
    lines, devices = [], []
    for block, prefix in blocks:
        body_lines, block_devices = flatten_block(cells, block, prefix)
        lines += body_lines
        devices += block_devices
    return lines, devices


def flatten_block(cells, block, prefix):
    """One body, its inner nodes prefixed so that two blocks can share a deck."""
    lines, devices, ports = [], [], None
    for line in (cells / "ota.sp").read_text().splitlines():
        if line.startswith(f".subckt {block} "):
            ports = {port.lower() for port in line.split()[2:]}
            continue
        if ports is None:
            continue
        if line.startswith(".ends"):
            break
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0] not in "xc":
            continue
        count = 2 if tokens[0][0] == "c" else next(i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")) - 1
        nodes = [node if node.lower() in ports else prefix + node for node in tokens[1:count + 1]]
        name, rest = tokens[0][0] + prefix + tokens[0][1:], tokens[count + 1:]
        model = rest[0]
        if DEVICE_MODEL.match(model):
            sizes = dict(SIZE.findall(" ".join(rest)))
            devices.append((name, model, float(sizes["w"]), float(sizes["l"])))
            lines.append(f"v_{name} g_{name} {nodes[1]} dc 0")
            nodes[1] = f"g_{name}"
        lines.append(" ".join([name] + nodes + rest))
    return lines, devices


def sweep_lines(devices, analysis, measure):
    lines = []
    for name, *_ in devices:
        lines += [
            f"alter v_{name} dc = {STEP}",
            analysis,
            measure,
            f'echo "offset {name} = $&offset"',
            f"alter v_{name} dc = 0",
        ]
    return "\n".join(lines)


def run(deck, text):
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, check=False)
    return result.stdout


def deck_text(template, pdk, corner, sweep, mismatch=0, seed=1):
    process, temp, vdd = CORNERS[corner]
    text = template.read_text()
    fills = {"PDK_ROOT": pdk, "PROCESS": process, "TEMP": temp, "VDD": vdd, "CORE": template.stem + "_netlist.sp",
             "SWEEP": sweep, "MISMATCH": mismatch, "SEED": seed}
    for key, value in fills.items():
        text = text.replace(f"@{key}@", str(value))
    return text


# ----------------------------------------------------------------------------
# Sensitivities and mismatch runs
# ----------------------------------------------------------------------------

def sensitivities(pdk, corner, devices):
    sweep = sweep_lines(devices, "op", "let offset = 1e3*(v(inp) - v(inn))")
    output = run(BUILD / f"{TEMPLATE.stem}_{corner}.sp", deck_text(TEMPLATE, pdk, corner, sweep))
    zero = float(re.search(r"^offset_mv = (\S+)", output, re.M).group(1))
    offsets = dict(re.findall(r"^offset (\S+) = (\S+)", output, re.M))
    if len(offsets) != len(devices):
        raise RuntimeError(f"{len(offsets)} of {len(devices)} sensitivities:\n{output[-2000:]}")
    return {name: (float(value) - zero) / (STEP * 1e3) for name, value in offsets.items()}


def mismatch_run(template, pdk, corner, seed):
    output = run(BUILD / f"{template.stem}_mc_{corner}.sp", deck_text(template, pdk, corner, "", 1, seed))
    return float(re.search(r"^offset_mv = (\S+)", output, re.M).group(1))


def table(devices, gains, coefficients, title):
    """Each device's part of the offset sigma, then each group of matched fingers."""
    rows, groups = [], {}
    for name, model, width, length in devices:
        sigma = coefficients[model] / math.sqrt(width * length) * 1e3
        part = gains[name] * sigma
        rows.append((abs(part), name, model.removeprefix("sky130_fd_pr__"), width, length, gains[name], sigma))
        group = re.sub(r"\d+$", "", name)
        groups[group] = groups.get(group, 0.0) + part**2
    rows.sort(reverse=True)
    total = math.sqrt(sum(row[0] ** 2 for row in rows))

    print(f"{title}: input-referred offset sigma {total:.3f} mV")
    print(f"{'device':9} {'model':14} {'w':>6} {'l':>5} {'dVos/dVth':>10} {'sigma_vth_mv':>13} {'part_mv':>8} {'share':>6}")
    for part, name, model, width, length, gain, sigma in rows:
        if part >= 0.005 * total:
            print(f"{name:9} {model:14} {width:6g} {length:5g} {gain:10.4f} {sigma:13.3f} {part:8.3f} {part**2 / total**2:6.1%}")

    print(f"\n{'group':9} {'rss_mv':>8} {'share':>6}")
    for group, square in sorted(groups.items(), key=lambda item: -item[1]):
        if square >= 1e-4 * total**2:
            print(f"{group:9} {math.sqrt(square):8.3f} {square / total**2:6.1%}")
    print()


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=0, help="mismatch runs without and with the clocked CMFB")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    args = parser.parse_args()

    pdk = Path(os.environ["PDK_ROOT"])
    cells = Path(args.cells)
    coefficients = pelgrom(pdk)
    BUILD.mkdir(parents=True, exist_ok=True)

    # core with an ideal common-mode servo, operating points
    lines, devices = flatten(cells, [("ota_core", "")])
    (BUILD / f"{TEMPLATE.stem}_netlist.sp").write_text("\n".join(lines) + "\n")
    gains = sensitivities(pdk, args.corner, devices)
    table(devices, gains, coefficients, f"core, {args.corner}")
    if not args.seeds:
        return

    # The seeds draw the core alike in both decks, so a pair differs only by
    # the clocked CMFB and its own mismatch.
    lines, _ = flatten(cells, [("ota_core", ""), ("ota_cmfb", "f_")])
    (BUILD / f"{CLOCKED.stem}_netlist.sp").write_text("\n".join(lines) + "\n")
    print(f"{'seed':>4} {'core_mv':>8} {'with_cmfb_mv':>13}")
    pairs = []
    for seed in range(1, args.seeds + 1):
        pairs.append((mismatch_run(TEMPLATE, pdk, args.corner, seed), mismatch_run(CLOCKED, pdk, args.corner, seed)))
        print(f"{seed:4} {pairs[-1][0]:8.3f} {pairs[-1][1]:13.3f}", flush=True)
    for label, values in zip(("core", "with CMFB"), zip(*pairs)):
        print(f"{label}: sigma {statistics.pstdev(values):.3f} mV, mean {statistics.mean(values):.3f} mV")


if __name__ == "__main__":
    main()
