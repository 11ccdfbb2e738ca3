# ============================================================================
# stability.py: loop gains of both stages and the common-mode loops
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loopgain import phase_margin, worst_margin  # noqa: E402
from measure.waves import read_table  # noqa: E402

from benches.decks import body, inlined, netlist_cells, simulate  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# Every held instance must sit where the operating transient left it.
AGREEMENT_MV = 10

# section: {loop: (label, return expression)}
LOOPS = {
    "A": {"a": ("stage1_mdac", "-(v(xa.ftp) - v(xa.ftn))")},
    "B": {"b": ("stage1_integrator", "-(v(xb.ftp) - v(xb.ftn))")},
    "C": {"c": ("stage2_mdac", "-(v(xc.ftp) - v(xc.ftn))")},
    "D": {"d": ("stage2_integrator", "-(v(xd.ftp) - v(xd.ftn))")},
    "E1": {"e1": ("cmfb_stage1_amplify", "-v(e1r)")},
    "E2": {"e2": ("cmfb_stage2_amplify", "-v(e2r)")},
    "E3": {"e3": ("cmfb_sampling", "-v(e3r)")},
}

# held instance: (outputs, transient common mode it stands for, cmc node, transient cmc)
HELD = {
    "A": {"a": ("aop aon", "cm1a", "xa.xota.cmc", "hcmca1"), "ar": ("arp arn", "cm1a", "xar.xota.cmc", "hcmca1"),
          "al": ("alp aln", "cm2s", "xal.xota.cmc", "hcmcs2")},
    "B": {"b": ("bop bon", "cm1a", "xb.xota.cmc", "hcmca1"), "br": ("brp brn", "cm1a", "xbr.xota.cmc", "hcmca1"),
          "bl": ("blp bln", "cm2s", "xbl.xota.cmc", "hcmcs2")},
    "C": {"c": ("cop con", "cm2a", "xc.xota.cmc", "hcmca2"), "cr": ("crp crn", "cm2a", "xcr.xota.cmc", "hcmca2")},
    "D": {"d": ("dop don", "cm2a", "xd.xota.cmc", "hcmca2"), "dr": ("drp drn", "cm2a", "xdr.xota.cmc", "hcmca2")},
    "E1": {"e1": ("xe1.op xe1.on", "cm1a", None, None)},
    "E2": {"e2": ("xe2.op xe2.on", "cm2a", None, None)},
    "E3": {"e3": ("xe3.op xe3.on", "cm1s", None, None)},
}


def holds(folder, supply):
    text = body(BENCHES / "stability_hold.sp").split("\n", 1)[1]
    control = inlined(BENCHES / "stability_hold.sp")
    control = control[control.index(".control"):control.index(".endc") + 5]
    output = simulate(folder, "hold", "BAOS stability holds", f"{supply}\n{text}\n{control}")
    levels = dict(re.findall(r"^hold (\w+) = (\S+)", output, re.M))
    if len(levels) != 12:
        raise RuntimeError(f"hold.log holds {len(levels)} of 12 levels")
    return {name: float(value) for name, value in levels.items()}


def sections():
    """The common part and one text a configuration; the three common-mode
    loops of section E run apart, because together their operating point
    does not converge."""
    text = inlined(BENCHES / "stability_loops.sp")
    parts = re.split(r"^(?=\* ---- [A-E]:)", text, flags=re.M)
    found = {part[7]: part for part in parts[1:]}
    loops = found.pop("E")
    for index in (1, 2, 3):
        others = [k for k in (1, 2, 3) if k != index]
        found[f"E{index}"] = "\n".join(line for line in loops.splitlines()
                                        if not any(re.search(rf"\b(xe{k}|e{k}r)\b", line) for k in others))
    return parts[0], found


def loop_control(key, held, loops, levels):
    lines = [".control", "set num_threads=1", "set numdgt=15", "op"]
    for name, (outputs, reference, cmc, level) in held.items():
        positive, negative = outputs.split()
        lines += [f"let held = ((v({positive}) + v({negative}))/2 - {levels[reference]:.6g})*1e3",
                  f'echo "held_cm_{name}_mv = $&held"']
        if cmc:
            lines += [f"let held = (v({cmc}) - {levels[level]:.6g})*1e3", f'echo "held_cmc_{name}_mv = $&held"']
    lines.append("ac dec 40 1k 5g")
    columns = []
    for loop, (_, expression) in loops.items():
        lines += [f"let t{loop} = {expression}", f"let t{loop}_re = real(t{loop})", f"let t{loop}_im = imag(t{loop})"]
        columns += [f"t{loop}_re", f"t{loop}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata loop_{key.lower()}.txt {' '.join(columns)}", ".endc"]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = ".param cselp1=0 cselp0=1"
    levels = holds(folder, supply)
    for name in ("hcmca1", "hcmca2", "hgate1", "hsum"):
        print(f"{name}_v = {levels[name]:.4f}")

    common, parts = sections()
    params = "\n".join(f".param {name}={value:.6g}" for name, value in levels.items())
    options = ".option rshunt=1e12"
    margins, held = {}, {}

    # The common-mode loops of section E take the OTA as a cell of its own,
    # which a flat extracted stage does not have, so they run on the
    # schematic configuration alone.
    flat = "ota" not in netlist_cells()
    for key, loops in LOOPS.items():
        if flat and key.startswith("E"):
            continue
        text = f"{supply}\n{params}\n{options}\n{common}\n{parts[key]}\n{loop_control(key, HELD[key], loops, levels)}"
        output = simulate(folder, f"loop_{key.lower()}", f"BAOS stability loops {key}", text)
        found = dict(re.findall(r"^(held_\w+)_mv = (\S+)", output, re.M))
        expected = sum(2 if cmc else 1 for _, _, cmc, _ in HELD[key].values())
        if len(found) != expected:
            raise RuntimeError(f"loop_{key.lower()}.log holds {len(found)} of {expected} held-point lines")
        held.update({name: float(value) for name, value in found.items()})
        wave = read_table(folder / f"loop_{key.lower()}.txt",
                          ["frequency"] + [f"t{loop}_{part}" for loop in loops for part in ("re", "im")])
        for loop, (label, _) in loops.items():
            gain = wave[f"t{loop}_re"] + 1j * wave[f"t{loop}_im"]
            margins[loop], crossover = phase_margin(wave["frequency"], gain)
            print(f"dc_gain_{label}_db = {20 * math.log10(abs(gain[0])):.2f}")
            print(f"crossover_{label}_mhz = {crossover / 1e6:.2f}")
            print(f"pm_{label}_deg = {margins[loop]:.2f}")

    worst = max(held, key=lambda name: abs(held[name]))
    print(f"held_worst_mv = {abs(held[worst]):.3f}")
    if not abs(held[worst]) <= AGREEMENT_MV:
        raise RuntimeError(f"{worst} of the operating point is {held[worst]} mV from the transient")
    print(f"pm_mdac_deg = {worst_margin(margins, ['a']):.2f}")
    print(f"pm_integrator_deg = {worst_margin(margins, ['b']):.2f}")
    print(f"pm_stage2_deg = {worst_margin(margins, ['c', 'd']):.2f}")
    if not flat:
        print(f"pm_cmfb_deg = {worst_margin(margins, ['e1', 'e2', 'e3']):.2f}")


if __name__ == "__main__":
    main()
