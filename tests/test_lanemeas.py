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


@pytest.mark.parametrize("damage", ["nan", "bits", "launch"])
def test_arrival_refuses_garbled_input(damage):
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    t, v = square(bits, 2e-9, 0.3e-9)
    launch = 2e-9
    if damage == "nan":
        v[len(v) // 2] = np.nan
    elif damage == "bits":
        bits[3] = 2
    else:
        launch = np.nan
    with pytest.raises(ValueError):
        lanemeas.arrival(t, v, 0.9, bits, launch, UI, 1.5e-9, 5e-12)


def test_indexed_compare_rejects_bad_decisions():
    times = (np.arange(4) + 0.5) * UI
    with pytest.raises(ValueError):
        lanemeas.indexed_compare(times, [0, 1, 2, 0], 0.0, UI, [0, 1, 1, 0])
    with pytest.raises(ValueError):
        lanemeas.indexed_compare([9e-9, 9.2e-9], [0, 1], 0.0, UI, [0, 1])


@pytest.mark.parametrize("times, start, ui, sent", [
    ([0.25 * UI, np.nan, 2.5 * UI, 3.5 * UI], 0.0, UI, [0, 1, 1, 0]),
    ([0.5 * UI, 1.5 * UI, 2.5 * UI, 3.5 * UI], np.nan, UI, [0, 1, 1, 0]),
    ([0.5 * UI, 1.5 * UI, 2.5 * UI, 3.5 * UI], 0.0, 0.0, [0, 1, 1, 0]),
    ([0.5 * UI, 1.5 * UI, 2.5 * UI, 3.5 * UI], 0.0, UI, [0, 1, 2, 0]),
])
def test_indexed_compare_refuses_garbled_times_or_pattern(times, start, ui, sent):
    with pytest.raises(ValueError):
        lanemeas.indexed_compare(times, [0, 1, 1, 0], start, ui, sent)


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
    with pytest.raises(ValueError):
        lanemeas.phase_after(reference, np.append(reference + 0.3 * UI, np.nan), UI)
    with pytest.raises(ValueError):
        lanemeas.phase_after(reference, reference + 0.3 * UI, 0.0)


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


@pytest.mark.parametrize("damage", ["nan", "length", "step"])
def test_best_lag_refuses_garbled_input(damage):
    t = np.arange(0.0, 20e-9, 1e-12)
    bits = np.random.default_rng(7).integers(0, 2, 40)
    a = np.take(bits, np.minimum((t / UI).astype(int), 39)).astype(float)
    b, step = a.copy(), 1e-12
    if damage == "nan":
        b[5000] = np.nan
    elif damage == "length":
        b = b[:-10]
    else:
        step = 0.0
    with pytest.raises(ValueError):
        lanemeas.best_lag(t, a, t, b, 2e-9, 18e-9, 300e-12, step)


# ------------------------------------------------------------------------------
# Capture flops
# ------------------------------------------------------------------------------

PERIOD = 1e-9
STEP = 2e-12


def logic(t, changes, initial, rail=1.2, edge=20e-12):
    """Rail-to-rail wave that ramps to each (time, level) of changes."""
    v = np.full(t.shape, float(initial))
    for time, level in changes:
        v = np.where(t >= time + edge, level, np.where(t > time, v + (level - v) * (t - time) / edge, v))
    return rail * v


def strobe(t, first, count):
    rises = first + PERIOD * np.arange(count)
    changes = []
    for rise in rises:
        changes += [(rise - 10e-12, 1), (rise + 0.5 * PERIOD - 10e-12, 0)]
    return rises, logic(t, changes, 0)


def capture(decisions, resolve=0.3e-9, clock_to_q=0.15e-9, stages=1):
    """Slicer output, flop output and clock of a burst of decisions."""
    t = np.arange(0.0, 2e-9 + (len(decisions) + 3) * PERIOD, STEP)
    rises, clk = strobe(t, 1e-9, len(decisions) + 2)
    resolve = np.broadcast_to(resolve, len(decisions))
    slicer = logic(t, [(rise + delay, bit) for rise, delay, bit in zip(rises, resolve, decisions)], 0)
    flop = logic(t, [(rise + clock_to_q, bit) for rise, bit in zip(rises[stages:], decisions)], 0)
    return t, slicer, flop, clk, rises


DECISIONS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
SENT = np.array([1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 1, 0, 0, 0])


def read_burst(stages=1):
    """Both flops of a burst whose bit k is decided at 1 ns + k UI, with the
    rise flop on the even bits and the fall flop on the odd bits."""
    t = np.arange(0.0, 2e-9 + (len(SENT) // 2 + 3) * PERIOD, STEP)
    waves = {}
    for name, first, bits in (("rise", 1e-9, SENT[0::2]), ("fall", 1e-9 + UI, SENT[1::2])):
        rises, clk = strobe(t, first, len(bits) + 2)
        flop = logic(t, [(rise + 0.15e-9, bit) for rise, bit in zip(rises[stages:], bits)], 0)
        waves[name] = (flop, clk)
    return t, waves


def compare_burst(t, pairs):
    times, decisions = [], []
    for flop, clk in pairs:
        edges, bits = lanemeas.flop_decisions(t, flop, clk, 0.6, 0.5e-9, t[-1] - 0.8e-9, 0.6e-9)
        times += list(edges)
        decisions += list(bits)
    return lanemeas.indexed_compare(times, decisions, 1e-9 - 0.25 * UI, UI, SENT)


def test_flop_decisions_carry_previous_edge():
    t, _, flop, clk, rises = capture(DECISIONS)
    edges, bits = lanemeas.flop_decisions(t, flop, clk, 0.6, 0.5e-9, t[-1] - 0.8e-9, 0.6e-9)
    assert len(edges) == len(DECISIONS) + 1
    assert edges == pytest.approx(rises[:len(edges)], abs=3e-12)
    assert list(bits[:len(DECISIONS)]) == DECISIONS


def test_burst_compares_at_flops():
    t, waves = read_burst()
    assert compare_burst(t, [waves["rise"], waves["fall"]]) == (0, len(SENT), 0)


@pytest.mark.parametrize("stages", [0, 2])
def test_burst_catches_one_edge_shift(stages):
    t, waves = read_burst(stages)
    errors, _, _ = compare_burst(t, [waves["rise"], waves["fall"]])
    assert errors >= 4


def test_burst_catches_swapped_clocks():
    t, waves = read_burst()
    (rise, clk), (fall, clkb) = waves["rise"], waves["fall"]
    errors, _, _ = compare_burst(t, [(rise, clkb), (fall, clk)])
    assert errors >= 4


def test_flop_decisions_refuse_bad_outputs():
    t, _, flop, clk, _ = capture(DECISIONS)
    stuck = np.full(t.shape, 0.6)
    with pytest.raises(ValueError):
        lanemeas.flop_decisions(t, stuck, clk, 0.6, 0.5e-9, t[-1] - 0.8e-9, 0.6e-9)
    garbled = flop.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        lanemeas.flop_decisions(t, garbled, clk, 0.6, 0.5e-9, t[-1] - 0.8e-9, 0.6e-9)
    with pytest.raises(ValueError):
        lanemeas.flop_decisions(t, flop, clk, 0.6, 0.5e-9, 1.2e-9, 0.6e-9)


@pytest.mark.parametrize("slow", [1, 7])
def test_capture_margins_take_slowest_decision(slow):
    resolve = np.full(len(DECISIONS), 0.3e-9)
    resolve[slow] = 0.45e-9
    t, slicer, _, clk, _ = capture(DECISIONS, resolve=resolve)
    setup, hold = lanemeas.capture_margins(t, slicer, clk, 0.6, 0.5e-9, t[-1] - 0.8e-9)
    assert setup == pytest.approx(PERIOD - 0.45e-9 - 10e-12, abs=4e-12)
    assert hold == pytest.approx(0.3e-9 + 10e-12, abs=4e-12)


def test_capture_margins_need_a_change():
    t, _, _, clk, _ = capture(DECISIONS)
    with pytest.raises(ValueError):
        lanemeas.capture_margins(t, np.zeros(t.shape), clk, 0.6, 0.5e-9, t[-1] - 0.8e-9)


# ------------------------------------------------------------------------------
# Receiver gate edges
# ------------------------------------------------------------------------------

GATE_T = np.arange(0.0, 12e-9, 5e-12)


def ramp_wave(changes, initial, vdd=1.2):
    """A logic waveform with 20 ps ramps at each (time, level) change."""
    wave = np.full(GATE_T.size, initial * vdd)
    for time, level in changes:
        wave = np.where(GATE_T >= time, level * vdd, wave)
    return np.convolve(np.pad(wave, (2, 2), mode="edge"), np.ones(5) / 5, mode="valid")


def gate_case(clk=None, clkb=None, enable=None):
    """rx_en rises at 2 ns with DQS high: sclk rises at 2.6 ns, the preamble's
    fall gives sclkb at 4.5 ns and the toggle's rise sclk at 5.5 ns."""
    clk = ramp_wave(clk if clk is not None else [(2.6e-9, 1), (4.5e-9, 0), (5.5e-9, 1), (6.0e-9, 0)], 0)
    clkb = ramp_wave(clkb if clkb is not None else [(2.6e-9, 0), (4.5e-9, 1), (5.5e-9, 0), (6.0e-9, 1)], 1)
    enable = ramp_wave(enable if enable is not None else [(2e-9, 1)], 0)
    return GATE_T, clk, clkb, enable


def test_gate_shows_the_edges_rx_gear_drops():
    edges = lanemeas.gate_edges(*gate_case(), 0.6, 5.25e-9)
    assert edges["opening"] == pytest.approx(2e-9, abs=5e-12)
    assert edges["clk"] == pytest.approx([2.6e-9], abs=5e-12)
    assert edges["clkb"] == pytest.approx([4.5e-9], abs=5e-12)
    assert edges["closed"] == 0
    assert lanemeas.check_dropped(edges, 0.6) == (1, 1)


def test_swapped_clocks_fail():
    t, clk, clkb, enable = gate_case()
    with pytest.raises(ValueError, match="sclk high"):
        lanemeas.check_dropped(lanemeas.gate_edges(t, clkb, clk, enable, 0.6, 5.25e-9), 0.6)


def test_clkb_rise_ahead_of_the_opening_edge_fails():
    # both clocks start right, but clkb's dropped edge comes first
    case = gate_case(clk=[(4.5e-9, 1), (5.0e-9, 0)], clkb=[(2.6e-9, 0), (3.0e-9, 1)])
    with pytest.raises(ValueError, match="comes before"):
        lanemeas.check_dropped(lanemeas.gate_edges(*case, 0.6, 5.25e-9), 0.6)


@pytest.mark.parametrize("clk, clkb, counts", [
    # a glitch at the opening gives a second sclk rise
    ([(2.6e-9, 1), (2.8e-9, 0), (2.9e-9, 1), (4.5e-9, 0), (5.5e-9, 1)], None, "2 sclk and 1 sclkb"),
    # no edge at all, as when the gate opens inside the low preamble
    ([(5.5e-9, 1)], [(5.5e-9, 0)], "0 sclk and 0 sclkb"),
    # the preamble's fall lost
    ([(2.6e-9, 1), (5.5e-9, 1)], [(2.6e-9, 0), (6.0e-9, 1)], "1 sclk and 0 sclkb"),
])
def test_extra_or_missing_edge_fails(clk, clkb, counts):
    case = gate_case(clk=clk, clkb=clkb)
    with pytest.raises(ValueError, match=counts):
        lanemeas.check_dropped(lanemeas.gate_edges(*case, 0.6, 5.25e-9), 0.6)


def test_edge_while_closed_fails():
    case = gate_case(clk=[(1.0e-9, 1), (1.2e-9, 0), (2.6e-9, 1), (4.5e-9, 0), (5.5e-9, 1)])
    edges = lanemeas.gate_edges(*case, 0.6, 5.25e-9)
    assert edges["closed"] == 1
    with pytest.raises(ValueError, match="closed"):
        lanemeas.check_dropped(edges, 0.6)


def test_gate_count_ends_where_asked():
    # ending after the toggle's rise counts it as a third edge
    edges = lanemeas.gate_edges(*gate_case(), 0.6, 5.75e-9)
    assert len(edges["clk"]) == 2
    with pytest.raises(ValueError, match="2 sclk"):
        lanemeas.check_dropped(edges, 0.6)


@pytest.mark.parametrize("enable, end, reason", [
    ([], 5.25e-9, "does not open"),
    ([(6e-9, 1)], 5.25e-9, "does not open"),
    ([(0.0, 1)], 5.25e-9, "open from the start"),
    ([(2e-9, 1)], 20e-9, "after the run"),
])
def test_gate_without_an_opening_fails(enable, end, reason):
    case = gate_case(enable=enable)
    with pytest.raises(ValueError, match=reason):
        lanemeas.gate_edges(*case, 0.6, end)


def test_garbled_gate_waveform_fails():
    t, clk, clkb, enable = gate_case()
    clk = clk.copy()
    clk[100] = np.nan
    with pytest.raises(ValueError):
        lanemeas.gate_edges(t, clk, clkb, enable, 0.6, 5.25e-9)
    with pytest.raises(ValueError):
        lanemeas.gate_edges(t, clkb[:-1], clkb, enable, 0.6, 5.25e-9)
