# ============================================================================
# test_plots.py: tests of the datasheet plots' run readers
# ============================================================================

import numpy as np
import pytest

from benches.levels import FIRST_CYCLE, LEVELS, PERIOD
from conftest import CASES
from doc.plots import (PlotError, has_row, input_series, loop_gains, offset_samples, read_spectrum, read_values,
                       residue_levels)

VALUES = CASES / "plots_values.csv"


def edited(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return read_values(path)


def offset_runs(tmp_path, count):
    for n in range(1, count + 1):
        (tmp_path / "offset" / f"typical_sample_{n}").mkdir(parents=True)
    return tmp_path


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def test_probe_series_by_corner_and_input():
    series = input_series(read_values(VALUES), "probe")
    assert series["slow_hot"].tolist() == [0.004883, 0.024414, 0.053711]
    assert series["fast"].tolist() == [0.029297, 0.0, 0.019531]


def test_model_agreement_present_or_absent(tmp_path):
    assert input_series(read_values(VALUES), "model_agreement")["slow"].tolist() == [0.21, 0.04, 0.23]
    lines = [line for line in VALUES.read_text().splitlines() if not line.startswith("model_agreement")]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    assert not has_row(read_values(tmp_path / "values.csv"), "model_agreement")


def test_missing_row_fails(tmp_path):
    values = edited(tmp_path, "probe,fast xin=0.6,0.019531,% FS,schematic\n", "")
    with pytest.raises(PlotError, match="no probe row at fast xin=0.6"):
        input_series(values, "probe")


@pytest.mark.parametrize("old, new", [
    ("slow xin=0.0,0.024414,", "slow xin=0.0,0.0244l4,"),
    ("slow xin=0.0,0.024414,", "slow xin=0.0,nan,"),
    ("slow xin=0.0,0.024414,% FS", "slow xin=0.0,0.024414,mV"),
    ("probe,slow xin=0.0", "probe,slow xin=0.3"),
])
def test_garbled_value_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        input_series(edited(tmp_path, old, new), "probe")


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("0.41183,% FS,schematic", "0.41183,% FS"),
    ("offset_test,typical sample 3", "offset_test,typical sample 2"),
])
def test_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(PlotError):
        edited(tmp_path, old, new)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        read_values(tmp_path / "values.csv")


def test_offset_samples_in_number_order(tmp_path):
    corner, numbers, offsets = offset_samples(read_values(VALUES), offset_runs(tmp_path, 3))
    assert corner == "typical"
    assert numbers.tolist() == [1, 2, 3]
    assert offsets.tolist() == [0.03188, 0.41183, 1.04283]


def test_offset_sample_without_row_fails(tmp_path):
    with pytest.raises(PlotError, match="of 4 offset runs"):
        offset_samples(read_values(VALUES), offset_runs(tmp_path, 4))


# ----------------------------------------------------------------------------
# Run folder tables
# ----------------------------------------------------------------------------

def test_spectrum_reads_two_columns():
    frequency, power = read_spectrum(CASES / "plots_spectrum.txt")
    assert frequency.tolist() == [0.0, 1000.0, 4577.6, 9155.3]
    assert power[2] == -4.4


@pytest.mark.parametrize("body", ["1000 -120\n2000\n", "1000 -120\n2000 -1e\n", "2000 -120\n1000 -110\n", ""])
def test_garbled_spectrum_fails(tmp_path, body):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency power\n" + body)
    with pytest.raises(PlotError):
        read_spectrum(path)


def test_residue_levels_from_held_levels(tmp_path):
    # Each cycle holds one level, so every sample time reads it exactly.
    cycles = FIRST_CYCLE + LEVELS + 3
    vin = np.repeat(np.linspace(-0.8, 0.8, cycles), 2)
    decision = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    step = np.repeat(np.arange(cycles) % 2, 2) * 1e-3
    time = np.ravel([(k * PERIOD, (k + 0.999) * PERIOD) for k in range(cycles)])
    ones = np.ones(time.size)
    table = np.column_stack([time, vin, 0.8 * ones, 2 * vin - 0.8 * decision + step, ones, ones, 0 * ones])
    np.savetxt(tmp_path / "residue.txt", table, header="time vin vref r1 d1h d1l cm1", comments="")

    levels = residue_levels(tmp_path / "residue.txt")
    assert levels["vin"].size == LEVELS
    assert levels["vref"] == pytest.approx(0.8)
    assert np.ptp(levels["error_mv"]) == pytest.approx(1.0)
    assert abs(levels["error_mv"].mean()) < 1e-9


def test_loop_gains_give_margin_and_crossover(tmp_path):
    frequency = np.logspace(3, 9, 241)
    gain = 1e4 / (1 + 1j * frequency / 1e4)
    for loop in ("a", "b"):
        table = np.column_stack([frequency, gain.real, gain.imag])
        np.savetxt(tmp_path / f"loop_{loop}.txt", table, header=f"frequency t{loop}_re t{loop}_im", comments="")
    loops = loop_gains(tmp_path)
    assert set(loops) == {"MDAC", "integrator"}
    assert loops["MDAC"]["margin"] == pytest.approx(90, abs=0.5)
    assert loops["integrator"]["crossover"] == pytest.approx(1e8, rel=0.02)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_png_names_its_source(tmp_path):
    from doc.plots import draw_offset, pyplot, save

    plt = pyplot()
    figure = draw_offset(plt, "typical", np.array([1, 2, 3]), np.array([0.2, 0.7, 0.1]))
    save(plt, figure, tmp_path / "offset_test.png", tmp_path)
    data = (tmp_path / "offset_test.png").read_bytes()
    assert data.startswith(b"\x89PNG")
    assert b"generated by doc/plots.py" in data and str(tmp_path).encode() in data
