# ==============================================================================
# test_replay.py: replay sources and push-out against known answers
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import replay  # noqa: E402

PS = 1e-12
MA = 1e-3

def lane_current():
    """A low bit's 15 mA with a short crowbar spike, as a lane draws it."""
    time = np.array([0, 100, 150, 200, 700, 750, 1200, 1300, 2000]) * PS
    current = np.array([0, 0, 21, 15, 15, 4, 0, 0, 0]) * MA
    return time, current


def pwl_values(lines):
    """Times and values of a replay source's PWL text."""
    text = " ".join(line.lstrip("+") for line in lines[1:]).replace(",", " ").replace(")", " ")
    numbers = [float(word) for word in text.split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    # the last point holds the final value flat and is checked on its own
    assert times[-1] >= 1.0 and values[-1] == values[-2]
    return times[:-1], values[:-1]


def simulate(source_lines, folder):
    """Voltage across 1 ohm from node n to ground, fed by the source."""
    data = folder / "out.data"
    deck = ["replay test"] + source_lines + [
        "Rload n 0 1",
        ".tran 1p 2n",
        ".control",
        "run",
        *replay.record_lines(str(data), ["v(n)"]),
        ".endc",
        ".end",
    ]
    (folder / "test.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return replay.recorded(data, "v(n)")


# ------------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------------

def test_source_holds_the_waveform_scaled_by_eight():
    time, current = lane_current()
    times, values = pwl_values(replay.replay_source("x", "0", "n", time, current, 8, 0))
    assert np.allclose(np.interp(time, times, values), 8 * current, rtol=1e-6, atol=0)
    assert values.max() == pytest.approx(8 * 21 * MA, rel=1e-6)


def test_source_nodes_keep_their_order():
    time, current = lane_current()
    assert replay.replay_source("up", "vddq_die", "0", time, current, 8, 0)[0].split()[:3] == \
        ["Bup", "vddq_die", "0"]
    assert replay.replay_source("down", "0", "vssq_die", time, current, 8, 0)[0].split()[:3] == \
        ["Bdown", "0", "vssq_die"]


def test_straight_runs_are_left_out_within_tolerance():
    time = np.arange(0, 2001) * PS
    current = np.interp(time, [0, 500 * PS, 600 * PS, 2000 * PS], [0, 0, 15 * MA, 15 * MA])
    lines = replay.replay_source("x", "0", "n", time, current, 8, 1e-6)
    times, values = pwl_values(lines)
    assert np.allclose(times, [0, 500 * PS, 600 * PS, 2000 * PS], atol=1e-18)
    assert np.allclose(np.interp(time, times, values), 8 * current, rtol=0, atol=8e-6)


def test_tolerance_keeps_a_spike():
    time = np.arange(0, 1001) * PS
    current = np.where(np.abs(time - 500 * PS) < 2.5 * PS, 5 * MA, 0.0)
    times, values = pwl_values(replay.replay_source("x", "0", "n", time, current, 1, 1e-4))
    assert values.max() == pytest.approx(5 * MA)
    assert 4 <= len(times) <= 6


def test_repeated_breakpoints_are_dropped():
    time = np.array([0, 100, 100, 200]) * PS
    current = np.array([0, 1, 1, 0.5]) * MA
    times, values = pwl_values(replay.replay_source("x", "0", "n", time, current, 1, 0))
    assert np.all(np.diff(times) > 0)
    assert len(times) == 3


def test_factor_must_be_positive():
    time, current = lane_current()
    for factor in (0, -8):
        with pytest.raises(replay.ReplayError):
            replay.replay_source("x", "0", "n", time, current, factor, 0)


def test_unequal_waveform_raises():
    with pytest.raises(replay.ReplayError):
        replay.replay_source("x", "0", "n", [0, 1e-9, 2e-9], [0, 1e-3], 8, 0)


# ------------------------------------------------------------------------------
# Recorded files
# ------------------------------------------------------------------------------

def test_missing_record_raises(tmp_path):
    with pytest.raises(ValueError):
        replay.recorded(tmp_path / "absent.data", "i(vmeter_vssq0)")


def test_missing_vector_raises(tmp_path):
    data = tmp_path / "lane.data"
    data.write_text(" time v(pad0)\n 0 1.2\n 1e-9 0.6\n")
    with pytest.raises(replay.ReplayError):
        replay.recorded(data, "i(vmeter_vssq0)")


# ------------------------------------------------------------------------------
# Through ngspice
# ------------------------------------------------------------------------------

def test_ngspice_reproduces_the_current(tmp_path):
    time, current = lane_current()
    seen_time, seen = simulate(replay.replay_source("x", "0", "n", time, current, 1, 0), tmp_path)
    assert np.allclose(seen, np.interp(seen_time, time, current), rtol=0, atol=1e-5)


def test_ngspice_holds_the_last_value(tmp_path):
    # the record ends at 2 ns on 0 mA after a falling ramp; the deck runs to 3 ns
    time = np.array([0, 1000, 1500, 2000]) * PS
    current = np.array([0, 10, 10, 0]) * MA
    source = replay.replay_source("x", "0", "n", time, current, 1, 0)
    deck = ["replay hold"] + source + ["Rload n 0 1", ".tran 1p 3n",
                                       ".meas tran late find v(n) at=2.9n", ".end"]
    (tmp_path / "hold.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True, timeout=60)
    late = float(re.search(r"^late\s*=\s*(\S+)", result.stdout, re.M).group(1))
    assert abs(late) < 1e-9


def test_ngspice_sees_eight_lanes(tmp_path):
    time, current = lane_current()
    seen_time, seen = simulate(replay.replay_source("x", "0", "n", time, current, 8, 0), tmp_path)
    # pwl() sets no breakpoint, so the sampled peak may sit up to one 1 ps
    # step beside the corner, 0.4 % down on the 3.4 mA/ps ramp
    assert seen.max() == pytest.approx(8 * 21 * MA, rel=5e-3)
    assert np.allclose(seen, 8 * np.interp(seen_time, time, current), rtol=0, atol=1e-4)


def test_ngspice_sign_follows_the_nodes(tmp_path):
    # Current into n raises it, current drawn out of n pulls it below ground
    time, current = lane_current()
    _, into = simulate(replay.replay_source("x", "0", "n", time, current, 8, 0), tmp_path)
    _, out = simulate(replay.replay_source("x", "n", "0", time, current, 8, 0), tmp_path)
    assert into.max() == pytest.approx(0.168, rel=5e-3)
    assert out.min() == pytest.approx(-0.168, rel=5e-3)
    assert into.min() > -1e-9 and out.max() < 1e-9


# ------------------------------------------------------------------------------
# Edge delays and push-out
# ------------------------------------------------------------------------------

def ramp_wave(edges, high, grid):
    """Rising and falling ramps of 20 ps at the given (time, level) edges."""
    times, values = [grid[0]], [high * (1 - edges[0][1])]
    for at, level in edges:
        times += [at, at + 20 * PS]
        values += [high * (1 - level), high * level]
    times.append(grid[-1])
    values.append(values[-1])
    return np.interp(grid, times, values)


def test_edge_delays_known_answer():
    grid = np.arange(0, 3000, 1.0) * PS
    source = ramp_wave([(500 * PS, 0), (1000 * PS, 1), (2000 * PS, 0)], 1.2, grid)
    pad = ramp_wave([(620 * PS, 0), (1150 * PS, 1), (2100 * PS, 0)], 1.2, grid)
    delays = replay.edge_delays(grid, source, 0.6, pad, 0.6)
    assert np.allclose(delays, [120 * PS, 150 * PS, 100 * PS], atol=0.01 * PS)


def test_edge_delays_need_a_pad_edge():
    grid = np.arange(0, 3000, 1.0) * PS
    source = ramp_wave([(500 * PS, 0), (1000 * PS, 1)], 1.2, grid)
    pad = ramp_wave([(620 * PS, 0)], 1.2, grid)
    with pytest.raises(replay.ReplayError):
        replay.edge_delays(grid, source, 0.6, pad, 0.6)


def test_pushout_takes_the_largest_change_either_way():
    quiet = np.array([100, 120, 110]) * PS
    later = np.array([104, 150, 111]) * PS
    earlier = np.array([70, 121, 109]) * PS
    assert replay.pushout(quiet, later) == pytest.approx(30 * PS)
    assert replay.pushout(later, quiet) == pytest.approx(30 * PS)
    assert replay.pushout(quiet, earlier) == pytest.approx(30 * PS)


def test_pushout_needs_matching_edges():
    with pytest.raises(replay.ReplayError):
        replay.pushout([1e-10, 2e-10], [1e-10])
    with pytest.raises(replay.ReplayError):
        replay.pushout([], [])
    with pytest.raises(replay.ReplayError):
        replay.pushout([1e-10, 2e-10], [1e-10, float("nan")])


def test_record_lines_name_every_vector():
    lines = replay.record_lines("quiet.data", ["v(pad0)", "i(vmeter_vssq0)"])
    assert re.search(r"^wrdata quiet\.data v\(pad0\) i\(vmeter_vssq0\)$", lines[-1])
    assert "set wr_singlescale" in lines and "set wr_vecnames" in lines


def test_edge_delays_skip_input_edges_before_the_window():
    grid = np.arange(0, 3000, 1.0) * PS
    source = ramp_wave([(500 * PS, 0), (1000 * PS, 1), (2000 * PS, 0)], 1.2, grid)
    pad = ramp_wave([(620 * PS, 0), (1150 * PS, 1), (2100 * PS, 0)], 1.2, grid)
    late = replay.edge_delays(grid, source, 0.6, pad, 0.6, 800 * PS)
    assert np.allclose(late, [150 * PS, 100 * PS], atol=0.01 * PS)
    later = replay.edge_delays(grid, source, 0.6, pad, 0.6, 1500 * PS)
    assert np.allclose(later, [100 * PS], atol=0.01 * PS)


def test_edge_delays_after_every_edge_raise():
    grid = np.arange(0, 3000, 1.0) * PS
    source = ramp_wave([(500 * PS, 0), (1000 * PS, 1)], 1.2, grid)
    pad = ramp_wave([(620 * PS, 0), (1150 * PS, 1)], 1.2, grid)
    with pytest.raises(replay.ReplayError):
        replay.edge_delays(grid, source, 0.6, pad, 0.6, 2500 * PS)
