# ==============================================================================
# test_model_strobe.py: strobe tables and idle-exit figures of the short bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
import model_strobe as bench  # noqa: E402
import params  # noqa: E402
import spice  # noqa: E402

PS = 1e-12
CODES = np.arange(16)


def committed(rise_step=5.0, fall_step=-3.0):
    return {"strobe_rise_s": list((1200.0 + rise_step * CODES) * PS),
            "strobe_fall_s": list((1260.0 + fall_step * CODES) * PS)}


def path(rise=1300.0, fall=1310.0, bias=990.0):
    return {"path_rise": rise * PS, "path_fall": fall * PS, "rx_bias_start_s": bias * PS}


def printed(errors_2g=0, bits_2g=1000080, errors_1g=0, bits_1g=1000080):
    return {"idle_exit_errors_2g": errors_2g, "idle_exit_bits_2g": bits_2g,
            "idle_exit_errors_1g": errors_1g, "idle_exit_bits_1g": bits_1g,
            "idle_exit_errors": errors_2g + errors_1g, "idle_exit_bits": min(bits_2g, bits_1g)}


# ------------------------------------------------------------------------------
# Strobe tables
# ------------------------------------------------------------------------------

def test_tables_pass_through_the_path_run_at_its_code():
    entries = bench.strobe_entries(committed(), path(), 7)
    assert entries["strobe_rise_s"][7] == pytest.approx(1300.0 * PS)
    assert entries["strobe_fall_s"][7] == pytest.approx(1310.0 * PS)
    assert entries["rx_bias_start_s"] == pytest.approx(990.0 * PS)


def test_tables_keep_the_committed_steps_between_codes():
    entries = bench.strobe_entries(committed(), path(), 7)
    np.testing.assert_allclose(np.diff(entries["strobe_rise_s"]) / PS, 5.0, atol=1e-9)
    np.testing.assert_allclose(np.diff(entries["strobe_fall_s"]) / PS, -3.0, atol=1e-9)
    assert entries["strobe_rise_s"][0] == pytest.approx((1300.0 - 35.0) * PS)
    assert entries["strobe_fall_s"][15] == pytest.approx((1310.0 - 24.0) * PS)


def test_edges_stay_apart():
    entries = bench.strobe_entries(committed(), path(rise=1300.0, fall=800.0), 0)
    assert entries["strobe_rise_s"][0] == pytest.approx(1300.0 * PS)
    assert entries["strobe_fall_s"][0] == pytest.approx(800.0 * PS)


@pytest.mark.parametrize("trim", [-1, 16])
def test_trim_outside_the_tables_fails(trim):
    with pytest.raises(spice.SpiceError):
        bench.strobe_entries(committed(), path(), trim)


def test_short_committed_table_fails():
    tables = committed()
    tables["strobe_fall_s"] = tables["strobe_fall_s"][:15]
    with pytest.raises(spice.SpiceError):
        bench.strobe_entries(tables, path(), 3)


# ------------------------------------------------------------------------------
# Committed set
# ------------------------------------------------------------------------------

def test_every_corner_has_a_whole_committed_set():
    for corner in ("tt", "ss", "ff"):
        entries = bench.committed_set(corner)
        assert len(entries["strobe_rise_s"]) == 16


def test_missing_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench.committed_set("tt", tmp_path)


def test_set_without_a_strobe_table_fails(tmp_path):
    text = (ROOT / "tests/cases/model_tt.txt").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("strobe_fall_s")]
    (tmp_path / "model_tt.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(spice.SpiceError):
        bench.committed_set("tt", tmp_path)


def test_garbled_set_fails(tmp_path):
    (tmp_path / "model_tt.txt").write_text("vddq 1.2\nstrobe_rise_s 1e-9 fast\n")
    with pytest.raises(params.ParamsError):
        bench.committed_set("tt", tmp_path)


# ------------------------------------------------------------------------------
# Idle-exit figures
# ------------------------------------------------------------------------------

def test_errors_add_over_both_rates():
    report = bench.exit_figures(printed(errors_2g=1000080, errors_1g=3))
    assert report["strobe_exit_errors"] == 1000083
    assert report["strobe_exit_errors_2g"] == 1000080
    assert report["strobe_exit_errors_1g"] == 3


@pytest.mark.parametrize("bits_2g, bits_1g", [(1000080, 2000000), (2000000, 1000080)])
def test_bits_are_the_fewer_rate(bits_2g, bits_1g):
    assert bench.exit_figures(printed(bits_2g=bits_2g, bits_1g=bits_1g))["strobe_exit_bits"] == 1000080


def test_clean_run_has_no_errors():
    report = bench.exit_figures(printed())
    assert report["strobe_exit_errors"] == 0
    assert report["strobe_exit_bits"] == 1000080


@pytest.mark.parametrize("name", ["idle_exit_errors_2g", "idle_exit_bits_1g"])
def test_missing_figure_fails(name):
    figures = printed()
    del figures[name]
    with pytest.raises(spice.SpiceError):
        bench.exit_figures(figures)


@pytest.mark.parametrize("value", [-1, 2.5, float("nan")])
def test_count_that_is_not_a_count_fails(value):
    with pytest.raises(spice.SpiceError):
        bench.exit_figures(printed(errors_1g=value))


def test_no_bits_checked_fails():
    with pytest.raises(spice.SpiceError):
        bench.exit_figures(printed(bits_1g=0))
