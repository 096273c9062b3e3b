# ==============================================================================
# test_blocks.py: results of the model's block runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import blockmeas  # noqa: E402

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
