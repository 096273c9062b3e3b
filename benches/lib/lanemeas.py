# ==============================================================================
# lanemeas.py: lane-level timing, compare and code choice
# ==============================================================================

import numpy as np

import measure


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def pick_target(phase, ui, first, last, margin, most_offsets):
    """Smallest phase + k*ui (k = 0 .. most_offsets) inside [first+margin, last]."""
    if ui <= 0 or margin < 0:
        raise ValueError("ui must be positive and margin not negative")
    for offset in range(most_offsets + 1):
        target = phase + offset * ui
        if first + margin <= target <= last:
            return target, offset
    raise ValueError("no target with an allowed UI offset lies in the delay range")


# ------------------------------------------------------------------------------
# Timing against a known pattern
# ------------------------------------------------------------------------------

def arrival(t, v, vref, bits, launch, ui, longest, step):
    """Delay from launch to the centre of the data eye of v.

    For each trial delay d, every bit k is read at launch + d + (k + 1/2) ui and
    scored right or wrong against bits. The centre of the widest run of trial
    delays with the best score is returned, with that score.
    """
    t, v = measure._series(t, v)
    bits = measure._bit_array(bits, "bits")
    if bits.size < 8 or not (step > 0 and ui > 0 and longest > 0 and np.isfinite(launch)):
        raise ValueError("arrival needs 8 bits or more, positive steps and a finite launch")
    delays = np.arange(0.0, longest, step)
    centres = launch + (np.arange(len(bits)) + 0.5) * ui
    if centres[0] < t[0] or centres[-1] + longest > t[-1]:
        raise ValueError("waveform does not cover the pattern")
    scores = np.array([np.sum((np.interp(centres + d, t, v) > vref) == (bits == 1)) for d in delays])
    best = scores.max()
    good = scores == best
    start = length = run_start = run_length = 0
    for index, flag in enumerate(good):
        if flag:
            if run_length == 0:
                run_start = index
            run_length += 1
            if run_length > length:
                start, length = run_start, run_length
        else:
            run_length = 0
    centre = delays[start] + 0.5 * (length - 1) * step
    return centre, int(best)


def indexed_compare(times, received, start, ui, sent):
    """Compare decisions taken at times with the bit in flight at each time.

    start is when bit 0 begins at the decision point. Decisions outside bits
    0 .. len(sent)-1 are left out. A second decision inside one bit is a
    broken strobe, and every such decision counts as an error. Returns
    (errors, bits compared, first index).
    """
    times = np.asarray(times, dtype=float)
    received = np.asarray(received)
    sent = measure._bit_array(sent, "sent")
    if times.ndim != 1 or times.size != received.size:
        raise ValueError("times and decisions differ in length")
    if not (np.all(np.isfinite(times)) and np.isfinite(start) and ui > 0):
        raise ValueError("decision times and start must be finite and ui positive")
    if not np.all(np.isin(received, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    index = np.floor((times - start) / ui).astype(int)
    inside = (index >= 0) & (index < len(sent))
    if not np.any(inside):
        raise ValueError("no decision falls inside the pattern")
    taken = index[inside]
    compared = len(np.unique(taken))
    extra = len(taken) - compared
    errors = int(np.sum(received[inside] != sent[taken])) + extra
    return errors, compared, int(taken.min())


def phase_after(reference, events, ui):
    """Median delay of each event after the latest reference edge before it."""
    reference = np.sort(np.asarray(reference, dtype=float))
    events = np.asarray(events, dtype=float)
    if reference.size == 0 or events.size == 0:
        raise ValueError("phase_after needs edges on both sides")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(events)) and ui > 0):
        raise ValueError("edge times must be finite and ui positive")
    where = np.searchsorted(reference, events, side="right") - 1
    keep = where >= 0
    if not np.any(keep):
        raise ValueError("no event follows a reference edge")
    delays = events[keep] - reference[where[keep]]
    if np.any(delays >= 1.5 * ui):
        raise ValueError("reference edges are further apart than one UI")
    return float(np.median(delays))


# ------------------------------------------------------------------------------
# Read eye, model against transistors
# ------------------------------------------------------------------------------

def read_eye(t, above, bits, launch, ui, longest, step):
    """Eye of v(dq_in) - v(vref) over bits that leave the DRAM from launch.

    The bit slots start where arrival puts the eye centre, so the same call
    serves the transistor decks and the model's waveform. Returns the slot
    start, height (V), width (UI) and arrival score.
    """
    centre, score = arrival(t, above, 0.0, bits, launch, ui, longest, step)
    start = launch + centre
    eye = measure.eye(t, above, start, ui, bits, 0.0)
    return {"start": start, "height": eye["height"], "width_ui": eye["width_ui"], "score": score}


def error_pct(model, transistor):
    """Absolute difference of a model figure from the transistor figure, in
    percent of the transistor figure, which must be positive."""
    model, transistor = float(model), float(transistor)
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise ValueError("error_pct needs finite figures")
    if transistor <= 0:
        raise ValueError("the transistor eye is closed, so no error is defined")
    return 100.0 * abs(model - transistor) / transistor


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def supply_energy(t, volts, amps, t0, t1):
    """Energy into a circuit through one pin, v * i integrated from t0 to t1.

    amps is the current into the circuit at that pin.
    """
    t = np.asarray(t, dtype=float)
    power = np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("energy window outside the run")
    if not np.all(np.isfinite(power)):
        raise ValueError("power holds a non-number")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    values = np.interp(grid, t, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def best_lag(t, a, t_other, b, t0, t1, most, step):
    """Lag of b behind a (positive when b is late) that best matches them over
    [t0, t1], searched within plus and minus most."""
    t, a = measure._series(t, a)
    t_other, b = measure._series(t_other, b)
    if not (step > 0 and most >= 0 and np.isfinite(t0) and t0 < t1):
        raise ValueError("lag search needs a positive step and a window with t0 < t1")
    if t0 - most < max(t[0], t_other[0]) or t1 + most > min(t[-1], t_other[-1]):
        raise ValueError("lag window outside the waveforms")
    grid = np.arange(t0, t1, step)
    first = np.interp(grid, t, a)
    first = first - first.mean()
    if not np.any(first):
        raise ValueError("a is flat over the window")
    lags = np.arange(-most, most + step / 2, step)
    scores = []
    for lag in lags:
        second = np.interp(grid + lag, t_other, b)
        scores.append(np.dot(first, second - second.mean()))
    return float(lags[int(np.argmax(scores))])


# ------------------------------------------------------------------------------
# Capture flops behind the slicers
# ------------------------------------------------------------------------------

def flop_decisions(t, q, clk, level, t_start, t_stop, settle):
    """Decisions held by a capture flop, each with the clock edge that took it
    at the slicer.

    The flop takes the slicer's decision of edge k at edge k + 1, so the value
    read settle after edge k + 1 belongs to edge k, and the last edge in the
    window carries no decision. Returns (edge times, bits).
    """
    bits = measure.slicer_bits(t, q, clk, level, "rise", t_start, t_stop, settle)
    edges = measure.crossings(t, clk, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(bits) != len(edges):
        raise ValueError(f"{len(bits)} flop outputs for {len(edges)} clock edges")
    if len(edges) < 2:
        raise ValueError("a capture needs two clock edges in the window")
    return edges[:-1], bits[1:]


def capture_margins(t, d, clk, level, t_start, t_stop):
    """Smallest setup and hold of a flop's D against its clock rises.

    Each D change between two rises inside the window is timed to the rise
    after it (setup) and from the rise before it (hold). Returns (setup, hold)
    in seconds.
    """
    edges = measure.crossings(t, clk, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 2:
        raise ValueError("margins need two clock edges in the window")
    changes = measure.crossings(t, d, level, "both")
    changes = changes[(changes > edges[0]) & (changes < edges[-1])]
    if changes.size == 0:
        raise ValueError("D does not change between the clock edges")
    after = np.searchsorted(edges, changes, side="right")
    setup = edges[after] - changes
    hold = changes - edges[after - 1]
    return float(setup.min()), float(hold.min())


# ------------------------------------------------------------------------------
# Receiver gate
# ------------------------------------------------------------------------------

def gate_edges(t, clk, clkb, enable, level, end):
    """Slicer clock rises around the receiver gate's opening.

    The gate opens at enable's first rise. Rises of each clock from there to
    end are returned as times, with the count of rises on either clock before
    the opening and the clocks' levels at it.
    """
    t, clk, clkb, enable = measure._series(t, clk, clkb, enable)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not (np.isfinite(level) and np.isfinite(end)):
        raise ValueError("level and end must be finite")
    if enable[0] >= level:
        raise ValueError("the gate is open from the start")
    opened = measure.crossings(t, enable, level, "rise")
    if opened.size == 0 or opened[0] >= end:
        raise ValueError("the gate does not open before the end of the count")
    if end > t[-1]:
        raise ValueError("the count ends after the run")
    opening = float(opened[0])
    rises = {name: measure.crossings(t, wave, level, "rise") for name, wave in (("clk", clk), ("clkb", clkb))}
    closed = sum(int(np.count_nonzero(times < opening)) for times in rises.values())
    found = {name: times[(times >= opening) & (times <= end)] for name, times in rises.items()}
    at_opening = {name: float(measure.sample(t, wave, opening)[0]) for name, wave in (("clk", clk), ("clkb", clkb))}
    return {"opening": opening, "clk": found["clk"], "clkb": found["clkb"], "closed": closed,
            "clk_level": at_opening["clk"], "clkb_level": at_opening["clkb"]}


def check_dropped(edges, level):
    """Fails unless the clocks show exactly the edges rx_gear drops.

    Each phase drops its first edge: clk's as the gate opens on the high
    idle strobe, and clkb's at the preamble's first fall, which comes later.
    Nothing may rise while the gate is closed, and the gate must open with
    clk low and clkb high.
    """
    clk, clkb = len(edges["clk"]), len(edges["clkb"])
    if edges["closed"]:
        raise ValueError(f"{edges['closed']} slicer clock rises while the gate is closed")
    if not (edges["clk_level"] < level < edges["clkb_level"]):
        raise ValueError("the gate opens with sclk high or sclkb low")
    if (clk, clkb) != (1, 1):
        raise ValueError(f"{clk} sclk and {clkb} sclkb rises before the preamble toggle, "
                         "where rx_gear drops one of each")
    if not edges["clk"][0] < edges["clkb"][0]:
        raise ValueError("the sclkb rise comes before the sclk rise of the gate's opening")
    return clk, clkb
