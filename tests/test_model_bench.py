# ==============================================================================
# test_model_bench.py: model bench figures and reference codes
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import spice  # noqa: E402


# ------------------------------------------------------------------------------
# Figures printed by hs_link
# ------------------------------------------------------------------------------

def fake_model(folder, text, code=0):
    script = folder / "hs_link"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {code}\n")
    script.chmod(0o755)
    return script


def test_hs_link_figures_are_read_with_their_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "HS_LINK", fake_model(tmp_path, "pu_code = 21\nmargin_ui = -0.125\nbits = 1e+06\n"))
    assert model.hs_link(tmp_path, "run", "link") == {"pu_code": 21, "margin_ui": -0.125, "bits": 1e6}
    assert (tmp_path / "run.log").read_text().startswith("pu_code = 21")


@pytest.mark.parametrize("text", ["zq_fail = 0\nzq_fail = 1\n", "margin_ui = nan\n", "margin_ui = -nan\n",
                                  "cpu_s = inf\n", "pu_code = 2x1\n"])
def test_hs_link_refuses_repeated_or_garbled_figures(tmp_path, monkeypatch, text):
    monkeypatch.setattr(model, "HS_LINK", fake_model(tmp_path, text))
    with pytest.raises(spice.SpiceError):
        model.hs_link(tmp_path, "run", "link")


def test_hs_link_fails_on_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "HS_LINK", fake_model(tmp_path, "pu_code = 21\n", code=1))
    with pytest.raises(spice.SpiceError, match="exited"):
        model.hs_link(tmp_path, "run", "zq")


# ------------------------------------------------------------------------------
# Reference codes
# ------------------------------------------------------------------------------

LADDER = {"vref_dq_v": [0.60 + 0.01 * code for code in range(64)],
          "vref_dqs_v": [0.705 + 0.02 * code for code in range(16)]}


@pytest.mark.parametrize("high, low", [(1.10, 0.60), (0.60, 1.10)])
def test_reference_codes_take_the_middle_of_the_read_levels(high, low):
    read = {"read_rise_v": [0.2, high], "read_fall_v": [0.9, low]}
    assert model.reference_codes(read, LADDER) == {"vref": 25, "trim": 7}


def test_reference_codes_use_the_settled_levels():
    read = {"read_rise_v": [0.60, 1.00], "read_fall_v": [1.00, 0.76]}
    assert model.reference_codes(read, LADDER) == {"vref": 28, "trim": 9}
