# ==============================================================================
# test_hs_ctrl.py: slice controller testbench and synthesis
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("hs_prbs.sv", "hs_zq.sv", "hs_train.sv", "hs_regs.sv", "hs_ctrl.sv")]
BENCH = ROOT / "tb" / "hs_ctrl_tb.sv"
SCRIPT = ROOT / "rtl" / "synth.tcl"
LOG = ROOT / "build" / "hs_ctrl" / "yosys.log"

# Checks made by the testbench
CASES = 225

# Checks that fail on the RTL as it stands. hs_zq drops busy on the edge that
# raises result_write, and hs_ctrl sets zq_pending an edge later, so STATUS
# shows neither zq_busy nor zq_done for one cycle after every calibration.
MISSES = []


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def counts(text):
    """(passed, failed) from the testbench's closing line."""
    lines = re.findall(r"^hs_ctrl_tb: (\d+) passed, (\d+) failed\s*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"expected one closing line, found {len(lines)}")
    return int(lines[0][0]), int(lines[0][1])


def run_bench(folder, sources):
    """Compile the testbench with the given design files and run it."""
    for path in [BENCH, *sources]:
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout


def planted(tmp_path, name, old, new, reason, more=()):
    """The design with one deliberate test bug in a copy of one file."""
    sources = []
    for path in RTL:
        if path.name == name:
            text = path.read_text()
            for before, after in [(old, new), *more]:
                assert text.count(before) == 1
                text = text.replace(before, after)
            copy = tmp_path / name
            copy.write_text(f"// Deliberate test bug: {reason}\n" + text)
            sources.append(copy)
        else:
            sources.append(path)
    return sources


def failures(text):
    return re.findall(r"^FAIL (.*)$", text, re.MULTILINE)


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_rtl_passes_every_case_but_the_listed_misses(tmp_path):
    text = run_bench(tmp_path, RTL)
    assert counts(text) == (CASES - len(MISSES), len(MISSES))
    assert failures(text) == MISSES


def test_design_maps_to_kit_cells():
    LOG.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["yosys", "-q", "-l", str(LOG), "-c", str(SCRIPT)], cwd=ROOT, check=True,
                   capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp", "SYNTH_TOP": "hs_ctrl",
                        "SYNTH_SOURCES": " ".join(str(path) for path in RTL)})
    final = LOG.read_text().split("Printing statistics")[-1]
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", final, re.MULTILINE)
    assert len(cells) == 1 and int(cells[0]) > 1000
    assert "sg13g2_dfrbpq_1" in final
    assert not re.search(r"sg13g2_dl\w*|\$_", final)


# ------------------------------------------------------------------------------
# Bench catches planted errors
# ------------------------------------------------------------------------------

def test_bench_catches_the_latest_window_on_a_tie(tmp_path):
    design = planted(tmp_path, "hs_train.sv", "(!row_valid || closed_width > row_width)",
                     "(!row_valid || closed_width >= row_width)", "ties go to the latest window")
    text = run_bench(tmp_path, design)
    assert counts(text)[1] > 0
    assert any(line.startswith("equal windows") for line in failures(text))


def test_bench_catches_the_centre_of_all_passing_codes(tmp_path):
    centre = "({1'b0, kept_first} + {1'b0, kept_last}) >> 1"
    design = planted(
        tmp_path, "hs_train.sv",
        "                            delay        <= best_cut ? cut_code : best_start + ((best_width[7:0] - 8'd1) >> 1);\n"
        "                            launch_delay <= best_cut ? cut_code : best_start + ((best_width[7:0] - 8'd1) >> 1);\n",
        f"                            delay        <= {centre};\n"
        f"                            launch_delay <= {centre};\n",
        "training centres on all passing codes of the row",
        more=[("            kept_count       <= '0;\n",
               "            kept_count       <= '0;\n"
               "            {pass_first, pass_last, kept_first, kept_last} <= '0;\n"),
              ("    logic [8:0] kept_count;\n",
               "    logic [8:0] kept_count;\n    logic [7:0] pass_first, pass_last, kept_first, kept_last;\n"),
              ("                            row_count        <= row_count_next;\n",
               "                            row_count        <= row_count_next;\n"
               "                            if (burst_pass && row_count == 9'd0) pass_first <= code;\n"
               "                            if (burst_pass) pass_last <= code;\n"),
              ("                                    kept_count   <= row_count_next;\n",
               "                                    kept_count   <= row_count_next;\n"
               "                                    kept_first   <= (burst_pass && row_count == 9'd0) ? code : pass_first;\n"
               "                                    kept_last    <= burst_pass ? code : pass_last;\n")])
    text = run_bench(tmp_path, design)
    lines = failures(text)
    assert any(line.startswith("training, four windows") for line in lines)
    assert any(line.startswith("equal windows") for line in lines)


def test_bench_catches_a_window_at_ui_offset_three(tmp_path):
    design = planted(tmp_path, "hs_train.sv",
                     "if (wide && (run_inside || cut_usable) && (OFFSET_SEARCH - run_shift) <= most_offset &&",
                     "if (wide && (run_inside || cut_usable) &&", "no limit on the UI offset")
    text = run_bench(tmp_path, design)
    assert any(line.startswith("S1") for line in failures(text))


def test_bench_catches_the_trim_returning_a_cut_window_to_its_edge(tmp_path):
    design = planted(tmp_path, "hs_train.sv", "else if (beyond_seen && reference_valid) settled_delay",
                     "else if (1'b0) settled_delay", "the trim sets a cut window a quarter UI inside its edge")
    lines = failures(run_bench(tmp_path, design))
    assert any(line.startswith("S2, one crossing at 1 Gb/s: delay code 64, expected 44") for line in lines)
    assert not any(line.startswith("cut window, no crossing beyond it") for line in lines)


def test_bench_catches_a_crossing_left_where_the_sweep_saw_it(tmp_path):
    design = planted(tmp_path, "hs_train.sv",
                     "$signed({2'b0, trim_high, 1'b0}) +\n                         $signed({2'b0, trim_difference}) - "
                     "$signed({2'b0, reference_sum})", "$signed(11'd0)", "the trim's shift is left out of the crossing")
    lines = failures(run_bench(tmp_path, design))
    assert any(line.startswith("cut window, the trim moving the crossing: delay code 56") for line in lines)
    assert not any(line.startswith("S2") for line in lines)


def test_bench_catches_a_stray_code_taken_as_a_window(tmp_path):
    design = planted(tmp_path, "hs_train.sv", "wide         = closed_width >= least_width;",
                     "wide         = 1'b1;", "runs of any width are windows")
    text = run_bench(tmp_path, design)
    assert any(line.startswith("stray passing code") for line in failures(text))


def test_bench_catches_busy_falling_before_the_count(tmp_path):
    design = planted(tmp_path, "hs_train.sv",
                     "assign read_busy      = step == STEP_READ || step == STEP_READ_END || step == STEP_READ_STOP;",
                     "assign read_busy      = step == STEP_READ || step == STEP_READ_STOP;",
                     "read busy falls before the errors are counted")
    text = run_bench(tmp_path, design)
    assert any(line.startswith("read errors when busy falls: 0 errors") for line in failures(text))


def test_bench_catches_a_late_second_read(tmp_path):
    design = planted(tmp_path, "hs_train.sv",
                     "assign follow_spacing = half_rate ? {3'd0, words_wanted, 1'b0} : {4'd0, words_wanted};",
                     "assign follow_spacing = half_rate ? {3'd0, words_wanted, 1'b1} : {4'd0, words_wanted} + 8'd1;",
                     "the compared read follows its lead-in read a cycle late")
    lines = failures(run_bench(tmp_path, design))
    assert any(line.startswith("training, four windows") for line in lines)
    assert any(line.startswith("monitors") and "off the burst spacing" in line for line in lines)


def test_bench_catches_a_railed_zq_search(tmp_path):
    design = planted(tmp_path, "hs_zq.sv",
                     "end else if (decided == 6'd0 || decided == 6'd63 || !changed_now) begin",
                     "end else if (1'b0) begin", "railed searches accepted")
    text = run_bench(tmp_path, design)
    lines = failures(text)
    assert any(line.startswith("ZQ pin open") for line in lines)
    assert any(line.startswith("ZQ pin shorted") for line in lines)


def test_bench_catches_a_read_before_the_wake_up_waits(tmp_path):
    design = planted(tmp_path, "hs_ctrl.sv", "end else if (mode_count + 24'd1 >= {8'd0, wake_wait}) begin",
                     "end else begin", "idle exit skips the Vref and bias waits")
    text = run_bench(tmp_path, design)
    assert any(line.startswith("idle exit") for line in failures(text))


def test_bench_catches_an_unknown_output(tmp_path):
    design = planted(tmp_path, "hs_ctrl.sv", "            tx_en        <= 1'b0;\n            wr_req       <= 1'b0;\n",
                     "            wr_req       <= 1'b0;\n", "tx_en left out of reset")
    text = run_bench(tmp_path, design)
    assert any(line.startswith("monitors") and "unknown" in line for line in failures(text))


# ------------------------------------------------------------------------------
# Closing line
# ------------------------------------------------------------------------------

def test_counts_reads_both_orders_of_size():
    assert counts("case\nhs_ctrl_tb: 3 passed, 12 failed\n") == (3, 12)
    assert counts("hs_ctrl_tb: 12 passed, 3 failed\n") == (12, 3)


@pytest.mark.parametrize("text", ["", "hs_ctrl_tb: 3 passed\n", "hs_ctrl_tb: x passed, 0 failed\n",
                                  "hs_ctrl_tb: 1 passed, 0 failed\nhs_ctrl_tb: 1 passed, 0 failed\n"])
def test_counts_refuses_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        counts(text)
