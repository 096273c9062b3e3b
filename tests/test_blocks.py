# ==============================================================================
# test_blocks.py: results of the model's block runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import blockmeas  # noqa: E402
import blocks     # noqa: E402
import spice      # noqa: E402

TAU = 200e-12
STEP = 1e-12


def exponential(start, begin, end, stop=4e-9, edge=0.5e-9):
    """A step from start to end that begins moving begin after edge."""
    t = np.arange(0.0, stop, STEP)
    moving = t - edge - begin
    v = np.where(moving < 0, start, end + (start - end) * np.exp(-np.maximum(moving, 0) / TAU))
    return t, v


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def test_step_follows_a_known_rise():
    t, v = exponential(0.6, 0.0, 1.2)
    samples = blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, True, 1e-3)
    assert samples.size == 600
    assert samples[0] == pytest.approx(0.6, abs=1e-6)
    assert samples[40] == pytest.approx(1.2 - 0.6 * np.exp(-1), abs=1e-4)
    assert samples[-1] == pytest.approx(1.2, abs=1e-4)


def test_step_starts_at_the_edge():
    t, v = exponential(0.6, 100e-12, 1.2)
    samples = blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, True, 1e-3)
    assert samples[19] == pytest.approx(0.6)
    assert samples[20 + 40] == pytest.approx(1.2 - 0.6 * np.exp(-1), abs=1e-4)


def test_step_falls_when_asked():
    t, v = exponential(1.2, 0.0, 0.6)
    samples = blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, False, 1e-3)
    assert samples[-1] == pytest.approx(0.6, abs=1e-4)


def test_step_in_the_wrong_direction_fails():
    t, v = exponential(1.2, 0.0, 0.6)
    with pytest.raises(ValueError, match="rising"):
        blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, True, 1e-3)
    t, v = exponential(0.6, 0.0, 1.2)
    with pytest.raises(ValueError, match="falling"):
        blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, False, 1e-3)


def test_step_cut_off_before_it_settles_fails():
    t, v = exponential(0.6, 0.0, 1.2)
    with pytest.raises(ValueError, match="settled"):
        blockmeas.step_response(t, v, 0.5e-9, 5e-12, 100, True, 1e-3)


def test_step_outside_the_record_or_garbled_fails():
    t, v = exponential(0.6, 0.0, 1.2)
    with pytest.raises(ValueError, match="cover"):
        blockmeas.step_response(t, v, 0.5e-9, 5e-12, 800, True, 1e-3)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        blockmeas.step_response(t, v, 0.5e-9, 5e-12, 600, True, 1e-3)
    with pytest.raises(ValueError):
        blockmeas.step_response(t[:-1], v, 0.5e-9, 5e-12, 600, True, 1e-3)


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def test_paired_delays_in_order():
    delays = blockmeas.paired_delays([1e-9, 2e-9, 3e-9], [1.3e-9, 2.25e-9, 3.4e-9])
    assert delays == pytest.approx([0.3e-9, 0.25e-9, 0.4e-9])


def test_paired_delays_longer_than_the_edge_spacing():
    delays = blockmeas.paired_delays([1e-9, 2e-9], [2.2e-9, 3.2e-9])
    assert delays == pytest.approx([1.2e-9, 1.2e-9])


def test_paired_delays_refuse_a_missing_or_early_edge():
    with pytest.raises(ValueError, match="2 output edges for 3"):
        blockmeas.paired_delays([1e-9, 2e-9, 3e-9], [1.3e-9, 2.3e-9])
    with pytest.raises(ValueError, match="before"):
        blockmeas.paired_delays([1e-9, 2e-9], [0.9e-9, 2.3e-9])
    with pytest.raises(ValueError, match="rise"):
        blockmeas.paired_delays([2e-9, 1e-9], [2.3e-9, 1.3e-9])


def test_window_delays_mark_a_missing_edge():
    delays = blockmeas.window_delays([0.0, 1e-9, 2e-9], [0.1e-9, 2.2e-9], 0.5e-9)
    assert delays[0] == pytest.approx(0.1e-9)
    assert np.isnan(delays[1])
    assert delays[2] == pytest.approx(0.2e-9)


def test_window_delays_refuse_garbled_edges():
    with pytest.raises(ValueError):
        blockmeas.window_delays([0.0, np.nan], [0.1e-9], 0.5e-9)
    with pytest.raises(ValueError):
        blockmeas.window_delays([0.0], [0.1e-9], 0.0)


def test_first_valid_takes_the_edge_after_the_last_bad_one():
    times = np.arange(6) * 1e-9
    assert blockmeas.first_valid(times, [5, 3, 1.05, 0.98, 1.0, 1.0], 1.0, 0.1) == pytest.approx(2e-9)
    assert blockmeas.first_valid(times, [1.0, 1.0, 5, 1.0, 1.0, 1.0], 1.0, 0.1) == pytest.approx(3e-9)
    assert blockmeas.first_valid(times, [1.0, np.nan, 1.0, 1.0, 1.0, 1.0], 1.0, 0.1) == pytest.approx(2e-9)
    assert blockmeas.first_valid(times, [1.0] * 6, 1.0, 0.1) == 0.0


def test_first_valid_refuses_a_bad_last_edge():
    with pytest.raises(ValueError, match="too short"):
        blockmeas.first_valid([0.0, 1e-9], [1.0, 2.0], 1.0, 0.1)
    with pytest.raises(ValueError):
        blockmeas.first_valid([0.0, 1e-9], [1.0], 1.0, 0.1)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_fraction_from_above():
    t = np.arange(0.0, 3e-6, 1e-9)
    v = np.where(t < 0.1e-6, 1.2, 0.9 + 0.3 * np.exp(-(t - 0.1e-6) / 100e-9))
    fraction = blockmeas.settling_fraction(t, v, 0.1e-6, 10e-9, 201, 1e-3)
    assert fraction[0] == pytest.approx(1.2 / 0.9, rel=1e-4)
    assert fraction[10] == pytest.approx(1 + np.exp(-1) / 3, rel=1e-4)
    assert fraction[-1] == 1.0


def test_settling_fraction_from_below():
    t = np.arange(0.0, 3e-6, 1e-9)
    v = np.where(t < 0.1e-6, 0.0, 0.9 * (1 - np.exp(-(t - 0.1e-6) / 100e-9)))
    fraction = blockmeas.settling_fraction(t, v, 0.1e-6, 10e-9, 201, 1e-3)
    assert fraction[0] == pytest.approx(0.0, abs=1e-6)
    assert fraction[10] == pytest.approx(1 - np.exp(-1), rel=1e-3)


def test_settling_fraction_refuses_an_unsettled_or_bad_record():
    t = np.arange(0.0, 3e-6, 1e-9)
    v = 0.9 + 0.3 * np.exp(-t / 1e-6)
    with pytest.raises(ValueError, match="settled"):
        blockmeas.settling_fraction(t, v, 0.0, 10e-9, 201, 1e-3)
    with pytest.raises(ValueError, match="zero"):
        blockmeas.settling_fraction(t, 0 * t, 0.0, 10e-9, 201, 1e-3)
    with pytest.raises(ValueError, match="cover"):
        blockmeas.settling_fraction(t, v, 0.0, 10e-9, 400, 1e-3)


# ------------------------------------------------------------------------------
# Slicer searches
# ------------------------------------------------------------------------------

def test_trip_point_is_the_middle_of_the_tightest_bracket():
    trials = [(0.0, 0), (0.05, 1), (0.025, 1), (0.0125, 0), (0.01875, 1)]
    assert blockmeas.trip_point(trials) == pytest.approx(0.015625)
    assert blockmeas.trip_point(trials[::-1]) == pytest.approx(0.015625)


def test_trip_point_keeps_its_sign():
    assert blockmeas.trip_point([(-0.01, 0), (-0.005, 1), (0.0, 1)]) == pytest.approx(-0.0075)


def test_trip_point_refuses_bad_trials():
    with pytest.raises(ValueError, match="bracket"):
        blockmeas.trip_point([(0.0, 0), (0.05, 0)])
    with pytest.raises(ValueError, match="rise"):
        blockmeas.trip_point([(0.01, 1), (0.02, 0)])
    with pytest.raises(ValueError, match="0 or 1"):
        blockmeas.trip_point([(0.01, 2), (0.02, 1), (0.0, 0)])
    with pytest.raises(ValueError, match="bracket"):
        blockmeas.trip_point([])


def flop(held, period=1e-9, first=0.3e-9, delay=0.1e-9):
    """Flop output that takes held[j] at capture edge j."""
    captures = first + period * np.arange(len(held))
    t = np.arange(0.0, captures[-1] + period, 1e-12)
    q = np.zeros_like(t)
    for edge, value in zip(captures, held):
        q[t >= edge + delay] = 1.2 * value
    return t, q, captures


def test_flop_bits_read_the_capture_after_the_decision():
    t, q, captures = flop([0, 1, 0, 0, 1, 1])
    bits = blockmeas.flop_bits(t, q, captures[:4], captures, 0.6, 30e-12)
    assert list(bits) == [1, 0, 0, 1]


def test_flop_bits_for_decisions_half_a_period_earlier():
    t, q, captures = flop([0, 1, 0, 1, 1])
    bits = blockmeas.flop_bits(t, q, captures[:3] - 0.5e-9, captures, 0.6, 30e-12)
    assert list(bits) == [0, 1, 0]


def test_flop_bits_refuse_a_missing_capture():
    t, q, captures = flop([0, 1, 0])
    with pytest.raises(ValueError, match="no capture edge"):
        blockmeas.flop_bits(t, q, captures, captures, 0.6, 30e-12)
    with pytest.raises(ValueError, match="lead"):
        blockmeas.flop_bits(t, q, captures[:1], captures, 0.6, 2e-9)
    with pytest.raises(ValueError, match="level"):
        blockmeas.flop_bits(t, q, captures[:1], captures, float("nan"), 30e-12)


def test_smallest_resolved_stops_at_the_first_failure():
    assert blockmeas.smallest_resolved([4e-3, 2e-3, 1e-3, 0.5e-3], [1, 1, 0, 1]) == 2e-3
    assert blockmeas.smallest_resolved([0.5e-3, 1e-3, 2e-3, 4e-3], [1, 0, 1, 1]) == 2e-3
    assert blockmeas.smallest_resolved([4e-3, 2e-3, 1e-3], [True, True, True]) == 1e-3


def test_smallest_resolved_refuses_bad_input():
    with pytest.raises(ValueError, match="largest"):
        blockmeas.smallest_resolved([4e-3, 2e-3], [0, 1])
    with pytest.raises(ValueError, match="one result"):
        blockmeas.smallest_resolved([4e-3, 2e-3], [1])
    with pytest.raises(ValueError, match="positive"):
        blockmeas.smallest_resolved([4e-3, -2e-3], [1, 1])
    with pytest.raises(ValueError, match="true or false"):
        blockmeas.smallest_resolved([4e-3, 2e-3], [1, 3])


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

def test_operating_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("dqs_rx = 2.3e-07\nxin.xdqsrx.stage = 9.1e-01\n"
                    "vvdd#branch = -6.2e-04\nn.xin.xm1.nsg13_lv_nmos#gp = 6.7e-01\n")
    assert blocks.operating_point(path) == {"dqs_rx": 2.3e-07, "xin.xdqsrx.stage": 0.91}


def test_operating_point_refuses_garbled_or_empty_files(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("dqs_rx = two\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        blocks.operating_point(path)
    path.write_text("vvdd#branch = -6.2e-04\n")
    with pytest.raises(spice.SpiceError, match="no node"):
        blocks.operating_point(path)


def test_trials_read_one_slicer():
    log = "trial rise 0 0\ntrial fall 0 1\ntrial rise 0.05 1\nnoise\ntrial fall -0.025 0\n"
    assert blocks.trials(log, "rise") == [(0.0, 0), (0.05, 1)]
    assert blocks.trials(log, "fall") == [(0.0, 1), (-0.025, 0)]
    with pytest.raises(spice.SpiceError, match="garbled"):
        blocks.trials("trial rise 0.01\n", "rise")


def test_strobe_tables_move_each_edge_by_its_own_receiver_change():
    strobe = {"path_rise": 1.20e-9, "path_fall": 1.25e-9}
    receiver = {"rise": np.array([0.60, 0.65, 0.70]) * 1e-9, "fall": np.array([0.72, 0.68, 0.66]) * 1e-9}
    table = blocks.strobe_tables(strobe, receiver, 1)
    assert table["strobe_rise_s"] == pytest.approx([1.15e-9, 1.20e-9, 1.25e-9])
    assert table["strobe_fall_s"] == pytest.approx([1.29e-9, 1.25e-9, 1.23e-9])


def test_last_delays_pair_the_last_edges():
    sources = [1e-9, 2e-9, 3e-9]
    outputs = [0.5e-9, 2.3e-9, 3.5e-9]
    assert blocks.last_delays(sources, outputs, 2) == pytest.approx(0.4e-9)
    with pytest.raises(spice.SpiceError, match="fewer"):
        blocks.last_delays(sources, outputs[:1], 2)


def test_step_pair_refuses_steps_that_do_not_meet():
    rise = np.array([0.68, 0.9, 1.2])
    fall = np.array([1.2, 0.9, 0.68])
    assert blocks.step_pair("read", 5e-12, rise, fall)["read_dt"] == 5e-12
    with pytest.raises(spice.SpiceError, match="read steps"):
        blocks.step_pair("read", 5e-12, rise, fall + 0.01)


TRIPS = (2.4e-3, -2.3e-3)


def level_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_stair_alternates_sign_and_falls_in_level():
    levels = blocks.overdrive_levels()
    assert levels[0] == blocks.LEVEL_TOP
    assert levels[3] == pytest.approx(levels[0] / 2)
    top, second, third = levels[:3]
    points, cycles = blocks.stair_points(levels[:3], TRIPS, 0, 0.2e-9)
    assert cycles == 7
    rises = [level_at(points, 0.2e-9 + cycle * blocks.CLOCK) for cycle in range(cycles)]
    falls = [level_at(points, 0.7e-9 + cycle * blocks.CLOCK) for cycle in range(cycles)]
    overdrive = np.array([top, -top, top, -second, third, -top, top])
    assert rises == pytest.approx(TRIPS[0] + overdrive)
    assert falls == pytest.approx(TRIPS[1] + overdrive)


@pytest.mark.parametrize("own, phase", [(0, 0.236e-9), (1, 0.745e-9), (1, 0.24e-9), (0, 0.95e-9), (1, 0.0)])
def test_stair_centres_each_bit_on_its_own_edge(own, phase):
    levels = blocks.overdrive_levels()[:3]
    points, cycles = blocks.stair_points(levels, TRIPS, own, phase)
    overdrive = np.array([1, -1, 1, -1, 1, -1, 1]) * np.array([levels[0]] * 2 + list(levels) + [levels[0]] * 2)
    for cycle in range(cycles):
        decision = phase + cycle * blocks.CLOCK
        own_bit = TRIPS[own] + overdrive[cycle]
        for moved in (-0.23e-9, 0.0, 0.24e-9):
            assert level_at(points, decision + moved) == pytest.approx(own_bit)
        after = TRIPS[1] + overdrive[cycle] if own == 0 else TRIPS[0] + overdrive[min(cycle + 1, cycles - 1)]
        if own == 0 or cycle + 1 < cycles:
            assert level_at(points, decision + 0.5e-9) == pytest.approx(after)
    starts = np.array([time for time, _ in points[1::2]])
    decision = phase + 2 * blocks.CLOCK
    for edge in (decision - 0.25e-9, decision + 0.25e-9):
        assert np.min(np.abs(starts - edge)) < 1e-15
    assert np.all(np.diff([time for time, _ in points]) > 0)


def test_stair_refuses_a_phase_outside_the_period_or_a_third_slicer():
    levels = blocks.overdrive_levels()[:3]
    with pytest.raises(ValueError, match="phase"):
        blocks.stair_points(levels, TRIPS, 0, 1.2e-9)
    with pytest.raises(ValueError, match="phase"):
        blocks.stair_points(levels, TRIPS, 1, -0.1e-9)
    with pytest.raises(ValueError, match="neither"):
        blocks.stair_points(levels, TRIPS, 2, 0.2e-9)


# ------------------------------------------------------------------------------
# Slicer clocks
# ------------------------------------------------------------------------------

def test_clock_phase_of_the_settled_edge():
    rises = [0.26e-9, 1.236e-9, 2.236e-9]
    assert blockmeas.clock_phase(rises, 1e-9, 2e-12) == pytest.approx(0.236e-9)
    assert blockmeas.clock_phase([0.745e-9, 1.745e-9], 1e-9, 2e-12) == pytest.approx(0.745e-9)
    assert blockmeas.clock_phase([3.5e-9, 5.5e-9], 2e-9, 2e-12) == pytest.approx(1.5e-9)


def test_clock_phase_refuses_a_missing_or_garbled_edge():
    with pytest.raises(ValueError, match="not one period"):
        blockmeas.clock_phase([0.236e-9, 2.236e-9], 1e-9, 2e-12)
    with pytest.raises(ValueError, match="not one period"):
        blockmeas.clock_phase([0.236e-9, 0.745e-9], 1e-9, 2e-12)
    with pytest.raises(ValueError, match="two or more"):
        blockmeas.clock_phase([0.236e-9], 1e-9, 2e-12)
    with pytest.raises(ValueError, match="rise"):
        blockmeas.clock_phase([1.236e-9, 0.236e-9], 1e-9, 2e-12)
    with pytest.raises(ValueError, match="NaN"):
        blockmeas.clock_phase([0.236e-9, np.nan], 1e-9, 2e-12)
    with pytest.raises(ValueError, match="positive"):
        blockmeas.clock_phase([0.236e-9, 1.236e-9], 0.0, 2e-12)


def clock_record(path, sclk_phase, sclkb_phase, missing=None):
    t = np.arange(0.0, 3.1e-9, 1e-12)
    lines = [" time v(sclk) v(sclkb)"]
    waves = []
    for phase in (sclk_phase, sclkb_phase):
        within = (t - phase) % 1e-9
        wave = np.where(within < 0.5e-9, 1.2, 0.0)
        if missing is not None and phase == missing:
            wave[(t > 1.6e-9) & (t < 2.3e-9)] = 0.0
        waves.append(wave)
    lines += [f" {a:.7e} {b:.7e} {c:.7e}" for a, b, c in zip(t, *waves)]
    path.write_text("\n".join(lines) + "\n")


def test_clock_phases_keep_each_clock_apart(tmp_path):
    path = tmp_path / "clocks.txt"
    clock_record(path, 0.236e-9, 0.745e-9)
    assert blocks.clock_phases(path, 1.2) == pytest.approx([0.236e-9, 0.745e-9], abs=2e-12)
    clock_record(path, 0.745e-9, 0.236e-9)
    assert blocks.clock_phases(path, 1.2) == pytest.approx([0.745e-9, 0.236e-9], abs=2e-12)
    clock_record(path, 0.236e-9, 0.24e-9)
    assert blocks.clock_phases(path, 1.2) == pytest.approx([0.236e-9, 0.24e-9], abs=2e-12)


def test_clock_phases_refuse_a_missing_edge(tmp_path):
    path = tmp_path / "clocks.txt"
    clock_record(path, 0.236e-9, 0.745e-9, missing=0.745e-9)
    with pytest.raises(spice.SpiceError, match="sclkb"):
        blocks.clock_phases(path, 1.2)
    path.write_text(" time v(sclk) v(sclkb)\n 0 0 1.2\n 1e-9 1.2 x\n 2e-9 0 1.2\n")
    with pytest.raises(ValueError, match="not a number"):
        blocks.clock_phases(path, 1.2)


def captured_wave(decision_bits, phase, cycles, period=1e-9, delay=100e-12):
    """Flop output that takes the decision of cycle k at the clock edge of
    cycle k + 1."""
    t = np.arange(0.0, cycles * period + 0.2e-9, 1e-12)
    clock = np.where(((t - phase) % period) < 0.5 * period, 1.2, 0.0)
    clock[t < phase] = 0.0
    captured = np.zeros_like(t)
    for cycle, bit in enumerate(decision_bits):
        captured[t >= phase + (cycle + 1) * period + delay] = 1.2 * bit
    return t, clock, captured


def test_resolved_levels_score_each_cycle_by_its_sign():
    cycles = 9
    right = [1, 0, 1, 0, 1, 0, 1, 0, 1]
    t, clock, captured = captured_wave(right, 0.745e-9, cycles)
    assert list(blocks.resolved_levels(t, clock, captured, 1.2, cycles)) == [True] * 5
    wrong = [1, 0, 1, 1, 1, 0, 1, 0, 1]
    t, clock, captured = captured_wave(wrong, 0.236e-9, cycles)
    assert list(blocks.resolved_levels(t, clock, captured, 1.2, cycles)) == [True, False, True, True, True]
    flipped = [0, 1, 0, 1, 0, 1, 0, 1, 0]
    t, clock, captured = captured_wave(flipped, 0.5e-9, cycles)
    assert not any(blocks.resolved_levels(t, clock, captured, 1.2, cycles))


def test_resolved_levels_refuse_a_missing_clock_edge():
    cycles = 9
    t, clock, captured = captured_wave([1, 0] * 4 + [1], 0.236e-9, cycles)
    clock[(t > 3e-9) & (t < 4e-9)] = 0.0
    with pytest.raises(spice.SpiceError, match="edges"):
        blocks.resolved_levels(t, clock, captured, 1.2, cycles)


# ------------------------------------------------------------------------------
# Receiver against trim code
# ------------------------------------------------------------------------------

LEVELS = 0.888 + 0.008 * np.arange(16) + 1e-4 * np.arange(16) ** 2


def cubic(levels):
    x = np.asarray(levels) - 0.95
    return 650e-12 + 600e-12 * x - 2e-9 * x ** 2 + 9e-9 * x ** 3


def test_trim_fit_recovers_a_cubic_at_every_code():
    runs = (0, 4, 8, 12, 15)
    table = blocks.trim_fit(LEVELS, runs, cubic(LEVELS[list(runs)]), 3)
    assert table.shape == (16,)
    assert table == pytest.approx(cubic(LEVELS), abs=1e-16)


def test_trim_fit_keeps_each_delay_on_its_own_code():
    runs = (0, 5, 10, 15)
    rising = 600e-12 + 5e-12 * np.array(runs)
    table = blocks.trim_fit(LEVELS, runs, rising, 1)
    assert table[15] - table[0] == pytest.approx(75e-12, rel=0.02)
    falling = blocks.trim_fit(LEVELS, runs, rising[::-1], 1)
    assert falling[15] - falling[0] == pytest.approx(-75e-12, rel=0.02)
    with pytest.raises(ValueError, match="rise strictly"):
        blocks.trim_fit(LEVELS, runs[::-1], rising, 1)


@pytest.mark.parametrize("levels, runs, delays, degree", [
    (LEVELS[::-1], (0, 4, 8, 12, 15), np.ones(5), 3),
    (np.r_[LEVELS[:15], np.nan], (0, 4, 8, 12, 15), np.ones(5), 3),
    (LEVELS, (0, 4, 8, 12, 16), np.ones(5), 3),
    (LEVELS, (0, 4, 4, 12, 15), np.ones(5), 3),
    (LEVELS, (0, 4, 8, 12, 15), np.ones(4), 3),
    (LEVELS, (0, 4, 8, 12, 15), np.r_[np.ones(4), np.nan], 3),
    (LEVELS, (0, 8, 15), np.ones(3), 3),
    (LEVELS, (), np.ones(0), 1),
])
def test_trim_fit_refuses_bad_input(levels, runs, delays, degree):
    with pytest.raises(ValueError):
        blocks.trim_fit(levels, runs, delays, degree)


def test_output_resistance_from_the_divider():
    unloaded = np.array([0.90, 0.95, 1.00])
    resistance = np.array([12e3, 40e3, 10e3])
    loaded = unloaded * 10e6 / (10e6 + resistance)
    assert blocks.output_resistance(loaded, unloaded, 10e6) == pytest.approx(resistance, rel=1e-9)
    assert blocks.output_resistance(loaded, unloaded, 5e6) == pytest.approx(resistance / 2, rel=1e-9)


def test_output_resistance_refuses_a_rise_or_bad_tables():
    unloaded = np.array([0.90, 0.95, 1.00])
    with pytest.raises(spice.SpiceError, match="did not lower"):
        blocks.output_resistance(unloaded + 1e-3, unloaded, 10e6)
    with pytest.raises(spice.SpiceError, match="did not lower"):
        blocks.output_resistance(unloaded, unloaded - 1e-3, 10e6)
    with pytest.raises(spice.SpiceError):
        blocks.output_resistance(unloaded[:2], unloaded, 10e6)
    with pytest.raises(spice.SpiceError):
        blocks.output_resistance(np.array([0.89, np.nan, 0.99]), unloaded, 10e6)
    with pytest.raises(spice.SpiceError):
        blocks.output_resistance(np.array([0.89, 0.0, 0.99]), unloaded, 10e6)
    with pytest.raises(spice.SpiceError):
        blocks.output_resistance(unloaded - 1e-3, unloaded, 0.0)


LADDER = """* netlist
.subckt other a vref_dqs
XCother vref_dqs 0 cap_cmim w=5u l=5u
.ends other
.subckt vref_ladder v0 en vref vref_dqs vddq vssq
XRdqs_0 ladder_bottom dqs_1 vssq rppd w=1u l=0.6u b=0 m=1
XMdqs_level3_0n dqs_select3_0 t3_b vref_dqs vssq sg13_lv_nmos w=1u l=0.13u
XCvref_up vref vddq cap_cmim w=54u l=54u
XCvref_dqs_up vref_dqs vddq cap_cmim w=24.3u
+ l=24.3u ; top plate to VDDQ
XCvref_dqs_down vref_dqs vssq cap_cmim w=9.6u l=9.6u
Cextra vssq vref_dqs 3f
.ends vref_ladder
"""


def test_ladder_decaps_take_the_ladder_capacitors_on_vref_dqs(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LADDER)
    assert blocks.ladder_decaps(path) == [
        "XCvref_dqs_up vref_dqs vddq cap_cmim w=24.3u l=24.3u",
        "XCvref_dqs_down vref_dqs 0 cap_cmim w=9.6u l=9.6u",
        "Cextra 0 vref_dqs 3f",
    ]


def test_ladder_decaps_refuse_an_inner_node_or_none(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LADDER.replace("XCvref_dqs_down vref_dqs vssq", "XCvref_dqs_down vref_dqs dqs_select3_0"))
    with pytest.raises(spice.SpiceError, match="inside the ladder"):
        blocks.ladder_decaps(path)
    path.write_text(LADDER.replace("vref_dqs vddq cap", "vref vddq cap").replace("vref_dqs vssq cap", "vref vssq cap")
                    .replace("Cextra vssq vref_dqs", "Cextra vssq vref"))
    with pytest.raises(spice.SpiceError, match="no capacitor"):
        blocks.ladder_decaps(path)
    path.write_text(LADDER.replace(".ends vref_ladder", ""))
    with pytest.raises(spice.SpiceError, match="no whole"):
        blocks.ladder_decaps(path)
    path.write_text(LADDER.replace("vref_ladder", "vref_ladder2"))
    with pytest.raises(spice.SpiceError, match="no whole"):
        blocks.ladder_decaps(path)


def receiver_record(path, rise_delay, fall_delay, drop=None):
    """dqs_rx following the receiver run's source edges with the given delays."""
    edges = blocks.receiver_edges()
    outputs = [edge + (rise_delay if k % 2 == 0 else fall_delay) for k, edge in enumerate(edges)]
    if drop is not None:
        del outputs[drop]
    t = np.arange(0.0, edges[-1] + blocks.RECEIVER_TAIL, 1e-12)
    v = np.zeros_like(t)
    for k, at in enumerate(outputs):
        step = 1.2 * np.clip((t - at) / 20e-12 + 0.5, 0.0, 1.0)
        v = v + (step if k % 2 == 0 else -step)
    lines = [" time v(dqs_rx)"] + [f" {a:.9e} {b:.7e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_receiver_table_reads_the_last_rise_and_fall(tmp_path):
    receiver_record(tmp_path / "receiver_0.txt", 640e-12, 700e-12)
    receiver_record(tmp_path / "receiver_8.txt", 670e-12, 665e-12)
    table = blocks.receiver_table(tmp_path, 1.2, (0, 8))
    assert table["rise"] == pytest.approx([640e-12, 670e-12], abs=0.05e-12)
    assert table["fall"] == pytest.approx([700e-12, 665e-12], abs=0.05e-12)


def test_receiver_table_refuses_a_missing_edge_or_run(tmp_path):
    receiver_record(tmp_path / "receiver_0.txt", 640e-12, 700e-12, drop=3)
    with pytest.raises(ValueError):
        blocks.receiver_table(tmp_path, 1.2, (0,))
    with pytest.raises(ValueError, match="no such file"):
        blocks.receiver_table(tmp_path, 1.2, (4,))


@pytest.fixture
def receiver_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LADDER)
    return {"vdd": 1.2, "vddq": 1.2, "header": "header.spice", "netlist": str(netlist)}


def test_short_receiver_deck_runs_each_code_on_its_own_level(receiver_corner):
    reference = {0: (0.888, 13.8e3), 8: (0.952, 11.6e3), 15: (1.008, 9.9e3)}
    deck = blocks.receiver_deck(receiver_corner, {"pu": 21, "pd": 20}, reference, {"vref_dqs": 0.888})
    assert "vref_ladder" not in deck and " delay_line" not in deck
    assert "Xline dqs_rx line_en line_p line_n vdd 0 delay_input" in deck
    assert "Vdqsref dqsref_s 0 DC 0.888" in deck and "Rdqsref dqsref_s vref_dqs 13800" in deck
    assert "XCvref_dqs_down vref_dqs 0 cap_cmim" in deck
    runs = deck.split(".control")[1]
    for trim, (level, ohm) in reference.items():
        block = runs.split(f"wrdata receiver_{trim}.txt")[0].rsplit("destroy all", 1)[-1]
        assert f"alter vdqsref dc = {level:g}" in block and f"alter rdqsref = {ohm:g}" in block
    assert runs.count("tran ") == 3


def test_full_receiver_deck_steps_every_trim_code(receiver_corner):
    deck = blocks.receiver_full_deck(receiver_corner, {"pu": 21, "pd": 20}, 40, {"vref_dqs": 0.888})
    assert "vref_ladder" in deck and " delay_line" in deck
    runs = deck.split(".control")[1]
    assert runs.count("tran ") == 16
    block = runs.split("wrdata receiver_11.txt")[0].rsplit("destroy all", 1)[-1]
    assert [line for line in block.splitlines() if line.startswith("alter")] == [
        "alter vt0 dc = 1.2", "alter vt1 dc = 1.2", "alter vt2 dc = 0", "alter vt3 dc = 1.2"]


def test_offset_deck_takes_its_search(receiver_corner):
    for search in (blocks.TRIAL_SEARCH, blocks.TRIAL_FULL):
        span, steps, stop = search
        deck = blocks.offset_deck(receiver_corner, search)
        assert deck.count(f"let const.low = {-span}") == 2 and deck.count(f"let const.high = {span}") == 2
        assert deck.count(f"while const.step < {steps}") == 2
        assert deck.count(f"tran 5p {stop:.6e}") == 2


def test_offset_deck_reads_each_slicer_while_it_holds(receiver_corner):
    deck = blocks.offset_deck(receiver_corner, blocks.TRIAL_SEARCH)
    rise = "vecmax(v(q_rise) * (time gt 2.8500e-09) * (time lt 2.9500e-09))"
    fall = "vecmax(v(q_fall) * (time gt 3.3500e-09) * (time lt 3.4500e-09))"
    assert deck.count(rise) == 1 and deck.count(fall) == 1
    assert deck.index(rise) < deck.index(fall)
    for search in (blocks.TRIAL_SEARCH, blocks.TRIAL_FULL):
        assert search[2] > blocks.HELD_READ[1] + blocks.CLOCK / 2


def test_offset_deck_loads_both_clocks_alike(receiver_corner):
    deck = blocks.offset_deck(receiver_corner, blocks.TRIAL_SEARCH)
    for clock in ("sclk", "sclkb"):
        pins = [line for line in deck.splitlines()
                if line.endswith("sg13g2_dfrbpq_1") and line.split()[2] == clock]
        assert len(pins) == 6
        assert f"C{clock} {clock} 0 12f" in deck and f"C{clock}_logic {clock} 0 8f" in deck


def test_short_search_ends_on_the_full_bracket():
    span, steps, _ = blocks.TRIAL_SEARCH
    full_span, full_steps, _ = blocks.TRIAL_FULL
    assert 2 * span / 2 ** steps == pytest.approx(2 * full_span / 2 ** full_steps)
    assert full_span / span == 2 ** (full_steps - steps)


# ------------------------------------------------------------------------------
# Strobe path with held references
# ------------------------------------------------------------------------------

LEVEL = """* level
.subckt level_rx in en out
+ ref vdd vss vddq vssq
Xline in en mid vdd vss delay_line  $ the line
Xbuf mid out vdd vss strobe_buffer
Xlad en ref vddq vssq vref_ladder
Cmid mid 0 8f
Cout out 0 12f
.ends level_rx
"""


def test_flattened_places_the_level_on_the_deck_nets():
    lines = blocks.flattened(LEVEL, "level_rx", ["dqs_rx", "rx_en", "sclk", "vref", "vdd", "0", "vddq", "0"],
                             "vref_ladder", "rx")
    assert lines == [
        "Xrx_line dqs_rx rx_en rx_mid vdd 0 delay_line",
        "Xrx_buf rx_mid sclk vdd 0 strobe_buffer",
        "Crx_mid rx_mid 0 8f",
        "Crx_out sclk 0 12f",
    ]


def test_flattened_refuses_a_missing_or_second_dropped_instance_or_bad_ports():
    ports = ["dqs_rx", "rx_en", "sclk", "vref", "vdd", "0", "vddq", "0"]
    with pytest.raises(spice.SpiceError, match="0 instances"):
        blocks.flattened(LEVEL.replace("vref_ladder", "vref_other"), "level_rx", ports, "vref_ladder", "rx")
    doubled = LEVEL.replace("Cmid", "Xlad2 en ref vddq vssq vref_ladder\nCmid")
    with pytest.raises(spice.SpiceError, match="2 instances"):
        blocks.flattened(doubled, "level_rx", ports, "vref_ladder", "rx")
    with pytest.raises(spice.SpiceError, match="ports"):
        blocks.flattened(LEVEL, "level_rx", ports[:-1], "vref_ladder", "rx")
    with pytest.raises(spice.SpiceError, match="no kind"):
        blocks.flattened(LEVEL.replace("Cout out 0 12f", "Bout out 0 V=1"), "level_rx", ports, "vref_ladder", "rx")


def test_ladder_decaps_of_the_dq_output(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LADDER)
    assert blocks.ladder_decaps(path, "vref") == ["XCvref_up vref vddq cap_cmim w=54u l=54u"]


def ladder_run():
    return {"vref_dq_v": 0.8 + 0.001 * np.arange(64), "vref_dq_ohm": 9e3 + 100.0 * np.arange(64),
            "vref_dqs_v": 0.9 + 0.002 * np.arange(16), "vref_dqs_ohm": 13e3 - 200.0 * np.arange(16)}


def test_short_path_deck_holds_each_reference_at_its_own_code(receiver_corner):
    deck = blocks.path_deck(receiver_corner, {"pu": 21, "pd": 20}, 7, 40, ladder_run())
    assert "vref_ladder" not in deck and " slice_rx" not in deck
    assert "Xrx_rxdly dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 rx_strobe vdd 0 delay_line" in deck
    assert "Xrx_strobe rx_strobe sclk sclkb vdd 0 strobe_buffer" in deck
    assert "Vdqref dqref_s 0 DC 0.84" in deck and "Rdqref dqref_s vref 13000" in deck
    assert "Vdqsref dqsref_s 0 DC 0.914" in deck and "Rdqsref dqsref_s vref_dqs 11600" in deck
    assert "XCvref_up vref vddq cap_cmim" in deck and "XCvref_dqs_down vref_dqs 0 cap_cmim" in deck
    assert "Vv0 " not in deck and "Vt0 " not in deck


def test_full_path_deck_keeps_the_level_whole(receiver_corner):
    deck = blocks.path_deck(receiver_corner, {"pu": 21, "pd": 20}, 7, 40, None)
    assert "Xrx dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en" in deck
    assert "Vdqref" not in deck and "Vt0 t0_s 0 DC 1.2" in deck and "Vt3 t3_s 0 DC 0" in deck


def test_path_decks_carry_the_capture_logic_on_both_clocks(receiver_corner):
    for ladder in (ladder_run(), None):
        deck = blocks.path_deck(receiver_corner, {"pu": 21, "pd": 20}, 7, 40, ladder)
        for clock in ("sclk", "sclkb"):
            pins = [line for line in deck.splitlines()
                    if line.endswith("sg13g2_dfrbpq_1") and line.split()[2] == clock]
            assert len(pins) == 6
            assert f"C{clock}_logic {clock} 0 8f" in deck


# ------------------------------------------------------------------------------
# Block runs on recorded waveforms
# ------------------------------------------------------------------------------
# spice.run is replaced by a writer of the record that the deck would leave, so
# that each run's own reading of its record is checked without ngspice.

def write_record(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def recorded(receiver_corner, monkeypatch):
    """The corner, and the records to hand back by file name in place of ngspice."""
    records = {}

    def fake_run(deck, folder, name):
        for file, columns in records.items():
            write_record(Path(folder) / file, columns)
        return ""

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    return receiver_corner, records


def wake_record(rises=(blocks.WAKE_AT,), final=0.9, tau=100e-9):
    t = np.arange(0.0, blocks.WAKE_AT + blocks.WAKE_WINDOW + 50e-9, 1e-9)
    en = np.zeros_like(t)
    for k, at in enumerate(rises):
        en = np.where(t >= at, 1.2 * ((k + 1) % 2), en)
    vref = np.where(t < blocks.WAKE_AT, 1.2, final + (1.2 - final) * np.exp(-(t - blocks.WAKE_AT) / tau))
    return {"time": t, "v(en)": en, "v(vref)": vref}


def test_vref_wake_settles_from_above_in_its_own_time(recorded, tmp_path):
    corner, records = recorded
    records["wake.txt"] = wake_record()
    found = blocks.vref_wake(corner, tmp_path, 35, 8, 0.9)
    fraction = found["vref_wake_frac"]
    assert found["vref_wake_dt"] == blocks.WAKE_DT
    assert fraction[0] == pytest.approx(4 / 3, rel=1e-6)
    assert fraction[20] == pytest.approx(1 + np.exp(-(20 * blocks.WAKE_DT - 0.5e-9) / 100e-9) / 3, rel=1e-4)
    assert fraction[-1] == 1.0


def test_vref_wake_refuses_a_second_enable_or_an_unsettled_reference(recorded, tmp_path):
    corner, records = recorded
    records["wake.txt"] = wake_record(rises=(blocks.WAKE_AT, 60e-9, 80e-9))
    with pytest.raises(spice.SpiceError, match="once"):
        blocks.vref_wake(corner, tmp_path, 35, 8, 0.9)
    records["wake.txt"] = wake_record(tau=1e-6)
    with pytest.raises(ValueError, match="settled"):
        blocks.vref_wake(corner, tmp_path, 35, 8, 0.9)


def write_step_record(toggles=(3.9e-9, 15.9e-9), low=0.3, high=0.9, lag=0.5e-9):
    """ser_q toggling at each time from low, and the far end's step after its
    first rise and last fall."""
    t = np.arange(0.0, 26.3e-9, 5e-12)
    ser_q = 1.2 * (np.searchsorted(toggles, t, side="right") % 2)
    up = np.clip(t - toggles[0] - lag, 0.0, None)
    down = np.clip(t - toggles[-1] - lag, 0.0, None)
    far = low + (high - low) * ((1 - np.exp(-up / TAU)) - (1 - np.exp(-down / TAU)))
    return {"time": t, "v(ser_q)": ser_q, "v(far)": far}


def test_write_steps_start_at_each_serializer_edge(recorded, tmp_path):
    corner, records = recorded
    records["write_step.txt"] = write_step_record()
    found = blocks.write_steps(corner, tmp_path, {"pu": 21, "pd": 20})
    rise, fall = found["write_rise_v"], found["write_fall_v"]
    assert found["write_dt"] == blocks.WRITE_DT and rise.size == fall.size == 2000
    assert rise[0] == pytest.approx(0.3, abs=1e-6) and rise[-1] == pytest.approx(0.9, abs=1e-6)
    assert fall[0] == pytest.approx(0.9, abs=1e-6) and fall[-1] == pytest.approx(0.3, abs=1e-6)
    # 1 ns after the crossing, 0.5 ns into the exponential
    assert rise[200] == pytest.approx(0.9 - 0.6 * np.exp(-0.5e-9 / TAU), abs=1e-3)
    assert fall[200] == pytest.approx(0.3 + 0.6 * np.exp(-0.5e-9 / TAU), abs=1e-3)


def test_write_steps_refuse_a_second_serializer_edge(recorded, tmp_path):
    corner, records = recorded
    records["write_step.txt"] = write_step_record((3.9e-9, 6.9e-9, 9.9e-9, 15.9e-9))
    with pytest.raises(spice.SpiceError, match="not one each"):
        blocks.write_steps(corner, tmp_path, {"pu": 21, "pd": 20})


def read_step_record(tau=TAU):
    """dq_in after the DRAM's edges at READ_EDGE and a window later, 0.5 ns
    of flight and then a single pole."""
    t = np.arange(0.0, blocks.READ_EDGE + 2 * blocks.READ_WINDOW, 5e-12)
    up = np.clip(t - blocks.READ_EDGE - 0.5e-9, 0.0, None)
    down = np.clip(t - blocks.READ_EDGE - blocks.READ_WINDOW - 0.5e-9, 0.0, None)
    return {"time": t, "v(dq_in)": 0.6 + 0.5 * (np.exp(-down / tau) - np.exp(-up / tau))}


def test_read_steps_start_at_each_dram_edge(recorded, tmp_path):
    corner, records = recorded
    records["read_step.txt"] = read_step_record()
    found = blocks.read_steps(corner, tmp_path, {"pu": 21, "pd": 20})
    rise, fall = found["read_rise_v"], found["read_fall_v"]
    assert rise.size == fall.size == 2000
    assert (rise[0], rise[-1], fall[0], fall[-1]) == pytest.approx((0.6, 1.1, 1.1, 0.6), abs=1e-6)
    assert rise[200] == pytest.approx(1.1 - 0.5 * np.exp(-0.5e-9 / TAU), abs=1e-3)
    assert fall[200] == pytest.approx(0.6 + 0.5 * np.exp(-0.5e-9 / TAU), abs=1e-3)


def test_read_steps_refuse_a_step_cut_off_before_it_settles(recorded, tmp_path):
    corner, records = recorded
    records["read_step.txt"] = read_step_record(tau=2e-9)
    with pytest.raises(ValueError, match="settled"):
        blocks.read_steps(corner, tmp_path, {"pu": 21, "pd": 20})


def ladder_record(count, ohm, drop=None):
    codes = np.arange(2.0 * count)
    unloaded = 0.3 + 0.01 * np.arange(count)
    levels = np.concatenate([unloaded, unloaded * blocks.LADDER_LOAD / (blocks.LADDER_LOAD + ohm)])
    keep = codes != drop
    return {"v-sweep": codes[keep], "v(vref)" if count == 64 else "v(vref_dqs)": levels[keep]}


def test_ladder_tables_split_each_sweep_into_levels_and_resistance(recorded, tmp_path):
    corner, records = recorded
    records["ladder_dq.txt"] = ladder_record(64, 12e3)
    records["ladder_dqs.txt"] = ladder_record(16, 9e3)
    tables = blocks.ladder_tables(corner, tmp_path)
    assert tables["vref_dq_v"] == pytest.approx(0.3 + 0.01 * np.arange(64))
    assert tables["vref_dqs_v"] == pytest.approx(0.3 + 0.01 * np.arange(16))
    assert tables["vref_dq_ohm"] == pytest.approx(np.full(64, 12e3), rel=1e-6)
    assert tables["vref_dqs_ohm"] == pytest.approx(np.full(16, 9e3), rel=1e-6)


def test_ladder_tables_refuse_a_missing_code(recorded, tmp_path):
    corner, records = recorded
    records["ladder_dq.txt"] = ladder_record(64, 12e3, drop=70)
    records["ladder_dqs.txt"] = ladder_record(16, 9e3)
    with pytest.raises(spice.SpiceError, match="codes"):
        blocks.ladder_tables(corner, tmp_path)


def toggled(t, times, low, high, ramp=20e-12):
    """A level that starts low and toggles at each time, each a linear ramp."""
    steps = [(-1) ** k * np.clip((t - time) / ramp + 0.5, 0.0, 1.0) for k, time in enumerate(sorted(times))]
    return low + (high - low) * np.sum(steps, axis=0)


def path_record(late=(), flight=0.3e-9):
    """The strobe path run: the receiver settles to 150 ps on rises and 170
    ps on falls from the second input edge of each kind after bias_en, and is
    40 ps slower on the edges in late and before that. sclk rises 0.9 ns and
    sclkb 0.95 ns after their source edges."""
    t = np.arange(0.0, blocks.BIAS_AT + blocks.BIAS_RUN, 1e-12)
    sources = np.array(blocks.dqs_edges(blocks.DQS_FIRST, blocks.BIAS_AT + blocks.BIAS_RUN - blocks.PATH_TAIL))
    inputs = sources + flight
    outputs = []
    for k, crossing in enumerate(inputs):
        settled = 150e-12 if k % 2 == 0 else 170e-12
        slow = crossing < 2.5e-9 or any(abs(crossing - edge) < 1e-12 for edge in late)
        outputs.append(crossing + settled + (40e-12 if slow else 0.0))
    sclkb = [edge + 0.95e-9 for edge in sources]
    return {
        "time": t,
        "v(rx_bias_en)": np.where(t >= blocks.BIAS_AT, 1.2, 0.0),
        "v(dqs_in)": toggled(t, inputs, 0.6, 1.2),
        "v(vref_dqs)": np.full(t.shape, 0.9),
        "v(dqs_rx)": toggled(t, outputs, 0.0, 1.2),
        "v(sclk)": toggled(t, [edge + 0.9e-9 for edge in sources], 0.0, 1.2),
        "v(sclkb)": toggled(t, sclkb, 1.2, 0.0),
    }


def test_strobe_path_delays_of_each_edge_and_the_bias_start(recorded, tmp_path):
    corner, records = recorded
    records["path.txt"] = path_record()
    found = blocks.strobe_path(corner, tmp_path, {"pu": 21, "pd": 20}, 8, 40)
    assert found["path_rise"] == pytest.approx(0.9e-9, abs=0.1e-12)
    assert found["path_fall"] == pytest.approx(0.95e-9, abs=0.1e-12)
    assert found["receiver_rise"] == pytest.approx(0.45e-9, abs=0.1e-12)
    assert found["receiver_fall"] == pytest.approx(0.47e-9, abs=0.1e-12)
    # the first input edge after 2.5 ns, a rise at 2.8 ns, is the first settled one
    assert found["rx_bias_start_s"] == pytest.approx(2.8e-9 - blocks.BIAS_AT, abs=1e-12)


def test_bias_start_follows_the_last_slow_edge(recorded, tmp_path):
    corner, records = recorded
    records["path.txt"] = path_record(late=[3.8e-9])
    found = blocks.strobe_path(corner, tmp_path, {"pu": 21, "pd": 20}, 8, 40)
    assert found["rx_bias_start_s"] == pytest.approx(4.3e-9 - blocks.BIAS_AT, abs=1e-12)


def test_strobe_path_refuses_a_missing_output_edge(recorded, tmp_path):
    corner, records = recorded
    wave = path_record()
    wave["v(dqs_rx)"] = np.where(wave["time"] > 6.0e-9, wave["v(dqs_rx)"][wave["time"].searchsorted(6.0e-9)],
                                 wave["v(dqs_rx)"])
    records["path.txt"] = wave
    with pytest.raises((spice.SpiceError, ValueError)):
        blocks.strobe_path(corner, tmp_path, {"pu": 21, "pd": 20}, 8, 40)


def slicer_runs(folder, fails):
    """The slicer's offset search and resolution runs: trips at +1.5 mV
    (rise) and -2.0 mV (fall), clocks at 0.236 and 0.745 ns, and each
    slicer wrong first at the level index given in fails."""
    trips = {"rise": 1.5e-3, "fall": -2.0e-3}
    cycles = blocks.WARM_CYCLES + blocks.LEVEL_STEPS + 2

    def run(deck, run_folder, name):
        if name == "slicer_offset":
            clock_record(Path(run_folder) / "clocks.txt", 0.236e-9, 0.745e-9)
            return "".join(f"trial {slicer} {trips[slicer] + step:.6e} {int(step > 0)}\n"
                           for slicer in trips for step in (-4e-5, 2e-5, -1e-5, 5e-5))
        slicer = name.rsplit("_", 1)[1]
        own = ("rise", "fall").index(slicer)
        bits = [1 - cycle % 2 for cycle in range(cycles)]
        bits[fails[own] + blocks.WARM_CYCLES] ^= 1
        t, clock, captured = captured_wave(bits, (0.236e-9, 0.745e-9)[own], cycles)
        clock_name = ("v(sclk)", "v(sclkb)")[own]
        write_record(Path(run_folder) / f"resolve_{slicer}.txt",
                     {"time": t, clock_name: clock, f"v(captured_{slicer})": captured})
        return ""
    return run


@pytest.mark.parametrize("fails", [(20, 15), (15, 20)])
def test_slicer_keeps_each_offset_and_the_smaller_resolved_pair(receiver_corner, tmp_path, monkeypatch, fails):
    monkeypatch.setattr(blocks.spice, "run", slicer_runs(tmp_path, fails))
    found = blocks.slicer(receiver_corner, tmp_path)
    # the tightest bracket of each search is 10 uV below and 20 uV above its trip
    assert found["slicer_offset_v"] == pytest.approx([1.505e-3, -1.995e-3], abs=1e-9)
    assert found["slicer_min_v"] == pytest.approx(blocks.overdrive_levels()[14])
