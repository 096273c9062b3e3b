# ==============================================================================
# test_reset.py: reset bench log reader and planted unknown
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import reset    # noqa: E402

SCRIPT = ROOT / "benches" / "reset.py"
PATCH  = ROOT / "tests" / "cases" / "reset_idle_timeout.patch"


def log(*checks, summary=None):
    """A testbench log with the unknown bits of each check in the order given."""
    lines = []
    listed = []
    for phase, names in zip(reset.PHASES, checks):
        lines += [f"unknown {phase} {name} is x" for name in names]
        lines.append(f"checked {phase}: 620 bits, {len(names)} unknown")
        listed += [name for name in names if name not in listed]
    count = len(listed) if summary is None else summary
    lines.append(f"unknown_outputs = {count}")
    return "\n".join(lines) + "\n"


CLEAN = log([], [], [], [])


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def test_clean_log_has_no_unknown_output():
    assert reset.read_log(CLEAN) == []


def test_bit_unknown_at_every_check_counts_once():
    text = log(["hs_ctrl.rx_en"], ["hs_ctrl.rx_en"], ["hs_ctrl.rx_en"], ["hs_ctrl.rx_en"])
    assert reset.read_log(text) == ["hs_ctrl.rx_en"]


def test_known_count_across_checks():
    text = log(["tx_gear.d[0]", "tx_gear.d[7]"], ["tx_gear.d[7]"], [], ["hs_ctrl.reg_rdata@0x01[10]"])
    assert reset.read_log(text) == ["tx_gear.d[0]", "tx_gear.d[7]", "hs_ctrl.reg_rdata@0x01[10]"]


@pytest.mark.parametrize("order", [("rx_gear.word[3]", "hs_ctrl.tx_word[12]"),
                                   ("hs_ctrl.tx_word[12]", "rx_gear.word[3]")])
def test_two_unknown_bits_in_either_order(order):
    first, second = order
    text = log([first], [first, second], [second], [])
    assert sorted(reset.read_log(text)) == ["hs_ctrl.tx_word[12]", "rx_gear.word[3]"]


def test_z_counts_as_unknown():
    text = CLEAN.replace("checked settled: 620 bits, 0 unknown",
                         "unknown settled rx_gear.word_valid is z\nchecked settled: 620 bits, 1 unknown")
    text = text.replace("unknown_outputs = 0", "unknown_outputs = 1")
    assert reset.read_log(text) == ["rx_gear.word_valid"]


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    CLEAN.replace("unknown_outputs = 0\n", ""),
    CLEAN.replace("checked first_cycle: 620 bits, 0 unknown\n", ""),
    CLEAN.replace("checked released: 620 bits", "checked released: 0 bits"),
    CLEAN.replace("checked settled: 620 bits", "checked settled: 612 bits"),
    CLEAN.replace("released", "settled"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 2"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = nan"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0"),
    CLEAN + "checked settled: 620 bits, 0 unknown\n",
    CLEAN.replace("checked in_reset", "VCD warning: reset_tb.sv:40\nchecked in_reset"),
    CLEAN.replace("checked released: 620 bits, 0 unknown", "checked released: 620 bits, 1 unknown"),
    CLEAN.replace("checked released", "unknown in_reset hs_ctrl.rx_en is x\nchecked released"),
    CLEAN.replace("checked settled", "unknown settled hs_ctrl.rx_en is 1\nchecked settled"),
    log(["hs_ctrl.rx_en", "hs_ctrl.rx_en"], [], [], []),
    log([], [], [], []).replace("unknown_outputs", "unknown settled hs_ctrl.rx_en is x\nunknown_outputs"),
    "\x00\x7f garbled \x1b[0m\n",
], ids=["empty", "blank", "no summary", "check missing", "no bits", "unequal checks", "checks out of order",
        "summary disagrees", "summary not a number", "two summaries", "line after summary", "foreign line",
        "count without its bit", "bit under the wrong check", "known value listed", "bit twice in a check",
        "bit after the last check", "garbled"])
def test_unreadable_log_fails(text):
    with pytest.raises(reset.ResetError):
        reset.read_log(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(reset.ResetError):
        reset.read_log_file(tmp_path / "reset.log")


def test_log_file_is_read(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text(log(["hs_ctrl.rd_req"], [], [], []))
    assert reset.read_log_file(path) == ["hs_ctrl.rd_req"]


# ------------------------------------------------------------------------------
# Bench on copies of the design
# ------------------------------------------------------------------------------

def design_copy(tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    return copy


def run_bench(design, folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(design / "rtl"), "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_bench_counts_exactly_the_planted_bit(tmp_path):
    design = design_copy(tmp_path)
    subprocess.run(["git", "apply", str(PATCH)], cwd=design, check=True, capture_output=True, text=True)
    result = run_bench(design, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 1"]
    assert "hs_ctrl.reg_rdata@0x01[10]" in result.stderr
    assert reset.read_log_file(tmp_path / "run" / "reset.log") == ["hs_ctrl.reg_rdata@0x01[10]"]


def test_bench_fails_on_a_compile_error(tmp_path):
    design = design_copy(tmp_path)
    source = design / "rtl" / "tx_gear.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(design, tmp_path / "run")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
