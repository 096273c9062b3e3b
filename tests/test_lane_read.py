# ==============================================================================
# test_lane_read.py: refusal of broken read runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane        # noqa: E402
import measure     # noqa: E402
import read_trace  # noqa: E402
import spice       # noqa: E402

CORNER      = {"vdd": 1.2}
BURST       = [1, 0] * 4
DECK_CORNER = {"vdd": 1.2, "vddq": 1.2, "temp": 25.0, "header": "header.spice", "netlist": "netlist.spice"}
CODES       = {"pu": 21, "pd": 20, "vref": 40, "trim": 11, "rx_delay": 77, "rx_offset": 1,
               "strobe_s": 1.8e-9, "channel_s": 0.45e-9}


def trace_text(request=4, opening=11, cycles=24, latency=8):
    """A read trace from cycle 30: rx_clear falls with rd_req, rx_en rises later."""
    lines = ["rate_gbps 2", "words 4", "delay 77", "offset 1", "vref 40", "trim 11", f"latency {latency}",
             "first_cycle 30"]
    for cycle in range(cycles):
        lines.append(f"rx {30 + cycle} {int(cycle >= opening)} {int(cycle < request)} {int(cycle == request)}")
    return "\n".join(lines + ["end"]) + "\n"


@pytest.fixture
def placed():
    """The lane's read framing from a known trace, restored afterwards."""
    before = lane.READ_FIRST_BIT
    frame = lane.place_read(read_trace.parse(trace_text()), CODES)
    yield frame
    lane.READ_FIRST_BIT = before


def timing(frame, bits, typed=None):
    return {"controls": frame["controls"], "typed_enable": typed, "read_bits": bits}


def source_points(deck, name):
    """PWL corners of the B source name in a deck's text."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"B{name} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += line[1:]
    values = [float(value) for value in text.split("pwl(time,")[1].rstrip(")").split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


def write_run(folder, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join([f"{1e-12 * row:.6e}"] + [value] * len(names)) for row, value in rows]
    (folder / "read_a.txt").write_text("\n".join(lines) + "\n")


def test_missing_flop_probe_fails(tmp_path):
    names = [name for name in lane.READ_PROBES if name != "v(fall_new)"]
    write_run(tmp_path, names, [(row, "0.5") for row in range(5)])
    with pytest.raises(spice.SpiceError, match="fall_new"):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8, 10e-9)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, lane.READ_PROBES, [(0, "0.5"), (1, "0.5x"), (2, "0.5")])
    with pytest.raises(ValueError):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8, 10e-9)


def test_absent_run_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.read_results(CORNER, tmp_path, "a", BURST, 8, 10e-9)


# ------------------------------------------------------------------------------
# Read framing
# ------------------------------------------------------------------------------

def test_read_stop_follows_the_later_event(placed):
    first, ui = lane.READ_FIRST_BIT, lane.UI
    # bit 63 decided on edge 62 and taken on edge 64 at the slicer clock
    assert lane.read_stop(CODES) == pytest.approx(first + 64 * ui + 1.8e-9 + 1e-9, abs=1e-15)
    # at offset 2 the release at the pads comes last
    late = dict(CODES, rx_offset=2)
    assert lane.read_stop(late) == pytest.approx(first + 66 * ui + 50e-12 + 0.45e-9 + 1e-9, abs=1e-15)
    # a longer strobe path puts the capture last again
    slow = dict(CODES, rx_offset=2, strobe_s=2.2e-9)
    assert lane.read_stop(slow) == pytest.approx(first + 63 * ui + 2.2e-9 + 1e-9, abs=1e-15)


@pytest.mark.parametrize("codes", [
    {"strobe_s": 1.8e-9, "channel_s": 0.45e-9},
    dict(CODES, rx_offset=3),
    dict(CODES, rx_offset=-1),
])
def test_read_stop_refuses_missing_or_unusable_codes(codes, placed):
    with pytest.raises((KeyError, spice.SpiceError)):
        lane.read_stop(codes)


def test_read_decks_send_one_whole_burst(monkeypatch, placed):
    monkeypatch.setenv("PDK_ROOT", "kit")
    burst = [int(bit) for bit in measure.prbs7(128)[64:]]
    assert burst[-1] == measure.prbs7(1)[0]
    stop = lane.read_stop(CODES)
    deck = lane.read_deck(DECK_CORNER, CODES, timing(placed, burst), [], stop, "read_b.txt")
    record = lane.read_record_deck(DECK_CORNER, CODES, burst, stop, "record_read_b.txt")
    first, ui = lane.READ_FIRST_BIT, lane.UI

    # every bit of the burst, then DQ released, in both decks
    centres = first + (np.arange(64) + 0.5) * ui
    for text in (deck, record):
        times, volts = source_points(text, "dram_dq")
        assert np.array_equal(np.interp(centres, times, volts) > 0.6, np.array(burst) == 1)
        assert np.interp(first + 64.5 * ui, times, volts) == pytest.approx(1.2)
        assert f".tran 2p {stop:.6e}" in text

    # DQS: preamble fall and toggle, 64 bit edges, postamble toggle, release
    times, volts = source_points(deck, "dram_dqs")
    crossings = measure.crossings(times, volts, 0.6, "both")
    units = np.concatenate(([-4, -2, -1], np.arange(66), [66]))
    assert np.allclose(crossings, first + units * ui, atol=1e-15)
    assert np.interp(first + 65.5 * ui, times, volts) == pytest.approx(0.0)
    assert np.interp(stop, times, volts) == pytest.approx(1.2)


def test_read_deck_refuses_a_burst_ending_high(monkeypatch, placed):
    monkeypatch.setenv("PDK_ROOT", "kit")
    burst = [int(bit) for bit in measure.prbs7(63)]
    with pytest.raises(ValueError, match="odd"):
        lane.read_deck(DECK_CORNER, CODES, timing(placed, burst), [], 40e-9, "read_a.txt")


# ------------------------------------------------------------------------------
# Gate from the traced read
# ------------------------------------------------------------------------------

def test_burst_follows_the_request_by_the_latency(placed):
    # deck edge 0 is trace cycle 10, rx_en rises on edge 1, the preamble on
    # edge 2 (rd_req on cycle 4 and eight cycles of latency)
    assert lane.READ_FIRST_BIT == pytest.approx(lane.CLOCK_START + 16e-9 + 4 * lane.UI, abs=1e-15)
    assert list(placed["controls"]["rx_en"][:3]) == [0, 1, 1]
    assert not placed["controls"]["rx_clear"].any()
    assert placed["stop"] == pytest.approx(lane.read_stop(CODES))
    assert placed["edges"] == int(np.ceil(placed["stop"] / 8e-9)) + 1


@pytest.mark.parametrize("text, reason", [
    (trace_text(latency=6), "cycle before the preamble"),
    (trace_text(opening=0), "rise exactly once"),
    (trace_text(cycles=14), "ends before"),
    (trace_text().replace("rx 50 1 0 0", "rx 50 0 0 0"), "rise exactly once"),
])
def test_frame_refuses_a_gate_it_cannot_place(text, reason):
    before = lane.READ_FIRST_BIT
    try:
        with pytest.raises(spice.SpiceError, match=reason):
            lane.place_read(read_trace.parse(text), CODES)
    finally:
        lane.READ_FIRST_BIT = before


def test_read_deck_takes_the_gate_from_its_flop(monkeypatch, placed):
    monkeypatch.setenv("PDK_ROOT", "kit")
    burst = [int(bit) for bit in measure.prbs7(64)]
    deck = lane.read_deck(DECK_CORNER, CODES, timing(placed, burst), [], placed["stop"], "read_a.txt")
    assert "Xgate ck125 rx_en_next rx_clear_next rx_en strobe_reset_n vdd_sl 0 slice_gate" in deck
    assert "sclkb strobe_reset_n rise_d" in deck
    assert not any(line.startswith("Brxen ") for line in deck.splitlines())

    # rx_en's D rises a clock-to-D after edge 0, so edge 1 takes it
    times, volts = source_points(deck, "n_rx_en")
    assert np.interp(lane.CLOCK_START + lane.LAUNCH_CLOCK_TO_D - 1e-12, times, volts) == pytest.approx(0.0)
    assert np.interp(lane.CLOCK_START + lane.LAUNCH_CLOCK_TO_D + 0.1e-9, times, volts) == pytest.approx(1.2)
    assert "Vn_rx_clear n_rx_clear_s 0 DC 0" in deck


def test_preamble_case_types_rx_en_inside_the_low_clock(monkeypatch, placed):
    monkeypatch.setenv("PDK_ROOT", "kit")
    burst = [int(bit) for bit in measure.prbs7(64)]
    typed = lane.READ_FIRST_BIT - 3 * lane.UI + CODES["channel_s"]
    deck = lane.read_deck(DECK_CORNER, CODES, timing(placed, burst, typed), [], placed["stop"], "read_a.txt")
    assert "Xgate ck125 rx_en_next rx_clear_next rx_en_flop strobe_reset_n vdd_sl 0 slice_gate" in deck
    times, volts = source_points(deck, "rxen")
    assert np.interp(typed - 1e-12, times, volts) == pytest.approx(0.0)
    assert np.interp(typed + 0.1e-9, times, volts) == pytest.approx(1.2)
