# ==============================================================================
# test_lane_read.py: refusal of broken read runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane   # noqa: E402
import spice  # noqa: E402

CORNER = {"vdd": 1.2}
BURST = [1, 0] * 4


def write_run(folder, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join([f"{1e-12 * row:.6e}"] + [value] * len(names)) for row, value in rows]
    (folder / "read_a.txt").write_text("\n".join(lines) + "\n")


def test_missing_flop_probe_fails(tmp_path):
    names = [name for name in lane.READ_PROBES if name != "v(fall_new)"]
    write_run(tmp_path, names, [(row, "0.5") for row in range(5)])
    with pytest.raises(spice.SpiceError, match="fall_new"):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, lane.READ_PROBES, [(0, "0.5"), (1, "0.5x"), (2, "0.5")])
    with pytest.raises(ValueError):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8)


def test_absent_run_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8)
