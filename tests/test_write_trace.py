# ==============================================================================
# test_write_trace.py: write trace reader, program and lane framing
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import lane         # noqa: E402
import measure      # noqa: E402
import spice        # noqa: E402
import write_trace  # noqa: E402

CODES = {"pu": 21, "pd": 20, "tx_delay": 77}


def trace_text(enables=None, data=None, starts=(11,), end=True):
    """A one-write trace from cycle 10: dqs_oe a cycle ahead of tx_en and dq_oe."""
    enables = enables or ["00011", "00011", "00110", "11100", "11100", "00011", "00011", "00011"]
    data = data or ["00"] * 7 + ["a5", "3c"] + ["00"] * 7
    lines = ["# test trace", "rate_gbps 2", "words 1", f"writes {len(starts)}", "pu 21", "pd 20",
             "tx_delay 77", "first_cycle 10", "start " + " ".join(str(start) for start in starts)]
    lines += [f"d {edge} {value}" for edge, value in enumerate(data)]
    lines += [f"en {10 + cycle} " + " ".join(levels) for cycle, levels in enumerate(enables)]
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_takes_a_known_trace():
    trace = write_trace.parse(trace_text())
    assert trace["rate_gbps"] == 2 and trace["tx_delay"] == 77 and trace["starts"] == [11]
    assert list(trace["enables"]["tx_en"]) == [0, 0, 0, 1, 1, 0, 0, 0]
    assert list(trace["enables"]["dqs_oe"]) == [0, 0, 1, 1, 1, 0, 0, 0]
    assert list(trace["enables"]["dq_odt"]) == [1, 1, 1, 0, 0, 1, 1, 1]
    assert trace["bytes"][7] == 0xA5


def test_slots_leave_bit_zero_first():
    slots = write_trace.slots(write_trace.parse(trace_text()))
    assert list(slots[56:64]) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert list(slots[64:72]) == [0, 0, 1, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("text", [
    trace_text(end=False),
    trace_text().replace("d 3 00", "d 4 00"),
    trace_text().replace("en 12 ", "en 13 "),
    trace_text().replace("d 7 a5", "d 7 g5"),
    trace_text().replace("d 7 a5", "d 7 1a5"),
    trace_text().replace("en 13 1 1 1 0 0", "en 13 1 2 1 0 0"),
    trace_text().replace("pu 21\n", ""),
    trace_text().replace("start 11", "start 11 12"),
    trace_text().replace("start 11", "start 40"),
    trace_text(data=["00"] * 15),
    trace_text() + "d 16 00\n",
    trace_text().replace("tx_delay 77", "tx_delay 77\ntx_delay 78"),
    trace_text().replace("rate_gbps 2", "rate_gbps 3"),
    "",
])
def test_reader_refuses_a_garbled_trace(text):
    with pytest.raises(write_trace.TraceError):
        write_trace.parse(text)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(write_trace.TraceError):
        write_trace.read(tmp_path / "trace.txt")


# ------------------------------------------------------------------------------
# Frame and launch flop timing
# ------------------------------------------------------------------------------

def test_frame_starts_a_cycle_ahead_and_stops_after_the_enables():
    frame = lane.write_frame(write_trace.parse(trace_text()), 0)
    assert (frame["first"], frame["on"], frame["off"]) == (1, 1, 4)
    assert frame["stop"] == pytest.approx(lane.CLOCK_START + 4 * lane.WORD_PERIOD + lane.WRITE_TAIL)


def test_frame_refuses_a_write_on_a_busy_line():
    busy = ["00011", "00110", "00110", "11100", "11100", "00011", "00011", "00011"]
    with pytest.raises(spice.SpiceError):
        lane.write_frame(write_trace.parse(trace_text(enables=busy)), 0)


def test_frame_refuses_a_write_that_never_ends():
    endless = ["00011", "00011", "00110", "11100", "11100", "11100", "11100", "11100"]
    with pytest.raises(spice.SpiceError):
        lane.write_frame(write_trace.parse(trace_text(enables=endless)), 0)


def test_flop_d_leads_the_edge_that_takes_it():
    changes = lane.flop_changes([0, 1, 1, 0], 8e-9)
    assert changes[0] == (pytest.approx(lane.CLOCK_START + lane.LAUNCH_CLOCK_TO_D), 1)
    assert changes[2] == (pytest.approx(lane.CLOCK_START + 16e-9 + lane.LAUNCH_CLOCK_TO_D), 0)
    assert len(changes) == 3


# ------------------------------------------------------------------------------
# DRAM side of a framed write
# ------------------------------------------------------------------------------

def strobe(t, pulses, first, period, high):
    """A DQS of whole pulses after a fall from the termination level into
    the preamble, and a rise back to it."""
    level = np.where(t < 1e-9, 1.2, 0.6)
    for k in range(pulses):
        rise = first + k * period
        level = np.where((t >= rise) & (t < rise + high), 1.2, level)
    return np.where(t >= first + pulses * period + 2e-9, 1.2, level)


def test_strobe_edges_leave_out_the_preamble_and_release():
    t = np.linspace(0, 20e-9, 20001)
    edges = lane.strobe_edges(t, strobe(t, 4, 3e-9, 1e-9, 0.4e-9), 0.9)
    assert len(edges) == 8
    assert edges[0] == pytest.approx(3e-9, abs=2e-12)
    assert edges[-1] == pytest.approx(6.4e-9, abs=2e-12)
    assert edges[1] - edges[0] == pytest.approx(0.4e-9, abs=2e-12)


def test_strobe_edges_need_a_whole_pulse():
    t = np.linspace(0, 20e-9, 20001)
    with pytest.raises(spice.SpiceError):
        lane.strobe_edges(t, np.where(t < 1e-9, 1.2, 0.6), 0.9)


def test_burst_is_found_behind_preamble_captures():
    sent = measure.prbs7(127)
    for lead in (3, 9):
        captured = np.concatenate([np.zeros(lead, int), sent[:64], np.zeros(4, int)])
        assert lane.locate_burst(captured, 64, sent) == (lead, 0, 0)


def test_later_burst_is_read_at_the_given_position():
    sent = measure.prbs7(127)
    captured = np.concatenate([np.zeros(5, int), sent[64:127], np.zeros(4, int)])
    assert sent[63] == 0
    assert lane.locate_burst(captured, 63, sent)[0] == 4
    assert lane.locate_burst(captured, 63, sent, 5) == (5, 0, 64)
    with pytest.raises(spice.SpiceError):
        lane.locate_burst(captured, 63, sent, 10)


def test_burst_errors_are_counted():
    sent = measure.prbs7(127)
    captured = np.concatenate([np.zeros(5, int), sent[:64]])
    captured[5 + 20] ^= 1
    captured[5 + 41] ^= 1
    assert lane.locate_burst(captured, 64, sent)[:2] == (5, 2)


def test_burst_longer_than_the_captures_fails():
    with pytest.raises(spice.SpiceError):
        lane.locate_burst(np.zeros(10, int), 16, measure.prbs7(127))


# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [2, 1])
def test_program_sends_the_stream_on_inside_the_enables(tmp_path, rate):
    trace = write_trace.run(tmp_path, rate, 4, 2, CODES)
    repeat = 3 - rate
    slots = write_trace.slots(trace)
    bits = slots[::repeat]
    assert np.array_equal(slots[1::repeat], bits) if repeat == 2 else True
    stream = "".join(map(str, bits))
    sent = measure.prbs7(128)
    first = stream.find("".join(map(str, sent[:64])))
    second = stream.find("".join(map(str, sent[64:])))
    assert first > 0 and second > first + 64
    assert bits[:first].sum() == 0 and bits[first + 64:second].sum() == 0 and bits[second + 64:].sum() == 0

    # every word leaves while both drivers are on and the termination off
    enables = trace["enables"]
    cycles = np.arange(len(bits)) // (16 // repeat)
    window = (enables["dq_oe"] & enables["dqs_oe"] & (1 - enables["dq_odt"]) & (1 - enables["dqs_odt"]))
    for start in (first, second):
        assert window[cycles[start:start + 64]].all()
    assert window.sum() == 2 * (4 * repeat + 2)


def test_program_refuses_a_bad_code(tmp_path):
    with pytest.raises(write_trace.TraceError):
        write_trace.run(tmp_path, 2, 4, 1, {**CODES, "tx_delay": 300})


# ------------------------------------------------------------------------------
# One-word figures
# ------------------------------------------------------------------------------

def one_word_run(folder, window, first_high=0.5e-9):
    """A 2 Gb/s write of the first PRBS7 word behind two preamble edges at
    the DRAM, with the DQ driver on over window (flop times, no flight)."""
    t = np.arange(0, 30e-9, 2e-12)
    first = 6e-9
    dqs = strobe(t, 9, first, 1e-9, 0.5e-9)
    dqs = np.where((t >= first + first_high) & (t < first + 0.5e-9), 0.6, dqs)
    bits = np.concatenate([[0, 0], measure.prbs7(16)])
    index = np.clip(((t - first + 0.25e-9) // 0.5e-9).astype(int), 0, len(bits) - 1)
    dq = np.where((t >= first - 0.25e-9) & (t < first + 8.75e-9), np.where(bits[index], 1.2, 0.6), 1.2)
    oe = np.where((t >= window[0]) & (t < window[1]), 1.2, 0.0)
    columns = {"v(dq_far)": dq, "v(dqs_far)": dqs, "v(dq_oe)": oe, "v(dq_odt)": 1.2 - oe}
    lines = ["time " + " ".join(columns)]
    lines += [f"{time:.6e} " + " ".join(f"{column[k]:.6g}" for column in columns.values())
              for k, time in enumerate(t)]
    (folder / "write_one.txt").write_text("\n".join(lines) + "\n")


def test_one_word_figures_of_a_clean_write(tmp_path):
    one_word_run(tmp_path, (2e-9, 20e-9), first_high=0.3e-9)
    found = lane.one_word_results({"vdd": 1.2, "vddq": 1.2}, tmp_path, "one", 1e-9)
    assert (found["strobe_edges"], found["edges_outside"], found["other_captures"]) == (18, 0, 2)
    assert (found["word_errors"], found["burst_edge"]) == (0, 2)
    assert found["first_pulse_ps"] == pytest.approx(300, abs=3)
    assert found["last_pulse_ps"] == pytest.approx(500, abs=3)


def test_one_word_counts_edges_after_the_driver_is_off(tmp_path):
    one_word_run(tmp_path, (2e-9, 11.2e-9))
    found = lane.one_word_results({"vdd": 1.2, "vddq": 1.2}, tmp_path, "one", 1e-9)
    assert found["edges_outside"] == 5
    assert found["word_errors"] == 0


def test_one_word_needs_its_enables(tmp_path):
    one_word_run(tmp_path, (2e-9, 20e-9))
    text = (tmp_path / "write_one.txt").read_text().replace("v(dq_odt)", "v(dqs_odt)")
    (tmp_path / "write_one.txt").write_text(text)
    with pytest.raises(KeyError):
        lane.one_word_results({"vdd": 1.2, "vddq": 1.2}, tmp_path, "one", 1e-9)
