# ==============================================================================
# test_params.py: model parameter files
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import params  # noqa: E402


def test_round_trip_keeps_order_and_values(tmp_path):
    path = tmp_path / "set.txt"
    params.write(path, [("vddq", 1.14), ("seg_pu_ohm", [480.0, 240.5, 160.25])], notes=["corner ss"])
    text = path.read_text().splitlines()
    assert text[0] == "# corner ss"
    assert text[1].startswith("vddq")
    entries = params.read(path)
    assert entries["seg_pu_ohm"] == [480.0, 240.5, 160.25]
    assert params.scalar(entries, "vddq") == 1.14


def test_small_values_keep_their_exponent(tmp_path):
    path = tmp_path / "set.txt"
    params.write(path, [("read_dt", 2e-12)])
    assert params.scalar(params.read(path), "read_dt") == 2e-12


@pytest.mark.parametrize("text", [
    "vddq 1.2\nvddq 1.2\n",
    "vddq\n",
    "vddq 1.2 abc\n",
    "Vddq 1.2\n",
    "vddq nan\n",
    "# nothing\n",
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "set.txt"
    path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        params.read(tmp_path / "absent.txt")


def test_scalar_refuses_missing_and_lists():
    entries = {"vref_dq_v": [0.6, 0.61]}
    with pytest.raises(params.ParamsError):
        params.scalar(entries, "vddq")
    with pytest.raises(params.ParamsError):
        params.scalar(entries, "vref_dq_v")


def test_writer_refuses_bad_values(tmp_path):
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "a.txt", [("x", float("inf"))])
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "b.txt", [("x", 1.0), ("x", 2.0)])
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "c.txt", [("x", [])])
