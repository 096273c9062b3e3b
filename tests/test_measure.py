# ==============================================================================
# test_measure.py: known-answer tests of the bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import measure  # noqa: E402

PS = 1e-12
UI = 500 * PS


def nrz(bits, ui, high, low, rise, start=0.0):
    """Piecewise-linear NRZ with linear edges of length rise at each boundary."""
    times, values = [start], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = start + k * ui
            times += [edge, edge + rise]
            values += [values[-1], high if bits[k] else low]
    times.append(start + len(bits) * ui)
    values.append(values[-1])
    grid = np.arange(start, start + len(bits) * ui + PS / 2, PS)
    return grid, np.interp(grid, times, values)


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_wrdata_columns_and_values():
    data = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(dq)", "v(dqs)", "i(vvddq)"]
    assert data["time"][-1] == pytest.approx(400 * PS)
    assert data["v(dq)"][3] == pytest.approx(0.9)
    assert data["v(dqs)"][2] == pytest.approx(0.6)
    assert data["i(vvddq)"][2] == pytest.approx(-0.02)


def test_wrdata_feeds_crossings():
    data = measure.read_wrdata(CASES / "wrdata_good.txt")
    fall = measure.crossings(data["time"], data["v(dqs)"], 0.9, "fall")
    rise = measure.crossings(data["time"], data["v(dqs)"], 0.9, "rise")
    assert fall == pytest.approx([150 * PS])
    assert rise == pytest.approx([350 * PS])


@pytest.mark.parametrize("name", [
    "no_such_file.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_ragged.txt",
    "wrdata_text.txt",
    "wrdata_backward.txt",
    "wrdata_nan.txt",
    "wrdata_two_scales.txt",
])
def test_wrdata_bad_inputs_raise(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


# ------------------------------------------------------------------------------
# crossings and sample
# ------------------------------------------------------------------------------

def test_crossings_ramp():
    t = np.linspace(0, 1e-9, 11)
    v = 1.2 * t / 1e-9
    assert measure.crossings(t, v, 0.3, "rise") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.3, "fall").size == 0
    assert measure.crossings(t, -v, -0.3, "fall") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.6, "both") == pytest.approx([0.5e-9])


def test_crossings_sine_edges():
    t = np.arange(0, 2e-9 + PS / 2, PS)
    v = np.sin(2 * np.pi * 1e9 * t)

    # sin = 0.5 at 1/12 of a period rising and 5/12 falling
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    both = measure.crossings(t, v, 0.5, "both")
    assert rise == pytest.approx(np.array([1, 13]) / 12 * 1e-9, abs=0.1 * PS)
    assert fall == pytest.approx(np.array([5, 17]) / 12 * 1e-9, abs=0.1 * PS)
    assert both == pytest.approx(np.array([1, 5, 13, 17]) / 12 * 1e-9, abs=0.1 * PS)


def test_crossings_square_wave_edges():
    t, v = nrz([0, 1, 1, 0, 1], UI, 1.2, 0.0, 100 * PS)
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([550 * PS, 2050 * PS])
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([1550 * PS])


@pytest.mark.parametrize("arguments", [
    ([0, 1, 2], [0, 1, 2], 0.5, "up"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 2], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 2], np.nan, "rise"),
    ([0], [0], 0.5, "rise"),
])
def test_crossings_bad_inputs_raise(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


def test_sample_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = 2 * t + 1
    assert measure.sample(t, v, [0.25, 1.5, 2.0]) == pytest.approx([1.5, 4.0, 5.0])


@pytest.mark.parametrize("times", [[-0.1], [2.1], [np.nan]])
def test_sample_outside_raises(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], times)


# ------------------------------------------------------------------------------
# prbs7 and align_compare
# ------------------------------------------------------------------------------

def test_prbs7_polynomial_and_period():
    bits = measure.prbs7(254)

    # Recurrence of x^7 + x^6 + 1, which x^7 + x + 1 fails
    k = np.arange(7, 254)
    assert np.array_equal(bits[k], bits[k - 6] ^ bits[k - 7])
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], s)) for s in range(1, 127))


def test_prbs7_first_bits_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert measure.prbs7(16).tolist() == expected


def test_prbs7_bad_seed_raises():
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=0x80)


@pytest.mark.parametrize("offset", [0, 37, 126])
def test_align_compare_offset_and_flips(offset):
    sent = measure.prbs7(127)
    received = np.roll(sent, -offset)[:100].copy()
    assert measure.align_compare(received, sent) == (0, offset)

    received[[5, 40, 77]] ^= 1
    assert measure.align_compare(received, sent) == (3, offset)


def test_align_compare_wraps_past_period():
    sent = measure.prbs7(127)
    received = measure.prbs7(127 + 200)[90:290]
    assert measure.align_compare(received, sent) == (0, 90)


def test_align_compare_inverted_is_all_errors():
    sent = measure.prbs7(127)
    errors, _ = measure.align_compare(1 - sent, sent)
    assert errors > 50


@pytest.mark.parametrize("received", [
    measure.prbs7(15),
    np.r_[measure.prbs7(30)[:29], 2],
    [],
])
def test_align_compare_bad_input_raises(received):
    with pytest.raises(ValueError):
        measure.align_compare(received, measure.prbs7(127))


# ------------------------------------------------------------------------------
# write_capture and slicer_bits
# ------------------------------------------------------------------------------

def test_write_capture_centre_aligned_strobe():
    bits = measure.prbs7(20)
    t, dq = nrz(bits, UI, 1.2, 0.6, 60 * PS)

    # DQS toggles every UI, delayed a quarter clock so it crosses 0.9 V at k UI + 280 ps
    grid, toggle = nrz([k % 2 for k in range(20)], UI, 1.2, 0.6, 60 * PS)
    dqs = np.interp(t - UI / 2, grid, toggle, left=0.6)

    times, captured = measure.write_capture(t, dq, dqs, 0.9, 400 * PS, 9.6e-9)
    assert captured.tolist() == bits[1:19].tolist()
    assert times[0] == pytest.approx(780 * PS, abs=0.1 * PS)
    assert np.diff(times) == pytest.approx(UI, abs=0.1 * PS)


def test_write_capture_uses_vref_for_strobe():
    t = np.arange(0, 400 * PS + PS / 2, PS)
    dq = np.full_like(t, 1.2)
    dqs = np.interp(t, [0, 100 * PS, 200 * PS], [0.6, 0.6, 1.2])

    # Ramp from 0.6 V to 1.2 V over 100 ps crosses 0.75 V at 125 ps
    times, captured = measure.write_capture(t, dq, dqs, 0.75, 0, 400 * PS)
    assert times == pytest.approx([125 * PS], abs=0.01 * PS)
    assert captured.tolist() == [1]


def test_write_capture_without_strobe_raises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.write_capture(t, np.full_like(t, 1.2), np.full_like(t, 1.2), 0.9, 0, 1e-9)


def slicer_waveforms(after_rise, after_fall, unresolved_rise=None):
    """1 GHz clock rising at 0.5 ns, q settling 40 to 60 ps after each edge."""
    period = 1e-9
    t = np.arange(0, len(after_rise) * period + PS / 2, PS)
    clk = 0.6 - 0.6 * np.sin(2 * np.pi * t / period)
    times, values = [0.0], [0.0]
    for k, (first, second) in enumerate(zip(after_rise, after_fall)):
        rise_level = 0.6 if k == unresolved_rise else 1.2 * first
        for edge, level in (((k + 0.5) * period, rise_level), ((k + 1) * period, 1.2 * second)):
            times += [edge + 40 * PS, edge + 60 * PS]
            values += [values[-1], level]
    times.append(t[-1] + period)
    values.append(values[-1])
    return t, np.interp(t, times, values), clk


def test_slicer_bits_rise_and_fall():
    after_rise = [1, 0, 0, 1, 1, 0]
    after_fall = [0, 0, 1, 1, 0, 1]
    t, q, clk = slicer_waveforms(after_rise, after_fall)

    rise = measure.crossings(t, clk, 0.6, "rise")
    assert rise[0] == pytest.approx(0.5e-9, abs=0.1 * PS)
    window = (0.25e-9, 5.75e-9)
    rising = measure.slicer_bits(t, q, clk, 0.6, "rise", *window, 100 * PS)
    falling = measure.slicer_bits(t, q, clk, 0.6, "fall", *window, 100 * PS)
    assert rising.tolist() == after_rise
    assert falling.tolist() == after_fall[:-1]


def test_slicer_bits_unresolved_raises():
    t, q, clk = slicer_waveforms([1, 0, 1], [0, 1, 0], unresolved_rise=1)
    window = (0.25e-9, 2.75e-9)
    assert measure.slicer_bits(t, q, clk, 0.6, "fall", *window, 100 * PS).tolist() == [0, 1]
    with pytest.raises(ValueError):
        measure.slicer_bits(t, q, clk, 0.6, "rise", *window, 100 * PS)


def test_slicer_bits_bad_inputs_raise():
    t, q, clk = slicer_waveforms([1, 0], [0, 1])
    with pytest.raises(ValueError):
        measure.slicer_bits(t, q, clk, 0.6, "both", 0.25e-9, 1.75e-9, 100 * PS)
    with pytest.raises(ValueError):
        measure.slicer_bits(t, q, clk, 0.6, "rise", 3e-9, 4e-9, 100 * PS)
    with pytest.raises(ValueError):
        measure.slicer_bits(t, q, clk, 0.6, "rise", 0.25e-9, 1.75e-9, 2e-9)


# ------------------------------------------------------------------------------
# eye
# ------------------------------------------------------------------------------

def half_sine_eye(bits, amplitude, t0):
    """Each bit a half sine of +amplitude (one) or -amplitude (zero)."""
    t = np.arange(0, t0 + len(bits) * UI + PS / 2, PS / 4)
    index = np.clip(((t - t0) // UI).astype(int), 0, len(bits) - 1)
    phase = (t - t0) / UI - index
    sign = 2 * np.asarray(bits)[index] - 1
    v = np.where(t >= t0, sign * amplitude * np.sin(np.pi * phase), 0.0)
    return t, v


def test_eye_half_sine_known_answer():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 200 * PS)

    # Opening 2 A sin(pi p), open above vref = A/2 for p in (1/6, 5/6)
    result = measure.eye(t, v, 200 * PS, UI, bits, 0.0)
    assert result["height"] == pytest.approx(0.30, abs=1e-3)
    assert result["phase"] == pytest.approx(0.5, abs=0.01)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.01)
    shifted = measure.eye(t, v, 200 * PS, UI, bits, 0.075)
    assert shifted["width_ui"] == pytest.approx(2 / 3, abs=0.01)
    assert shifted["height"] == pytest.approx(0.30, abs=1e-3)


def test_eye_width_is_widest_open_span():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)

    # One one-bit dips below vref from 0.4 to 0.5 UI, leaving spans of 0.4 and 0.5 UI
    first_one = int(np.argmax(bits))
    dip = (t >= (first_one + 0.4) * UI) & (t <= (first_one + 0.5) * UI)
    v[dip] = -0.01
    result = measure.eye(t, v, 0.0, UI, bits, 0.0)
    assert result["width_ui"] == pytest.approx(0.5, abs=0.01)
    assert result["phase"] > 0.5


def test_eye_labels_matter():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)
    inverted = measure.eye(t, v, 0.0, UI, 1 - bits, 0.0)
    assert inverted["height"] < 0
    assert inverted["width_ui"] == 0


def test_eye_pod_with_shortfall():
    bits = measure.prbs7(127)

    # Edges take 0.2 UI, and a bit after a change stops 30 mV short of its rail
    times, values = [0.0], [1.2 * bits[0] or 0.6]
    for k in range(1, len(bits)):
        target = 1.2 if bits[k] else 0.6
        if bits[k] != bits[k - 1]:
            target += -0.03 if bits[k] else 0.03
        times += [k * UI, (k + 0.2) * UI]
        values += [values[-1], target]
    times.append(len(bits) * UI)
    values.append(values[-1])
    t = np.arange(0, len(bits) * UI + PS / 2, PS)
    v = np.interp(t, times, values)

    # Worst one rises 0.6 to 1.17 V, so it passes 0.9 V at 0.3 / 2.85 UI
    result = measure.eye(t, v, 0.0, UI, bits, 0.9)
    assert result["height"] == pytest.approx(0.54, abs=1e-6)
    assert result["width_ui"] == pytest.approx(1 - 0.3 / 2.85, abs=0.01)
    assert result["phase"] >= 0.2


def test_eye_short_waveform_raises():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, UI, np.r_[bits, 1], 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, -UI, UI, bits, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, UI, np.ones(127, dtype=int), 0.0)
    for t0, vref in ((np.nan, 0.0), (0.0, np.nan)):
        with pytest.raises(ValueError):
            measure.eye(t, v, t0, UI, bits, vref)


def test_relative_eye_follows_the_reference():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)

    # 40 mV of rail noise on both the data and the reference
    noise = 0.04 * np.sin(2 * np.pi * t / (7.3 * UI))
    result = measure.relative_eye(t, 0.9 + v + noise, 0.9 + noise, 0.0, UI, bits)
    assert result["height"] == pytest.approx(0.30, abs=1e-3)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.01)
    fixed = measure.eye(t, 0.9 + v + noise, 0.0, UI, bits, 0.9)
    assert fixed["height"] < 0.25


def test_relative_eye_order_of_inputs():
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)
    reference = np.full_like(t, 0.9)
    assert measure.relative_eye(t, 0.9 + v, reference, 0.0, UI, bits)["height"] == pytest.approx(0.30, abs=1e-3)
    swapped = measure.relative_eye(t, reference, 0.9 + v, 0.0, UI, bits)
    assert swapped["height"] < 0
    assert swapped["width_ui"] == 0


@pytest.mark.parametrize("cut", ["short", "nan"])
def test_relative_eye_bad_reference_raises(cut):
    bits = measure.prbs7(127)
    t, v = half_sine_eye(bits, 0.15, 0.0)
    reference = np.full_like(t, 0.9)
    if cut == "short":
        reference = reference[:-1]
    else:
        reference[10] = np.nan
    with pytest.raises(ValueError):
        measure.relative_eye(t, v, reference, 0.0, UI, bits)


# ------------------------------------------------------------------------------
# high_times
# ------------------------------------------------------------------------------

def pulse_train(highs, period, rise=40 * PS, low=0.0, high=1.2):
    """Trapezoid pulses, one a period, each above mid-swing for its given time."""
    times, values = [0.0], [low]
    for k, width in enumerate(highs):
        start = (k + 0.25) * period
        times += [start, start + rise, start + width, start + width + rise]
        values += [low, high, high, low]
    times.append(len(highs) * period)
    values.append(low)
    t = np.arange(0.0, len(highs) * period, PS)
    return t, np.interp(t, times, values)


def test_high_times_known_duty():
    t, v = pulse_train([430 * PS] * 8, 1000 * PS)
    widths = measure.high_times(t, v, 0.9, 0.0, t[-1])
    assert len(widths) == 8
    assert np.allclose(widths, 410 * PS, atol=0.5 * PS)

    # At mid-swing each 40 ps edge is crossed half way
    assert np.allclose(measure.high_times(t, v, 0.6, 0.0, t[-1]), 430 * PS, atol=0.5 * PS)


@pytest.mark.parametrize("highs", [[400, 600, 400, 600], [600, 400, 600, 400]])
def test_high_times_unequal_both_orders(highs):
    t, v = pulse_train([width * PS for width in highs], 1000 * PS)
    widths = measure.high_times(t, v, 0.6, 0.0, t[-1])
    assert list(np.round(widths / PS)) == highs


def test_high_times_is_not_low_time():
    t, v = pulse_train([300 * PS] * 6, 1000 * PS)
    widths = measure.high_times(t, v, 0.6, 0.0, t[-1])
    assert np.allclose(widths, 300 * PS, atol=PS)


def test_high_times_window_keeps_whole_pulses():
    t, v = pulse_train([450 * PS] * 6, 1000 * PS)

    # The pulse that starts at 1.25 ns is cut by the window and left out
    widths = measure.high_times(t, v, 0.6, 1.5e-9, 4.0e-9)
    assert len(widths) == 2


@pytest.mark.parametrize("window", [(3e-9, 2e-9), (0.0, 0.2e-9)])
def test_high_times_bad_window_raises(window):
    t, v = pulse_train([450 * PS] * 4, 1000 * PS)
    with pytest.raises(ValueError):
        measure.high_times(t, v, 0.6, *window)


def test_high_times_flat_or_garbled_raises():
    t = np.arange(0.0, 4e-9, PS)
    with pytest.raises(ValueError):
        measure.high_times(t, np.full_like(t, 1.2), 0.6, 0.0, t[-1])
    v = np.where(t > 1e-9, 1.2, 0.0)
    v[5] = np.nan
    with pytest.raises(ValueError):
        measure.high_times(t, v, 0.6, 0.0, t[-1])


# ------------------------------------------------------------------------------
# energy, steps and worst
# ------------------------------------------------------------------------------

def test_energy_constant_and_ramp():
    t = np.linspace(0, 2e-9, 21)
    v = np.full_like(t, 1.2)
    assert measure.energy(t, np.full_like(t, 0.01), v, 0, 1e-9) == pytest.approx(12e-12)

    # Ramp current, window off the grid
    current = 0.02 * t / 2e-9
    expected = 1.2 * 0.02 / 2e-9 * (1.5e-9 ** 2 - 0.25e-9 ** 2) / 2
    assert measure.energy(t, current, v, 0.25e-9, 1.5e-9) == pytest.approx(expected, rel=1e-9)


def test_energy_sign_from_ngspice_current():
    data = measure.read_wrdata(CASES / "wrdata_good.txt")
    delivered = measure.energy(data["time"], -data["i(vvddq)"], np.full(5, 1.2), 0, 400 * PS)
    assert delivered == pytest.approx(1.2 * (0.01 + 0.015 + 0.02 + 0.015) * 100 * PS)


@pytest.mark.parametrize("window", [(-1e-9, 1e-9), (0, 3e-9), (1e-9, 1e-9)])
def test_energy_bad_window_raises(window):
    t = np.linspace(0, 2e-9, 21)
    with pytest.raises(ValueError):
        measure.energy(t, np.ones_like(t), np.ones_like(t), *window)


def test_steps_signed():
    assert measure.steps([0, 10, 25, 30]) == (5, 15)
    assert measure.steps([30, 25, 10, 0]) == (-15, -5)
    assert measure.steps([0, 10, 5, 20]) == (-5, 15)


@pytest.mark.parametrize("delays", [[], [1.0], [0, np.nan, 2]])
def test_steps_bad_input_raises(delays):
    with pytest.raises(ValueError):
        measure.steps(delays)


@pytest.mark.parametrize("key, values, expected", [
    ("max",    [1.0, 3.0],   3.0),
    ("max",    [3.0, 1.0],   3.0),
    ("min",    [1.0, 3.0],   1.0),
    ("min",    [3.0, 1.0],   1.0),
    ("absmax", [-5.0, 4.0], -5.0),
    ("absmax", [4.0, -5.0], -5.0),
    ("absmax", [5.0, -4.0],  5.0),
    ("absmax", [-4.0, 5.0],  5.0),
])
def test_worst_both_orders(key, values, expected):
    assert measure.worst(values, key) == expected


@pytest.mark.parametrize("values, key", [([], "max"), ([1.0, np.nan], "max"), ([1.0], "mean")])
def test_worst_bad_input_raises(values, key):
    with pytest.raises(ValueError):
        measure.worst(values, key)
