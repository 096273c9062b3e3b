# ==============================================================================
# test_stimulus.py: bench sources behind kit inverters
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import stimulus  # noqa: E402


def test_levels_pwl_edges_and_order():
    points = stimulus.levels_pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0, 1.2, edge=30e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 30e-12, 1.2), (3e-9, 1.2), (3e-9 + 30e-12, 0.0)]


def test_levels_pwl_starting_high():
    points = stimulus.levels_pwl([(1e-9, 0)], 1, 1.2, edge=30e-12)
    assert points[0] == (0.0, 1.2) and points[-1] == (1e-9 + 30e-12, 0.0)


@pytest.mark.parametrize("changes", [[(1e-9, 2)], [(1e-9, 1), (1e-9 + 10e-12, 0)]])
def test_levels_pwl_refuses_bad_changes(changes):
    with pytest.raises(ValueError):
        stimulus.levels_pwl(changes, 0, 1.2, edge=30e-12)


def test_pwl_text_refuses_time_going_back():
    assert stimulus.pwl_text([(0.0, 0.0), (1e-9, 1.2)]).startswith("PWL(0.000000e+00 0")
    with pytest.raises(ValueError):
        stimulus.pwl_text([(0.0, 0.0), (1e-9, 1.2), (1e-9, 0.0)])
    with pytest.raises(ValueError):
        stimulus.pwl_text([])


def test_buffered_is_two_inverters_in_order():
    lines = stimulus.buffered("ck", "ck1g", "DC 0")
    assert lines[0].startswith("Vck ck_s 0")
    assert lines[1].split()[1:3] == ["ck_m", "ck_s"]
    assert lines[2].split()[1:3] == ["ck1g", "ck_m"]


def test_clock_has_half_period_high():
    source = stimulus.clock("c", "c", 1e-9, 0.1e-9, 1.2)[0]
    fields = source.split("(")[1].rstrip(")").split()
    rise, fall, width, period = (float(fields[index]) for index in (3, 4, 5, 6))
    assert width + 0.5 * (rise + fall) == pytest.approx(0.5 * period)


def test_static_level_and_refusal():
    assert stimulus.static("a", "a", 1, 1.2)[0] == "Va a_s 0 DC 1.2"
    with pytest.raises(ValueError):
        stimulus.static("a", "a", 2, 1.2)
