# ============================================================================
# decks.py: command-bench decks on the sign-off netlist
# ============================================================================

import functools
import os
import re
import subprocess
from pathlib import Path


def subcircuits(text):
    return set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


@functools.cache
def netlist_cells():
    return frozenset(subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))


def inlined(path, defined=None):
    """Deck text with the benches' own includes pasted in.

    A cell's include is left out where the sign-off netlist defines the
    cell, and otherwise kept as an include of the cell's own file: the drawn
    core's configuration supplies the stage alone and not its comparators.
    A cell file that includes others (frontend above its leaf cells) is
    pasted in, so that its leaf cells come from the netlist alone.
    """
    if defined is None:
        defined = netlist_cells()
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\.include\s+(\S+)", line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found[1]).resolve()
        text = target.read_text()
        if target.parent.name != "cells" or re.search(r"^\.include", text, re.M | re.I):
            if not (target.parent.name == "cells" and subcircuits(text) <= defined):
                lines.extend(inlined(target, defined).splitlines())
        elif not subcircuits(text) <= defined:
            lines.append(f".include {target}")
    return "\n".join(lines)


def body(path):
    """A bench file less its title line, .end and control block."""
    text = inlined(path)
    text = re.sub(r"\.control.*?\.endc\n?", "", text, flags=re.S)
    return text.replace("\n.end\n", "\n")


def flat_names(text, defined):
    """Inner nets of a stage by their extracted names where the stage is flat.

    Magic names a net of a lower cell by its path within the stage, with
    underscores, so xs1.xota.cmc becomes xs1.xota_cmc.
    """
    if "ota" in defined:
        return text
    return re.sub(r"\b(x\w+)\.(x\w+(?:\.\w+)+)", lambda found: f"{found[1]}.{found[2].replace('.', '_')}", text)


def simulate(folder, name, title, text):
    text = flat_names(text, netlist_cells())
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    # the corner's supplies come last, over the hand-run defaults of the bench files
    supply = f".param vdd={os.environ['SIGNOFF_VDD']} vddd={os.environ['SIGNOFF_VDDD']}"
    return run(folder, name, f"{title}\n{header}{text}\n{supply}\n.end\n")


def run(folder, name, text):
    """Write NAME.sp into the folder, run it in batch mode and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|aborted|failed!|^Warning: source stepping failed", output,
                                           re.M | re.I):
        raise RuntimeError(f"{deck.name} failed; see {log}")
    return output
