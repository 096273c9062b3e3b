# ==============================================================================
# blockmeas.py: step, delay, settling and search results of block runs
# ==============================================================================

import numpy as np

# Share of a record taken as its tail for the settled checks
TAIL = 0.1


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional, of equal length and hold two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    return t, v


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be a list of times")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} do not rise strictly")
    return times


def _grid(t, start, dt, count):
    if not (np.isfinite(start) and dt > 0 and int(count) == count and count >= 2):
        raise ValueError("a sample grid needs a finite start, a positive step and two samples or more")
    times = start + dt * np.arange(int(count))
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("the waveform does not cover the sample grid")
    return times


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def step_response(t, v, edge, dt, count, rising, settled):
    """count samples of v every dt from edge on.

    The step must move in its own direction (rising or falling) by more than
    ten times settled, and the tail of the record must stay within settled of
    its last sample, so a response cut off early never reaches the model.
    """
    t, v = _wave(t, v)
    if not settled > 0:
        raise ValueError("settled must be a positive voltage")
    samples = np.interp(_grid(t, edge, dt, count), t, v)
    swing = samples[-1] - samples[0]
    if (swing if rising else -swing) < 10 * settled:
        raise ValueError(f"the {'rising' if rising else 'falling'} step moves {swing:+.4g} V")
    tail = samples[-max(2, int(TAIL * len(samples))):]
    if np.max(np.abs(tail - samples[-1])) > settled:
        raise ValueError("the step has not settled within its record")
    return samples


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def paired_delays(sources, outputs):
    """Delay of the k-th output edge after the k-th source edge.

    Every source edge must have exactly one output edge, later than itself.
    """
    sources = _edges(sources, "source edges")
    outputs = _edges(outputs, "output edges")
    if sources.size == 0 or sources.size != outputs.size:
        raise ValueError(f"{outputs.size} output edges for {sources.size} source edges")
    delays = outputs - sources
    if np.any(delays <= 0):
        raise ValueError("an output edge comes before its source edge")
    return delays


def window_delays(inputs, outputs, most):
    """Delay of the first output edge within most after each input edge, NaN
    where none comes."""
    inputs = _edges(inputs, "input edges")
    outputs = _edges(outputs, "output edges")
    if not most > 0:
        raise ValueError("most must be positive")
    delays = np.full(inputs.size, np.nan)
    where = np.searchsorted(outputs, inputs, side="right")
    for index, (edge, after) in enumerate(zip(inputs, where)):
        if after < outputs.size and outputs[after] - edge <= most:
            delays[index] = outputs[after] - edge
    return delays


def first_valid(times, delays, final, tolerance):
    """Time of the first edge from which every delay lies within tolerance of
    final. Raises when the last edge is not valid."""
    times = _edges(times, "edge times")
    delays = np.asarray(delays, dtype=float)
    if delays.shape != times.shape or times.size == 0:
        raise ValueError("one delay for every edge is needed")
    if not (np.isfinite(final) and tolerance > 0):
        raise ValueError("final must be finite and tolerance positive")
    good = np.abs(delays - final) <= tolerance
    good &= np.isfinite(delays)
    if not good[-1]:
        raise ValueError("the last edge is not valid, so the run is too short")
    bad = np.flatnonzero(~good)
    return float(times[bad[-1] + 1] if bad.size else times[0])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_fraction(t, v, start, dt, count, settled):
    """v every dt from start on, as a fraction of its last sample.

    The tail of the record must stay within settled (a fraction) of the last
    sample.
    """
    t, v = _wave(t, v)
    if not settled > 0:
        raise ValueError("settled must be a positive fraction")
    samples = np.interp(_grid(t, start, dt, count), t, v)
    final = samples[-1]
    if not abs(final) > 0:
        raise ValueError("the final value is zero")
    fraction = samples / final
    tail = fraction[-max(2, int(TAIL * len(fraction))):]
    if np.max(np.abs(tail - 1)) > settled:
        raise ValueError("the waveform has not settled within its record")
    return fraction


# ------------------------------------------------------------------------------
# Slicer searches
# ------------------------------------------------------------------------------

def trip_point(trials):
    """Input where the decisions of (input, decision) trials change from 0
    to 1, the middle of the tightest bracket. Every 0 must lie below every 1."""
    trials = list(trials)
    zeros = [value for value, decision in trials if decision == 0]
    ones = [value for value, decision in trials if decision == 1]
    if len(zeros) + len(ones) != len(trials):
        raise ValueError("decisions must be 0 or 1")
    if not zeros or not ones:
        raise ValueError("the trials never bracket the trip point")
    values = zeros + ones
    if not np.all(np.isfinite(values)):
        raise ValueError("a trial input is not a number")
    if max(zeros) >= min(ones):
        raise ValueError("decisions do not rise with the input")
    return 0.5 * (max(zeros) + min(ones))


def clock_phase(rises, period, tolerance):
    """Time of the last rising edge within its period. The last two edges
    must lie one period apart within tolerance, so that a clock still
    settling from its start or missing an edge sets no phase."""
    rises = _edges(rises, "clock edges")
    if not (period > 0 and tolerance > 0):
        raise ValueError("period and tolerance must be positive")
    if rises.size < 2:
        raise ValueError(f"{rises.size} clock edges, where two or more are needed")
    spacing = rises[-1] - rises[-2]
    if abs(spacing - period) > tolerance:
        raise ValueError(f"the last two clock edges lie {spacing:.4g} s apart, not one period")
    return float(rises[-1] - period * np.floor(rises[-1] / period))


def flop_bits(t, q, decisions, captures, level, lead):
    """Bit that a capture flop holds for each decision edge: its output q
    read lead before the capture edge that follows the one taking the
    decision."""
    t, q = _wave(t, q)
    decisions = _edges(decisions, "decision edges")
    captures = _edges(captures, "capture edges")
    if not (lead > 0 and np.isfinite(level)):
        raise ValueError("lead must be positive and level finite")
    taking = np.searchsorted(captures, decisions, side="right")
    if np.any(taking + 1 >= captures.size):
        raise ValueError("a decision has no capture edge after the one that takes it")
    read = captures[taking + 1] - lead
    if np.any(read <= captures[taking]):
        raise ValueError("lead is longer than a capture period")
    return (np.interp(read, t, q) > level).astype(int)


def smallest_resolved(levels, resolved):
    """Smallest overdrive such that it and every larger one resolved."""
    levels = np.asarray(levels, dtype=float)
    resolved = np.asarray(resolved)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != resolved.shape:
        raise ValueError("one result for every level is needed")
    if not (np.all(np.isfinite(levels)) and np.all(levels > 0)):
        raise ValueError("levels must be positive numbers")
    if not np.all(np.isin(resolved, (0, 1, True, False))):
        raise ValueError("results must be true or false")
    order = np.argsort(-levels)
    passed = resolved[order].astype(bool)
    if not passed[0]:
        raise ValueError("the largest overdrive did not resolve")
    failed = np.flatnonzero(~passed)
    last = failed[0] - 1 if failed.size else passed.size - 1
    return float(levels[order][last])
