# ============================================================================
# test_bench_sources.py: generated PWL decks match their generator
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("bench_sources", BENCHES / "bench_sources.py")
sources = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sources)


@pytest.mark.parametrize("name, make", [("level_input.sp", sources.levels_deck),
                                         ("dac_residue.sp", sources.dac_deck),
                                         ("offset_controls.sp", sources.controls_deck)])
def test_committed_deck_is_current(name, make):
    assert (BENCHES / name).read_text() == make()


def test_levels_sit_a_quarter_step_off_the_thresholds():
    first = sources.FIRST_CYCLE
    levels = [sources.level(first + k) for k in range(sources.LEVELS)]
    assert levels[0] == pytest.approx(-0.7875) and levels[-1] == pytest.approx(0.8125)
    for value in levels:
        assert min(abs(value - 0.2), abs(value + 0.2)) >= 0.0125 - 1e-12
    assert sources.level(first + 33) == -0.8 and sources.level(first + 34) == 0.8


def test_decisions_follow_the_thresholds():
    first = sources.FIRST_CYCLE
    assert [sources.decision(first + k) for k in (11, 12, 19, 20)] == [-1, 0, 0, 1]
