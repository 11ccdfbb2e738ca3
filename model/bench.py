# ============================================================================
# bench.py: test-mode model at one corner, from its block runs
# ============================================================================

import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, modulator  # noqa: E402

# start phases of the tone, each with its own noise seed
PHASES = (0.0, 0.5 * math.pi, math.pi, 1.5 * math.pi)


def swing_margins(peaks, edges):
    """Least per-side room (V) of the states against the upper and lower edges.

    A differential state U puts one output at cm + U Vref/2 and the other at
    cm - U Vref/2, so the largest |U| sets both the highest and the lowest
    output.
    """
    largest = max(max(abs(high), abs(low)) for high, low in peaks) * modulator.VREF / 2
    upper = edges["edge_high_v"] - (edges["output_cm_v"] + largest)
    lower = (edges["output_cm_v"] - largest) - edges["edge_low_v"]
    return upper, lower


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, figures = blocks.model_parameters(folder)

    runs = [modulator.tone_run(parameters, seed=1 + k, phase=phase) for k, phase in enumerate(PHASES)]
    sndr = [modulator.sndr_db(y) for y, _, _ in runs]
    quiet = modulator.with_noise_off(parameters)
    sqnr = modulator.sndr_db(modulator.tone_run(quiet, seed=1)[0])
    u1 = [modulator.state_peaks(u) for _, u, _ in runs]
    u2 = [modulator.state_peaks(u) for _, _, u in runs]
    edges = figures["swing"]
    upper1, lower1 = swing_margins(u1, edges)
    upper2, lower2 = swing_margins(u2, edges)
    margin = min(upper1, lower1, upper2, lower2)
    if not all(np.isfinite(sndr)) or not math.isfinite(margin):
        raise SystemExit("the model gave no finite SNDR or swing margin")

    # block figures
    test, integrator, mdac, noise = figures["test"], figures["integrator"], figures["mdac"], figures["noise"]
    print(f"dc_gain_db_mdac = {mdac['dc_gain_db']:.2f}")
    print(f"dc_gain_db_integrator = {integrator['dc_gain_db']:.2f}")
    print(f"ota_gain_db = {integrator['ota_gain_db']:.2f}")
    print(f"beta_mdac = {mdac['beta']:.4f}")
    print(f"beta_integrator = {integrator['beta']:.4f}")
    print(f"crossover_integrator_mhz = {integrator['crossover'] / 1e6:.2f}")
    print(f"offset_mv = {test['offset'] * modulator.VREF * 1e3:.4f}")
    print(f"gain_error_pct = {test['gain_error'] * 100:.4f}")
    print(f"a1_scale = {test['a1_scale']:.5f}")
    print(f"fit_rms_mv = {test['fit_rms_mv']:.4f}")
    print(f"leak_stage1 = {parameters.leak1:.3e}")
    print(f"leak_stage2 = {parameters.leak2:.3e}")
    print(f"island_cu = {parameters.island:.3f}")
    print(f"unit_ff = {figures['unit'] * 1e15:.2f}")
    print(f"noise_floor_nv = {noise['noise_floor_nv']:.2f}")
    print(f"flicker_uv_1khz = {math.sqrt(noise['flicker_k'] / 1e3) * 1e6:.4f}")
    print(f"supply_coupling = {parameters.supply_coupling:.5f}")
    print(f"edge_high_v = {edges['edge_high_v']:.4f}")
    print(f"edge_low_v = {edges['edge_low_v']:.4f}")
    print(f"output_cm_v = {edges['output_cm_v']:.4f}")

    # in-band noise estimates, input-referred, from the parameters
    for name, value in inband_noise(parameters).items():
        print(f"noise_uv_{name} = {value * 1e6:.2f}")

    print("The noise figures are estimates from .noise and kT/C, because ngspice transients are noiseless.")
    print(f"u1_peak_v = {max(max(abs(h), abs(l)) for h, l in u1) * modulator.VREF / 2:.4f}")
    print(f"u2_peak_v = {max(max(abs(h), abs(l)) for h, l in u2) * modulator.VREF / 2:.4f}")
    print(f"swing_margin_upper_mv = {min(upper1, upper2) * 1e3:.2f}")
    print(f"swing_margin_lower_mv = {min(lower1, lower2) * 1e3:.2f}")
    # spectrum of the worst start phase, for the datasheet
    worst = runs[int(np.argmin(sndr))][0]
    power = modulator.spectrum(worst)
    frequency = np.arange(power.size) * modulator.CLOCK / worst.size
    full_scale = 0.5
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequency, 10 * np.log10(power / full_scale + 1e-30)]),
               fmt="%.6e", header="frequency_hz power_dbfs", comments="")

    print(f"sqnr_db = {sqnr:.2f}")
    print(f"sndr_db = {min(sndr):.2f}")
    print(f"swing_margin_mv = {margin * 1e3:.2f}")


def inband_noise(p):
    """In-band rms of each noise term at OSR 128, input-referred (V)."""
    band = modulator.CLOCK / (2 * modulator.OSR)
    lowest = modulator.CLOCK / modulator.POINTS
    terms = {
        "ktc": p.ktc1 * modulator.VREF / math.sqrt(modulator.OSR),
        "thermal": p.vn_white * p.island / math.sqrt(modulator.OSR),
        "flicker": math.sqrt(p.flicker_k * math.log(band / lowest)) * p.island,
    }
    terms["inband"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
