# ==============================================================================
# test_lanemeas.py: lane timing, compare and code choice
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import lanemeas  # noqa: E402

UI = 500e-12


def square(bits, launch, delay, ui=UI, step=5e-12, tail=3e-9):
    t = np.arange(0.0, launch + len(bits) * ui + tail, step)
    index = np.floor((t - launch - delay) / ui).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), np.take(bits, np.clip(index, 0, len(bits) - 1)), 1)
    return t, 0.6 + 0.6 * level


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def test_pick_target_takes_smallest_offset():
    assert lanemeas.pick_target(0.25, 0.5, 0.6, 2.0, 0.05, 2) == (0.75, 1)
    assert lanemeas.pick_target(0.25, 0.5, 0.1, 2.0, 0.05, 2) == (0.25, 0)
    with pytest.raises(ValueError):
        lanemeas.pick_target(0.25, 0.5, 0.6, 2.0, 0.05, 0)


# ------------------------------------------------------------------------------
# Arrival and compare
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.3e-9, 0.6e-9])
def test_arrival_finds_delay(delay):
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    t, v = square(bits, 2e-9, delay)
    centre, score = lanemeas.arrival(t, v, 0.9, bits, 2e-9, UI, 1.5e-9, 5e-12)
    assert centre == pytest.approx(delay, abs=10e-12)
    assert score == len(bits)


def test_arrival_needs_coverage():
    bits = [1, 0] * 8
    t, v = square(bits, 2e-9, 0.3e-9, tail=0.2e-9)
    with pytest.raises(ValueError):
        lanemeas.arrival(t, v, 0.9, bits, 2e-9, UI, 1.5e-9, 5e-12)


def test_indexed_compare_counts_and_first_bit():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    times = 1e-9 + (np.arange(-2, 10) + 0.5) * UI
    received = np.concatenate(([1, 1], sent, [0, 0]))
    assert lanemeas.indexed_compare(times, received, 1e-9, UI, sent) == (0, 8, 0)
    flipped = received.copy()
    flipped[5] ^= 1
    assert lanemeas.indexed_compare(times, flipped, 1e-9, UI, sent) == (1, 8, 0)
    errors, compared, first = lanemeas.indexed_compare(times[3:], received[3:], 1e-9, UI, sent)
    assert (errors, compared, first) == (0, 7, 1)
    late = lanemeas.indexed_compare(times, received, 1e-9 + UI, UI, sent)
    assert late[0] > 0


def test_indexed_compare_rejects_bad_decisions():
    times = (np.arange(4) + 0.5) * UI
    with pytest.raises(ValueError):
        lanemeas.indexed_compare(times, [0, 1, 2, 0], 0.0, UI, [0, 1, 1, 0])
    with pytest.raises(ValueError):
        lanemeas.indexed_compare([9e-9, 9.2e-9], [0, 1], 0.0, UI, [0, 1])


def test_indexed_compare_counts_a_second_decision_in_a_bit():
    sent = [0, 1, 1, 0]
    times = [0.25 * UI, 1.5 * UI, 1.7 * UI, 2.5 * UI, 3.5 * UI]
    assert lanemeas.indexed_compare(times, [0, 1, 1, 1, 0], 0.0, UI, sent) == (1, 4, 0)
    assert lanemeas.indexed_compare(times, [0, 1, 0, 1, 0], 0.0, UI, sent) == (2, 4, 0)


def test_phase_after_in_both_orders():
    reference = np.arange(10) * UI
    assert lanemeas.phase_after(reference, reference + 0.3 * UI, UI) == pytest.approx(0.3 * UI)
    assert lanemeas.phase_after(reference[::-1], reference + 0.7 * UI, UI) == pytest.approx(0.7 * UI)
    with pytest.raises(ValueError):
        lanemeas.phase_after([], [1.0], UI)


# ------------------------------------------------------------------------------
# Read eye and model error
# ------------------------------------------------------------------------------

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0]


def skewed(bits, launch, delay, level=0.2, ramp=60e-12, late=40e-12, step=1e-12):
    """NRZ of +-level with linear ramps, rising edges late against falling ones.
    Falling edges cross zero 30 ps after the boundary, rising ones 70 ps."""
    t = np.arange(0.0, launch + delay + len(bits) * UI + 3e-9, step)
    v = np.full_like(t, level if bits[0] else -level)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = launch + delay + k * UI + (late if bits[k] else 0.0)
            move = np.clip((t - edge) / ramp, 0.0, 1.0) * 2 * level
            v += move if bits[k] else -move
    return t, v


@pytest.mark.parametrize("delay", [0.4e-9, 1.1e-9])
def test_read_eye_known_height_width_start(delay):
    t, v = skewed(PATTERN, 2e-9, delay)
    eye = lanemeas.read_eye(t, v, PATTERN, 2e-9, UI, 2.5e-9, 2e-12)
    assert eye["height"] == pytest.approx(0.4, abs=2e-3)
    assert eye["width_ui"] == pytest.approx(460e-12 / UI, abs=0.011)
    assert eye["start"] == pytest.approx(2e-9 + delay + 50e-12, abs=5e-12)
    assert eye["score"] == len(PATTERN)


def test_read_eye_inverted_input_is_closed():
    t, v = skewed(PATTERN, 2e-9, 0.4e-9)
    assert lanemeas.read_eye(t, -v, PATTERN, 2e-9, UI, 2.5e-9, 2e-12)["height"] < 0


def test_read_eye_refuses_short_or_flat_input():
    t, v = skewed(PATTERN, 2e-9, 0.4e-9)
    with pytest.raises(ValueError):
        lanemeas.read_eye(t[: t.size // 2], v[: t.size // 2], PATTERN, 2e-9, UI, 2.5e-9, 2e-12)
    with pytest.raises(ValueError):
        lanemeas.read_eye(t, v, [1] * len(PATTERN), 2e-9, UI, 2.5e-9, 2e-12)


def test_error_pct_against_the_transistor_figure():
    assert lanemeas.error_pct(0.09, 0.10) == pytest.approx(10.0)
    assert lanemeas.error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert lanemeas.error_pct(0.10, 0.09) == pytest.approx(11.111, abs=1e-3)


@pytest.mark.parametrize("model, transistor", [(0.1, 0.0), (0.1, -0.05), (float("nan"), 0.1), (0.1, float("inf"))])
def test_error_pct_refuses_closed_or_garbled(model, transistor):
    with pytest.raises(ValueError):
        lanemeas.error_pct(model, transistor)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_supply_energy_known_and_sign():
    t = np.linspace(0.0, 10e-9, 1001)
    volts = np.full_like(t, 1.2)
    amps = np.where(t < 5e-9, 0.010, 0.020)
    assert lanemeas.supply_energy(t, volts, amps, 0.0, 4e-9) == pytest.approx(1.2 * 0.010 * 4e-9, rel=1e-6)
    assert lanemeas.supply_energy(t, volts, amps, 6e-9, 10e-9) == pytest.approx(1.2 * 0.020 * 4e-9, rel=1e-6)
    assert lanemeas.supply_energy(t, volts, -amps, 0.0, 4e-9) < 0
    with pytest.raises(ValueError):
        lanemeas.supply_energy(t, volts, amps, 0.0, 11e-9)


# ------------------------------------------------------------------------------
# Replay alignment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [40e-12, -70e-12])
def test_best_lag_sign_and_size(lag):
    t = np.arange(0.0, 20e-9, 1e-12)
    bits = np.random.default_rng(7).integers(0, 2, 40)
    a = np.take(bits, np.minimum((t / UI).astype(int), 39)).astype(float)
    b = np.take(bits, np.clip(((t - lag) / UI).astype(int), 0, 39)).astype(float)
    assert lanemeas.best_lag(t, a, t, b, 2e-9, 18e-9, 300e-12, 1e-12) == pytest.approx(lag, abs=2e-12)


def test_best_lag_refuses_short_or_flat():
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        lanemeas.best_lag(t, np.sin(t * 1e10), t, np.sin(t * 1e10), 0.1e-9, 9e-9, 300e-12, 1e-12)
    with pytest.raises(ValueError):
        lanemeas.best_lag(t, np.ones_like(t), t, np.ones_like(t), 1e-9, 9e-9, 300e-12, 1e-12)
