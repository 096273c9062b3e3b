# ==============================================================================
# test_lane.py: lane replay checks and worst figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane   # noqa: E402
import spice  # noqa: E402


# ------------------------------------------------------------------------------
# Replayed lanes
# ------------------------------------------------------------------------------

def test_replay_count_of_nine_lanes_with_either_sign():
    lane_current = np.linspace(10e-3, 14e-3, 50)
    assert lane.replay_count("read", 9 * lane_current, lane_current) == pytest.approx(9.0)
    assert lane.replay_count("write", -9.3 * lane_current, -lane_current) == pytest.approx(9.3)


@pytest.mark.parametrize("share", [4.5, 18.0, -9.0])
def test_replay_count_refuses_another_count(share):
    lane_current = np.full(50, 12e-3)
    with pytest.raises(spice.SpiceError, match="not nine"):
        lane.replay_count("read", share * lane_current, lane_current)


@pytest.mark.parametrize("total, own", [
    (np.zeros(50), np.zeros(50)),
    (np.full(50, np.nan), np.full(50, 12e-3)),
    (np.full(50, 0.108), np.full(40, 12e-3)),
    ([], []),
])
def test_replay_count_refuses_empty_or_garbled_currents(total, own):
    with pytest.raises(spice.SpiceError):
        lane.replay_count("read", total, own)


def record(path, t, current):
    rows = ["time i(vm_vddq_dq)"] + [f"{time:.9e} {value:.9e}" for time, value in zip(t, current)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("lag", [20e-12, -35e-12])
def test_replay_skew_keeps_its_sign(tmp_path, lag):
    t = np.arange(0.0, 12e-9, 1e-12)
    bits = np.random.default_rng(3).integers(0, 2, 30)
    current = 1e-3 * np.take(bits, np.clip((t / 0.5e-9).astype(int), 0, 29))
    record(tmp_path / "record_read_a.txt", t + lag, current)
    wave = {"time": t, "i(vm_vddq_dq)": current}
    skew = lane.replay_skew(tmp_path, "read_a", "i(vm_vddq_dq)", wave, 1e-9, 11e-9)
    assert skew == pytest.approx(lag, abs=1.5e-12)


def test_replay_skew_refuses_a_lane_out_of_phase(tmp_path):
    t = np.arange(0.0, 12e-9, 1e-12)
    current = 1e-3 * np.take([0, 1, 1, 0, 1, 0, 0, 1], (t / 1.5e-9).astype(int) % 8)
    record(tmp_path / "record_read_a.txt", t + 120e-12, current)
    with pytest.raises(spice.SpiceError, match="out of phase"):
        lane.replay_skew(tmp_path, "read_a", "i(vm_vddq_dq)", {"time": t, "i(vm_vddq_dq)": current}, 1e-9, 11e-9)


# ------------------------------------------------------------------------------
# Worst over the halves
# ------------------------------------------------------------------------------

BETTER = {"height": 0.21, "width_ui": 0.62, "first": 0, "setup": 310e-12, "hold": 95e-12, "rail_pp": 18e-3,
          "lanes": 9.1, "skew": 4e-12, "opening": 40e-12, "sclk_rises": 1, "sclkb_rises": 1}
WORSE = {"height": 0.17, "width_ui": 0.55, "first": 1, "setup": 280e-12, "hold": 60e-12, "rail_pp": 25e-3,
         "lanes": 8.7, "skew": -12e-12, "opening": 65e-12, "sclk_rises": 1, "sclkb_rises": 1}


@pytest.mark.parametrize("halves", [[BETTER, WORSE], [WORSE, BETTER]])
def test_worst_read_in_either_order(halves):
    assert lane.worst_read(halves) == {"height": 0.17, "width_ui": 0.55, "first": 1, "setup": 280e-12,
                                       "hold": 60e-12, "rail_pp": 25e-3}
    assert lane.worst_eye(halves) == {"height": 0.17, "width_ui": 0.55}


def test_worst_read_takes_each_figure_from_its_own_half():
    mixed = dict(BETTER, width_ui=0.50, hold=50e-12)
    assert lane.worst_read([mixed, WORSE]) == {"height": 0.17, "width_ui": 0.50, "first": 1, "setup": 280e-12,
                                               "hold": 50e-12, "rail_pp": 25e-3}


@pytest.mark.parametrize("halves", [[BETTER, WORSE], [WORSE, BETTER]])
def test_worst_replay_keeps_the_sign(halves):
    assert lane.worst_replay(halves) == {"lanes": 8.7, "skew": -12e-12}
    above = [dict(BETTER, lanes=9.35), dict(WORSE, skew=11e-12)]
    assert lane.worst_replay(above[::-1] if halves[0] is WORSE else above) == {"lanes": 9.35, "skew": 11e-12}


@pytest.mark.parametrize("halves", [[BETTER, WORSE], [WORSE, BETTER]])
def test_gate_report_takes_the_latest_opening(halves):
    report = lane.gate_report(Path("run"), halves)
    assert report["gate_opening_ps"] == pytest.approx(65.0)
    assert report["gate_sclk_rises_a"] == 1 and report["gate_sclkb_rises_b"] == 1


# ------------------------------------------------------------------------------
# Write strobe code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase, code", [(0.10e-9, 47), (0.40e-9, 20)])
def test_tx_delay_code_puts_the_strobe_a_quarter_clock_after_dq(monkeypatch, phase, code):
    # The strobe run gives 0.5 ns at code 0 and the table spans 1.9 ns, so
    # targets of 0.85 and 0.65 ns are codes 47 and 20.
    monkeypatch.setattr(lane, "write_dq_phase", lambda corner, folder, codes, ui, half_rate, run: phase)
    monkeypatch.setattr(lane, "write_strobe_delay", lambda corner, folder, codes, code, half_rate, run: 0.5e-9)
    dly = np.linspace(0.2e-9, 2.1e-9, 256)
    assert lane.tx_delay_code({}, Path("run"), {}, dly) == code


# ------------------------------------------------------------------------------
# Codes from the link model
# ------------------------------------------------------------------------------

FIGURES = {"zq_fail": 0, "pu_code": 21, "pd_code": 20,
           "train_fail": 0, "vref_code": 35, "dqs_trim": 8, "delay_code": 78, "ui_offset": 2,
           "train_fail_1g": 0, "vref_code_1g": 36, "dqs_trim_1g": 9, "delay_code_1g": 115, "ui_offset_1g": 1}


def model_entries():
    t = np.arange(400) * 5e-12
    ramp = np.clip((t - 0.4e-9) / 0.2e-9, 0.0, 1.0)
    return {"vref_dq_v": 0.6 + 0.01 * np.arange(64), "vref_dqs_v": 0.8 + 0.02 * np.arange(16),
            "read_dt": 5e-12, "read_rise_v": 0.6 + 0.5 * ramp, "read_fall_v": 1.1 - 0.5 * ramp,
            "dly_s": 0.2e-9 + 7.5e-12 * np.arange(256), "strobe_rise_s": 1.0e-9 + 4e-12 * np.arange(16)}


@pytest.fixture
def linked(monkeypatch):
    """The model bench's parameter set and hs_link's figures, by hand."""
    figures = dict(FIGURES)
    zq = {"pu": 21, "pd": 20}
    monkeypatch.setattr(lane.link_model, "parameter_set",
                        lambda corner, folder: ("set.txt", model_entries(), zq, None, None))
    monkeypatch.setattr(lane.link_model, "hs_link", lambda folder, name, *arguments: figures)
    yield figures, zq
    lane.configure("2g")


@pytest.mark.parametrize("rate, vref, trim, delay", [("2g", 35, 8, 78), ("1g", 36, 9, 115)])
def test_model_codes_take_the_rate_and_time_the_read(linked, rate, vref, trim, delay):
    lane.configure(rate)
    codes, _, _, _ = lane.model_codes({}, Path("model"))
    assert (codes["vref"], codes["trim"], codes["rx_delay"]) == (vref, trim, delay)
    assert codes["vref_v"] == pytest.approx(0.6 + 0.01 * vref)
    assert codes["trim_v"] == pytest.approx(0.8 + 0.02 * trim)
    assert (codes["high"], codes["low"]) == (pytest.approx(1.1), pytest.approx(0.6))
    assert codes["channel_s"] == pytest.approx(0.5e-9, abs=1e-15)
    assert codes["strobe_s"] == pytest.approx(1.0e-9 + 4e-12 * trim + 7.5e-12 * delay, abs=1e-15)


@pytest.mark.parametrize("change", [{"zq_fail": 1}, {"train_fail": 1}, {"pu_code": 22}, {"dqs_trim": None}])
def test_model_codes_refuse_a_failed_or_garbled_model_run(linked, change):
    figures, _ = linked
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(spice.SpiceError):
        lane.model_codes({}, Path("model"))
