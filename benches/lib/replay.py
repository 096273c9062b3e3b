# ==============================================================================
# replay.py: lane current replay and pad push-out
# ==============================================================================

import numpy as np

import measure
import stimulus


class ReplayError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Recording
# ------------------------------------------------------------------------------

def record_lines(path, vectors):
    """Control lines that write vectors against time, read by measure.read_wrdata."""
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {path} " + " ".join(vectors),
    ]


def recorded(path, name):
    """Time and one vector of a wrdata file."""
    waves = measure.read_wrdata(path)
    if name not in waves:
        raise ReplayError(f"{path}: no vector {name}")
    return waves["time"], waves[name]


# ------------------------------------------------------------------------------
# Replay sources
# ------------------------------------------------------------------------------

def simplify(time, value, tolerance):
    """Indices of the fewest points whose straight segments stay within
    tolerance of every point (Ramer-Douglas-Peucker)."""
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) \
            * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def replay_source(name, node_from, node_to, time, current, factor, tolerance):
    """Piecewise-linear source of factor times current, flowing from node_from
    through the source into node_to (the ngspice sense of a current source).
    Points that lie within tolerance of a straight segment are left out."""
    if not factor > 0:
        raise ReplayError(f"{name}: factor {factor} must be positive")
    if not tolerance >= 0:
        raise ReplayError(f"{name}: tolerance {tolerance} must not be negative")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ReplayError(f"{name}: time and current must be equal and hold two points")

    # ngspice writes a breakpoint twice, and a PWL needs rising times
    rising = np.concatenate(([True], np.diff(time) > 0))
    time, current = time[rising], current[rising]

    # A full record slows the run several times over, and its femtosecond
    # steps just after zero stopped a run with timestep too small.
    kept = simplify(time, current, tolerance)
    points = list(zip(time[kept], factor * current[kept]))
    source = f"B{name} {node_from} {node_to} " + stimulus.pwl_value(points, quantity="I")
    return source.split("\n")


# ------------------------------------------------------------------------------
# Push-out
# ------------------------------------------------------------------------------

def edge_delays(time, source, source_level, pad, pad_level, after=0.0):
    """Delay from every source edge later than after to the next pad edge of
    the same sense, in the order of the source edges."""
    found = []
    for edge in ("rise", "fall"):
        starts = measure.crossings(time, source, source_level, edge)
        ends = measure.crossings(time, pad, pad_level, edge)
        for start in starts[starts >= after]:
            later = ends[ends > start]
            if later.size == 0:
                raise ReplayError(f"no pad {edge} after the input edge at {start:.4e} s")
            found.append((start, later[0] - start))
    if not found:
        raise ReplayError("no input edge")
    found.sort()
    return np.array([delay for _, delay in found])


def pushout(quiet, noisy):
    """Largest change of delay, edge by edge, between two runs of one pattern."""
    quiet = np.asarray(quiet, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    if quiet.size == 0 or quiet.shape != noisy.shape:
        raise ReplayError(f"edge counts differ: {quiet.size} and {noisy.size}")
    if not (np.all(np.isfinite(quiet)) and np.all(np.isfinite(noisy))):
        raise ReplayError("an edge delay is not a number")
    return float(np.max(np.abs(noisy - quiet)))
