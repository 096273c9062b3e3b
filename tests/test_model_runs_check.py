# ==============================================================================
# test_model_runs_check.py: short against full model block runs
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
import model_runs_check as check  # noqa: E402

PS = 1e-12


def receiver(rise_step=5.0, fall_step=-4.0):
    codes = np.arange(16)
    return {"rise": (640.0 + rise_step * codes) * PS, "fall": (700.0 + fall_step * codes) * PS}


def path(rise=1215.0, fall=1246.0):
    return {"path_rise": rise * PS, "path_fall": fall * PS}


def differences_of(short, full, trim, short_path=None, full_path=None):
    return check.entry_differences(short_path or path(), short, full_path or path(), full, trim)


# ------------------------------------------------------------------------------
# Entry differences
# ------------------------------------------------------------------------------

def test_equal_forms_differ_by_nothing():
    differences = differences_of(receiver(), receiver(), 11)
    for edge in ("rise", "fall"):
        assert differences[edge] == pytest.approx(np.zeros(16), abs=1e-18)


def test_a_common_shift_cancels_and_a_code_error_shows():
    short = receiver()
    short["rise"] = short["rise"] + 8.0 * PS
    short["fall"][3] += 1.5 * PS
    differences = differences_of(short, receiver(), 11)
    assert differences["rise"] == pytest.approx(np.zeros(16), abs=1e-18)
    assert differences["fall"][3] == pytest.approx(1.5 * PS)
    assert np.count_nonzero(np.abs(differences["fall"]) > 1e-3 * PS) == 1


def test_an_error_at_the_trim_code_moves_every_other_entry():
    short = receiver()
    short["rise"][11] += 1.0 * PS
    differences = differences_of(short, receiver(), 11)
    assert differences["rise"][11] == pytest.approx(0.0, abs=1e-18)
    assert differences["rise"][0] == pytest.approx(-1.0 * PS)
    assert differences["rise"][15] == pytest.approx(-1.0 * PS)


def test_the_sign_is_short_less_full():
    differences = differences_of(receiver(rise_step=6.0), receiver(rise_step=5.0), 0)
    assert differences["rise"][15] == pytest.approx(15.0 * PS)
    differences = differences_of(receiver(rise_step=5.0), receiver(rise_step=6.0), 0)
    assert differences["rise"][15] == pytest.approx(-15.0 * PS)


def test_each_form_keeps_its_own_path_run():
    differences = differences_of(receiver(), receiver(), 11, short_path=path(rise=1216.5), full_path=path(fall=1245.2))
    assert differences["rise"] == pytest.approx(np.full(16, 1.5 * PS))
    assert differences["fall"] == pytest.approx(np.full(16, 0.8 * PS))


def test_a_garbled_path_run_fails():
    with pytest.raises(ValueError, match="path fall"):
        differences_of(receiver(), receiver(), 11, short_path=path(fall=np.nan))
    with pytest.raises(KeyError):
        differences_of(receiver(), receiver(), 11, full_path={"path_rise": 1.2e-9})


@pytest.mark.parametrize("damage", ["short", "nan", "missing"])
def test_entry_differences_refuse_garbled_tables(damage):
    short = receiver()
    if damage == "short":
        short["rise"] = short["rise"][:15]
    elif damage == "nan":
        short["fall"][4] = np.nan
    else:
        del short["fall"]
    with pytest.raises((ValueError, KeyError)):
        differences_of(short, receiver(), 11)


# ------------------------------------------------------------------------------
# Worst entry
# ------------------------------------------------------------------------------

def test_worst_takes_the_larger_magnitude_in_either_edge():
    differences = {"rise": np.zeros(16), "fall": np.zeros(16)}
    differences["rise"][2], differences["fall"][9] = 1.2 * PS, -1.7 * PS
    assert check.worst(differences) == ("fall", 9, pytest.approx(-1.7 * PS))
    differences["rise"][2], differences["fall"][9] = -1.7 * PS, 1.2 * PS
    assert check.worst(differences) == ("rise", 2, pytest.approx(-1.7 * PS))


def test_report_lists_every_code_and_marks_the_runs():
    short, full = receiver(), receiver()
    table = check.report(short, full, differences_of(short, full, 11), 11)
    rows = table.splitlines()
    assert len(rows) == 17
    assert rows[1].split()[:2] == ["0", "yes"] and rows[2].split()[:2] == ["1", "fit"]
    assert "trim of the path run" in rows[12]


# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

def test_slicer_differences_keep_each_slicer_and_sign():
    short = {"slicer_offset_v": [2.35e-3, -2.00e-3], "slicer_min_v": 1.98e-3}
    full = {"slicer_offset_v": [2.32e-3, -2.03e-3], "slicer_min_v": 1.98e-3}
    offsets, smallest = check.slicer_differences(short, full)
    assert offsets == pytest.approx([0.03e-3, 0.03e-3])
    offsets, _ = check.slicer_differences(full, short)
    assert offsets == pytest.approx([-0.03e-3, -0.03e-3])
    assert smallest == (1.98e-3, 1.98e-3)


@pytest.mark.parametrize("short", [
    {"slicer_offset_v": [2.35e-3], "slicer_min_v": 1.98e-3},
    {"slicer_offset_v": [2.35e-3, np.nan], "slicer_min_v": 1.98e-3},
    {"slicer_offset_v": [2.35e-3, -2.0e-3], "slicer_min_v": np.nan},
    {"slicer_offset_v": [2.35e-3, -2.0e-3]},
])
def test_slicer_differences_refuse_garbled_results(short):
    full = {"slicer_offset_v": [2.32e-3, -2.03e-3], "slicer_min_v": 1.98e-3}
    with pytest.raises((ValueError, KeyError)):
        check.slicer_differences(short, full)


# ------------------------------------------------------------------------------
# Misses
# ------------------------------------------------------------------------------

def differences_with(edge, code, value):
    differences = {"rise": np.full(16, 0.3 * PS), "fall": np.full(16, -0.4 * PS)}
    differences[edge][code] = value
    return differences


def test_no_miss_within_tolerance():
    assert check.misses(differences_with("rise", 3, 1.9 * PS), 4.9 * PS, [0.05e-3, -0.09e-3], (2e-3, 2e-3)) == []


@pytest.mark.parametrize("edge, code, value", [("rise", 3, 2.1 * PS), ("fall", 12, -2.1 * PS)])
def test_a_strobe_entry_beyond_tolerance_misses(edge, code, value):
    found = check.misses(differences_with(edge, code, value), 0.0, [0.0, 0.0], (2e-3, 2e-3))
    assert len(found) == 1 and f"strobe {edge} entry at trim code {code}" in found[0]


def test_each_slicer_and_the_smallest_overdrive_miss_alone():
    quiet = differences_with("rise", 0, 0.0)
    found = check.misses(quiet, 0.0, [0.11e-3, 0.0], (2e-3, 2e-3))
    assert len(found) == 1 and found[0].startswith("rise slicer")
    found = check.misses(quiet, 0.0, [0.0, -0.11e-3], (2e-3, 2e-3))
    assert len(found) == 1 and found[0].startswith("fall slicer")
    found = check.misses(quiet, 0.0, [0.0, 0.0], (2e-3, 2.52e-3))
    assert len(found) == 1 and "smallest resolved" in found[0]


@pytest.mark.parametrize("start", [5.1 * PS, -5.1 * PS, 500 * PS])
def test_a_bias_start_on_another_edge_misses(start):
    found = check.misses(differences_with("rise", 0, 0.0), start, [0.0, 0.0], (2e-3, 2e-3))
    assert len(found) == 1 and "bias start-up" in found[0]


def test_a_nan_difference_misses():
    found = check.misses(differences_with("fall", 5, np.nan), np.nan, [np.nan, 0.0], (2e-3, 2e-3))
    assert len(found) == 3


def test_the_check_fails_when_it_cannot_run(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(ROOT / "benches/model_runs_check.py")], capture_output=True,
                          text=True, cwd=tmp_path, env=environment)
    assert proc.returncode == 1
    assert "model runs check failed" in proc.stderr
