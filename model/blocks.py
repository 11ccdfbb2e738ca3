# ============================================================================
# blocks.py: block simulations that set the modulator model's parameters
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import decks  # noqa: E402
from measure.waves import read_table, sample  # noqa: E402

VREF = 0.8
PERIOD = 100.0
EDGE = 0.2

# bench phases within a cycle (ns), as in the stage-pair benches
P1E = (0.9, 48.9)
P1 = (1.4, 49.4)
P2E = (50.9, 98.9)
P2 = (51.4, 99.4)

# Integrator states are read 0.7 ns before the end of phase 2.
STATE_AT = 98.7

# ------------------------------------------------------------------------------
# Test-mode transients: clear cycles, then integrating cycles
# ------------------------------------------------------------------------------

# One clear cycle, then integrating cycles that alternate y while the CMFB
# settles, because the outputs sit at VDDA through the clear cycle after power-up.
CLEAR = 1
WARM = (1, -1, 1, -1, 1, -1)

# Stage-1 decisions and inputs of the integrating cycles. The decisions walk
# U1 over half of its range and back, and the input steps to x = 0.5 for the
# second half to set the input coefficient against the feedback one.
TEST_Y = (1, 1, 1, -1, -1, -1, 1, 1, -1, -1)
TEST_X = (0, 0, 0, 0, 0, 0.5, 0.5, 0.5, 0.5, 0.5)

# The supply transient holds x = 0 and puts VDDA 25 mV below its level for
# the first half and 25 mV above it for the second, the step landing 25 ns
# into phase 2 with a 1 ns edge.
SUPPLY_Y = (1, -1, 1, -1, 1, -1, 1, -1)
SUPPLY_STEP = 0.025

# stage 2 in test mode samples on four units and integrates onto four
STAGE2_CS = 4
STAGE2_CF = 4

# the supply row's ripple on VDDA, 50 mVpp at 2.5 MHz
RIPPLE = 0.05

BOLTZMANN = 1.380649e-23


class BlockError(RuntimeError):
    """A block simulation that failed or left output the model cannot use."""


def header_lines():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def run_deck(folder, name, text):
    """Write NAME.sp into the folder, run it in batch mode and return its log."""
    try:
        return decks.run(folder, name, text)
    except RuntimeError as error:
        raise BlockError(str(error)) from None


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl_control(name, spans, level="{vddd}"):
    """A control line high over each (on, off) span in ns, fed through 100 ohm."""
    merged = []
    for on, off in sorted(spans):
        if merged and merged[-1][1] >= on - EDGE:
            merged[-1] = (merged[-1][0], max(off, merged[-1][1]))
        else:
            merged.append((on, off))
    points = ["0 0"] if not merged or merged[0][0] > 0 else []
    for on, off in merged:
        if on > 0:
            points += [f"{on:g}n 0", f"{on + EDGE:g}n {level}"]
        else:
            points += [f"0 {level}"]
        points += [f"{off:g}n {level}", f"{off + EDGE:g}n 0"]
    rows = "\n".join("+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6))
    return f"v{name} {name}s 0 pwl(\n{rows})\nr{name} {name}s {name} 100\n"


def spans(cycles, window):
    return [(k * PERIOD + window[0], k * PERIOD + window[1]) for k in cycles]


def input_pair(levels, change=55.0):
    """VINP and VINN about VCM, one x (Vref units) a cycle, moving in phase 2."""
    sides = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points = [f"0 {{vdd/2{sign * levels[0] * VREF / 2:+g}}}"]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                at = (k - 1) * PERIOD + change
                points += [f"{at:g}n {{vdd/2{sign * levels[k - 1] * VREF / 2:+g}}}",
                           f"{at + 1:g}n {{vdd/2{sign * levels[k] * VREF / 2:+g}}}"]
        rows = "\n".join("+ " + " ".join(points[j:j + 4]) for j in range(0, len(points), 4))
        sides.append(f"v{name} {name}s 0 pwl(\n{rows})\nr{name} {name}s {name} 100\n")
    return "".join(sides)


def rig(vdda_source):
    """Supplies, references and bias, ramped together from 0 V in 50 ns."""
    return f"""
* supplies and references
.param ramp=50n
{vdda_source}
rvdda vddas vdda 0.5
cvdda vdda 0 100p
vddd vddds 0 pwl(0 0 {{ramp}} {{vddd}})
rvddd vddds vddd 0.5
cvddd vddd 0 2n
vrefp refps 0 pwl(0 0 {{ramp}} {{vdd/2+0.4}})
rrefp refps refp 5
crefp refp 0 1n
vrefn refns 0 pwl(0 0 {{ramp}} {{vdd/2-0.4}})
rrefn refns refn 5
crefn refn 0 1n
vvcm vcms 0 pwl(0 0 {{ramp}} {{vdd/2}})
rvcm vcms vcm 100
cvcm vcm 0 100p
ibias1 vdda ibias1 10u
ribias1 vdda ibias1 100meg
ibias2 vdda ibias2 10u
ribias2 vdda ibias2 100meg
vlo lo 0 0
vhi hi 0 {{vddd}}
vcs1 csel1s 0 pwl(0 0 {{ramp}} {{vddd}})
rcs1 csel1s csel1 100
rcs0 lo csel0 100
"""


def integrator_pair(y_cycles, x_levels, vdda_source, stop_ns):
    """Stage 1 as the first integrator with stage 2 as its load, both in test mode.

    Cycles 0 to CLEAR - 1 are clear cycles. Cycle CLEAR + k integrates with
    the stage-1 decision y_cycles[k] in phase 2, and stage 2 takes the same
    decision in phase 1 of the cycle after.
    """
    y_cycles, x_levels = WARM + tuple(y_cycles), (x_levels[0],) * len(WARM) + tuple(x_levels)
    cycles = range(len(y_cycles))
    live = [CLEAR + k for k in cycles]
    clear = [(0, CLEAR * PERIOD + P2E[1])]
    up = [CLEAR + k for k in cycles if y_cycles[k] > 0]
    down = [CLEAR + k for k in cycles if y_cycles[k] < 0]
    end = CLEAR + len(y_cycles) + 1
    lines = [
        rig(vdda_source),
        input_pair([x_levels[0]] * CLEAR + list(x_levels) + [x_levels[-1]]),
        "* stage-1 controls",
        pwl_control("p1e", spans(range(end), P1E)),
        pwl_control("p1", spans(range(end), P1)),
        pwl_control("p2e", spans(range(end), P2E)),
        pwl_control("p2", spans(range(end), P2)),
        pwl_control("cft1", clear + spans(live, (P2E[0], P2E[1]))),
        pwl_control("cfo1", [(0, CLEAR * PERIOD + P2[1])] + spans(live, P2)),
        pwl_control("dpa1", spans(up, P2)),
        pwl_control("dna1", spans(down, P2)),
        "* stage-2 controls",
        pwl_control("cft2", clear + spans([k + 1 for k in live], (P1E[0], P1E[1]))),
        pwl_control("cfo2", clear + spans([k + 1 for k in live], P1)),
        pwl_control("dp2", spans([k + 1 for k in up], P1)),
        pwl_control("dn2", spans([k + 1 for k in down], P1)),
        """
*                                                                CMS CMA TOP OSH CFT  CFI CFO  INA INB INC IND DPA  DPB DPC DPD DNA  DNB DNC DND
xs1 vdda vddd 0 vinp vinn r1p r1n refp refn vcm ibias1 csel1 csel0 p1  p2  p1e lo  cft1 lo  cfo1 p1  lo  lo  lo  dpa1 lo  lo  lo  dna1 lo  lo  lo mdac
xs2 vdda vddd 0 r1p r1n r2p r2n refp refn vcm ibias2 csel1 csel0 p2  p1  p2e lo  cft2 lo  cfo2 p2  p2  p2  p2  dp2  dp2 p1  lo  dn2  dn2 lo  p1 mdac

* inter-stage wiring (50 fF) and the stage-2 comparators' input (0.1 pF)
cwr1p r1p 0 150f
cwr1n r1n 0 150f
cwr2p r2p 0 100f
cwr2n r2n 0 100f
""",
        "* the default reltol leaves about 1 mV of step-to-step error on a 1 V node",
        ".option reltol=1e-4",
        f".tran 0.1n {stop_ns:g}n 0 10n",
    ]
    return "\n".join(lines)


HOLD_NODES = {
    "gate1": "xs1.xsw.xcfop.gate", "gate2": "xs2.xsw.xcfop.gate", "gin": "xs2.xsw.xinap.gate",
    "sum": "xs1.sump", "cmc1": "xs1.xota.cmc", "cmc2": "xs2.xota.cmc",
}


def transient_control(name):
    saved = " ".join(f"v({node})" for node in HOLD_NODES.values())
    held = " ".join(f"{key}" for key in HOLD_NODES)
    lets = "\n".join(f"let {key} = v({node})" for key, node in HOLD_NODES.items())
    return f"""
.control
set num_threads=1
save v(r1p) v(r1n) v(r2p) v(r2n) v(vdda) {saved}
run
set wr_singlescale
set wr_vecnames
let u1 = v(r1p) - v(r1n)
let cm1 = (v(r1p) + v(r1n))/2
let cm2 = (v(r2p) + v(r2n))/2
let supply = v(vdda)
{lets}
wrdata {name}.txt u1 cm1 supply cm2 {held}
quit
.endc
.end
"""


def integrating_states(folder, name, count):
    """States, output common mode and VDDA at the end of the last warm-up
    cycle and of each of the count measured cycles."""
    wave = read_table(Path(folder) / f"{name}.txt", ["time", "u1", "cm1", "supply"] + list(HOLD_NODES))
    at = (CLEAR + len(WARM) - 1 + np.arange(count + 1)) * PERIOD * 1e-9 + STATE_AT * 1e-9
    return (sample(wave["time"], wave["u1"], at), sample(wave["time"], wave["cm1"], at),
            sample(wave["time"], wave["supply"], at))


def held_levels(folder, name, cycle):
    """Levels of the loop-gain decks' held nodes, from one test-mode cycle.

    Stage 1 amplifies in phase 2 and stage 2 in phase 1. The names are those
    of benches/stability_loops.sp.
    """
    wave = read_table(Path(folder) / f"{name}.txt", ["time", "cm1", "cm2"] + list(HOLD_NODES))
    phase1, phase2 = (cycle * PERIOD + 48.8) * 1e-9, (cycle * PERIOD + 98.8) * 1e-9

    def at(key, when):
        return float(sample(wave["time"], wave[key], when)[0])

    return {
        "hcmca1": at("cmc1", phase2), "hcmcs1": at("cmc1", phase1),
        "hcmca2": at("cmc2", phase1), "hcmcs2": at("cmc2", phase2),
        "hgate1": at("gate1", phase2), "hgate2": at("gate2", phase1),
        "hgin": at("gin", phase2), "hsum": at("sum", phase2),
        "cm1a": at("cm1", phase2), "cm1s": at("cm1", phase1),
        "cm2a": at("cm2", phase1), "cm2s": at("cm2", phase2),
    }


def state_fit(states, columns):
    """Least-squares fit of the stage-1 state steps to named regressors.

    states are the integrator states in volts, from the last warm-up cycle
    on; each column holds one value a measured cycle, and the previous state
    is the column "state". Returns one coefficient a column.
    """
    states = np.asarray(states, float)
    names = list(columns)
    basis = np.column_stack([states[:-1] if name == "state" else np.asarray(columns[name], float)
                             for name in names])
    if basis.shape[0] != states.size - 1:
        raise BlockError("the states and the regressors differ in length")
    if basis.shape[0] < basis.shape[1] + 2 or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise BlockError("the transient does not separate the integrator's terms")
    solution, *_ = np.linalg.lstsq(basis, np.diff(states), rcond=None)
    return dict(zip(names, solution.tolist()))


def checked_step(step):
    if abs(step / (VREF / 4) - 1) > 0.2:
        raise BlockError(f"the feedback step is {step * 1e3:.1f} mV, not about {VREF / 4 * 1e3:.0f} mV: "
                         "the stage did not integrate")
    return step


def integrator_transient(folder):
    """Offset and coefficients of stage 1 from the test-mode transient.

    The fit is u[n] - u[n-1] = g (a x[n] - y[n]) + b, so the input-referred
    offset is b / g in Vref units and the gain error a - 1.
    """
    count = len(TEST_Y)
    stop = (CLEAR + len(WARM) + count) * PERIOD
    vdda = "vdda vddas 0 pwl(0 0 {ramp} {vdd})"
    run_deck(folder, "test", "BAOS model: stage-1 integrator in test mode\n" + header_lines()
             + integrator_pair(TEST_Y, TEST_X, vdda, stop) + transient_control("test"))
    states, common, _ = integrating_states(folder, "test", count)
    y, x = np.array(TEST_Y, float), np.array(TEST_X, float)
    fit = state_fit(states, {"feedback": -y, "input": x, "drift": np.ones(count)})
    step = checked_step(fit["feedback"])
    predicted = -step * y + fit["input"] * x + fit["drift"]
    return {
        "a1_scale": step / (VREF / 4),
        "gain_error": fit["input"] / step - 1,
        "offset": fit["drift"] / step,
        "fit_rms_mv": float(np.sqrt(np.mean((np.diff(states) - predicted) ** 2)) * 1e3),
        "cm_test_mv": float(np.max(np.abs(common - float(os.environ["SIGNOFF_VDD"]) / 2)) * 1e3),
        "last_cycle": CLEAR + len(WARM) + count - 1,
    }


def supply_transient(folder):
    """Input-referred shift of the test-mode loop a volt of VDDA (Vref/V)."""
    count = len(SUPPLY_Y)
    start = CLEAR + len(WARM) + count // 2 - 1
    edge = start * PERIOD + P2[0] + 25
    stop = (CLEAR + len(WARM) + count) * PERIOD
    vdda = (f"vdda vddas 0 pwl(0 0 {{ramp}} {{vdd-{SUPPLY_STEP}}} {edge:g}n {{vdd-{SUPPLY_STEP}}} "
            f"{edge + 1:g}n {{vdd+{SUPPLY_STEP}}})")
    run_deck(folder, "supply", "BAOS model: stage-1 integrator with a step on VDDA\n" + header_lines()
             + integrator_pair(SUPPLY_Y, (0,) * count, vdda, stop) + transient_control("supply"))
    states, _, supply = integrating_states(folder, "supply", count)
    ripple = supply[1:] - float(os.environ["SIGNOFF_VDD"])
    if not np.ptp(ripple) > SUPPLY_STEP:
        raise BlockError("the VDDA step did not reach the stage")
    y = np.array(SUPPLY_Y, float)
    fit = state_fit(states, {"feedback": -y, "drift": np.ones(count), "supply": ripple})
    return fit["supply"] / checked_step(fit["feedback"])


# ------------------------------------------------------------------------------
# Loop gain of stage 1 in both configurations
# ------------------------------------------------------------------------------

# section of benches/stability_loops.sp: (label, loop return, OTA output)
CONFIGURATIONS = {
    "A": ("mdac", "-(v(xa.ftp) - v(xa.ftn))", "v(aop) - v(aon)"),
    "B": ("integrator", "-(v(xb.ftp) - v(xb.ftn))", "v(bop) - v(bon)"),
}

# The OTA's own pole lies near 3 kHz, so its gain at 10 Hz stands for DC. The
# 1 GH holds of the loop decks still conduct there and ground the floating
# units, so the feedback factor is read at 100 kHz, where the network is
# purely capacitive.
AC_START = 10
BETA_AT = 1e5


def loop_sections():
    from benches import stability
    return stability.sections()


def loop_gain(folder, key, levels):
    """Return ratio T and OTA gain A of one configuration, from its .ac deck.

    The injected source sits between the summing nodes, so A is the OTA's
    differential output per volt of it and the feedback factor is T / A.
    """
    label, loop, output = CONFIGURATIONS[key]
    common, parts = loop_sections()
    params = "\n".join(f".param {name}={value:.6g}" for name, value in levels.items())
    control = f"""
.control
set num_threads=1
op
ac dec 20 {AC_START} 2g
let t_re = real({loop})
let t_im = imag({loop})
let a_re = real({output})
let a_im = imag({output})
set wr_singlescale
set wr_vecnames
wrdata loop_{label}.txt t_re t_im a_re a_im
quit
.endc
.end
"""
    text = (f"BAOS model: stage-1 loop gain, {label} configuration\n{header_lines()}"
            f".param cselp1=0 cselp0=1\n{params}\n.option rshunt=1e12\n{common}\n{parts[key]}\n{control}")
    run_deck(folder, f"loop_{label}", text)
    wave = read_table(Path(folder) / f"loop_{label}.txt", ["frequency", "t_re", "t_im", "a_re", "a_im"])
    frequency = wave["frequency"]
    ratio = wave["t_re"] + 1j * wave["t_im"]
    gain = wave["a_re"] + 1j * wave["a_im"]
    if ratio[0].real <= 1:
        raise BlockError(f"loop_{label}: the loop gain at {AC_START} Hz is {ratio[0]:.3g}")
    index = np.argmin(np.abs(np.log(frequency / BETA_AT)))
    beta = abs(ratio[index] / gain[index])
    below = np.nonzero(np.abs(ratio) <= 1)[0]
    if below.size == 0:
        raise BlockError(f"loop_{label}: the loop gain never falls to 1")
    k = below[0]
    share = math.log10(abs(ratio[k - 1])) / (math.log10(abs(ratio[k - 1])) - math.log10(abs(ratio[k])))
    crossover = 10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1]))
    return {
        "dc_gain_db": 20 * math.log10(abs(gain[0]) * beta),
        "ota_gain_db": 20 * math.log10(abs(gain[0])),
        "beta": beta,
        "crossover": crossover,
    }


# ------------------------------------------------------------------------------
# OTA noise in the integrator configuration
# ------------------------------------------------------------------------------

def noise_header(folder):
    """The corner's header with KLU taken out of its .option lines.

    ngspice's .noise gives wrong spectra under KLU, so this deck alone runs
    on the default sparse solver.
    """
    lines = []
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        if re.match(r"\s*\.options?\b", line, re.I):
            line = re.sub(r"\bklu\b", "", line, flags=re.I)
        lines.append(line)
    path = Path(folder).resolve() / "noise_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return f".include {path}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def ota_core_loop(header):
    """The OTA core in a unity differential loop with behavioural servos.

    The SC CMFB holds no DC, so a servo at cmc stands in for it, as in the
    OTA's design bench. Through the loop the input-referred noise and the
    incremental gain are those of the open OTA.
    """
    return f"""{header}
vdda vdda 0 {{vdd}}
vcm vcms 0 {{vdd/2}}
rvcm vcms vcm 100
iib vdda ibias 10u
vlo lo 0 0
xcore vdda 0 inp inn outp outn vcmi ibias lo lo lo cmc vbref ota_core
bcm cmc 0 v = v(vbref) + (v(outp) + v(outn))/2 - v(vcm)
vtarget target 0 dc 0 ac 1
bdiff vd 0 v = v(target) - (v(outp) - v(outn))
binp inp 0 v = v(vcmi) + v(vd)/2
binn inn 0 v = v(vcmi) - v(vd)/2
"""


def ota_noise(folder):
    """Input-referred noise density of the OTA (V/rtHz) against frequency."""
    control = f"""
.control
set num_threads=1
op
noise v(outp, outn) vtarget dec 10 {AC_START} 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
quit
.endc
.end
"""
    output = run_deck(folder, "noise", "BAOS model: OTA input-referred noise\n"
                      + ota_core_loop(noise_header(folder)) + control)
    if re.search(r"using klu", output, re.I):
        raise BlockError("the noise deck ran under KLU")
    return read_noise(Path(folder) / "noise.txt")


def read_noise(path):
    wave = read_table(path, ["frequency", "inoise_spectrum"])
    return wave["frequency"], wave["inoise_spectrum"]


def noise_terms(frequency, density, crossover):
    """White floor, flicker coefficient and sampled white rms of the OTA.

    The floor is the density at 10 MHz, below the crossover and above the 1/f
    corner, and K of S(f) = K/f is fitted to the part of the PSD above the
    floor from 10 Hz to 10 kHz. The closed loop passes the floor up to its
    crossover, a noise bandwidth of pi/2 times the crossover.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 10 or not np.all(density > 0):
        raise BlockError("the noise spectrum is short or not positive")
    if frequency[0] > 100 or frequency[-1] < 1e7:
        raise BlockError("the noise spectrum does not span 100 Hz to 10 MHz")
    floor = float(np.interp(math.log10(1e7), np.log10(frequency), density)) ** 2
    low = (frequency >= 10) & (frequency <= 1e4)
    excess = density[low] ** 2 - floor
    if np.any(excess <= 0):
        raise BlockError("no 1/f noise above the floor below 10 kHz")
    flicker = float(np.exp(np.mean(np.log(excess * frequency[low]))))
    return {
        "noise_floor_nv": math.sqrt(floor) * 1e9,
        "flicker_k": flicker,
        "vn_white": math.sqrt(floor * math.pi / 2 * crossover),
    }


# ------------------------------------------------------------------------------
# Output swing of the OTA
# ------------------------------------------------------------------------------

def swing_edges(folder):
    """Per-side output levels (V) where the OTA's incremental gain is 6 dB
    below its peak, from a DC sweep of the core in its unity loop."""
    text = "BAOS model: OTA output swing\n" + ota_core_loop(header_lines()) + """
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
save outp outn vd vcm
dc vtarget -2 2 0.01
let vout = v(outp) - v(outn)
let gain = deriv(vout)/deriv(v(vd))
let cm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata swing.txt vout gain cm
quit
.endc
.end
"""
    run_deck(folder, "swing", text)
    return read_swing(Path(folder) / "swing.txt")


def read_swing(path):
    wave = read_table(path, ["v-sweep", "vout", "gain", "cm"])
    return edges_from_sweep(wave["vout"], wave["gain"], wave["cm"])


def edges_from_sweep(vout, gain, common):
    """Upper and lower per-side edges from a differential sweep."""
    vout, gain, common = (np.asarray(v, float) for v in (vout, gain, common))
    if vout.size < 20 or np.any(np.diff(vout) <= 0):
        raise BlockError("the swing sweep is short or its output does not rise")
    level = 20 * np.log10(np.abs(gain))
    limit = level.max() - 6
    inside = np.nonzero(level >= limit)[0]
    first, last = inside[0], inside[-1]
    if first == 0 or last == vout.size - 1:
        raise BlockError("the gain does not fall by 6 dB within the sweep")
    low = np.interp(limit, [level[first - 1], level[first]], [vout[first - 1], vout[first]])
    high = np.interp(limit, [level[last + 1], level[last]], [vout[last + 1], vout[last]])
    middle = float(np.interp(0, vout, common))
    return {"edge_high_v": middle + high / 2, "edge_low_v": middle + low / 2, "output_cm_v": middle,
            "peak_gain_db": float(level.max())}



# ------------------------------------------------------------------------------
# Unit capacitor at the corner
# ------------------------------------------------------------------------------

def unit_capacitance(folder):
    """Capacitance of one cap_mim_m3_1 unit of the arrays (F), from its admittance at 1 MHz."""
    text = f"""BAOS model: unit capacitor
{header_lines()}
vdrive drive 0 dc 0 ac 1
xunit drive 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vdrive)))/(2*pi*1e6)
echo "unit = $&unit"
quit
.endc
.end
"""
    found = re.search(r"^unit = (\S+)", run_deck(folder, "unit", text), re.M)
    if not found:
        raise BlockError("unit.log holds no capacitance")
    value = float(found[1])
    if not 100e-15 < value < 250e-15:
        raise BlockError(f"the unit capacitor reads {value * 1e15:.1f} fF")
    return value


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def leak(beta, ota_gain):
    """Fraction of a state lost a cycle, (1 - beta) / (A beta)."""
    return (1 - beta) / (ota_gain * beta)


def dc_parameters(folder):
    """The parameters that the model's DC transfer uses: the test-mode
    transient and the integrator configuration's loop gain."""
    from model.modulator import Parameters

    folder = Path(folder)
    test = integrator_transient(folder)
    integrator = loop_gain(folder, "B", held_levels(folder, "test", test["last_cycle"]))
    ota_gain = 10 ** (integrator["ota_gain_db"] / 20)
    parameters = Parameters(a1_scale=test["a1_scale"], gain_error=test["gain_error"], offset=test["offset"],
                            leak1=leak(integrator["beta"], ota_gain))
    return parameters, {"test": test, "integrator": integrator}


def model_parameters(folder):
    """Every parameter of the model, and the block figures behind them."""
    from dataclasses import replace

    from model.modulator import CF_UNITS, CS_UNITS, Parameters

    folder = Path(folder)
    parameters, blocks = dc_parameters(folder)
    levels = held_levels(folder, "test", blocks["test"]["last_cycle"])
    blocks["mdac"] = loop_gain(folder, "A", levels)
    blocks["supply_coupling"] = supply_transient(folder)
    frequency, density = ota_noise(folder)
    blocks["noise"] = noise_terms(frequency, density, blocks["integrator"]["crossover"])
    blocks["swing"] = swing_edges(folder)
    unit = blocks["unit"] = unit_capacitance(folder)

    # island of each stage in units of Cu, from the feedback factors
    island1 = CF_UNITS / blocks["integrator"]["beta"] - CF_UNITS
    island2 = CF_UNITS / blocks["mdac"]["beta"] - CF_UNITS
    thermal = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    ota_gain = 10 ** (blocks["integrator"]["ota_gain_db"] / 20)
    edges = blocks["swing"]
    room = min(edges["edge_high_v"] - edges["output_cm_v"], edges["output_cm_v"] - edges["edge_low_v"])

    # kT/C: the input sampled on Cs and the island reset, both sides
    ktc1 = math.sqrt(2 * thermal * (CS_UNITS + island1) * unit) / (CS_UNITS * unit) / VREF
    ktc2 = math.sqrt(2 * thermal * (STAGE2_CS + island2) * unit) / (STAGE2_CF * unit) / VREF

    parameters = replace(
        parameters,
        leak2=leak(blocks["mdac"]["beta"], ota_gain),
        c1_scale=1 / (1 + 1 / (ota_gain * blocks["mdac"]["beta"])),
        island=island1 / CS_UNITS,
        ktc1=ktc1,
        ktc2=ktc2,
        vn_white=blocks["noise"]["vn_white"],
        flicker_k=blocks["noise"]["flicker_k"],
        supply_coupling=blocks["supply_coupling"],
        ripple=RIPPLE,
        swing=2 * room / VREF,
    )
    return parameters, blocks
