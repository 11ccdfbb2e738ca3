# ============================================================================
# results.py: datasheet results table from one whole run
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typical", "slow", "slow_hot", "fast"]
CONFIGS = {"baos": "signoff/baos.toml", "mdac": "signoff/mdac.toml"}
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "RTL and flow"}

# rows whose figure the model makes from block runs of the schematic
MODEL_FIGURES = {"model.sndr_db": "model", "model.swing_margin_mv": "model",
                 "probe.model_agreement_pct": "model and schematic"}


class ResultsError(ValueError):
    """A run folder or configuration that does not give the table."""


# ----------------------------------------------------------------------------
# Rows and limits
# ----------------------------------------------------------------------------

def rows(config):
    """Every [[spec]] of a configuration and its include, in file order."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    found = []
    if "include" in data:
        found += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return found + data.get("spec", [])


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}{unit}")
    if spec.get("statistic"):
        parts.append(spec["statistic"])
    return ", ".join(parts)


def margin(spec, value):
    """Distance to the nearer limit; the least is the worst."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise ResultsError(f"row {spec['name']} has no limit")
    return min(distances)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_values(path):
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path} has the columns {reader.fieldnames}")
        found = []
        for record in reader:
            try:
                record["value"] = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}") from None
            found.append(record)
    return found


def worst_by_corner(spec, records):
    """The worst figure of a row at each corner, with the run that gave it."""
    table = {}
    for record in records:
        where = record["where"]
        corner = where.split(",")[0].split()[0]
        if corner not in CORNERS:
            raise ResultsError(f"row {spec['name']} names the run {where!r}")
        run = where[len(corner):].strip(" ,")
        best = table.get(corner)
        if best is None or margin(spec, record["value"]) < margin(spec, best[0]):
            table[corner] = (record["value"], run, NETLISTS.get(record["netlist"], record["netlist"]))
    return table


def cell(entry):
    if entry is None:
        return ""
    value, run, _ = entry
    text = f"{value:.4g}"
    return f"{text} ({run})" if run else text


def pending_names(path):
    names = set()
    for line in path.read_text().splitlines():
        found = re.match(r"^(\w+):spec:(\w+)", line)
        if found:
            names.add((found[1], found[2]))
    return names


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def measured_rows(build):
    """Each row of both configurations with its worst figure a corner and its status."""
    pending = pending_names(ROOT / "signoff" / "pending")
    for name, config in CONFIGS.items():
        records = read_values(build / name / "spec" / "values.csv")
        for spec in rows(config):
            found = [record for record in records if record["row"] == spec["name"]]
            label = spec["name"] if name == "baos" else f"{spec['name']} (core)"
            if not found:
                status = "open, not measured" if (name, spec["name"]) in pending else "not in this run"
                yield label, spec, {}, status
                continue
            entries = worst_by_corner(spec, found)
            if spec.get("figure") in MODEL_FIGURES:
                entries = {corner: (value, run, MODEL_FIGURES[spec["figure"]])
                           for corner, (value, run, _) in entries.items()}
            missed = any(margin(spec, value) < 0 for value, _, _ in entries.values())
            if spec.get("stretch"):
                status = "stretch, missed" if missed else "stretch, met"
            elif missed:
                status = "open" if (name, spec["name"]) in pending else "missed"
            else:
                status = "met"
            yield label, spec, entries, status


def summary(build, commit):
    """One line a row, the worst corner's figure, as a Markdown table."""
    lines = [f"<!-- generated by doc/results.py from the verification run on commit {commit} -->",
             "| Row | Limit | Worst | Where | Status | Netlist |", "|---|---|---|---|---|---|"]
    for label, spec, entries, status in measured_rows(build):
        if entries:
            corner = min(entries, key=lambda key: margin(spec, entries[key][0]))
            value, run, _ = entries[corner]
            where = f"{corner}, {run}" if run else corner
            worst = f"{value:.4g}" + (f" {spec['unit']}" if "unit" in spec else "")
        else:
            where = worst = ""
        netlists = ", ".join(sorted({netlist for _, _, netlist in entries.values()}))
        lines.append(f"| {label} | {limit_text(spec)} | {worst} | {where} | {status} | {netlists} |")
    return "\n".join(lines) + "\n"


def table(build, commit):
    lines = [
        ".. Generated by doc/results.py from the run folders of the verification run",
        f"   of .ci/run on commit {commit}; do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - Netlist", "     - Status"]
    for label, spec, entries, status in measured_rows(build):
        netlists = sorted({netlist for _, _, netlist in entries.values()})
        lines += [f"   * - {label}", f"     - {limit_text(spec)}"]
        lines += [f"     - {cell(entries.get(corner))}" for corner in CORNERS]
        lines += [f"     - {', '.join(netlists)}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="datasheet results table from one whole run")
    parser.add_argument("build", type=Path, help="the run's build/signoff folder")
    parser.add_argument("commit", help="the commit that the run checked out")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results.rst")
    parser.add_argument("--markdown", action="store_true", help="print the one-line-a-row summary instead")
    arguments = parser.parse_args()
    try:
        if arguments.markdown:
            print(summary(arguments.build, arguments.commit), end="")
        else:
            arguments.out.write_text(table(arguments.build, arguments.commit))
    except ResultsError as error:
        sys.exit(f"results.py: {error}")


if __name__ == "__main__":
    main()
