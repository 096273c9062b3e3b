# ==============================================================================
# test_lane.py: lane replay checks and worst figures
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane     # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402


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


# ------------------------------------------------------------------------------
# Write deck figures
# ------------------------------------------------------------------------------

UI = 500e-12
FIRST = 6e-9          # first strobe rise at the DRAM, centred on bit 0
SUPPLIES = {          # volts and amps of each pin, constant
    "vdd": (1.2, {"i(vm_vdd)": 2e-3, "i(vm_vdd_dqs)": 1.6e-3}),
    "vddq_die": (1.2, {"i(vm_vddq)": 3e-3, "i(vm_vddq_dq)": 4e-3, "i(vm_vddq_dqs)": 8e-3}),
    "vssq_die": (0.05, {"i(vm_vssq)": 3e-3, "i(vm_vssq_dqs)": 2e-3}),
    "dram_dq_src": (1.2, {"i(vdram_dq)": 1e-3}),
    "dram_dqs_src": (1.2, {"i(vdram_dqs)": 0.8e-3}),
}


def ramp_to(t, changes, start, edge=20e-12):
    """A level from start that ramps to each (time, level), centred on time."""
    v = np.full(t.shape, float(start))
    for time, level in changes:
        v = np.where(t >= time + edge / 2, level,
                     np.where(t > time - edge / 2, v + (level - v) * (t - time + edge / 2) / edge, v))
    return v


def write_run(folder, bits, half="a"):
    t = np.arange(0.0, FIRST + 70 * UI, 5e-12)
    strobe = [(FIRST - 2e-9, 0.6)] + [(FIRST + k * UI, 1.2 if k % 2 == 0 else 0.6) for k in range(64)]
    dq = [(FIRST + (k - 0.5) * UI, 1.2 if bit else 0.6) for k, bit in enumerate(bits)]
    lane_current = ramp_to(t, [(time, 5e-3 + 10e-3 * (level > 1)) for time, level in dq], 5e-3)
    columns = {"time": t, "v(dqs_far)": ramp_to(t, strobe + [(FIRST + 66 * UI, 1.2)], 1.2),
               "v(dq_far)": ramp_to(t, dq, 1.2), "i(vm_vssq_dq)": lane_current,
               "@brep_vssq[i]": 8 * lane_current}
    for node, (volts, pins) in SUPPLIES.items():
        columns[f"v({node})"] = np.full(t.shape, volts)
        columns.update({pin: np.full(t.shape, amps) for pin, amps in pins.items()})
    for name, keep in ((f"write_{half}.txt", columns), (f"record_write_{half}.txt", ["time", "i(vm_vssq_dq)"])):
        rows = [" ".join(keep)] + [" ".join(f"{columns[key][k]:.9e}" for key in keep) for k in range(t.size)]
        (folder / name).write_text("\n".join(rows) + "\n")
    return float(np.mean([5e-3 + 10e-3 * bit for bit in bits]))


def test_write_results_of_a_clean_burst(tmp_path):
    bits = measure.prbs7(64)
    lane_mean = write_run(tmp_path, bits)
    found = lane.write_results({"vddq": 1.2}, tmp_path, "a", 64)
    assert (found["errors"], found["offset"], found["position"], found["captures"]) == (0, 0, 0, 64)
    assert found["dqs_high"] == pytest.approx(np.full(32, UI), abs=1e-12)
    assert found["lanes"] == pytest.approx(9.0) and abs(found["skew"]) <= 1e-12

    # Supplies deliver into the lane, and VSSQ and the DRAM's sources take
    # from it. One eighth of the strobe's share counts.
    window = 64 * UI
    lane_power = 1.2 * (2e-3 + 3e-3 + 4e-3) - 0.05 * (3e-3 + lane_mean) - 1.2 * 1e-3
    strobe_power = 1.2 * (1.6e-3 + 8e-3) - 0.05 * 2e-3 - 1.2 * 0.8e-3
    assert found["energy"] == pytest.approx(window * (lane_power + strobe_power / 8), rel=1e-4)


def test_write_results_count_a_flipped_bit(tmp_path):
    bits = measure.prbs7(64)
    flipped = bits.copy()
    flipped[20] ^= 1
    write_run(tmp_path, flipped)
    found = lane.write_results({"vddq": 1.2}, tmp_path, "a", 64)
    assert (found["errors"], found["offset"]) == (1, 0)


def test_write_bursts_need_the_second_to_continue_the_pattern(tmp_path):
    pattern = measure.prbs7(127)
    write_run(tmp_path, pattern[:64], "a")
    write_run(tmp_path, list(pattern[64:]) + [pattern[0]], "b")
    first, second = lane.write_bursts({"vddq": 1.2}, tmp_path)
    assert (first["offset"], second["offset"], second["position"]) == (0, 64, 0)
    assert first["errors"] + second["errors"] == 0 and first["bits"] + second["bits"] == 127
    write_run(tmp_path, pattern[:64], "b")
    with pytest.raises(spice.SpiceError, match="continue"):
        lane.write_bursts({"vddq": 1.2}, tmp_path)


# ------------------------------------------------------------------------------
# Read deck figures
# ------------------------------------------------------------------------------
# The gate opens at 5 ns. sclk rises at 6 ns and every 1 ns after, sclkb half
# a period later, and the count of the gate's edges ends at 6.95 ns. Bit k
# reaches dq_in at 9.25 ns + k UI, a rising edge 40 ps late, and is decided on
# the clock edge at its centre, bit 0 by sclkb.

OPEN = 5e-9
LAUNCH = 9e-9
TOGGLE = 7.2e-9


def read_run(folder, sent, resolve=(0.3e-9, 0.3e-9), flip=None):
    t = np.arange(0.0, LAUNCH + (len(sent) + 10) * UI, 2e-12)
    start = LAUNCH + 0.25e-9
    data = [(start + k * UI + (40e-12 if bit else 0.0), 0.2 if bit else -0.2) for k, bit in enumerate(sent)]
    data.append((start + len(sent) * UI, -0.2))
    above = ramp_to(t, data, -0.2, edge=60e-12)
    clock = [(6e-9 + k * UI, 1.2 if k % 2 == 0 else 0.0) for k in range(int((t[-1] - 6e-9) / UI))]
    columns = {"time": t, "v(rx_en)": ramp_to(t, [(OPEN, 1.2)], 0.0), "v(sclk)": ramp_to(t, clock, 0.0),
               "v(sclkb)": ramp_to(t, [(time, 1.2 - level) for time, level in clock], 1.2)}

    # each slicer decides on its own rises and its flop takes that on the next
    for own, (clock_name, slicer, flop) in enumerate((("v(sclk)", "v(q_rise)", "v(rise_new)"),
                                                     ("v(sclkb)", "v(q_fall)", "v(fall_new)"))):
        rises = np.array([time for time, level in clock if (level > 0) != own])
        decided = (np.interp(rises, t, above) > 0).astype(int)
        if flip is not None:
            decided[np.abs(rises - (start + (flip + 0.5) * UI)) < 1e-12] ^= 1
        columns[slicer] = ramp_to(t, [(rise + resolve[own], 1.2 * bit) for rise, bit in zip(rises, decided)], 0.0)
        columns[slicer.replace("q_", "").replace(")", "_d)")] = columns[slicer]
        columns[flop] = ramp_to(t, [(rise + 0.15e-9, 1.2 * bit) for rise, bit in zip(rises[1:], decided)], 0.0)

    bits_on = ramp_to(t, [(time, level > 0) for time, level in data], 0.0, edge=60e-12)
    columns.update({"v(dq_in)": 0.9 + above, "v(vref)": np.full(t.shape, 0.9), "v(dq)": 0.9 + above,
                    "v(dqs)": np.full(t.shape, 1.2), "i(vm_vddq_dq)": 10e-3 + 5e-3 * bits_on,
                    "@brep_vddq[i]": 8 * (10e-3 + 5e-3 * bits_on), "v(vddq_die)": 1.2 - 0.01 * bits_on,
                    "v(vssq_die)": np.zeros(t.shape)})
    for name, keep in (("read_a.txt", columns), ("record_read_a.txt", ["time", "i(vm_vddq_dq)"])):
        rows = [" ".join(keep)] + [" ".join(f"{columns[key][k]:.9e}" for key in keep) for k in range(t.size)]
        (folder / name).write_text("\n".join(rows) + "\n")


@pytest.fixture
def placed_read(monkeypatch):
    monkeypatch.setattr(lane, "READ_FIRST_BIT", LAUNCH)


@pytest.mark.parametrize("resolve", [(0.3e-9, 0.4e-9), (0.4e-9, 0.3e-9)])
def test_read_results_of_a_clean_burst(tmp_path, placed_read, resolve):
    sent = list(measure.prbs7(16))
    read_run(tmp_path, sent, resolve)
    found = lane.read_results({"vdd": 1.2}, tmp_path, "a", sent + [0] * 4, 16, TOGGLE)
    assert (found["errors"], found["bits"], found["first"], found["handoff"]) == (0, 16, 0, 0)
    assert found["start"] == pytest.approx(LAUNCH + 0.27e-9, abs=3e-12)
    assert found["height"] == pytest.approx(0.4, abs=2e-3)
    assert found["width_ui"] == pytest.approx(1 - 40e-12 / UI, abs=0.011)
    assert (found["sclk_rises"], found["sclkb_rises"]) == (1, 1)
    assert found["opening"] == pytest.approx(1e-9, abs=2e-12)

    # the slower slicer sets the setup, the faster one the hold
    assert found["setup"] == pytest.approx(1e-9 - 0.4e-9, abs=3e-12)
    assert found["hold"] == pytest.approx(0.3e-9, abs=3e-12)
    assert found["lanes"] == pytest.approx(9.0) and abs(found["skew"]) <= 1e-12
    assert found["rail_pp"] == pytest.approx(0.01, abs=1e-6)


def test_read_results_count_a_wrong_decision(tmp_path, placed_read):
    sent = list(measure.prbs7(16))
    read_run(tmp_path, sent, flip=5)
    found = lane.read_results({"vdd": 1.2}, tmp_path, "a", sent + [0] * 4, 16, TOGGLE)
    assert (found["errors"], found["bits"], found["handoff"]) == (1, 16, 0)


def test_read_results_refuse_swapped_slicer_clocks(tmp_path, placed_read):
    sent = list(measure.prbs7(16))
    read_run(tmp_path, sent)
    path = tmp_path / "read_a.txt"
    header, rest = path.read_text().split("\n", 1)
    swapped = header.replace("v(sclk)", "v(keep)").replace("v(sclkb)", "v(sclk)").replace("v(keep)", "v(sclkb)")
    path.write_text(swapped + "\n" + rest)
    with pytest.raises(spice.SpiceError):
        lane.read_results({"vdd": 1.2}, tmp_path, "a", sent + [0] * 4, 16, TOGGLE)


# ------------------------------------------------------------------------------
# Model eye
# ------------------------------------------------------------------------------

def model_eye_run(folder, ui=UI):
    """hs_link eye in place of the model: PRBS7 sent from 4 ns, at the pad
    0.45 ns later, 0.2 V about Vref over the first 64 bits and 0.15 V over
    the rest, rising edges 40 ps late."""
    def run(run_folder, name, *arguments):
        bits = measure.prbs7(127)
        t = np.arange(0.0, 4e-9 + 130 * UI + 3e-9, 2e-12)
        swing = [0.2 if k < 64 else 0.15 for k in range(127)]
        data = [(4.45e-9 + k * UI + (40e-12 if bit else 0.0), swing[k] if bit else -swing[k])
                for k, bit in enumerate(bits)]
        above = ramp_to(t, data, -0.2, edge=60e-12)
        rows = ["time v(dq_in) v(vref)"] + [f"{a:.9e} {0.9 + b:.9e} 0.9" for a, b in zip(t, above)]
        (Path(run_folder) / "model_eye.txt").write_text("\n".join(rows) + "\n")
        return {"first_bit_s": 4e-9, "ui_s": ui}
    return run


def test_model_eye_measures_each_burst_where_it_starts(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.link_model, "hs_link", model_eye_run(tmp_path))
    bits = measure.prbs7(127)
    codes = {"pu": 21, "pd": 20, "vref": 35, "trim": 8, "rx_delay": 78}
    first, second = lane.model_eye(tmp_path, "set.txt", codes, [(0, bits[:64]), (64, bits[64:])])
    assert (first["score"], second["score"]) == (64, 63)
    assert first["height"] == pytest.approx(0.4, abs=2e-3) and second["height"] == pytest.approx(0.3, abs=2e-3)
    assert first["start"] == pytest.approx(4.45e-9 + 20e-12, abs=3e-12)
    assert second["start"] == pytest.approx(4.45e-9 + 64 * UI + 20e-12, abs=3e-12)
    assert lane.worst_eye([first, second])["height"] == pytest.approx(0.3, abs=2e-3)


def test_model_eye_refuses_another_ui(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.link_model, "hs_link", model_eye_run(tmp_path, ui=1e-9))
    with pytest.raises(spice.SpiceError, match="UI"):
        lane.model_eye(tmp_path, "set.txt", {"pu": 21, "pd": 20, "vref": 35, "trim": 8, "rx_delay": 78},
                       [(0, measure.prbs7(64))])


# ------------------------------------------------------------------------------
# Design run reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("halves", [[BETTER, WORSE], [WORSE, BETTER]])
def test_read_part_reports_the_worse_half(monkeypatch, capsys, halves):
    results = iter([dict(half, errors=k, bits=64 - k) for k, half in enumerate(halves)])
    monkeypatch.setattr(lane, "preamble_toggle", lambda codes: 7.2e-9)
    monkeypatch.setattr(lane, "read_results", lambda corner, run, half, burst, count, toggle: next(results))
    lane.report_part("read", Path("run"), {"vdd": 1.2}, {}, 254.0, measure.prbs7(128))
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (found["read_errors"], found["bits_read"], found["first_read_bit"]) == ("1", "127", "1")
    assert float(found["eye_height_mv"]) == pytest.approx(170.0)
    assert float(found["eye_width_ui"]) == pytest.approx(0.55)
    assert float(found["gate_opening_ps"]) == pytest.approx(65.0)
    assert float(found["cpu_s_per_bit"]) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Lane report
# ------------------------------------------------------------------------------

WRITES = [{"errors": 0, "bits": 64, "energy": 64e-12, "dqs_high": np.array([490e-12, 505e-12]), "lanes": 9.2,
           "skew": 6e-12, "offset": 0},
          {"errors": 2, "bits": 63, "energy": 70e-12, "dqs_high": np.array([480e-12, 500e-12]), "lanes": 8.95,
           "skew": -3e-12, "offset": 64}]
MODEL_EYES = [{"height": 0.19, "width_ui": 0.60}, {"height": 0.187, "width_ui": 0.58}]


@pytest.mark.parametrize("order", [1, -1])
def test_lane_report_adds_both_halves_and_keeps_the_worst(tmp_path, monkeypatch, capsys, order):
    codes = {"pu": 21, "pd": 20, "vref": 35, "trim": 8, "rx_delay": 78, "rx_offset": 2, "high": 1.1, "low": 0.6,
             "strobe_s": 1.8e-9, "channel_s": 0.45e-9}
    figures = {"training_cycles": 439765, "idle_exit_errors": 0, "idle_exit_bits": 2160}
    reads = iter([dict(half, errors=k, bits=64 - k, handoff=k, start=9.27e-9 + 32e-9 * k)
                  for k, half in enumerate([BETTER, WORSE][::order])])
    (tmp_path / "lane").mkdir()
    monkeypatch.setattr(lane.spice, "corner", lambda: {"name": "tt", "dir": tmp_path, "vdd": 1.2, "vddq": 1.2})
    monkeypatch.setattr(lane, "model_codes", lambda corner, folder: (dict(codes), figures, "set.txt", None))
    monkeypatch.setattr(lane, "tx_delay_code", lambda corner, folder, codes, dly: 40)
    monkeypatch.setattr(lane.write_trace, "run", lambda *arguments: None)
    monkeypatch.setattr(lane, "write_frame", lambda trace, index: {"stop": 25e-9})
    monkeypatch.setattr(lane.read_trace, "run", lambda *arguments: None)
    monkeypatch.setattr(lane, "place_read", lambda trace, codes: {"stop": 30e-9, "controls": {}})
    monkeypatch.setattr(lane, "write_chain", lambda *arguments: None)
    monkeypatch.setattr(lane, "read_chain", lambda *arguments: None)
    monkeypatch.setattr(lane, "write_bursts", lambda corner, run: WRITES[::order])
    monkeypatch.setattr(lane, "preamble_toggle", lambda codes: 7.2e-9)
    monkeypatch.setattr(lane, "read_results", lambda corner, run, half, burst, count, toggle: next(reads))
    monkeypatch.setattr(lane, "model_eye", lambda folder, parameter_file, codes, bursts: MODEL_EYES[::order])
    lane.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert (found["bit_errors"], found["write_errors"], found["read_errors"]) == ("3", "2", "1")
    assert (found["bits_written"], found["bits_read"], found["read_handoff_errors"]) == ("127", "127", "1")
    assert float(found["eye_height_mv"]) == pytest.approx(170.0)
    assert float(found["model_eye_height_mv"]) == pytest.approx(187.0)
    assert float(found["height_error_pct"]) == pytest.approx(10.0)
    assert float(found["width_error_pct"]) == pytest.approx(100 * 0.03 / 0.55, rel=1e-5)
    assert (float(found["read_setup_ps"]), float(found["read_hold_ps"])) == pytest.approx((280.0, 60.0))
    assert float(found["read_rail_pp_mv"]) == pytest.approx(25.0)
    assert float(found["replay_lanes"]) == pytest.approx(8.7)
    assert float(found["replay_skew_ps"]) == pytest.approx(-12.0)
    assert float(found["energy_pj_bit"]) == pytest.approx(134.0 / 127, rel=1e-5)
    assert (float(found["dqs_high_min_ps"]), float(found["dqs_high_max_ps"])) == pytest.approx((480.0, 505.0))
    assert found["first_write_bit"] == ("0" if order == 1 else "64")
    eye = json.loads((tmp_path / "lane" / "eye.json").read_text())
    assert eye["height_mv"] == pytest.approx(170.0) and eye["width_ui"] == pytest.approx(0.55)
