# ==============================================================================
# test_write_frame.py: write framing testbench, reader and cases
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import logic        # noqa: E402
import write_frame  # noqa: E402

PATCH = ROOT / "tests" / "cases" / "write_enables_early.patch"


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def clean(words):
    """The figures of a whole 2 Gb/s write at a 3.5 ns serializer latency."""
    return {"burst_found": 1, "outside": 0, "bits": 16 * words, "errors": 0, "unstrobed": 0,
            "pulses": 8 * words + 8, "strobe_outside": 0, "first_bit_ps": 47500, "dq_lead_ps": 6500,
            "dq_lag_ps": 9500, "dqs_lead_ps": 8250, "dqs_lag_ps": 8250}


def log(writes=None, rate=2, parity=0, latency_ps=3500):
    writes = writes or {words: clean(words) for words in write_frame.BURSTS}
    lines = [f"rate_gbps = {rate}", f"start_parity = {parity}", f"latency_ps = {latency_ps}",
             "write_latency = 4"]
    for words, write in writes.items():
        lines += [f"words{words}_{name} = {value}" for name, value in write.items()]
    return "\n".join(lines) + "\n"


CLEAN = log()


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_takes_a_known_log():
    run = write_frame.read_run(CLEAN, 2, "even", 3500)
    assert run["write_latency"] == 4
    assert run["writes"][4]["pulses"] == 40
    assert run["writes"][2]["bits"] == 32
    assert run["writes"][1]["dq_lag_ps"] == 9500


def test_reader_keeps_the_bursts_apart():
    writes = {words: clean(words) for words in write_frame.BURSTS}
    writes[1]["outside"] = 5
    writes[4]["outside"] = 3
    run = write_frame.read_run(log(writes), 2, "even", 3500)
    assert [run["writes"][words]["outside"] for words in write_frame.BURSTS] == [5, 0, 3]


def test_reader_takes_a_burst_that_was_not_found():
    writes = {words: clean(words) for words in write_frame.BURSTS}
    writes[2] = {"burst_found": 0}
    run = write_frame.read_run(log(writes), 2, "even", 3500)
    assert run["writes"][2] == {"burst_found": 0}


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    CLEAN.replace("words1_outside = 0", "words1_outside = x"),
    CLEAN.replace("words1_outside = 0", "words1_outside = 0.5"),
    CLEAN + "words1_outside = 0\n",
    CLEAN.replace("latency_ps = 3500\n", "latency_ps = 3500\nVCD info: dumpfile opened\n"),
    CLEAN.replace("write_latency = 4\n", ""),
    CLEAN.replace("rate_gbps = 2", "rate_gbps = 1"),
    CLEAN.replace("start_parity = 0", "start_parity = 1"),
    CLEAN.replace("latency_ps = 3500", "latency_ps = 7500"),
    CLEAN.replace("words4_", "words3_"),
    "\n".join(line for line in CLEAN.splitlines() if not line.startswith("words2_")) + "\n",
    CLEAN.replace("words2_pulses = 24\n", ""),
    CLEAN + "words2_runts = 0\n",
    CLEAN.replace("words1_burst_found = 1", "words1_burst_found = 2"),
    CLEAN.replace("words1_burst_found = 1", "words1_burst_found = 0"),
    "FATAL: write_frame_tb: no wr_req\n" + CLEAN,
    "\x00\x7f garbled \x1b[0m\n",
], ids=["empty", "blank", "not a number", "not an integer", "repeated", "foreign line", "no header line",
        "other rate", "other parity", "other latency", "other burst", "burst missing", "figure missing",
        "extra figure", "found not 0 or 1", "figures of a missing burst", "fatal line", "garbled"])
def test_reader_refuses_a_garbled_log(text):
    with pytest.raises(write_frame.WriteFrameError):
        write_frame.read_run(text, 2, "even", 3500)


# ------------------------------------------------------------------------------
# Checks of a case
# ------------------------------------------------------------------------------

def test_checks_pass_a_whole_write():
    for words in write_frame.BURSTS:
        assert logic.write_checks(2, 3500, 4, words, clean(words)) == []


@pytest.mark.parametrize("name, value, says", [
    ("outside", 5, "5 bits outside the enables"),
    ("bits", 31, "31 of 32 bits delivered"),
    ("errors", 1, "1 bits differ from PRBS7"),
    ("unstrobed", 2, "2 bits without a strobe edge"),
    ("strobe_outside", 1, "1 strobe edges outside dqs_oe"),
    ("pulses", 23, "23 strobe pulses, not 24"),
    ("pulses", 25, "25 strobe pulses, not 24"),
    ("first_bit_ps", 55500, "first bit 55500 ps after the start, not 47500 ps"),
    ("first_bit_ps", 39500, "first bit 39500 ps after the start, not 47500 ps"),
    ("dqs_lead_ps", 999, "DQS low for 999 ps before its first rise"),
    ("dqs_lag_ps", 499, "DQS low for 499 ps after its last fall"),
])
def test_checks_name_each_miss(name, value, says):
    write = clean(2)
    write[name] = value
    assert logic.write_checks(2, 3500, 4, 2, write) == [f"2-word write at 3.5 ns: {says}"]


def test_checks_hold_the_slower_strobe_at_1g():
    write = clean(1)
    write.update(pulses=12, dqs_lead_ps=1999)
    assert logic.write_checks(1, 3500, 4, 1, write) == ["1-word write at 3.5 ns: DQS low for 1999 ps before its first rise"]


def test_checks_report_a_burst_not_found():
    assert logic.write_checks(2, 7500, 4, 4, {"burst_found": 0}) == ["4-word write at 7.5 ns: no burst at the pad"]


# ------------------------------------------------------------------------------
# Testbench on the design and on copies
# ------------------------------------------------------------------------------

def design_copy(tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    return copy


@pytest.mark.parametrize("rate", [2, 1])
def test_bench_gives_known_figures(tmp_path, rate):
    image = write_frame.compile_bench(ROOT / "rtl", tmp_path)
    shortest = write_frame.run(image, rate, "odd", 3500)["writes"]
    longest = write_frame.run(image, rate, "odd", 7500)["writes"]
    assert [shortest[words]["pulses"] for words in (1, 2, 4)] == ([16, 24, 40] if rate == 2 else [12, 20, 36])
    assert [shortest[words]["bits"] for words in (1, 2, 4)] == [16, 32, 64]
    assert shortest[4]["first_bit_ps"] == 47500 and longest[4]["first_bit_ps"] == 51500
    assert shortest[4]["dq_lead_ps"] == 6500 and longest[4]["dq_lead_ps"] == 10500
    assert shortest[4]["dq_lag_ps"] == 9500 and longest[4]["dq_lag_ps"] == 5500


@pytest.mark.parametrize("rate, parity", [(2, "even"), (2, "odd"), (1, "even"), (1, "odd")])
def test_design_passes_every_case(tmp_path, rate, parity):
    assert logic.write_frame_case(rate, parity, ROOT / "rtl", tmp_path) == []


@pytest.mark.parametrize("rate, outside", [(2, 5), (1, 3)])
def test_cases_catch_enables_falling_a_cycle_early(tmp_path, rate, outside):
    design = design_copy(tmp_path)
    subprocess.run(["git", "apply", str(PATCH)], cwd=design, check=True, capture_output=True, text=True)
    image = write_frame.compile_bench(design / "rtl", tmp_path / "run")
    writes = write_frame.run(image, rate, "even", 7500)["writes"]
    assert [writes[words]["outside"] for words in (1, 2, 4)] == [outside] * 3

    for parity in write_frame.PARITIES:
        misses = logic.write_frame_case(rate, parity, design / "rtl", tmp_path / "run")
        for words in (1, 2, 4):
            assert f"{words}-word write at 7.5 ns: {outside} bits outside the enables" in misses


def test_missing_source_fails(tmp_path):
    design = design_copy(tmp_path)
    (design / "rtl" / "tx_gear.sv").unlink()
    with pytest.raises(write_frame.WriteFrameError):
        write_frame.compile_bench(design / "rtl", tmp_path / "run")


def test_compile_error_fails(tmp_path):
    design = design_copy(tmp_path)
    source = design / "rtl" / "tx_gear.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(write_frame.WriteFrameError):
        logic.write_frame_case(2, "even", design / "rtl", tmp_path / "run")


def test_missing_image_fails(tmp_path):
    with pytest.raises(write_frame.WriteFrameError):
        write_frame.run(tmp_path / "write_frame_tb.vvp", 2, "even", 3500)
