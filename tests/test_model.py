# ==============================================================================
# test_model.py: C++ link model and the logic bench's parsing
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import bathtub_plot  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import placement  # noqa: E402

MODEL = ROOT / "build" / "model" / "hs_link"


# ------------------------------------------------------------------------------
# A parameter set with a known answer
# ------------------------------------------------------------------------------

# Conductance linear in code with exactly 240 ohm at code 20, a clean single-pole
# read step from 0.6 to 1.2 V, and a ladder that wakes with a 50 ns time constant.
def known_set(path, wake_tau=50e-9, wake_from=0.0, noise=0.0, jitter=0.0, drop=None):
    codes = np.arange(64)
    segment = 240.0 * (0.5 + 1.5 * 20 / 63) / (0.5 + 1.5 * codes / 63)
    t = np.arange(0, 3e-9, 2e-12)
    shape = np.where(t > 0.3e-9, 1 - np.exp(-np.clip(t - 0.3e-9, 0, None) / 40e-12), 0.0)
    wake = np.arange(0, 1.5e-6, 5e-9)
    entries = [
        ("vddq", 1.2), ("seg_pu_ohm", segment), ("seg_pd_ohm", segment),
        ("zq_resistor_ohm", 240.0), ("zq_divider_v", 0.6), ("zq_offset_v", 0.002),
        ("read_dt", 2e-12), ("read_rise_v", 0.6 + 0.6 * shape), ("read_fall_v", 1.2 - 0.6 * shape),
        ("write_dt", 2e-12), ("write_rise_v", 0.6 + 0.6 * shape), ("write_fall_v", 1.2 - 0.6 * shape),
        ("vref_dq_v", 1.2 * (0.5 + 0.45 * codes / 63)),
        ("vref_dqs_v", 1.2 * (0.70 + 0.008 * np.arange(16))),
        ("vref_wake_dt", 5e-9), ("vref_wake_frac", 1 + (wake_from - 1) * np.exp(-wake / wake_tau)),
        ("rx_bias_start_s", 0.8e-9),
        ("strobe_rise_s", 0.7e-9 + 4e-12 * (np.arange(16) - 8)),
        ("strobe_fall_s", 0.7e-9 - 4e-12 * (np.arange(16) - 8)),
        ("dly_s", 0.3e-9 + 7.5e-12 * np.arange(256)),
        ("slicer_offset_v", [0.004, -0.003]), ("slicer_min_v", 0.01),
        ("noise_v_rms", noise), ("jitter_s_rms", jitter),
    ]
    params.write(path, [(name, value) for name, value in entries if name != drop])
    return path


def run(*arguments):
    assert MODEL.is_file(), "build/model/hs_link is missing: run make model"
    return subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Parameter reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "vddq 1.2\nvddq 1.2\n",
    "vddq\n",
    "vddq 1.2 abc\n",
    "Vddq 1.2\n",
    "vddq nan\n",
    "vddq 0x1p3\n",
    "# nothing\n",
])
def test_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "set.txt"
    path.write_text(text)
    result = run("zq", path)
    assert result.returncode == 1
    assert "hs_link:" in result.stderr


def test_reader_refuses_a_missing_file(tmp_path):
    result = run("zq", tmp_path / "absent.txt")
    assert result.returncode == 1 and "cannot open" in result.stderr


def test_reader_refuses_a_missing_entry(tmp_path):
    result = run("registers", known_set(tmp_path / "set.txt", drop="dly_s"))
    assert result.returncode == 1 and "dly_s missing" in result.stderr
    result = run("zq", known_set(tmp_path / "set.txt", drop="zq_offset_v"))
    assert result.returncode == 1 and "zq_offset_v missing" in result.stderr


def test_reader_refuses_a_wrong_length_and_an_unknown_name(tmp_path):
    path = known_set(tmp_path / "set.txt")
    text = path.read_text()
    (tmp_path / "short.txt").write_text(re.sub(r"^(vref_dqs_v\s+\S+)\s.*$", r"\1 0.9", text, flags=re.M))
    (tmp_path / "extra.txt").write_text(text + "pad_cap_f 2e-13\n")
    assert "not 16" in run("registers", tmp_path / "short.txt").stderr
    assert "not read by the model" in run("zq", tmp_path / "extra.txt").stderr


# ZQ runs before the read responses exist, on the ZQ tables alone
def test_zq_takes_a_set_of_zq_tables_alone(tmp_path):
    entries = params.read(known_set(tmp_path / "set.txt"))
    names = ["vddq", "seg_pu_ohm", "seg_pd_ohm", "zq_resistor_ohm", "zq_divider_v", "zq_offset_v"]
    params.write(tmp_path / "zq.txt", [(name, entries[name]) for name in names])
    assert run("zq", tmp_path / "zq.txt").returncode == 0
    assert "read_dt missing" in run("link", tmp_path / "zq.txt").stderr


def test_reader_takes_what_the_python_writer_writes(tmp_path):
    result = run("zq", known_set(tmp_path / "set.txt"))
    assert result.returncode == 0, result.stderr


# ------------------------------------------------------------------------------
# ZQ, link and the wake-up wait
# ------------------------------------------------------------------------------

def test_zq_lands_on_the_code_of_240_ohm(tmp_path):
    found = logic.figures(run("zq", known_set(tmp_path / "set.txt")).stdout)
    assert found["zq_fail"] == 0
    assert abs(found["pu_code"] - 20) <= 1
    assert abs(found["pd_code"] - 20) <= 1


def test_zq_pin_open_fails_and_keeps_codes(tmp_path):
    found = logic.figures(run("zq", known_set(tmp_path / "set.txt"), "--pin", "open").stdout)
    assert found["zq_fail"] == 1 and found["zq_timeout"] == 1 and found["codes_kept"] == 1


def test_noiseless_link_has_no_errors(tmp_path):
    result = run("link", known_set(tmp_path / "set.txt"), "--bits", 20000)
    found = logic.figures(result.stdout)
    assert found["train_fail"] == 0 and found["train_fail_1g"] == 0
    assert found["idle_exit_errors"] == 0
    assert found["idle_exit_bits"] >= 20000


# The ladder may wake from below (discharged) or from above (taps at VDDQ)
@pytest.mark.parametrize("start", [0.0, 1.5])
def test_read_before_vref_settles_has_errors(tmp_path, start):
    path = known_set(tmp_path / "set.txt", wake_tau=2e-6, wake_from=start)
    found = logic.figures(run("link", path, "--bits", 20000, "--vref-wait", 5).stdout)
    assert found["idle_exit_errors_2g"] > 0
    assert found["idle_exit_errors_1g"] > 0


# Slicer clocks tied to one phase: clkb rises with clk, a UI after the falling
# DQS edge that should have made it. The link must end normally and show it.
def test_one_phase_slicer_clocks_end_in_errors(tmp_path):
    entries = params.read(ROOT / "tests" / "cases" / "model_tt.txt")
    entries["strobe_fall_s"] = [rise + 500e-12 for rise in entries["strobe_rise_s"]]
    path = tmp_path / "one_phase.txt"
    params.write(path, list(entries.items()))
    result = run("link", path, "--bits", 20000)
    assert result.returncode == 0, result.stderr
    found = logic.figures(result.stdout)
    assert "idle_exit_bits" in found and "idle_exit_errors" in found
    assert found["idle_exit_errors"] > 0 or found["train_fail"] == 1


def test_same_seed_gives_the_same_run(tmp_path):
    path = known_set(tmp_path / "set.txt", noise=0.02, jitter=10e-12)
    first = run("link", path, "--bits", 5000, "--seed", 7).stdout
    second = run("link", path, "--bits", 5000, "--seed", 7).stdout
    strip = lambda text: re.sub(r"^cpu_s = .*$", "", text, flags=re.M)  # noqa: E731
    assert strip(first) == strip(second)


# ------------------------------------------------------------------------------
# Logic bench parsing
# ------------------------------------------------------------------------------

def test_figures_reads_numbers():
    assert logic.figures("a = 1\nb_2 = -3.5e-3\n") == {"a": 1.0, "b_2": -3.5e-3}


@pytest.mark.parametrize("text", ["", "a = 1\na = 2\n", "a = x\n", "a: 1\n", "a = nan\n", "a = -nan\n",
                                  "a = inf\n"])
def test_figures_refuses_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text)


def run_logic(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *arguments],
                          capture_output=True, text=True)


def test_logic_case_alone_passes_and_unknown_case_fails():
    alone = run_logic("--case", "ZQ pin open")
    assert alone.returncode == 0
    assert "failures = 0" in alone.stdout and "cases = 1" in alone.stdout
    assert "zq_open_misses = 0" in alone.stdout
    unknown = run_logic("--case", "no such case")
    assert unknown.returncode == 1
    assert "failures" not in unknown.stdout


def test_logic_case_alone_fails_on_a_broken_set(tmp_path):
    for corner in ("tt", "ss", "ff"):
        text = (ROOT / "tests" / "cases" / f"model_{corner}.txt").read_text()
        if corner == "tt":
            text = re.sub(r"^zq_resistor_ohm\s+\S+", "zq_resistor_ohm 1e6", text, flags=re.MULTILINE)
        (tmp_path / f"model_{corner}.txt").write_text(text)
    broken = run_logic("--folder", str(tmp_path), "--case", "ZQ at tt")
    assert broken.returncode == 1
    assert "FAIL ZQ at tt" in broken.stdout
    misses = logic.figures("\n".join(line for line in broken.stdout.splitlines()
                                      if not line.startswith("FAIL")))
    assert misses["zq_tt_misses"] >= 1


def test_nearest_code_in_both_orders():
    assert logic.nearest_code([300.0, 250.0, 238.0, 200.0], 240.0) == 2
    assert logic.nearest_code([200.0, 238.0, 250.0, 300.0], 240.0) == 1


# ------------------------------------------------------------------------------
# Eye waveform
# ------------------------------------------------------------------------------

# A 40 ps single-pole step settles inside a UI, so the eye opens nearly the
# whole 600 mV swing, and the slicer clocks come 0.7 ns plus the delay code
# after each DQS edge.
def test_eye_file_has_the_known_swing_and_clock_edges(tmp_path):
    import measure
    path = known_set(tmp_path / "set.txt")
    out = tmp_path / "eye.txt"
    found = logic.figures(run("eye", path, "--pu", 20, "--pd", 20, "--vref", 35, "--trim", 8,
                              "--delay", 40, "--out", out).stdout)
    wave = measure.read_wrdata(out)
    assert found["bits"] == 127 and found["clock_edges"] == 129
    rises = measure.crossings(wave["time"], wave["v(sclk)"], 0.6, "rise")
    assert len(rises) == 65
    # half of the 10 ps ramp to the crossing
    assert rises[1] - found["first_bit_s"] == pytest.approx(0.7e-9 + 40 * 7.5e-12 + 5e-12, abs=2e-12)
    bits = measure.prbs7(127)
    start = found["first_bit_s"] + 0.3e-9
    eye = measure.relative_eye(wave["time"], wave["v(dq_in)"], wave["v(vref)"], start, found["ui_s"], bits)
    assert 0.55 < eye["height"] < 0.62
    assert eye["width_ui"] > 0.8


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

UI = 0.5e-9
X_MIN = 0.01
OFFSETS = (0.004, -0.003)


def tail(margin, sigma):
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def fast_edge_set(path, noise, jitter, offsets, tau=20e-12):
    """The known set with a 20 ps pole, settled to a microvolt half a UI after its start."""
    entries = params.read(known_set(path, noise=noise, jitter=jitter))
    entries["slicer_offset_v"] = list(offsets)
    t = np.arange(0, 3e-9, 2e-12)
    shape = np.where(t > 0.3e-9, 1 - np.exp(-np.clip(t - 0.3e-9, 0, None) / tau), 0.0)
    entries["read_rise_v"] = 0.6 + 0.6 * shape
    entries["read_fall_v"] = 1.2 - 0.6 * shape
    params.write(path, list(entries.items()))
    return path


def run_tub(path, out, *arguments):
    result = run("bathtub", path, "--out", out, *arguments)
    assert result.returncode == 0, result.stderr
    rows, header = bathtub_plot.read_tub(out)
    return logic.figures(result.stdout), rows, header


@pytest.fixture(scope="module")
def tt_tub(tmp_path_factory):
    out = tmp_path_factory.mktemp("tub") / "tub.txt"
    return run_tub(ROOT / "tests" / "cases" / "model_tt.txt", out, "--bits", 2400)


# Settled levels at the trained code: a one has 1.2 V - Vref - offset, a zero
# Vref - 0.6 V + offset, and the slope there is nil, so sigma is the noise.
# Both offsets are positive, because a pair of opposite sign would hide a
# wrong sign on them.
def test_bathtub_estimate_is_the_q_function_in_the_eye(tmp_path):
    noise, offsets = 0.07, (0.03, 0.02)
    found, rows, header = run_tub(fast_edge_set(tmp_path / "set.txt", noise, 0.0, offsets), tmp_path / "tub.txt",
                                  "--bits", 480)
    vref = 1.2 * (0.5 + 0.45 * found["vref_code"] / 63)
    bits = measure.prbs7(240)
    expected = 0.0
    for b, bit in enumerate(bits):
        offset = offsets[(b - int(found["ui_offset"])) % 2]
        margin = 1.2 - vref - offset if bit else vref - 0.6 + offset
        expected += 0.5 * (tail(margin - X_MIN, noise) + tail(margin + X_MIN, noise)) / len(bits)
    trained = next(row for row in rows if row[1] == header["trained"])
    assert 1e-7 < expected < 1e-3
    assert trained[4] == pytest.approx(expected, rel=0.03)
    assert found["trained_ber_estimate"] == pytest.approx(expected, rel=0.03)
    assert found["trained_ber_integrated"] == pytest.approx(expected, rel=0.03)

    # 7.5 ps a delay code, later with a higher code
    for phase, code, _, _, _ in rows:
        assert phase == pytest.approx(7.5e-12 * (code - header["trained"]) / UI, abs=1e-6)


# Early in a bit the sample sits on its own 40 ps edge, so only the bits with
# a transition count, each with margin and slope of the single pole.
def test_bathtub_estimate_takes_jitter_through_the_slope(tmp_path):
    jitter, tau = 5e-12, 40e-12
    found, rows, header = run_tub(known_set(tmp_path / "set.txt", jitter=jitter), tmp_path / "tub.txt",
                                  "--bits", 480)
    vref = 1.2 * (0.5 + 0.45 * found["vref_code"] / 63)
    trim, offset = int(found["dqs_trim"]), int(found["ui_offset"])
    bits = measure.prbs7(240)
    checked = 0
    for phase, code, _, _, estimate in rows:
        if phase > 0 or not 1e-9 < estimate < 1e-2:
            continue
        expected = 0.0
        for b, bit in enumerate(bits):
            if bit == (bits[b - 1] if b else 1):
                continue
            rising = (b - offset) % 2 == 0
            strobe = 0.7e-9 + (4e-12 if rising else -4e-12) * (trim - 8)
            settled = math.exp(-(strobe + 7.5e-12 * code - offset * UI - 0.3e-9) / tau)
            margin = 1.2 - 0.6 * settled - vref if bit else vref - (0.6 + 0.6 * settled)
            margin -= OFFSETS[0 if rising else 1] * (1 if bit else -1)
            sigma = jitter * 0.6 / tau * settled
            expected += 0.5 * (tail(margin - X_MIN, sigma) + tail(margin + X_MIN, sigma)) / len(bits)
        assert estimate == pytest.approx(expected, rel=0.05), code
        checked += 1
    assert checked >= 2


# The 40 ps pole starts with a corner, where the slope is nil just before the
# next bit's edge, so the first-order estimate keeps its right 1e-12 edge there.
# Taken over the jitter, each edge moves in by about Q^-1(4e-12) = 6.9 sigma_j.
def test_bathtub_integrated_check_moves_with_jitter(tmp_path):
    widths = {}
    for jitter in (5e-12, 10e-12):
        found, _, _ = run_tub(known_set(tmp_path / "set.txt", jitter=jitter), tmp_path / "tub.txt", "--bits", 240)
        widths[jitter] = (found["width_1e12_ui"], found["width_1e12_integrated_ui"])
    assert 0.11 < widths[5e-12][1] - widths[10e-12][1] < 0.18
    assert widths[5e-12][1] < widths[5e-12][0]


def test_bathtub_has_both_walls_in_order(tt_tub):
    found, rows, header = tt_tub
    phases = [row[0] for row in rows]
    trained = phases.index(0.0)
    assert found["left_closed"] == 1 and found["right_closed"] == 1
    assert 0 < trained < len(rows) - 1
    assert rows[0][4] >= 0.25 and rows[-1][4] >= 0.25
    assert rows[0][2] > 0 and rows[-1][2] > 0
    assert found["left_1e12_ui"] < -0.2 and found["right_1e12_ui"] > 0.2
    # each wall falls towards the trained code
    left = [row[4] for row in rows[:trained] if row[4] > 1e-12]
    right = [row[4] for row in rows[trained + 1:] if row[4] > 1e-12]
    assert left == sorted(left, reverse=True) and right == sorted(right)
    # three figures printed to six digits, each rounded by up to half a unit
    assert found["width_1e12_ui"] == pytest.approx(found["right_1e12_ui"] - found["left_1e12_ui"], abs=2e-6)


def wall(rows, trained, ratio, direction):
    """Phase where the estimate first rises above ratio, walking out from
    the trained row, interpolated in log10."""
    index = trained
    while 0 <= index + direction < len(rows):
        inside, outside = rows[index], rows[index + direction]
        if outside[4] > ratio:
            low, high = (math.log10(max(row[4], 1e-300)) for row in (inside, outside))
            return inside[0] + (math.log10(ratio) - low) / (high - low) * (outside[0] - inside[0])
        index += direction
    return rows[index][0]


def test_bathtub_walls_follow_the_written_rows(tt_tub):
    found, rows, header = tt_tub
    trained = [row[1] for row in rows].index(header["trained"])
    assert found["left_1e12_ui"] == pytest.approx(wall(rows, trained, 1e-12, -1), abs=2e-5)
    assert found["right_1e12_ui"] == pytest.approx(wall(rows, trained, 1e-12, 1), abs=2e-5)
    left = right = trained
    while left > 0 and rows[left - 1][2] == 0:
        left -= 1
    while right + 1 < len(rows) and rows[right + 1][2] == 0:
        right += 1
    assert found["width_zero_errors_ui"] == pytest.approx(rows[right][0] - rows[left][0], abs=2e-6)
    assert rows[left][0] < 0 < rows[right][0]


def test_bathtub_counts_no_errors_inside_the_eye(tt_tub):
    found, rows, header = tt_tub
    assert all(row[2] == 0 and row[3] == 2400 for row in rows if abs(row[0]) < 0.3)
    assert found["trained_errors"] == 0
    assert 0.6 < found["width_zero_errors_ui"] < 1.0


# On the walls the count and the estimate see the same edges
def test_bathtub_count_follows_the_estimate_on_the_walls(tt_tub):
    found, rows, header = tt_tub
    walls = [row for row in rows if 0.02 < row[4] < 0.2]
    assert len(walls) >= 4
    assert any(row[0] < 0 for row in walls) and any(row[0] > 0 for row in walls)
    for phase, code, errors, bits, estimate in walls:
        assert 0.5 < errors / bits / estimate < 2.0, code


def test_bathtub_width_shrinks_when_sigma_doubles(tmp_path, tt_tub):
    entries = params.read(ROOT / "tests" / "cases" / "model_tt.txt")
    entries["noise_v_rms"] = [2 * entries["noise_v_rms"][0]]
    entries["jitter_s_rms"] = [2 * entries["jitter_s_rms"][0]]
    params.write(tmp_path / "double.txt", list(entries.items()))
    doubled, _, header = run_tub(tmp_path / "double.txt", tmp_path / "tub.txt", "--bits", 240)
    assert header["noise"] == pytest.approx(0.004) and header["jitter"] == pytest.approx(10e-12)
    assert tt_tub[0]["width_1e12_ui"] - doubled["width_1e12_ui"] > 0.04


def test_bathtub_refuses_a_missing_or_garbled_set(tmp_path):
    out = tmp_path / "tub.txt"
    missing = run("bathtub", tmp_path / "absent.txt", "--out", out)
    assert missing.returncode == 1 and "cannot open" in missing.stderr
    garbled = known_set(tmp_path / "set.txt")
    garbled.write_text(re.sub(r"^(dly_s\s+\S+)\s.*$", r"\1 0.3e-9", garbled.read_text(), flags=re.M))
    result = run("bathtub", garbled, "--out", out)
    assert result.returncode == 1 and "not 256" in result.stderr
    assert run("bathtub", known_set(tmp_path / "set.txt"), "--bits", 0, "--out", out).returncode == 2
    assert run("bathtub", known_set(tmp_path / "set.txt")).returncode == 2
    assert not out.exists()


# ------------------------------------------------------------------------------
# Bathtub file reader
# ------------------------------------------------------------------------------

TUB_HEADER = "# phase_ui delay_code errors bits ber_estimate; rate 2 Gb/s noise 0.002 V jitter 5e-12 s; " \
             "trained 41 offset 2 vref 40 trim 11\n"


def test_tub_reader_takes_the_known_rows(tmp_path):
    path = tmp_path / "tub.txt"
    path.write_text(TUB_HEADER + "-0.02 40 3 100 2.5e-02\n0.0 41 0 100 1e-15\n0.015 42 7 100 6e-02\n")
    rows, header = bathtub_plot.read_tub(path)
    assert header == {"rate": 2, "noise": 0.002, "jitter": 5e-12, "trained": 41}
    assert rows[0] == (-0.02, 40, 3, 100, 0.025) and rows[2][2] == 7
    bathtub_plot.main(path, tmp_path / "tub.png", "test")
    assert (tmp_path / "tub.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    "",
    "-0.02 40 3 100 2.5e-02\n0.0 41 0 100 1e-15\n",
    TUB_HEADER.replace("trained 41", "trained x") + "-0.02 40 3 100 2.5e-02\n0.0 41 0 100 1e-15\n",
    TUB_HEADER + "-0.02 40 3 100\n0.0 41 0 100 1e-15\n",
    TUB_HEADER + "-0.02 40 3 100 abc\n0.0 41 0 100 1e-15\n",
    TUB_HEADER + "-0.02 40 300 100 2.5e-02\n0.0 41 0 100 1e-15\n",
    TUB_HEADER + "0.0 41 0 100 1e-15\n-0.02 40 3 100 2.5e-02\n",
    TUB_HEADER + "-0.02 40 3 100 2.5e-02\n0.01 42 0 100 1e-15\n",
    TUB_HEADER + "0.0 41 0 100 1e-15\n",
    TUB_HEADER.replace("noise 0.002", "noise nan") + "-0.02 40 3 100 2.5e-02\n0.0 41 0 100 1e-15\n",
    TUB_HEADER.replace("jitter 5e-12", "jitter -5e-12") + "-0.02 40 3 100 2.5e-02\n0.0 41 0 100 1e-15\n",
])
def test_tub_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "tub.txt"
    path.write_text(text)
    with pytest.raises(bathtub_plot.TubError):
        bathtub_plot.read_tub(path)


# ------------------------------------------------------------------------------
# Step consistency over a long burst
# ------------------------------------------------------------------------------

def test_alternating_bits_do_not_drift_on_the_committed_set():
    found = logic.figures(run("drift", ROOT / "tests" / "cases" / "model_tt.txt", "--bits", 100000).stdout)
    assert found["bits"] == 100000
    assert abs(found["drift_mv"]) < 0.1


# The known set's steps end 1 mV apart, as measured tables can: the model must
# close the gap, and the settled high level is the fall step's start.
def test_step_tails_one_millivolt_apart_are_closed(tmp_path):
    path = known_set(tmp_path / "set.txt")
    entries = params.read(path)
    entries["read_fall_v"] = list(np.asarray(entries["read_fall_v"]) + 1e-3 * np.linspace(0, 1, len(entries["read_fall_v"])))
    params.write(path, list(entries.items()))
    found = logic.figures(run("drift", path, "--bits", 100000).stdout)
    assert abs(found["drift_mv"]) < 0.1
    assert found["high_late_v"] == pytest.approx(found["high_early_v"], abs=1e-7)

    # half a UI after the crossing a 40 ps pole leaves 0.6 V e^-6.95 below 1.2 V
    assert found["high_early_v"] == pytest.approx(1.2 - 0.6 * math.exp(-(0.25e-9 + 40e-12 * math.log(2)) / 40e-12),
                                                  abs=2e-5)


def test_drift_refuses_a_burst_shorter_than_the_step(tmp_path):
    result = run("drift", known_set(tmp_path / "set.txt"), "--bits", 10)
    assert result.returncode == 2
    assert "step length" in result.stderr


# ------------------------------------------------------------------------------
# Read framing cases of the logic bench
# ------------------------------------------------------------------------------

def reads_run(**changes):
    run = {"train_fail": 0, "failing_code": 110, "failing_errors": 9, "failing_counted": 9,
           "before_errors": 0, "after_errors": 0}
    for words in (1, 2, 4):
        run.update({f"burst_{words}_reads_done": 2, f"burst_{words}_words": 2 * words,
                    f"burst_{words}_words_wanted": 2 * words, f"burst_{words}_timeouts": 0,
                    f"burst_{words}_errors": 0, f"burst_{words}_counted": 0})
    run.update(changes)
    return run


@pytest.fixture
def fake_reads(monkeypatch):
    def use(run):
        monkeypatch.setattr(logic, "read_runs", lambda path, rate: run)
    return use


def test_exact_burst_case_passes_a_clean_run(fake_reads):
    fake_reads(reads_run())
    assert logic.exact_burst_case("set", 2) == []


@pytest.mark.parametrize("changes, text", [
    ({"burst_4_words": 7}, "7 of 8 words delivered in reads of 4"),
    ({"burst_1_timeouts": 1}, "1 timed-out reads of 1 words"),
    ({"burst_2_counted": 3}, "0 errors reported and 3 counted in reads of 2 words"),
    ({"burst_2_errors": 3}, "3 errors reported and 0 counted in reads of 2 words"),
    ({"burst_1_reads_done": 1}, "1 of 2 reads of 1 words done"),
])
def test_exact_burst_case_names_each_miss(fake_reads, changes, text):
    fake_reads(reads_run(**changes))
    assert logic.exact_burst_case("set", 2) == [text]


# A read that books its errors on the next read reports 0 here and 9 after
@pytest.mark.parametrize("changes, misses", [
    ({}, 0),
    ({"failing_errors": 0, "after_errors": 9}, 2),
    ({"failing_errors": 18}, 1),
    ({"failing_counted": 0, "failing_errors": 0}, 1),
    ({"before_errors": 4}, 1),
])
def test_failing_read_case(fake_reads, changes, misses):
    fake_reads(reads_run(**changes))
    assert len(logic.failing_read_case("set")) == misses


@pytest.mark.parametrize("answered, kept, misses", [(1, 1, 0), (0, 1, 1), (1, 0, 1), (0, 0, 2)])
def test_refusal_case_reads_its_own_scenario(monkeypatch, answered, kept, misses):
    run = {"zq_during_read_answered": answered, "zq_during_read_kept": kept,
           "read_during_write_answered": 1 - answered, "read_during_write_kept": 1 - kept}
    monkeypatch.setattr(logic, "refusal_runs", lambda path: run)
    assert len(logic.refusal_case("set", "zq_during_read")) == misses


def test_refusal_case_fails_on_a_missing_figure(monkeypatch):
    monkeypatch.setattr(logic, "refusal_runs", lambda path: {"zq_during_read_answered": 1})
    with pytest.raises(KeyError):
        logic.refusal_case("set", "zq_during_read")


# ------------------------------------------------------------------------------
# Stopped trainings, burst lengths and training length
# ------------------------------------------------------------------------------

def stops_run(**changes):
    run = {"train_fail": 0, "burst_words": 4}
    for strike in logic.STRIKES:
        name = f"stop_{strike}"
        run.update({f"{name}_found": 1, f"{name}_strikes_alike": 1, f"{name}_flagged": 1, f"{name}_quiet": 1,
                    f"{name}_late_requests": 0, f"{name}_line_gap_ns": 20.0, f"{name}_read_done": 1,
                    f"{name}_read_requests": 1, f"{name}_read_words": 4, f"{name}_read_errors": 0,
                    f"{name}_read_counted": 0, f"{name}_write_done": 1, f"{name}_write_gap_ns": 60.0,
                    f"{name}_sleep_outputs": 0, f"{name}_idle_cycle": 1})
    run.update(changes)
    return run


@pytest.fixture
def fake_model(monkeypatch):
    def use(run):
        calls = []

        def model(*arguments):
            calls.append(arguments)
            return run(*arguments) if callable(run) else run
        monkeypatch.setattr(logic, "model", model)
        return calls
    return use


def test_training_stop_case_passes_a_clean_run(fake_model):
    calls = fake_model(stops_run())
    assert logic.training_stop_case("set", 1) == []
    assert calls == [("stops", "set", "--rate", 1)]


@pytest.mark.parametrize("changes, text", [
    ({"stop_words_found": 0}, "no TIMEOUT up to 96 struck at words"),
    ({"stop_last_line_gap_ns": -34.0}, "last: done 34.0 ns before the last burst left the line"),
    ({"stop_preamble_late_requests": 1}, "preamble: 1 read requests after the time-out"),
    ({"stop_request_read_words": 8}, "request: next read made 1 requests and took 8 of 4 words"),
    ({"stop_request_read_requests": 0}, "request: next read made 0 requests and took 4 of 4 words"),
    ({"stop_words_read_counted": 36}, "words: next read reported 0 errors with 36 bit errors"),
    ({"stop_last_write_gap_ns": -34.0}, "last: write drivers on 34.0 ns before the DRAM released the line"),
    ({"stop_preamble_sleep_outputs": 2}, "preamble: 2 cycles of rd_req or rx_en in sleep"),
    ({"stop_words_quiet": 0}, "words: burst engine still reading at done"),
])
def test_training_stop_case_names_each_miss(fake_model, changes, text):
    fake_model(stops_run(**changes))
    assert logic.training_stop_case("set", 2) == [text]


def test_training_stop_case_fails_on_a_missing_figure(fake_model):
    run = stops_run()
    del run["stop_last_write_gap_ns"]
    fake_model(run)
    with pytest.raises(KeyError):
        logic.training_stop_case("set", 2)


def lengths_run(**changes):
    run = {}
    for first, second in ((4, 2), (4, 1), (2, 8)):
        name = f"length_read_{first}_{second}"
        run.update({f"{name}_done": 1, f"{name}_words": first, f"{name}_requested": first, f"{name}_timeout": 0,
                    f"{name}_errors": 0, f"{name}_counted": 0, f"{name}_next_words": second,
                    f"{name}_next_requested": second, f"{name}_next_errors": 0, f"{name}_next_timeout": 0})
    for first, second in ((4, 1), (2, 8)):
        name = f"length_write_{first}_{second}"
        run.update({f"{name}_done": 1, f"{name}_words": first, f"{name}_next_done": 1, f"{name}_next_words": second})
    run.update(changes)
    return run


def test_burst_written_case_passes_a_clean_run(fake_model):
    fake_model(lengths_run())
    assert logic.burst_written_case("set", 2) == []


# A length followed live from the register gives the new length to the
# running sequence, in either direction
@pytest.mark.parametrize("changes, text", [
    ({"length_read_4_1_words": 1}, "read of 4 with BURST written to 1: 1 words, 4 requested"),
    ({"length_read_2_8_words": 8}, "read of 2 with BURST written to 8: 8 words, 2 requested"),
    ({"length_read_4_2_errors": 128}, "read of 4 with BURST written to 2: 128 errors reported, 0 counted"),
    ({"length_read_4_2_next_words": 4}, "read after BURST 2: 4 words"),
    ({"length_write_4_1_words": 1}, "write of 4 with BURST written to 1: 1 words"),
    ({"length_write_2_8_next_words": 2}, "write after BURST 8: 2 words"),
])
def test_burst_written_case_names_each_miss(fake_model, changes, text):
    fake_model(lengths_run(**changes))
    assert logic.burst_written_case("set", 1) == [text]


def train_run(burst, **changes):
    run = {"train_fail": 0, "train_timeout": 0, "training_cycles": 600000, "read_done": 1, "read_errors": 0,
           "read_bits": 16 * burst}
    run.update(changes)
    return run


def test_training_length_case_runs_both_lengths(fake_model):
    calls = fake_model(lambda *arguments: train_run(arguments[-1]))
    assert logic.training_length_case("set", 1) == []
    assert calls == [("train", "set", "--rate", 1, "--burst", 1), ("train", "set", "--rate", 1, "--burst", 15)]


@pytest.mark.parametrize("burst, changes, text", [
    (15, {"train_fail": 1, "train_timeout": 1, "training_cycles": 1048581},
     "training at BURST 15 failed (time-out 1) after 1048581 cycles"),
    (1, {"read_bits": 64}, "read of 1 words after training: 64 bits, 0 errors"),
    (15, {"read_errors": 3}, "read of 15 words after training: 240 bits, 3 errors"),
])
def test_training_length_case_names_each_miss(fake_model, burst, changes, text):
    fake_model(lambda *arguments: train_run(arguments[-1], **(changes if arguments[-1] == burst else {})))
    misses = logic.training_length_case("set", 2)
    assert text in misses


@pytest.mark.parametrize("short, long", [(339166, 1048581), (1048581, 339166)])
def test_training_length_case_needs_equal_cycles(fake_model, short, long):
    fake_model(lambda *arguments: train_run(arguments[-1], training_cycles=short if arguments[-1] == 1 else long))
    assert logic.training_length_case("set", 2) == [
        f"training took {short} cycles at BURST 1 and {long} at BURST 15"]


@pytest.mark.parametrize("changes, misses", [
    ({}, 0),
    ({"abort_requests": 1}, 1),
    ({"abort_line_gap_ns": -12.0}, 1),
    ({"abort_requests": 2, "abort_line_gap_ns": -1.0}, 2),
])
def test_abort_release_case(monkeypatch, changes, misses):
    run = {"abort_requests": 0, "abort_line_gap_ns": 28.4, **changes}
    monkeypatch.setattr(logic, "abort_runs", lambda path, rate: run)
    assert len(logic.abort_release_case("set", 2)) == misses


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

def test_workers_follow_the_environment(monkeypatch):
    monkeypatch.setenv("LOGIC_WORKERS", "2")
    assert logic.workers_default() == 2
    monkeypatch.delenv("LOGIC_WORKERS")
    assert logic.workers_default() == len(__import__("os").sched_getaffinity(0))


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_workers_refuse_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("LOGIC_WORKERS", text)
    with pytest.raises(logic.BenchError):
        logic.workers_default()


def test_shared_run_is_made_once_for_concurrent_callers():
    import concurrent.futures
    import threading
    import time
    calls = []
    lock = threading.Lock()

    @logic.shared
    def slow(key):
        with lock:
            calls.append(key)
        time.sleep(0.05)
        return key * 2

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(slow, [3, 3, 5, 3, 5]))
    assert results == [6, 6, 10, 6, 10]
    assert sorted(calls) == [3, 5]


# ------------------------------------------------------------------------------
# Trained point placement
# ------------------------------------------------------------------------------

# At 1 Gb/s with 700 ps of strobe lag the known set's delay range holds no
# complete window: the one at code 0 closes at 123 and the next is cut at 255.
def test_cut_window_trains_to_its_eye_centre_on_the_known_set(tmp_path):
    path = tmp_path / "placement.txt"
    result = run("train", known_set(tmp_path / "set.txt"), "--rate", 1, "--strobe-lag", 700, "--placement", path)
    assert result.returncode == 0, result.stderr
    figures = logic.figures(result.stdout)
    assert figures["train_fail"] == 0 and figures["read_errors"] == 0
    assert figures["first_bit_phase_ui"] == pytest.approx(0.5, abs=0.03)
    point = placement.read(path)
    assert point.early_ui == pytest.approx(0.49, abs=0.02)
    assert point.late_ui == pytest.approx(0.49, abs=0.02)
    assert point.centre_inside


def test_failed_training_writes_no_placement(tmp_path):
    path = tmp_path / "placement.txt"
    result = run("train", known_set(tmp_path / "set.txt"), "--dead-dq", "--placement", path)
    assert result.returncode == 0, result.stderr
    assert logic.figures(result.stdout)["train_fail"] == 1
    assert not path.exists()


@pytest.mark.parametrize("early, late, inside, misses", [
    (0.30, 0.30, True, []),
    (0.24, 0.30, True, ["early margin 0.240 UI"]),
    (0.30, 0.24, True, ["late margin 0.240 UI"]),
    (0.47, 0.25, True, ["+0.110 UI from the eye's centre"]),
    (0.25, 0.47, True, ["-0.110 UI from the eye's centre"]),
    (0.47, 0.25, False, []),
    (0.20, 0.50, False, ["early margin 0.200 UI"]),
])
def test_placement_checks(early, late, inside, misses):
    assert logic.placement_checks(placement.Placement(early, late, inside)) == misses


def test_placement_checks_fail_without_a_placement():
    assert logic.placement_checks("no window at shift 2") == ["no placement: no window at shift 2"]


def trained_run(**changes):
    run = {"train_fail": 0, "read_done": 1, "read_errors": 0, "first_bit_sampled": 1, "first_bit_phase_ui": 0.48}
    run.update(changes)
    return run


@pytest.mark.parametrize("run, point, misses, found", [
    (trained_run(), placement.Placement(0.4, 0.3, True), [],
     {"phase_ui": 0.48, "early_ui": 0.4, "late_ui": 0.3}),
    (trained_run(read_errors=3), placement.Placement(0.4, 0.3, True), ["3 errors in a read at the trained codes"],
     {"phase_ui": 0.48, "early_ui": 0.4, "late_ui": 0.3}),
    (trained_run(), "no window at shift 1", ["no placement: no window at shift 1"], {"phase_ui": 0.48}),
    (trained_run(train_fail=1), "no such file", ["training failed"], {}),
])
def test_placement_case_reports_its_figures(monkeypatch, run, point, misses, found):
    monkeypatch.setattr(logic, "placed", lambda path, rate, lag: (run, point))
    assert logic.placement_case("set", 1, 0) == (misses, found)


def test_placement_case_alone_prints_its_figures():
    alone = run_logic("--case", "trained point at 1 Gb/s at ff, no strobe lag")
    assert alone.returncode == 0, alone.stdout + alone.stderr
    found = logic.figures(alone.stdout)
    assert found["place_ff_1g_lag0_misses"] == 0 and found["cases"] == 1
    assert 0.4 < found["place_ff_1g_lag0_phase_ui"] < 0.6
    assert min(found["place_ff_1g_lag0_early_ui"], found["place_ff_1g_lag0_late_ui"]) >= 0.25
