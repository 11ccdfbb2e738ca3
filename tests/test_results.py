# ============================================================================
# test_results.py: worst figure a corner for the datasheet table
# ============================================================================

import pytest

from doc.results import ResultsError, limit_text, read_values, worst_by_corner

HEADER = "row,where,value,unit,netlist\n"
MAXIMUM = {"name": "probe", "max": 0.5, "unit": "% FS"}
MINIMUM = {"name": "pm_mdac", "min": 60, "unit": "deg"}
WINDOW = {"name": "cf_plate_low", "min": 0.1, "max": 1.4, "unit": "V"}


def record(where, value, netlist="schematic"):
    return {"row": "any", "where": where, "value": value, "unit": "", "netlist": netlist}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_row_is_the_largest(order):
    records = [record("slow xin=-0.6", 0.02), record("slow xin=0.6", 0.31), record("typical xin=0.0", 0.05)][::order]
    table = worst_by_corner(MAXIMUM, records)
    assert table["slow"] == (0.31, "xin=0.6", "schematic")
    assert table["typical"] == (0.05, "xin=0.0", "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_row_is_the_smallest(order):
    records = [record("fast", 71.0, "layout"), record("fast", 64.5, "layout")][::order]
    assert worst_by_corner(MINIMUM, records)["fast"] == (64.5, "", "extracted")


def test_worst_of_a_window_is_nearest_either_edge():
    records = [record("fast sample 1", 0.15), record("fast sample 2", 1.38)]
    assert worst_by_corner(WINDOW, records)["fast"][0] == 1.38


def test_a_run_outside_the_corners_fails():
    with pytest.raises(ResultsError):
        worst_by_corner(MAXIMUM, [record("nominal", 0.1)])


def test_limit_text():
    assert limit_text(WINDOW) == ">= 0.1 V, <= 1.4 V"
    assert limit_text({"name": "x", "max": 0}) == "<= 0"


def test_garbled_and_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "probe,typical xin=0.0,n/a,% FS,schematic\n")
    with pytest.raises(ResultsError):
        read_values(path)
    path.write_text("row,where,value\nprobe,typical,0.1\n")
    with pytest.raises(ResultsError):
        read_values(path)
    with pytest.raises(ResultsError):
        read_values(tmp_path / "absent.csv")
