# ============================================================================
# test_timing.py: tests of settling and edge-order measures
# ============================================================================

import numpy as np
import pytest

from measure.timing import cycle_edges, largest_shift, order_margin, power_good, settle_cycles, worst_shift


def test_settle_counts_cycles_to_stay_inside():
    values = [0.0, 0.5, 0.9, 0.999, 1.0005, 1.0, 1.0, 1.0]
    assert settle_cycles(values, 0.0016) == 3


def test_settle_final_is_a_mean_not_the_last_value():
    # the last three average 1.0007; against the last value alone every
    # cycle at 1.0 would lie outside 1.6 mV
    values = [0.0, 1.0, 1.0, 1.0, 1.0, 1.0021]
    assert settle_cycles(values, 0.0016) == 1


def test_settle_against_given_final():
    values = [0.0, 0.0, 0.0, 0.0, 0.0]
    assert settle_cycles(values, 0.0016, final=0.5) == 5


def test_settle_needs_cycles():
    with pytest.raises(ValueError):
        settle_cycles([1.0, 1.0], 0.1)


def test_cycle_edges_align_one_edge_a_cycle():
    marks = [100.0, 200.0, 300.0]
    assert cycle_edges([99.0, 201.5, 300.2], marks, 25.0).tolist() == [99.0, 201.5, 300.2]
    # a cycle without an edge is NaN where edges are optional
    found = cycle_edges([99.0, 300.2], marks, 25.0, required=False)
    assert np.isnan(found[1]) and found[2] == 300.2


def test_cycle_edges_refuse_a_glitch_or_a_gap():
    with pytest.raises(ValueError, match="2 edges"):
        cycle_edges([99.0, 101.0, 200.0, 300.0], [100.0, 200.0, 300.0], 25.0)
    with pytest.raises(ValueError, match="no edge"):
        cycle_edges([99.0, 300.0], [100.0, 200.0, 300.0], 25.0)
    with pytest.raises(ValueError):
        cycle_edges([99.0], [], 25.0)


def test_order_margin_positive_when_kept():
    earlier = np.array([10.0, 110.0, 210.0])
    later = np.array([10.5, 110.4, 210.6])
    assert order_margin(earlier, later) == pytest.approx(0.4)


def test_order_margin_negative_when_swapped():
    earlier = np.array([10.0, 110.5, 210.0])
    later = np.array([10.5, 110.2, 210.6])
    assert order_margin(earlier, later) == pytest.approx(-0.3)
    # the same edges given the other way round
    assert order_margin(later, earlier) == pytest.approx(-0.6)


def test_order_margin_skips_cycles_without_an_edge():
    earlier = np.array([10.0, 110.0, 210.0])
    later = np.array([np.nan, 110.9, 210.3])
    assert order_margin(earlier, later) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        order_margin(earlier, np.full(3, np.nan))


def test_largest_shift_either_sign():
    assert largest_shift([1.0, 1.0], [1.0002, 0.9995]) == pytest.approx(0.0005)
    assert largest_shift([1.0, 1.0], [0.9995, 1.0002]) == pytest.approx(0.0005)
    with pytest.raises(ValueError):
        largest_shift([], [1.0])




def test_worst_shift_takes_the_largest_block_in_either_order():
    quiet = [1.0, 1.0]
    small, large = [1.0001, 0.9999], [0.9993, 1.0001]
    assert worst_shift(quiet, [small, large]) == pytest.approx(0.0007)
    assert worst_shift(quiet, [large, small]) == pytest.approx(0.0007)
    with pytest.raises(ValueError):
        worst_shift(quiet, [])


def test_power_good_waits_for_the_later_supply():
    time = np.linspace(0, 100, 101)
    early, late = np.clip(time / 20, 0, 1) * 1.8, np.clip(time / 50, 0, 1) * 1.8
    assert power_good(time, [(early, 1.62), (late, 1.62)]) == pytest.approx(45.0)
    assert power_good(time, [(late, 1.62), (early, 1.62)]) == pytest.approx(45.0)
    with pytest.raises(ValueError, match="never reaches"):
        power_good(time, [(early, 1.62), (late * 0.5, 1.62)])
