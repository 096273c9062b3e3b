# ==============================================================================
# test_rx_gear.py: rx_gear testbench on the RTL and the netlist
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rx_gear.sv"
BENCH = ROOT / "tb" / "rx_gear_tb.sv"
NETLIST = ROOT / "build" / "rx_gear" / "rx_gear.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]

# 2 rates x 4 UI offsets x (2 x (1 + 2 + 4 + 15) + 8 + 63) words, and a read
# of 4 words after each of 4 aborts
WORDS = 936

# Reads that run to their end: 2 rates x 4 UI offsets x 10, and 4 after aborts
READS = 84


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def counts(text):
    """(passed, failed) from the testbench's closing line."""
    lines = re.findall(r"^rx_gear_tb: (\d+) passed, (\d+) failed\s*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"expected one closing line, found {len(lines)}")
    return int(lines[0][0]), int(lines[0][1])


def run_bench(folder, sources):
    """Compile the testbench with the given design files and run it."""
    for path in [BENCH, *sources, *MODEL]:
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), str(BENCH),
                    *map(str, sources), *map(str, MODEL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout


def planted(tmp_path, old, new, reason):
    """A copy of the RTL with one deliberate test bug, marked as such on its first line."""
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "rx_gear.sv"
    copy.write_text(f"// Deliberate test bug: {reason}\n" + text.replace(old, new))
    return copy


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_rtl_passes_every_word(tmp_path):
    assert counts(run_bench(tmp_path, [RTL])) == (WORDS, 0)


def test_netlist_passes_every_word(tmp_path):
    assert NETLIST.is_file(), "build/rx_gear/rx_gear.v is missing: run make rx-gear"
    assert counts(run_bench(tmp_path, [NETLIST])) == (WORDS, 0)


# ------------------------------------------------------------------------------
# Bench catches planted errors
# ------------------------------------------------------------------------------

def test_bench_catches_a_shifted_word_boundary(tmp_path):
    design = planted(tmp_path, "2'd0:    return decisions[18:3];", "2'd0:    return decisions[17:2];",
                     "offset 0 takes its word one UI early")
    passed, failed = counts(run_bench(tmp_path, [design]))
    assert passed == WORDS - WORDS // 4 and failed >= WORDS // 4


def test_bench_catches_an_unknown_output(tmp_path):
    design = planted(tmp_path, "            word       <= '0;\n", "", "word left out of reset")
    _, failed = counts(run_bench(tmp_path, [design]))
    assert failed > 0


def test_bench_catches_a_lost_last_word(tmp_path):
    design = planted(tmp_path, "assign flush     = ended_sync && !flushed && !available;",
                     "assign flush     = 1'b0;", "no flush at the end of a read")
    assert counts(run_bench(tmp_path, [design])) == (WORDS - READS, READS)


@pytest.mark.parametrize("old, new, reason", [
    ("take_clk     <= counting_clk && !closing_clk;", "take_clk     <= counting_clk;",
     "the release to the termination is captured"),
    ("take_clkb     <= counting_clkb && !closing_clkb;", "take_clkb     <= counting_clkb;",
     "the gate closing is captured"),
], ids=["release rise", "gate closing"])
def test_bench_catches_an_edge_after_the_postamble(tmp_path, old, new, reason):
    design = planted(tmp_path, old, new, reason)
    _, failed = counts(run_bench(tmp_path, [design]))
    assert failed > 0


def test_bench_catches_a_decision_before_the_preamble(tmp_path):
    design = planted(tmp_path, "take_clkb     <= counting_clkb && !closing_clkb;",
                     "take_clkb     <= !closing_clkb;", "the dropped clkb edge's decision is captured")
    _, failed = counts(run_bench(tmp_path, [design]))
    assert failed > 0


def test_bench_catches_a_stale_word(tmp_path):
    design = planted(tmp_path, "                read_count <= '0;\n                flushed    <= 1'b0;\n",
                     "                flushed    <= 1'b0;\n", "clear leaves the FIFO read pointer")
    _, failed = counts(run_bench(tmp_path, [design]))
    assert failed > 0


# ------------------------------------------------------------------------------
# Closing line
# ------------------------------------------------------------------------------

def test_counts_reads_both_orders_of_size():
    assert counts("case\nrx_gear_tb: 3 passed, 12 failed\n") == (3, 12)
    assert counts("rx_gear_tb: 12 passed, 3 failed\n") == (12, 3)


@pytest.mark.parametrize("text", ["", "rx_gear_tb: 3 passed\n", "rx_gear_tb: x passed, 0 failed\n",
                                  "rx_gear_tb: 1 passed, 0 failed\nrx_gear_tb: 1 passed, 0 failed\n"])
def test_counts_refuses_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        counts(text)
