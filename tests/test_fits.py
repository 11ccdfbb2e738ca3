# ============================================================================
# test_fits.py: tests of the residue and chain fits
# ============================================================================

import numpy as np
import pytest

from measure.fits import (chain_error_pct, decisions, ideal_decisions, integrator_drift, outside_reference,
                          redundancy_misses, residue_error_pct)

VREF = 0.8


def ideal(vin):
    d = np.where(vin > VREF / 4, 1, np.where(vin < -VREF / 4, -1, 0))
    return d, 2 * vin - d * VREF


def test_decisions():
    assert decisions([1, 0, 0], [1, 1, 0]).tolist() == [1, 0, -1]
    with pytest.raises(ValueError):
        decisions([1], [0])


def test_ideal_residue_has_no_error():
    vin = np.linspace(-0.8, 0.8, 33)
    d, vres = ideal(vin)
    assert residue_error_pct(vin, vres, d, VREF) == pytest.approx(0, abs=1e-12)


def test_offset_is_removed_but_gain_error_is_not():
    vin = np.linspace(-0.8, 0.8, 33)
    d, vres = ideal(vin)
    assert residue_error_pct(vin, vres + 0.01, d, VREF) == pytest.approx(0, abs=1e-12)
    # a 0.1 % gain error on a 0.8 V residue is 0.8 mV, 0.05 % FS
    assert residue_error_pct(vin, vres * 1.001, d, VREF) == pytest.approx(0.05, rel=1e-6)


def test_decision_taken_from_the_circuit():
    # a level on the threshold decided either way gives no error
    vin = np.array([-0.5, 0.2, 0.2, 0.5])
    d = np.array([-1, 0, 1, 1])
    vres = 2 * vin - d * VREF
    assert residue_error_pct(vin, vres, d, VREF) == pytest.approx(0, abs=1e-12)
    assert redundancy_misses(vin, d, VREF) == 0


def test_wrong_sign_of_reference_is_large():
    vin = np.linspace(-0.8, 0.8, 33)
    d, vres = ideal(vin)
    assert residue_error_pct(vin, 2 * vin + d * VREF, d, VREF) > 50


def test_redundancy_misses_counts_wrong_decisions():
    assert redundancy_misses(np.array([0.7, 0.0]), np.array([-1, 0]), VREF) == 1
    assert redundancy_misses(np.array([0.0, 0.7]), np.array([0, -1]), VREF) == 1
    # beyond full scale no decision keeps the residue inside, so it is not counted
    assert redundancy_misses(np.array([0.8125]), np.array([1]), VREF) == 0


def test_chain_of_ideal_stages():
    vin = np.linspace(-0.79, 0.79, 33)
    d1, r1 = ideal(vin)
    d2, r2 = ideal(r1)
    assert chain_error_pct(vin, d1, d2, r2, VREF) == pytest.approx(0, abs=1e-12)
    # stage-2 residue read at half its size: error grows to r2/8
    assert chain_error_pct(vin, d1, d2, r2 / 2, VREF) > 1


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError):
        residue_error_pct([0.1, 0.2], [0.2], [0, 0], VREF)
    with pytest.raises(ValueError):
        chain_error_pct([0.1], [0], [0], [0.1], VREF)


def test_error_of_either_sign_is_found():
    # one level 2 mV low or high; the largest error is the same in both cases
    vin = np.linspace(-0.8, 0.8, 33)
    d, vres = ideal(vin)
    step = np.zeros(33)
    step[5] = 0.002
    expected = 0.002 * (1 - 1 / 33) / 1.6 * 100
    assert residue_error_pct(vin, vres - step, d, VREF) == pytest.approx(expected, rel=1e-9)
    assert residue_error_pct(vin, vres + step, d, VREF) == pytest.approx(expected, rel=1e-9)


def test_chain_error_of_either_sign_is_found():
    vin = np.linspace(-0.79, 0.79, 33)
    d1, r1 = ideal(vin)
    d2, r2 = ideal(r1)
    step = np.zeros(33)
    step[20] = 0.008
    # r2 enters at a quarter of its size
    expected = 0.002 * (1 - 1 / 33) / 1.6 * 100
    assert chain_error_pct(vin, d1, d2, r2 - step, VREF) == pytest.approx(expected, rel=1e-9)
    assert chain_error_pct(vin, d1, d2, r2 + step, VREF) == pytest.approx(expected, rel=1e-9)


def test_ideal_decisions_at_the_quarter_thresholds():
    vin = np.array([-0.2125, -0.1875, 0.0, 0.1875, 0.2125])
    assert ideal_decisions(vin, VREF).tolist() == [-1, 0, 0, 0, 1]


def test_residue_beyond_reference_is_counted_inside_full_scale_only():
    vin = np.array([0.0, 0.5, 0.79, 0.81])
    assert outside_reference(vin, np.array([0.1, 0.81, -0.805, 0.9]), VREF) == 2
    assert outside_reference(vin, np.array([0.81, 0.1, 0.1, 0.9]), VREF) == 1
    with pytest.raises(ValueError):
        outside_reference(vin, np.array([0.1]), VREF)


def test_integrator_drift_from_alternating_feedback():
    # 0.2 V steps of -y/4 Vref and a drift of +0.5 mV a cycle, then of -0.5 mV
    y = np.array([1, -1] * 4)
    for drift in (0.5e-3, -0.5e-3):
        states = 0.05 + drift * np.arange(8) - 0.2 * np.cumsum(y)
        found, step = integrator_drift(states, y)
        assert found == pytest.approx(drift, abs=1e-9)
        assert step == pytest.approx(0.2, rel=1e-9)


def test_integrator_drift_needs_known_decisions():
    with pytest.raises(ValueError):
        integrator_drift(np.zeros(8), np.ones(7))
    # constant decisions cannot be told from a drift
    with pytest.raises(ValueError, match="separate"):
        integrator_drift(np.arange(8.0), np.ones(8))
