# ============================================================================
# modulator.py: second-order CIFB test-mode loop with circuit impairments
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

VREF = 0.8
FULL_SCALE = 2 * VREF
CLOCK = 10e6
OSR = 128
BOLTZMANN = 1.380649e-23

# loop coefficients
A1 = B1 = 0.25
C1 = 1.0
A2 = 0.5

# stage-1 capacitors in units of Cu: Cs is unit A, Cf four units
CS_UNITS = 1
CF_UNITS = 4

# spectrum: 2^18 cycles, the tone on the prime bin nearest 4.6 kHz (4.616 kHz)
POINTS = 2 ** 18
TONE_BIN = 121
AMPLITUDE = 0.6
SETTLE = 1024


@dataclass(frozen=True)
class Parameters:
    """Impairments of the test-mode loop, in units of Vref where not named.

    offset is input-referred, so the DC reading is x + offset. leak1 and leak2
    are the fractions of each integrator state lost a cycle. The noise terms
    are rms values a cycle. Stage-1 noise is input-referred, stage-2 noise is
    referred to U2. vn_white and flicker_k describe the OTA's input-referred
    noise (V a cycle rms, and V^2 for the 1/f term at the sample rate).
    """

    a1_scale: float = 1.0
    gain_error: float = 0.0
    offset: float = 0.0
    leak1: float = 0.0
    leak2: float = 0.0
    c1_scale: float = 1.0
    island: float = 1.0
    ktc1: float = 0.0
    ktc2: float = 0.0
    vn_white: float = 0.0
    flicker_k: float = 0.0
    supply_coupling: float = 0.0
    ripple: float = 0.0
    ripple_frequency: float = 2.5e6
    swing: float = math.inf


IDEAL = Parameters()


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def run_loop(x, parameters=IDEAL, seed=None):
    """The loop over the input sequence x; returns y, U1 and U2 a cycle.

        U2[n] = U2[n-1] + c1 (U1[n-1] - a2 y[n-1])
        y[n]  = sgn(U2[n])
        U1[n] = U1[n-1] + a1 (x[n] + e[n] - y[n-1])

    e holds the gain error, offset, noise and supply terms. The leaks scale
    the previous states, and the OTA's swing clips both states.
    """
    x = np.asarray(x, float)
    p = parameters
    error = (p.gain_error * x + p.offset + input_noise(x.size, p, seed) + supply_error(x.size, p))
    stage2_noise = np.random.default_rng(None if seed is None else seed + 1).normal(0, p.ktc2, x.size) \
        if p.ktc2 else np.zeros(x.size)

    a1, c1 = A1 * p.a1_scale, C1 * p.c1_scale
    keep1, keep2, limit = 1 - p.leak1, 1 - p.leak2, p.swing
    u1 = u2 = 0.0
    y = -1.0
    ys, u1s, u2s = np.empty(x.size), np.empty(x.size), np.empty(x.size)
    for n, (xn, en, e2n) in enumerate(zip(x.tolist(), error.tolist(), stage2_noise.tolist())):
        u2 = keep2 * u2 + c1 * (u1 - A2 * y) + e2n
        u2 = min(max(u2, -limit), limit)
        y_next = 1.0 if u2 >= 0 else -1.0
        u1 = keep1 * u1 + a1 * (xn + en - y)
        u1 = min(max(u1, -limit), limit)
        y = y_next
        ys[n], u1s[n], u2s[n] = y, u1, u2
    return ys, u1s, u2s


# ------------------------------------------------------------------------------
# Impairment sequences
# ------------------------------------------------------------------------------

def shaped_noise(count, white, flicker_k, rng):
    """OTA noise a cycle: white of rms `white` plus 1/f of PSD flicker_k/f.

    The 1/f part is white Gaussian noise shaped in the frequency domain,
    one-sided PSD flicker_k / f on the cycle-rate grid, with no DC bin.
    """
    noise = rng.normal(0, white, count) if white else np.zeros(count)
    if flicker_k:
        frequency = np.fft.rfftfreq(count, 1 / CLOCK)
        psd = np.zeros(frequency.size)
        psd[1:] = flicker_k / frequency[1:]
        spectrum = (rng.normal(size=frequency.size) + 1j * rng.normal(size=frequency.size)) * np.sqrt(psd * CLOCK * count / 4)
        spectrum[0] = 0
        noise = noise + np.fft.irfft(spectrum, count)
    return noise


def input_noise(count, p, seed):
    """Stage-1 noise referred to the input, in Vref units.

    At the end of each integrating phase the OTA's noise vn holds the
    summing node off its virtual ground, and the island's charge (Cs, Cp
    and the floating units) at vn stays on Cf when CFT opens, so
    e[n] = island vn[n]. The same vn on the output reaches stage 2 only.
    """
    if not (p.ktc1 or p.vn_white or p.flicker_k):
        return np.zeros(count)
    rng = np.random.default_rng(seed)
    noise = rng.normal(0, p.ktc1, count) if p.ktc1 else np.zeros(count)
    return noise + p.island * shaped_noise(count, p.vn_white, p.flicker_k, rng) / VREF


def supply_error(count, p):
    """Input-referred error of a square ripple on VDDA, 1 ns edges ignored."""
    if not (p.ripple and p.supply_coupling):
        return np.zeros(count)
    phase = (np.arange(count) * p.ripple_frequency / CLOCK) % 1
    return p.supply_coupling * np.where(phase < 0.5, p.ripple / 2, -p.ripple / 2)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def dc_reading(x, parameters=IDEAL, cycles=2 ** 16, seed=1):
    """The test-mode DC transfer: mean of y over a long run at DC input x."""
    y, _, _ = run_loop(np.full(SETTLE + cycles, float(x)), parameters, seed)
    return float(np.mean(y[SETTLE:]))


def tone(points=POINTS, amplitude=AMPLITUDE, bin_index=TONE_BIN, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(points) / points + phase)


def spectrum(y):
    """One-sided power spectrum of a coherent record under a Hann window, Vref^2 a bin.

    The shaped quantization noise is not periodic in the record, so a
    rectangular window would leak it from above the band into the band.
    """
    y = np.asarray(y, float)
    window = signal.windows.hann(y.size, sym=False)
    power = np.abs(np.fft.rfft(y * window)) ** 2 * 2 / np.sum(window ** 2) / y.size
    power[0] /= 2
    return power


def sndr_db(y, bin_index=TONE_BIN, osr=OSR):
    """SNDR in the band up to fs/(2 OSR), the tone's three Hann bins against
    the rest of the band, DC and its neighbour left out."""
    power = spectrum(y)
    band = len(y) // (2 * osr)
    if not (2 < bin_index - 1 and bin_index + 1 < band):
        raise ValueError("the tone lies outside the band")
    signal = np.sum(power[bin_index - 1:bin_index + 2])
    noise = np.sum(power[2:band + 1]) - signal
    return 10 * math.log10(signal / noise)


def tone_run(parameters=IDEAL, seed=1, phase=0.0, points=POINTS):
    """The loop at the 60 % FS tone; returns the settled y, U1 and U2."""
    x = np.concatenate([np.zeros(SETTLE), tone(points, phase=phase)])
    y, u1, u2 = run_loop(x, parameters, seed)
    return y[SETTLE:], u1[SETTLE:], u2[SETTLE:]


def state_peaks(u):
    """Highest and lowest state, in Vref units."""
    return float(np.max(u)), float(np.min(u))


def with_noise_off(parameters):
    return replace(parameters, ktc1=0.0, ktc2=0.0, vn_white=0.0, flicker_k=0.0)
