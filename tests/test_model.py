# ============================================================================
# test_model.py: test-mode modulator model and its block parsers
# ============================================================================

import math
import os
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES
from measure.waves import WaveError
from model import blocks, modulator

# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

# Over N cycles the mean of y misses x by 4 (U1[0] - U1[N]) / N, and |U1|
# stays below 1 at these inputs.
CYCLES = 2 ** 16
BOUND = 8 / CYCLES


@pytest.mark.parametrize("x", [-0.6, -0.25, 0.0, 0.3, 0.6])
def test_ideal_loop_reads_its_input(x):
    assert abs(modulator.dc_reading(x, cycles=CYCLES) - x) <= BOUND


def test_ideal_loop_sqnr_near_plan():
    y, u1, u2 = modulator.tone_run()
    assert 83 <= modulator.sndr_db(y) <= 89
    assert 0.6 < max(abs(v) for v in modulator.state_peaks(u1)) < 0.85
    assert 1.1 < max(abs(v) for v in modulator.state_peaks(u2)) < 1.4


def test_tone_power_in_its_bins():
    power = modulator.spectrum(modulator.tone())
    bins = slice(modulator.TONE_BIN - 1, modulator.TONE_BIN + 2)
    assert math.isclose(np.sum(power[bins]), modulator.AMPLITUDE ** 2 / 2, rel_tol=1e-9)


# ------------------------------------------------------------------------------
# Impairments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.01, -0.004])
def test_offset_moves_reading_by_itself(offset):
    x = 0.3
    reading = modulator.dc_reading(x, modulator.Parameters(offset=offset), cycles=CYCLES)
    assert abs(reading - (x + offset)) <= BOUND


def test_gain_error_scales_reading():
    reading = modulator.dc_reading(0.5, modulator.Parameters(gain_error=0.01), cycles=CYCLES)
    assert abs(reading - 0.505) <= BOUND


def test_leak_pulls_reading_towards_zero():
    leaky = modulator.Parameters(leak1=1e-3)
    assert 0.6 - modulator.dc_reading(0.6, leaky, cycles=CYCLES) > 5e-4
    assert modulator.dc_reading(-0.6, leaky, cycles=CYCLES) + 0.6 > 5e-4


def test_white_noise_sets_sndr():
    # 4.1e-4 V rms on an island of 3.8 units: 139 uV in band against 339 mV rms
    noisy = modulator.Parameters(vn_white=4.1e-4, island=3.8)
    expected = 20 * math.log10(0.6 * modulator.VREF / math.sqrt(2) / (4.1e-4 * 3.8 / math.sqrt(modulator.OSR)))
    y, _, _ = modulator.tone_run(noisy)
    assert abs(modulator.sndr_db(y) - expected) < 1.0


def test_noisy_reading_repeats_with_its_seed():
    noisy = modulator.Parameters(vn_white=1e-3, flicker_k=1e-10, island=3.8, ktc1=1e-3)
    assert modulator.dc_reading(0.2, noisy, seed=5) == modulator.dc_reading(0.2, noisy, seed=5)


def test_swing_clips_states():
    y, u1, u2 = modulator.tone_run(modulator.Parameters(swing=1.0))
    assert max(map(abs, modulator.state_peaks(u2))) <= 1.0


# ------------------------------------------------------------------------------
# Block fits and parsers
# ------------------------------------------------------------------------------

def integrator_states(step, gain, drift, y, x):
    states = [0.0]
    for yn, xn in zip(y, x):
        states.append(states[-1] + step * (gain * xn - yn) + drift)
    return np.array(states)


@pytest.mark.parametrize("drift", [1e-4, -3e-4])
def test_state_fit_recovers_offset_and_gain(drift):
    y, x = np.array(blocks.TEST_Y, float), np.array(blocks.TEST_X, float)
    states = integrator_states(0.19, 1.002, drift, y, x)
    fit = blocks.state_fit(states, {"feedback": -y, "input": x, "drift": np.ones(y.size)})
    assert math.isclose(fit["feedback"], 0.19, rel_tol=1e-9)
    assert math.isclose(fit["input"] / fit["feedback"], 1.002, rel_tol=1e-9)
    assert math.isclose(fit["drift"] / fit["feedback"], drift / 0.19, rel_tol=1e-6)


def test_state_fit_refuses_inseparable_terms():
    y = np.ones(10)
    with pytest.raises(blocks.BlockError):
        blocks.state_fit(np.arange(11.0), {"feedback": -y, "drift": np.ones(10)})


def test_swing_edges_from_sweep():
    edges = blocks.read_swing(CASES / "model_swing_good.txt")
    assert edges["edge_high_v"] == pytest.approx(0.81 + 0.6, abs=2e-3)
    assert edges["edge_low_v"] == pytest.approx(0.81 - 0.6, abs=2e-3)


def test_swing_garbled_or_missing_raises():
    with pytest.raises(WaveError):
        blocks.read_swing(CASES / "model_swing_garbled.txt")
    with pytest.raises(WaveError):
        blocks.read_swing(CASES / "model_swing_missing.txt")


def test_noise_terms_from_spectrum():
    frequency, density = blocks.read_noise(CASES / "model_noise_good.txt")
    terms = blocks.noise_terms(frequency, density, 1e8)
    assert terms["noise_floor_nv"] == pytest.approx(10, rel=0.01)
    assert terms["flicker_k"] == pytest.approx(1e-11, rel=0.01)
    assert terms["vn_white"] == pytest.approx(math.sqrt(1e-16 * math.pi / 2 * 1e8), rel=0.01)


def test_noise_short_or_missing_raises():
    frequency, density = blocks.read_noise(CASES / "model_noise_short.txt")
    with pytest.raises(blocks.BlockError):
        blocks.noise_terms(frequency, density, 1e8)
    with pytest.raises(WaveError):
        blocks.read_noise(CASES / "model_noise_missing.txt")


def test_failed_deck_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", os.devnull)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.devnull)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "broken", "broken deck\nxmissing a b no_such_cell\n.tran 1n 2n\n.end\n")


def test_bench_margins_take_the_larger_state():
    edges = {"edge_high_v": 1.41, "edge_low_v": 0.21, "output_cm_v": 0.81}
    for peaks in ([(0.5, -0.75)], [(0.75, -0.5)]):
        from model.bench import swing_margins
        upper, lower = swing_margins(peaks, edges)
        assert upper == pytest.approx(0.6 - 0.3)
        assert lower == pytest.approx(0.6 - 0.3)


def test_parameters_with_noise_off():
    noisy = modulator.Parameters(vn_white=1e-3, ktc1=1e-3, ktc2=1e-3, flicker_k=1e-10, offset=0.01)
    quiet = modulator.with_noise_off(noisy)
    assert quiet == replace(modulator.Parameters(offset=0.01))
