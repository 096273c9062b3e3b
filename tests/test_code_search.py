# ==============================================================================
# test_code_search.py: write timing and segment codes from short runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import code_search  # noqa: E402
import spice        # noqa: E402

CODES = {"pu": 21, "pd": 20}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return {"vdd": 1.2, "vddq": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def logged(text):
    """A run in place of ngspice that leaves text as its log."""
    def run(deck, folder, name):
        return text
    return run


# ------------------------------------------------------------------------------
# Write strobe delay
# ------------------------------------------------------------------------------

def test_strobe_delay_is_far_rise_less_clock_rise(corner, tmp_path):
    log = "ck_rise             =  2.250000e-09\nfar_rise            =  3.105000e-09\n"
    delay = code_search.write_strobe_delay(corner, tmp_path, CODES, 0, 0, logged(log))
    assert delay == pytest.approx(0.855e-9, abs=1e-15)


@pytest.mark.parametrize("log", ["ck_rise = 2.25e-09\n", "ck_rise = 2.25e-09\nfar_rise = x\n"])
def test_strobe_delay_refuses_a_missing_or_garbled_measure(corner, tmp_path, log):
    with pytest.raises(spice.SpiceError):
        code_search.write_strobe_delay(corner, tmp_path, CODES, 0, 0, logged(log))


# ------------------------------------------------------------------------------
# Write DQ phase
# ------------------------------------------------------------------------------

def phase_run(reference, period, lag, stop=14e-9, step=1e-12):
    """A run that records a square reference clock and DQ at the DRAM
    toggling lag after every clock edge."""
    def run(deck, folder, name):
        t = np.arange(0.0, stop, step)
        half = np.floor((t - code_search.CLOCK_START) / (period / 2))
        clock = 1.2 * (half % 2 == 0) * (half >= 0)
        far = 0.6 + 0.6 * (np.floor((t - code_search.CLOCK_START - lag) / (period / 2)) % 2)
        rows = [f"time v({reference}) v(far)"] + [f"{a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(t, clock, far)]
        (Path(folder) / "dq_phase.txt").write_text("\n".join(rows) + "\n")
        return ""
    return run


@pytest.mark.parametrize("lag", [130e-12, 370e-12])
def test_dq_phase_at_full_rate(corner, tmp_path, lag):
    phase = code_search.write_dq_phase(corner, tmp_path, CODES, 500e-12, 0, phase_run("ck1g", 1e-9, lag))
    assert phase == pytest.approx(lag, abs=1e-12)


def test_dq_phase_at_half_rate_follows_ck500(corner, tmp_path):
    phase = code_search.write_dq_phase(corner, tmp_path, CODES, 1e-9, 1, phase_run("ck500", 2e-9, 0.72e-9))
    assert phase == pytest.approx(0.72e-9, abs=1e-12)


def test_dq_phase_refuses_a_record_without_the_clock(corner, tmp_path):
    with pytest.raises(KeyError):
        code_search.write_dq_phase(corner, tmp_path, CODES, 500e-12, 0, phase_run("ck500", 1e-9, 0.13e-9))


# ------------------------------------------------------------------------------
# Segment codes
# ------------------------------------------------------------------------------

def test_segment_codes_from_the_sweep(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(code_search.spice, "run", logged("pu_code_240 = 21\npd_code_240 = 20\n"))
    assert code_search.segment_codes(corner, tmp_path) == (21, 20)
    monkeypatch.setattr(code_search.spice, "run", logged("pu_code_240 = 21\n"))
    with pytest.raises(spice.SpiceError, match="pd_code_240"):
        code_search.segment_codes(corner, tmp_path)
