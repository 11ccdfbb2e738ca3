# ============================================================================
# test_timing.py: tests of settling and edge-order measures
# ============================================================================

import numpy as np
import pytest

from measure.timing import largest_shift, lead_margin, order_margin, settle_cycles


def test_settle_counts_cycles_to_stay_inside():
    values = [0.0, 0.5, 0.9, 0.999, 1.0005, 1.0, 1.0, 1.0]
    assert settle_cycles(values, 0.0016) == 3


def test_settle_against_given_final():
    values = [0.0, 0.0, 0.0, 0.0, 0.0]
    assert settle_cycles(values, 0.0016, final=0.5) == 5


def test_settle_needs_cycles():
    with pytest.raises(ValueError):
        settle_cycles([1.0, 1.0], 0.1)


def test_order_margin_positive_when_kept():
    earlier = [10.0, 110.0, 210.0]
    later = [10.5, 110.4, 210.6]
    assert order_margin(earlier, later) == pytest.approx(0.4)


def test_order_margin_negative_when_swapped():
    earlier = [10.0, 110.5, 210.0]
    later = [10.5, 110.2, 210.6]
    assert order_margin(earlier, later) == pytest.approx(-0.3)
    # the same edges given the other way round
    assert order_margin(later, earlier) == pytest.approx(-0.6)


def test_order_margin_needs_edges():
    with pytest.raises(ValueError):
        order_margin([], [1.0])


def test_largest_shift_either_sign():
    assert largest_shift([1.0, 1.0], [1.0002, 0.9995]) == pytest.approx(0.0005)
    assert largest_shift([1.0, 1.0], [0.9995, 1.0002]) == pytest.approx(0.0005)
    with pytest.raises(ValueError):
        largest_shift([], [1.0])


def test_lead_margin_looks_only_at_the_nearest_edge():
    # the register moved in two cycles of three; the DAC closes every cycle
    moves = [100.3, 300.2]
    closes = [0.8, 100.8, 200.8, 300.8]
    assert lead_margin(moves, closes) == pytest.approx(0.5)
    assert lead_margin([100.9], closes) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        lead_margin([], closes)
