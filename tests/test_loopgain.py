# ============================================================================
# test_loopgain.py: tests of the phase-margin measure
# ============================================================================

import numpy as np
import pytest

from measure.loopgain import phase_margin, worst_margin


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
    with pytest.raises(ValueError, match="wrong sign"):
        phase_margin(freq, -two_pole(freq, 1e4, 1e3, 1e15))
    # a loop that is negative at low frequency stays refused with a second pole
    with pytest.raises(ValueError, match="wrong sign"):
        phase_margin(freq, -two_pole(freq, 1e4, 1e3, 1e7))


def test_crossover_between_points_is_interpolated():
    # five points a decade put the crossover of a 45 degree loop between two
    # points whose phases differ by about 10 degrees
    freq = np.logspace(0, 9, 46)
    gain = two_pole(freq, 1e4, 1e3, 1e7)
    fine = np.logspace(0, 9, 200001)
    exact, _ = phase_margin(fine, two_pole(fine, 1e4, 1e3, 1e7))
    pm, fc = phase_margin(freq, gain)
    assert pm == pytest.approx(exact, abs=0.6)
    k = np.nonzero(np.abs(gain) <= 1)[0][0]
    for index in (k - 1, k):
        assert abs(180 + np.degrees(np.angle(gain[index])) - exact) > 2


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


def test_worst_margin_in_either_order():
    assert worst_margin({"c": 61.0, "d": 72.0}, ["c", "d"]) == 61.0
    assert worst_margin({"c": 72.0, "d": 61.0}, ["c", "d"]) == 61.0
    with pytest.raises(ValueError, match="e2"):
        worst_margin({"e1": 50.0}, ["e1", "e2"])
