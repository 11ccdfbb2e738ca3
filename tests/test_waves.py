# ============================================================================
# test_waves.py: tests of the wrdata reader
# ============================================================================

import numpy as np
import pytest

from conftest import CASES
from measure.waves import WaveError, crossings, read_table, sample


def test_reads_named_columns():
    table = read_table(CASES / "wave_good.txt", ["time", "v(clk)", "v(bit)"])
    assert table["v(bit)"].tolist() == [0.0, 0.0, 1.8, 1.8, 0.0]


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_not_rising.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveError):
        read_table(CASES / name, ["time", "v(clk)"])


def test_missing_column_fails():
    with pytest.raises(WaveError, match="no column"):
        read_table(CASES / "wave_good.txt", ["time", "v(top1)"])


def test_crossings_rise_and_fall_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 1.0, +1).tolist() == [0.5]
    assert crossings(time, values, 1.0, -1).tolist() == [2.5]


def test_sample_outside_record_fails():
    with pytest.raises(WaveError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])
