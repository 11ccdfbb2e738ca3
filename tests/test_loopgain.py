# ============================================================================
# test_loopgain.py: tests of the phase-margin measure
# ============================================================================

import numpy as np
import pytest

from measure.loopgain import phase_margin


def two_pole(freq, dc, p1, p2):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_single_pole_has_90_degrees():
    freq = np.logspace(0, 9, 400)
    pm, fc = phase_margin(freq, two_pole(freq, 1e4, 1e3, 1e15))
    assert pm == pytest.approx(90, abs=0.2)
    assert fc == pytest.approx(1e7, rel=0.02)


def test_second_pole_at_crossover_gives_45_degrees():
    # dc 1e4, first pole 1 kHz: unity near 10 MHz; a second pole there gives about 52 degrees
    freq = np.logspace(0, 9, 2000)
    gain = two_pole(freq, 1e4, 1e3, 1e7)
    magnitude = np.abs(gain)
    k = np.argmin(np.abs(magnitude - 1))
    expected = 180 + np.degrees(np.angle(gain[k]))
    pm, _ = phase_margin(freq, gain)
    assert pm == pytest.approx(expected, abs=0.3)
    assert 45 < pm < 60


def test_inverted_gain_is_not_a_margin():
    freq = np.logspace(0, 9, 400)
    pm, _ = phase_margin(freq, -two_pole(freq, 1e4, 1e3, 1e15))
    assert pm == pytest.approx(-90, abs=0.5) or pm == pytest.approx(270, abs=0.5)


def test_no_crossing_fails():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(freq, two_pole(freq, 1e4, 1e3, 1e15))


def test_low_gain_fails():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e15))


def test_bad_sweep_fails():
    with pytest.raises(ValueError):
        phase_margin([1, 1, 2], [10, 5, 0.5])
