# ============================================================================
# test_probe_frame.py: frame span and floating-plate bounds of the probe
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("probe", BENCHES / "probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

PERIOD = 100e-9


def wave(test_on_at, cycles):
    """A 1.8 V clock high in the first half of each period, TEST_ON rising once."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 20)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    test_on = np.where(time >= test_on_at, 1.8, 0.0)
    plate = 0.5 + 0.1 * np.sin(2 * np.pi * time / (7 * PERIOD))
    plate[time < test_on_at] = -1.0
    return {"time": time, "clk": clk, "test_on": test_on, "ftp2": plate}


def test_the_frame_ends_one_bit_after_its_last_bit():
    start, end = probe.frame_span(wave(302e-9, 160), 0.9)
    assert start == pytest.approx(302e-9, abs=PERIOD / 20)
    # bit 0 at 350 ns, bit 139 at 14.25 us, the span closes one clock later
    assert end == pytest.approx(14.35e-6, abs=PERIOD / 20)


def test_a_run_shorter_than_the_frame_fails():
    with pytest.raises(ValueError):
        probe.frame_span(wave(302e-9, 140), 0.9)


def test_no_test_mode_fails():
    with pytest.raises(ValueError):
        probe.frame_span(wave(1.0, 160), 0.9)


def test_the_plate_bounds_leave_out_the_time_before_test_mode(capsys):
    record = wave(302e-9, 160)
    probe.floating_plate(record, 402e-9, 14.35e-6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cf2_top_min"]) == pytest.approx(0.4, abs=2e-3)
    assert float(printed["cf2_top_max"]) == pytest.approx(0.6, abs=2e-3)
