# ============================================================================
# plots.py: datasheet plots generated from one whole sign-off run
# ============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.levels import COLUMNS, LEVELS, TIMES, level_starts  # noqa: E402
from benches.stability import LOOPS  # noqa: E402
from measure.fits import ideal_decisions  # noqa: E402
from measure.loopgain import phase_margin  # noqa: E402
from measure.waves import WaveError, read_table, sample  # noqa: E402

CORNERS = ("typical", "slow", "slow_hot", "fast")
INPUTS  = (-0.6, 0.0, 0.6)
HEADER  = ["row", "where", "value", "unit", "netlist"]

STAGE1_LOOPS    = {"A": "MDAC", "B": "integrator"}
OFFSET_LIMIT    = 0.5
MODEL_CORNER    = "slow"

COLORS  = {"typical": "#1f77b4", "slow": "#ff7f0e", "slow_hot": "#d62728", "fast": "#2ca02c"}
MARKERS = {"typical": "o", "slow": "s", "slow_hot": "^", "fast": "v"}
STYLE = {
    "figure.figsize":    (6.4, 4.0),
    "savefig.dpi":       100,
    "font.size":         9,
    "axes.grid":         True,
    "grid.alpha":        0.35,
    "axes.spines.top":   False,
    "axes.spines.right": False,
    "legend.fontsize":   8,
    "legend.frameon":    False,
    "lines.linewidth":   1.3,
    "lines.markersize":  4.5,
}


class PlotError(Exception):
    """Run data that is missing or not in the expected form."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_values(path):
    """Rows of values.csv by (row, where), each as (value text, unit)."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise PlotError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, _ = line
        if (row, where) in values:
            raise PlotError(f"{path} holds {row} at {where} twice")
        values[(row, where)] = (value, unit)
    return values


def has_row(values, row):
    return any(name == row for name, _ in values)


def value(values, row, where, unit):
    if (row, where) not in values:
        raise PlotError(f"values.csv has no {row} row at {where}")
    text, found = values[(row, where)]
    try:
        number = float(text)
    except ValueError:
        raise PlotError(f"values.csv holds {text!r} for {row} at {where}, not a number") from None
    if not np.isfinite(number):
        raise PlotError(f"values.csv holds {text} for {row} at {where}")
    if found != unit:
        raise PlotError(f"values.csv gives {row} at {where} in {found!r}, not {unit!r}")
    return number


def input_series(values, row):
    """One value a corner and input, for the rows taken at each probe input."""
    expected = {f"{corner} xin={x}" for corner in CORNERS for x in INPUTS}
    extra = sorted(where for name, where in values if name == row and where not in expected)
    if extra:
        raise PlotError(f"values.csv has {row} rows at {', '.join(extra)}, outside the corners and inputs plotted")
    return {corner: np.array([value(values, row, f"{corner} xin={x}", "% FS") for x in INPUTS])
            for corner in CORNERS}


def offset_samples(values, spec):
    """Test-mode offset of each mismatch sample, with the sample numbers."""
    found = {}
    for row, where in values:
        if row != "offset_test":
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise PlotError(f"values.csv has offset_test at {where!r}, not at a corner and sample")
        found.setdefault(match[1], []).append(int(match[2]))
    if len(found) != 1:
        raise PlotError(f"values.csv has offset_test rows at {len(found)} corners, and the plot takes one")
    (corner, numbers), = found.items()

    # Every sample ran in a folder of its own, so a short row list shows.
    numbers = sorted(numbers)
    runs = len(list((spec / "offset").glob(f"{corner}_sample_*")))
    if numbers != list(range(1, len(numbers) + 1)) or runs != len(numbers):
        raise PlotError(f"values.csv has offset_test at samples {numbers} of {runs} offset runs at {corner}")
    offsets = [value(values, "offset_test", f"{corner} sample {n}", "% FS") for n in numbers]
    return corner, np.array(numbers), np.array(offsets)


def residue_levels(path):
    """Stage-1 input, residue and ideal residue at the level sample times."""
    wave = read_table(path, COLUMNS["residue"])
    times = TIMES["residue"]
    start = level_starts("residue")

    def at(name, offset):
        try:
            return sample(wave["time"], wave[name], start + offset)[:LEVELS]
        except WaveError as error:
            raise PlotError(f"{path}: {error}") from None

    vin, r1 = at("vin", times["vin"]), at("r1", times["r1"])
    vref = at("vref", times["vin"]).mean()
    ideal = 2 * vin - ideal_decisions(vin, vref) * vref
    error = r1 - ideal
    return {"vin": vin, "r1": r1, "vref": vref, "error_mv": (error - error.mean()) * 1e3}


def loop_gains(folder):
    """Stage-1 loop gains by configuration, with the crossover and phase margin."""
    gains = {}
    for key, name in STAGE1_LOOPS.items():
        path = folder / f"loop_{key.lower()}.txt"
        loops = LOOPS[key]
        wave = read_table(path, ["frequency"] + [f"t{loop}_{part}" for loop in loops for part in ("re", "im")])
        for loop in loops:
            gain = wave[f"t{loop}_re"] + 1j * wave[f"t{loop}_im"]
            try:
                margin, crossover = phase_margin(wave["frequency"], gain)
            except ValueError as error:
                raise PlotError(f"{path}: {error}") from None
            gains[name] = {"frequency": wave["frequency"], "gain": gain, "margin": margin, "crossover": crossover}
    return gains


def read_spectrum(path):
    """Frequency (Hz) and power (dBFS) of a two-column file below one header line."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise PlotError(f"{path} does not hold two columns of two rows or more below its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PlotError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} holds a value that is not finite or a frequency that does not rise")
    return data[:, 0], data[:, 1]


def read_run(folder):
    """Everything the plots take, read before any is drawn."""
    baos, mdac = folder / "baos" / "spec", folder / "mdac" / "spec"
    for spec in (baos, mdac):
        if not spec.is_dir():
            raise PlotError(f"{spec} is not a folder: give the build/signoff folder of a whole run")
    values = read_values(baos / "values.csv")
    run = {
        "probe":     input_series(values, "probe"),
        "agreement": input_series(values, "model_agreement") if has_row(values, "model_agreement") else None,
        "residue":   {corner: {"schematic": residue_levels(baos / "residue" / corner / "residue.txt"),
                               "extracted": residue_levels(mdac / "residue" / corner / "residue.txt")}
                      for corner in CORNERS},
        "loops":     loop_gains(baos / "stability" / "typical"),
        "offset":    offset_samples(values, baos),
        "spectrum":  None,
    }
    model = baos / "model" / MODEL_CORNER
    if model.is_dir():
        run["spectrum"] = read_spectrum(model / "spectrum.txt")
    return run


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; the plots need it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update(STYLE)
    return plt


def corner_legend(ax, **options):
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=COLORS[c], marker=MARKERS[c], label=c) for c in CORNERS]
    return ax.legend(handles=handles, **options)


def draw_probe(plt, probe, agreement):
    panels = 2 if agreement is not None else 1
    figure, axes = plt.subplots(1, panels, sharex=True, squeeze=False, layout="constrained")
    axes = axes[0]
    series = [("DC error of the reading (% FS)", probe)]
    if agreement is not None:
        series.append(("model against transistors (% FS)", agreement))

    # Corners often read the same word, so each is set a little apart in x.
    for ax, (label, data) in zip(axes, series):
        for shift, corner in zip((-0.03, -0.01, 0.01, 0.03), CORNERS):
            ax.plot(np.add(INPUTS, shift), data[corner], color=COLORS[corner], marker=MARKERS[corner],
                    linewidth=0.8)
        ax.set_xlabel("input x (fraction of full scale)")
        ax.set_ylabel(label)
        ax.set_xticks(INPUTS)
        ax.set_ylim(bottom=0)
    corner_legend(axes[0], loc="upper left", ncols=2)
    return figure


def draw_residue(plt, residue):
    from matplotlib.lines import Line2D
    figure, (transfer, error) = plt.subplots(1, 2, sharex=True, layout="constrained")

    # ideal 1.5-bit transfer, broken at the decision levels
    vref = residue["typical"]["schematic"]["vref"]
    span = np.max(np.abs(residue["typical"]["schematic"]["vin"]))
    edges = [-span, -vref / 4, vref / 4, span]
    for d, (low, high) in zip((-1, 0, 1), zip(edges[:-1], edges[1:])):
        vin = np.array([low, high])
        transfer.plot(vin, 2 * vin - d * vref, color="0.55", linewidth=1, zorder=1)

    for corner in CORNERS:
        levels = residue[corner]["schematic"]
        transfer.plot(levels["vin"], levels["r1"], linestyle="none", color=COLORS[corner], marker=MARKERS[corner],
                      markersize=3, zorder=2)
        error.plot(levels["vin"], levels["error_mv"], color=COLORS[corner], marker=MARKERS[corner], markersize=2.5)
        error.plot(residue[corner]["extracted"]["vin"], residue[corner]["extracted"]["error_mv"], color=COLORS[corner],
                   linestyle="--", linewidth=1)
    transfer.set_xlabel("stage-1 input vin (V)")
    transfer.set_ylabel("residue r1 (V)")
    error.set_xlabel("stage-1 input vin (V)")
    error.set_ylabel("residue error, offset removed (mV)")

    handles = [Line2D([], [], color="0.55", label="ideal"),
               Line2D([], [], color="black", label="schematic"),
               Line2D([], [], color="black", linestyle="--", label="extracted core")]
    transfer.add_artist(transfer.legend(handles=handles, loc="upper left"))
    corner_legend(transfer, loc="lower right")
    return figure


def draw_loops(plt, loops):
    from matplotlib.ticker import MultipleLocator
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, layout="constrained")
    for (name, loop), color in zip(loops.items(), ("#1f77b4", "#d62728")):
        frequency, gain = loop["frequency"], loop["gain"]
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        degrees -= 360 * np.round(degrees[0] / 360)
        label = f"{name}, PM {loop['margin']:.1f} deg at {loop['crossover'] / 1e6:.0f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, label=label)
        phase.semilogx(frequency, degrees, color=color)

        # crossover and the margin above -180 deg
        crossing = loop["margin"] - 180
        for ax in (magnitude, phase):
            ax.axvline(loop["crossover"], color=color, linestyle=":", linewidth=1)
        magnitude.plot(loop["crossover"], 0, color=color, marker="o")
        phase.annotate("", xy=(loop["crossover"], crossing), xytext=(loop["crossover"], -180),
                       arrowprops={"arrowstyle": "<->", "color": color, "shrinkA": 0, "shrinkB": 0})
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(top=0)
    phase.yaxis.set_major_locator(MultipleLocator(90))
    magnitude.legend(loc="lower left")
    return figure


def draw_offset(plt, corner, numbers, offsets):
    figure, ax = plt.subplots(layout="constrained")
    order = np.argsort(offsets)
    over = offsets[order] > OFFSET_LIMIT
    positions = np.arange(offsets.size)
    ax.bar(positions, offsets[order], color=np.where(over, "#d62728", "#1f77b4"), width=0.7)
    ax.axhline(OFFSET_LIMIT, color="black", linestyle="--", linewidth=1)
    ax.annotate(f"limit {OFFSET_LIMIT} % FS", xy=(0, OFFSET_LIMIT), xytext=(0, 3), textcoords="offset points",
                va="bottom", fontsize=8)
    ax.set_xticks(positions, [str(n) for n in numbers[order]])
    ax.set_xlabel(f"mismatch sample at {corner}, sorted by offset")
    ax.set_ylabel("test-mode offset (% FS)")
    ax.grid(axis="x", visible=False)
    return figure


def draw_spectrum(plt, frequency, power):
    figure, ax = plt.subplots(layout="constrained")
    shown = frequency > 0
    ax.semilogx(frequency[shown], power[shown], color="#1f77b4", linewidth=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dBFS)")
    return figure


def save(plt, figure, path, folder):
    figure.savefig(path, metadata={"Description": f"generated by doc/plots.py from the sign-off run in {folder}"})
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of one whole sign-off run")
    parser.add_argument("folder", type=Path, help="build/signoff folder of the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args()
    folder = args.folder.resolve()

    try:
        run = read_run(folder)
        plt = pyplot()
    except (PlotError, WaveError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    if run["agreement"] is None:
        print("note: values.csv has no model_agreement rows, so probe_transfer.png has no model panel")
    if run["spectrum"] is None:
        print(f"note: no model run at {folder / 'baos/spec/model' / MODEL_CORNER}, so model_spectrum.png is not drawn")

    args.out.mkdir(parents=True, exist_ok=True)
    figures = {
        "probe_transfer":   lambda: draw_probe(plt, run["probe"], run["agreement"]),
        "residue_transfer": lambda: draw_residue(plt, run["residue"]),
        "loop_gain":        lambda: draw_loops(plt, run["loops"]),
        "offset_test":      lambda: draw_offset(plt, *run["offset"]),
        "model_spectrum":   lambda: draw_spectrum(plt, *run["spectrum"]),
    }
    if run["spectrum"] is None:
        del figures["model_spectrum"]
    for name, draw in figures.items():
        save(plt, draw(), args.out / f"{name}.png", folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
