# ==============================================================================
# test_read_trace.py: read trace reader and program
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import read_trace  # noqa: E402

CODES = {"rx_delay": 77, "rx_offset": 1, "vref": 40, "trim": 11}


def trace_text(end=True):
    """A read from cycle 20: rd_req on 22 with rx_clear falling, rx_en from 29."""
    lines = ["# test trace", "rate_gbps 2", "words 4", "delay 77", "offset 1", "vref 40", "trim 11",
             "latency 8", "first_cycle 20"]
    lines += [f"rx {20 + cycle} {int(cycle >= 9)} {int(cycle < 2)} {int(cycle == 2)}" for cycle in range(12)]
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_takes_a_known_trace():
    trace = read_trace.parse(trace_text())
    assert trace["rate_gbps"] == 2 and trace["delay"] == 77 and trace["latency"] == 8
    assert trace["request"] == 2
    assert list(trace["controls"]["rx_en"]) == [0] * 9 + [1] * 3
    assert list(trace["controls"]["rx_clear"]) == [1, 1] + [0] * 10


@pytest.mark.parametrize("text", [
    trace_text(end=False),
    trace_text().replace("rx 24 ", "rx 25 "),
    trace_text().replace("rx 23 0 0 0", "rx 23 0 2 0"),
    trace_text().replace("rx 23 0 0 0", "rx 23 0 0 x"),
    trace_text().replace("rx 23 0 0 0", "rx 23 0 0"),
    trace_text().replace("rx 23 0 0 0", "rx 23 0 0 1"),
    trace_text().replace("rx 22 0 0 1", "rx 22 0 0 0"),
    trace_text().replace("latency 8\n", ""),
    trace_text().replace("rate_gbps 2", "rate_gbps 3"),
    trace_text().replace("trim 11", "trim 11\ntrim 12"),
    trace_text() + "rx 32 1 0 0\n",
    trace_text().replace("rx 20 0 1 0\n", ""),
])
def test_reader_refuses_a_garbled_trace(text):
    with pytest.raises(read_trace.TraceError):
        read_trace.parse(text)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(read_trace.TraceError, match="no trace"):
        read_trace.read(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [2, 1])
def test_program_opens_the_gate_a_cycle_before_the_preamble(tmp_path, rate):
    trace = read_trace.run(tmp_path, rate, 4, CODES)
    controls = trace["controls"]
    opening = next(cycle for cycle, level in enumerate(controls["rx_en"]) if level)
    assert trace["latency"] == 8
    assert opening == trace["request"] + trace["latency"] - 1
    assert controls["rx_clear"][trace["request"] - 1] == 1
    assert not controls["rx_clear"][trace["request"]:opening + 1].any()


def test_program_refuses_a_bad_code(tmp_path):
    with pytest.raises(read_trace.TraceError, match="exited with 2"):
        read_trace.run(tmp_path, 2, 4, dict(CODES, vref=64))
