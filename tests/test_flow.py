# ==============================================================================
# test_flow.py: flow script's report readers
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run as flow    # noqa: E402


def corner_log(corner, setup, hold, area="118000.0", cells="9100"):
    return (
        "[INFO ODB-0227] LEF file: sg13g2_tech.lef\n"
        f"corner = {corner}\n"
        f"setup_slack_ns = {setup}\n"
        f"hold_slack_ns = {hold}\n"
        f"core_area_um2 = {area}\n"
        f"cell_count = {cells}\n"
    )


ROUTE_REPORT = """\
  violation type: Short
    srcs: net_a net_b
    bbox = ( 12.5, 40.32 ) - ( 12.7, 40.52 ) on Layer Metal2
  violation type: Metal Spacing
    srcs: net_c PIN/VDD
    bbox = ( 80.1, 7.56 ) - ( 80.3, 7.7 ) on Layer Metal1
  violation type: Cut Spacing
    srcs: net_d net_d
    bbox = ( 3.0, 3.0 ) - ( 3.2, 3.2 ) on Layer Via1
"""


# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

def test_corner_figures_read():
    figures = flow.read_corner(corner_log("slow", "0.1234", "-0.0210"), "slow")
    assert figures == {
        "setup_slack_ns": 0.1234,
        "hold_slack_ns":  -0.0210,
        "core_area_um2":  118000.0,
        "cell_count":     9100.0,
    }


def test_missing_hold_slack_fails():
    text = corner_log("fast", "0.2", "0.1").replace("hold_slack_ns = 0.1\n", "")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.read_corner(text, "fast")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_corner(corner_log("slow", "0.1x", "0.1"), "slow")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_corner(corner_log("slow", "1e+30", "0.1"), "slow")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_corner(corner_log("slow", "0.1", "inf"), "slow")


def test_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.read_corner(corner_log("fast", "0.1", "0.1"), "slow")


def test_figure_printed_twice_fails():
    text = corner_log("slow", "0.1", "0.1") + "setup_slack_ns = 0.3\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_corner(text, "slow")


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

def corners(slow_setup, slow_hold, fast_setup, fast_hold):
    return {
        "slow": flow.read_corner(corner_log("slow", slow_setup, slow_hold), "slow"),
        "fast": flow.read_corner(corner_log("fast", fast_setup, fast_hold), "fast"),
    }


@pytest.mark.parametrize("slow_setup, fast_setup, worst", [
    ("0.05", "0.80", 0.05),
    ("0.80", "0.05", 0.05),
    ("-0.30", "0.10", -0.30),
])
def test_worst_setup_either_corner(slow_setup, fast_setup, worst):
    figures = flow.worst_of(corners(slow_setup, "0.2", fast_setup, "0.2"))
    assert figures["setup_slack_ns"] == worst
    assert figures["setup_slack_slow_ns"] == float(slow_setup)
    assert figures["setup_slack_fast_ns"] == float(fast_setup)


@pytest.mark.parametrize("slow_hold, fast_hold, worst", [
    ("0.30", "0.02", 0.02),
    ("0.02", "0.30", 0.02),
    ("0.10", "-0.04", -0.04),
])
def test_worst_hold_either_corner(slow_hold, fast_hold, worst):
    figures = flow.worst_of(corners("0.2", slow_hold, "0.2", fast_hold))
    assert figures["hold_slack_ns"] == worst
    assert figures["hold_slack_slow_ns"] == float(slow_hold)
    assert figures["hold_slack_fast_ns"] == float(fast_hold)


def test_corners_of_other_layouts_fail():
    timed = corners("0.2", "0.2", "0.2", "0.2")
    timed["fast"]["core_area_um2"] = 2 * timed["slow"]["core_area_um2"]
    with pytest.raises(flow.FlowError, match="core_area_um2"):
        flow.worst_of(timed)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


# ------------------------------------------------------------------------------
# Route report
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    assert flow.count_violations(ROUTE_REPORT) == 3


def test_clean_route_report():
    assert flow.count_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.count_violations(ROUTE_REPORT + "Segmentation fault\n")


def test_missing_route_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations()


def test_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RESULTS", tmp_path)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.time_corner("slow")


def test_script_fails_without_a_routed_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "RESULTS", tmp_path)
    monkeypatch.setattr(sys, "argv", ["run.py", "--skip-flow"])
    assert flow.main() == 1
    assert "missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# One run for the three starts
# ------------------------------------------------------------------------------

@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", tmp_path / "run")
    monkeypatch.setattr(flow, "LOCK", tmp_path / "run.lock")
    monkeypatch.setattr(flow, "inputs_digest", lambda: "d1")
    runs = []

    def figures(options):
        runs.append(options)
        if getattr(options, "fail", False):
            raise flow.FlowError("flow failed (exit 2)")
        return ["setup_slack_ns = 0.0882", "route_violations = 0"]

    monkeypatch.setattr(flow, "flow_figures", figures)
    return tmp_path, runs


class Options:
    fail = False


def test_second_start_prints_first_run(shared):
    tmp_path, runs = shared
    assert flow.shared_run(Options()) == (0, ["setup_slack_ns = 0.0882", "route_violations = 0", "reused = 0"])
    assert flow.shared_run(Options()) == (0, ["setup_slack_ns = 0.0882", "route_violations = 0", "reused = 1"])
    assert len(runs) == 1


def test_failed_run_fails_every_start_and_is_not_run_again(shared):
    tmp_path, runs = shared
    options = Options()
    options.fail = True
    assert flow.shared_run(options)[0] == 1
    status, lines = flow.shared_run(Options())
    assert status == 1 and lines[0] == "error = flow failed (exit 2)"
    assert len(runs) == 1


def test_changed_inputs_run_again(shared, monkeypatch):
    tmp_path, runs = shared
    flow.shared_run(Options())
    monkeypatch.setattr(flow, "inputs_digest", lambda: "d2")
    assert flow.shared_run(Options())[1][-1] == "reused = 0"
    assert len(runs) == 2


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "run.record"
    record.write_text("digest = d1\nstatus = ok\nsetup_slack_ns = 0.1\n")
    with pytest.raises(flow.FlowError, match="unparsed status"):
        flow.read_record(record, "d1")
    assert flow.read_record(record, "d2") is None
    assert flow.read_record(tmp_path / "none", "d1") is None


def test_digest_follows_the_rtl(tmp_path, monkeypatch):
    for folder in ("flow", "rtl"):
        (tmp_path / folder).mkdir()
    (tmp_path / "flow" / "config.mk").write_text("NUM_CORES = 1\n")
    (tmp_path / "rtl" / "a.sv").write_text("module a; endmodule\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    first = flow.inputs_digest()
    (tmp_path / "rtl" / "a.sv").write_text("module a (input x); endmodule\n")
    assert flow.inputs_digest() != first
