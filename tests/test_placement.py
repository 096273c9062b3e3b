# ==============================================================================
# test_placement.py: trained read point against the measured eye
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import params     # noqa: E402
import placement  # noqa: E402

UI = 500e-12
STEP = 5e-12


# ------------------------------------------------------------------------------
# Sets with a known answer
# ------------------------------------------------------------------------------

# The rising slicer's clock at code c comes 1 ns + 5 ps c after its DQS edge
# and the falling one's 10 ps later, so for the same eye in time the falling
# slicer's window sits two codes lower.
def masks(windows):
    """256 masks from (first, last, shift) windows."""
    values = [0] * 256
    for first, last, shift in windows:
        for code in range(first, last + 1):
            values[code] |= 1 << shift
    return values


def entries(rise, fall, code, shift=2, ui=UI, rise_late=0.0, fall_late=0.0, least=10):
    rise_s = [1e-9 + STEP * c for c in range(256)]
    fall_s = [10e-12 + time for time in rise_s]
    return {
        "ui_s": [ui], "shift": [shift], "least_codes": [least], "point_code": [code],
        "point_rise_s": [rise_s[code] + rise_late], "point_fall_s": [fall_s[code] + fall_late],
        "rise_s": rise_s, "fall_s": fall_s, "rise_pass": masks(rise), "fall_pass": masks(fall),
    }


# Rising slicer passes 1.1 to 1.395 ns, the falling one the same times
COMPLETE = dict(rise=[(20, 79, 2)], fall=[(18, 77, 2)])


def test_complete_window_gives_the_known_margins():
    point = placement.place(entries(**COMPLETE, code=50))
    assert point.early_ui == pytest.approx(0.30)
    assert point.late_ui == pytest.approx(0.27)
    assert point.offset_ui == pytest.approx(0.015)
    assert point.centre_inside


def test_margins_scale_with_the_ui():
    point = placement.place(entries(**COMPLETE, code=50, ui=2 * UI))
    assert point.early_ui == pytest.approx(0.15)
    assert point.late_ui == pytest.approx(0.135)


def test_a_later_point_gains_early_margin_and_loses_late():
    point = placement.place(entries(**COMPLETE, code=54))
    assert point.early_ui == pytest.approx(0.34)
    assert point.late_ui == pytest.approx(0.23)
    assert point.offset_ui == pytest.approx(0.055)


# The trained trim moves the rising clock 15 ps later and the falling one
# 15 ps earlier, so the rising slicer sets the late margin and the falling
# one the early margin; swapped, the worst of each side is the same.
@pytest.mark.parametrize("rise_late, fall_late", [(15e-12, -15e-12), (-15e-12, 15e-12)])
def test_worst_slicer_sets_each_side_in_either_order(rise_late, fall_late):
    point = placement.place(entries(**COMPLETE, code=50, rise_late=rise_late, fall_late=fall_late))
    early = min(0.30 + rise_late / UI, 0.32 + fall_late / UI)
    late = min(0.29 - rise_late / UI, 0.27 - fall_late / UI)
    assert point.early_ui == pytest.approx(early)
    assert point.late_ui == pytest.approx(late)


def test_point_outside_its_window_has_a_negative_margin():
    point = placement.place(entries(rise=[(60, 120, 2)], fall=[(58, 118, 2)], code=50))
    assert point.early_ui == pytest.approx(-0.1)
    assert point.late_ui > 0.5


# ------------------------------------------------------------------------------
# Windows cut by the delay range
# ------------------------------------------------------------------------------

# Cut at code 0, closing at 1.295 ns; the next bit's window opens at 1.35 ns,
# so this one opened a UI earlier, at 0.85 ns. The falling slicer samples
# 10 ps later and sets the late margin.
CUT_LOW = dict(rise=[(0, 59, 3), (70, 169, 2)], fall=[(0, 57, 3), (68, 167, 2)], shift=3)


def test_window_cut_at_code_0_opens_a_ui_before_the_next_one():
    point = placement.place(entries(**CUT_LOW, code=10))
    assert point.early_ui == pytest.approx((1.05e-9 - 0.85e-9) / UI)
    assert point.late_ui == pytest.approx((1.295e-9 - 1.06e-9) / UI)
    assert point.centre_inside


def test_window_cut_at_code_255_closes_a_ui_after_the_one_before():
    point = placement.place(entries(rise=[(100, 179, 2), (190, 255, 1)], fall=[(98, 177, 2), (188, 255, 1)],
                                    shift=1, code=200))
    assert point.early_ui == pytest.approx((2.0e-9 - 1.95e-9) / UI)
    assert point.late_ui == pytest.approx((1.895e-9 + UI - 2.01e-9) / UI)


def test_eye_centre_below_code_0_is_outside_the_range():
    point = placement.place(entries(rise=[(0, 30, 3), (40, 120, 2)], fall=[(0, 28, 3), (38, 118, 2)],
                                    shift=3, code=0))
    assert point.early_ui == pytest.approx(0.6)
    assert point.late_ui == pytest.approx(0.28)
    assert not point.centre_inside


def test_narrow_run_is_not_the_next_window():
    stray = dict(rise=[(0, 59, 3), (63, 64, 2), (70, 169, 2)], fall=[(0, 57, 3), (61, 62, 2), (68, 167, 2)])
    assert placement.place(entries(**stray, shift=3, code=10)) == placement.place(entries(**CUT_LOW, code=10))


def test_cut_window_without_the_next_one_fails():
    with pytest.raises(placement.PlacementError, match="reaches code 0"):
        placement.place(entries(rise=[(0, 59, 3)], fall=[(0, 57, 3)], shift=3, code=10))
    with pytest.raises(placement.PlacementError, match="reaches code 255"):
        placement.place(entries(rise=[(200, 255, 0)], fall=[(198, 255, 0)], shift=0, code=230))


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def garbled(name, value):
    found = entries(**COMPLETE, code=50)
    if value is None:
        del found[name]
    else:
        found[name] = value
    return found


@pytest.mark.parametrize("name, value", [
    ("rise_pass", None),
    ("point_fall_s", None),
    ("fall_s", [1e-9] * 256),
    ("rise_s", [1e-9 + STEP * c for c in range(255)]),
    ("rise_pass", [16] * 256),
    ("fall_pass", [0.5] * 256),
    ("shift", [4]),
    ("ui_s", [0.0]),
    ("point_code", [256]),
    ("rise_pass", [0] * 256),
])
def test_garbled_entries_fail(name, value):
    with pytest.raises((placement.PlacementError, params.ParamsError)):
        placement.place(garbled(name, value))


def test_file_reader_takes_a_written_set_and_refuses_a_garbled_one(tmp_path):
    path = tmp_path / "placement.txt"
    params.write(path, entries(**COMPLETE, code=50).items())
    assert placement.read(path).early_ui == pytest.approx(0.30)
    path.write_text(path.read_text().replace("point_code", "point_code x"))
    with pytest.raises(placement.PlacementError):
        placement.read(path)
    with pytest.raises(OSError):
        placement.read(tmp_path / "missing.txt")
