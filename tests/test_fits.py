# ============================================================================
# test_fits.py: tests of the residue and chain fits
# ============================================================================

import numpy as np
import pytest

from measure.fits import chain_error_pct, decisions, redundancy_misses, residue_error_pct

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
