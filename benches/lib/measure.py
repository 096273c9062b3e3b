# ==============================================================================
# measure.py: waveform measurements for the benches
# ==============================================================================

from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")

# Eye phase grid, points per UI
EYE_POINTS = 200

# Slicer output band read as unresolved, fraction of the rail
UNRESOLVED_LOW  = 0.30
UNRESOLVED_HIGH = 0.70


def _series(*arrays):
    """Equal-length, finite, one-dimensional float arrays."""
    out = [np.asarray(a, dtype=float) for a in arrays]
    length = out[0].shape
    for a in out:
        if a.ndim != 1 or a.shape != length:
            raise ValueError("waveforms must be one-dimensional and of equal length")
        if not np.all(np.isfinite(a)):
            raise ValueError("waveform holds NaN or infinity")
    if length[0] < 2:
        raise ValueError("waveform needs at least two points")
    return out


def _bit_array(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if len(lines) < 3:
        raise ValueError(f"{path}: no header or fewer than two rows")

    names = lines[0][1]
    if len(set(names)) != len(names) or len(names) < 2:
        raise ValueError(f"{path}: repeated or missing vector names (wr_singlescale unset?)")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: {names[0]} is not monotonic")
    return {name: table[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _series(t, v)
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    # A point exactly on the level counts as above it
    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """v at the given times, linearly interpolated."""
    t, v = _series(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("sample time outside the waveform")
    return np.interp(times, t, v)


# ------------------------------------------------------------------------------
# PRBS7 and bit comparison
# ------------------------------------------------------------------------------

def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), each bit the new feedback bit."""
    if not 1 <= seed <= 0x7F:
        raise ValueError("seed must be a non-zero 7-bit value")
    if n < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = np.zeros(n, dtype=int)
    for k in range(n):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[k] = feedback
    return bits


def align_compare(received, sent):
    """Error count and offset of received within the periodic sequence sent."""
    received = _bit_array(received, "received")
    sent = _bit_array(sent, "sent")
    if received.size < 16:
        raise ValueError(f"only {received.size} bits received, at least 16 needed")

    period = sent.size
    positions = np.arange(received.size)
    errors = [np.count_nonzero(received != sent[(offset + positions) % period])
              for offset in range(period)]
    offset = int(np.argmin(errors))
    return int(errors[offset]), offset


# ------------------------------------------------------------------------------
# Bit captures
# ------------------------------------------------------------------------------

def write_capture(t, dq, dqs, vref, t_start, t_stop):
    """DRAM write capture: dq against vref at every dqs crossing of vref."""
    t, dq, dqs = _series(t, dq, dqs)
    edges = crossings(t, dqs - vref, 0.0, "both")
    times = edges[(edges >= t_start) & (edges <= t_stop)]
    if times.size == 0:
        raise ValueError("no dqs crossing inside the capture window")
    bits = (sample(t, dq - vref, times) > 0).astype(int)
    return times, bits


def slicer_bits(t, q, clk, level, edge, t_start, t_stop, settle):
    """Slicer output read settle seconds after each clk edge through level.

    The rail is taken as twice level. An output between 30 % and 70 % of it at
    the read time raises, because a metastable slicer must never count as a bit.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if not level > 0:
        raise ValueError("level must be positive")
    if not settle >= 0:
        raise ValueError("settle must not be negative")
    t, q, clk = _series(t, q, clk)
    edges = crossings(t, clk, level, edge)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size == 0:
        raise ValueError(f"no {edge} edge of clk inside the window")

    values = sample(t, q, edges + settle)
    rail = 2.0 * level
    unresolved = (values > UNRESOLVED_LOW * rail) & (values < UNRESOLVED_HIGH * rail)
    if np.any(unresolved):
        first = edges[np.argmax(unresolved)]
        raise ValueError(f"slicer output unresolved after the edge at {first:.4e} s")
    return (values > level).astype(int)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def eye(t, v, t0, ui, bits, vref):
    """Eye height, width in UI and best phase, with bits as the trace labels.

    Bit k spans t0 + k*ui to t0 + (k+1)*ui. Phases are taken at the centres of
    EYE_POINTS equal slots, so no point falls on a bit boundary.
    """
    t, v = _series(t, v)
    bits = _bit_array(bits, "bits")
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not (np.isfinite(t0) and np.isfinite(vref)):
        raise ValueError("t0 and vref must be finite")
    if bits.min() == bits.max():
        raise ValueError("bits need both ones and zeros")

    # Allow rounding at the ends, as a stop time of n*ui rarely prints exactly
    slack = 1e-6 * ui
    if t0 < t[0] - slack or t0 + bits.size * ui > t[-1] + slack:
        raise ValueError("waveform does not cover every bit")

    phases = (np.arange(EYE_POINTS) + 0.5) / EYE_POINTS
    times = t0 + (np.arange(bits.size)[:, None] + phases[None, :]) * ui
    traces = np.interp(times, t, v)
    lowest_one = traces[bits == 1].min(axis=0)
    highest_zero = traces[bits == 0].max(axis=0)

    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))

    # Longest run of open phases, no wrap across the bit boundary
    open_phase = (lowest_one > vref) & (highest_zero < vref)
    longest = run = 0
    for is_open in open_phase:
        run = run + 1 if is_open else 0
        longest = max(longest, run)

    return {
        "height":   float(opening[best]),
        "width_ui": longest / EYE_POINTS,
        "phase":    float(phases[best]),
    }


def relative_eye(t, v, reference, t0, ui, bits):
    """Eye of v - reference, for a reference node that moves with the rails."""
    t, v, reference = _series(t, v, reference)
    return eye(t, v - reference, t0, ui, bits, 0.0)


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def high_times(t, v, level, t_start, t_stop):
    """Time above level of every pulse that rises and falls inside the window."""
    t, v = _series(t, v)
    if not t_start < t_stop:
        raise ValueError("window must have t_start < t_stop")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    widths = []
    for rise in rises[(rises >= t_start) & (rises < t_stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= t_stop:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no whole pulse above level inside the window")
    return np.array(widths)


# ------------------------------------------------------------------------------
# Energy, steps and worst cases
# ------------------------------------------------------------------------------

def energy(t, i, v, t0, t1):
    """Joules from a supply over [t0, t1], trapezoidal.

    Sign: i flows out of the supply's positive terminal (minus ngspice's
    i(vsource)), so the result is positive when the supply delivers.
    """
    t, i, v = _series(t, i, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("energy window must lie inside the waveform, t0 < t1")
    power = v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([np.interp([t0], t, power), power[inside], np.interp([t1], t, power)])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def steps(delays):
    """Smallest and largest signed step between adjacent delays."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("steps need at least two delays")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN")
    difference = np.diff(delays)
    return float(difference.min()), float(difference.max())


def worst(values, key="max"):
    """The worst entry: largest, smallest, or largest in magnitude (sign kept)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst needs at least one value")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN")
    if key == "max":
        return float(values.max())
    if key == "min":
        return float(values.min())
    if key == "absmax":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"key must be max, min or absmax, not {key!r}")
