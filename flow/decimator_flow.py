# ============================================================================
# decimator_flow.py: stock flow run and corner slack of the decimator
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"

PLATFORM = "sky130hd"
DESIGN = "decimator"
VARIANT = "base"
CORES = 2

# corner name, Liberty key in config.mk, RC rules
CORNERS = [
    ("slow", "SLOW_LIB_FILES", "max"),
    ("fast", "FAST_LIB_FILES", "min"),
]

# OpenSTA gives a huge slack when no path is timed
SLACK_BOUND = 1.0e6

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def route_violations(path):
    """Routing violations from the flow's detailed-route log."""
    metrics = read_json(path)
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path} has no route violation count (read {value!r})")
    return value


def figures(text, names):
    """The named figures from 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowError(f"{match.group(1)} is given twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise FlowError(f"unreadable figure in {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    return found


def slack_figures(text):
    """Worst setup and hold slack in ns from one corner's session."""
    slack = figures(text, ["setup_slack_ns", "hold_slack_ns"])
    for name, value in slack.items():
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND:
            raise FlowError(f"{name} = {value} is no timed path")
    return slack


def design_size(path):
    """Standard-cell count and area from the flow's final report."""
    metrics = read_json(path)
    size = {}
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path} has no {key}")
        size[name] = value
    return size


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def make_command(work, *goals):
    return ["make", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
            f"NUM_CORES={CORES}", *goals]


def run_logged(command, log, folder, extra_env=None):
    env = dict(os.environ, **(extra_env or {}))
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, log {log}")
    return Path(log).read_text(errors="replace")


def liberty_files(folder, work):
    """Each corner's Liberty as config.mk gives it to the flow."""
    keys = [key for _, key, _ in CORNERS]
    text = run_logged(make_command(work, *(f"print-{key}" for key in keys)) + ["-s"],
                      folder / "flow_vars.log", folder)
    files = {}
    for line in text.splitlines():
        key, _, value = line.partition(": ")
        if key in keys and value.strip():
            files[key] = value.strip()
    missing = [key for key in keys if key not in files]
    if missing:
        raise FlowError(f"config.mk gives no {', '.join(missing)}")
    return files


def corner_slack(folder, work, corner, liberty, rules):
    rcx = (Path(environment("PDK_ROOT")) / "sky130A/libs.tech/openlane"
           / f"rules.openrcx.sky130A.{rules}.calibre")
    odb = work / "results" / PLATFORM / DESIGN / VARIANT / "6_final.odb"
    for path in (odb, rcx, Path(liberty)):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    session = {
        "SLACK_ODB":    str(odb),
        "SLACK_LIB":    liberty,
        "SLACK_SDC":    str(SDC),
        "SLACK_CORNER": corner,
        "SLACK_RCX":    str(rcx),
        "SLACK_SPEF":   str(work / f"{corner}.spef"),
    }
    text = run_logged(["openroad", "-no_splash", "-no_init", "-exit", str(SLACK_TCL)],
                      folder / f"slack_{corner}.log", folder, session)
    return slack_figures(text)


def main():
    start = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR")).absolute()
    work = folder / "orfs"

    # a fresh flow, so no figure comes from an earlier run
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    run_logged(make_command(work, "finish"), folder / "flow.log", folder)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    violations = route_violations(logs / "5_2_route.json")
    size = design_size(logs / "6_report.json")

    # each corner in a session of its own
    liberty = liberty_files(folder, work)
    slack = {corner: corner_slack(folder, work, corner, liberty[key], rules)
             for corner, key, rules in CORNERS}

    print(f"route_violations = {violations}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {min(values[name] for values in slack.values()):.4f}")
    for corner, values in slack.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    print(f"cells = {size['cells']}")
    print(f"area_um2 = {size['area_um2']:.1f}")
    print(f"run_seconds = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"decimator_flow: {error}")
