# ==============================================================================
# delay_table.py: delay line table for the link model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, read_wrdata, steps as signed_steps  # noqa: E402
import spice                                # noqa: E402

COARSE = 32
FINE   = 8
CODES  = COARSE * FINE

# Runs
CLOCK     = 1e-9       # input period, as in the dly bench
LAUNCH    = 100e-12    # first rising source edge
RAMP      = 40e-12     # source edge
BIT_RAMP  = 20e-12     # code bit edge
HISTORY   = 1          # periods ahead of the first measured pair
FINE_LEAD = 0.27e-9    # fine change after a period start, plus the delay
LONGEST   = 4.5e-9     # stop of a run with no estimate

# Taps run on their own
FINE_TAPS   = (0, 30)     # all eight fine codes
DIRECT_TAPS = (1, 2, 15)  # fine code 0 only
ODD_SHIFT   = 15          # places the odd taps of the chain split

# Edge search and chain split
TOLERANCE    = CLOCK / 4  # largest error of an expected output crossing
INJECT_LIMIT = 0.6e-9     # input to x_tap, and x0 to the output
STAGE_LIMIT  = 0.3e-9     # one chain stage
ENTRY        = 4          # stages slowed by an injected edge
SAME         = 8          # stages to a typical one of the same parity

EDGE_NAMES = ("rise", "fall")


# ------------------------------------------------------------------------------
# Table from taps and fine span
# ------------------------------------------------------------------------------

def build_table(coarse, taps, fine):
    """256 delays from the 32 coarse delays at fine code 0 and the eight fine
    delays measured at each of the given taps."""
    coarse = np.asarray(coarse, dtype=float)
    fine = np.asarray(fine, dtype=float)
    taps = [int(tap) for tap in taps]
    if coarse.shape != (COARSE,):
        raise ValueError(f"need {COARSE} coarse delays, got shape {coarse.shape}")
    if fine.shape != (len(taps), FINE) or not taps:
        raise ValueError(f"need {FINE} fine delays at each of {len(taps)} taps, got shape {fine.shape}")
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))):
        raise ValueError("delays hold NaN or infinity")
    if np.any(coarse <= 0) or np.any(fine <= 0):
        raise ValueError("delays must be positive")
    if sorted(set(taps)) != taps or taps[0] < 0 or taps[-1] >= COARSE:
        raise ValueError(f"taps {taps} must rise strictly within 0..{COARSE - 1}")

    # The fine loads hang on two inverters behind x0, outside the chain, and
    # every tap brings them a falling x0 for a rising input. From tap 1 up, x0
    # comes through a pass mux and the span agrees to 0.3 ps at ss. Tap 0
    # drives x0 from its slower inject mux, which stretches the span by about
    # 5 %. Each tap therefore takes the span of the first measured tap at or
    # above it, and the last measured tap serves the taps above it.
    span = fine - fine[:, :1]
    owner = np.minimum(np.searchsorted(taps, np.arange(COARSE)), len(taps) - 1)
    table = coarse[:, None] + span[owner]
    return table.reshape(CODES)


def steps(table):
    """Smallest and largest step between adjacent codes, with the upper code
    of each: (smallest, code, largest, code)."""
    smallest, largest = signed_steps(table)
    difference = np.diff(np.asarray(table, dtype=float))
    return smallest, int(np.argmin(difference)) + 1, largest, int(np.argmax(difference)) + 1


def largest_difference(table, reference):
    """Signed difference (table less reference) of largest magnitude, and its code."""
    table = np.asarray(table, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if table.shape != (CODES,) or reference.shape != (CODES,):
        raise ValueError(f"both tables need {CODES} delays")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(reference))):
        raise ValueError("delays hold NaN or infinity")
    difference = table - reference
    code = int(np.argmax(np.abs(difference)))
    return float(difference[code]), code


# ------------------------------------------------------------------------------
# Edges in a run
# ------------------------------------------------------------------------------

def other(edge):
    return "fall" if edge == "rise" else "rise"


def first_after(times, start, within, what):
    later = times[(times > start) & (times <= start + within)]
    if later.size == 0:
        raise ValueError(f"no {what} crossing within {1e12 * within:.0f} ps of {start:.4g} s")
    return float(later[0])


def edge_delays(t, v_in, v_out, level, edge, launches, expected):
    """Delay of each input edge started at launches (s) to the output crossing
    of the same sense nearest its expected delay."""
    inputs = crossings(t, v_in, level, edge)
    outputs = crossings(t, v_out, level, edge)
    if outputs.size == 0:
        raise ValueError(f"no output {edge} crossing")
    launches = np.atleast_1d(np.asarray(launches, dtype=float))
    expected = np.broadcast_to(np.asarray(expected, dtype=float), launches.shape)
    delays = np.empty(launches.shape)
    for k, (launch, guess) in enumerate(zip(launches, expected)):
        start = first_after(inputs, launch, CLOCK / 2, f"input {edge}")
        target = start + guess
        nearest = outputs[np.argmin(np.abs(outputs - target))]
        if abs(nearest - target) > TOLERANCE:
            raise ValueError(f"output {edge} of the edge at {launch:.4g} s lies "
                             f"{1e12 * (nearest - target):.0f} ps from its expected time")
        delays[k] = nearest - start
    return delays


def follow(t, waves, level, edge, launch, tap):
    """Crossing times of one edge at the input, at x_tap down to x0, and at
    the output. A rising input gives a falling x0, and the sense alternates
    along the chain."""
    start = first_after(crossings(t, waves["v(in)"], level, edge), launch, CLOCK / 2, f"input {edge}")
    nodes = np.full(COARSE, np.nan)
    previous, within = start, INJECT_LIMIT
    for node in range(tap, -1, -1):
        sense = edge if node % 2 else other(edge)
        times = crossings(t, waves[f"v(xline.x{node})"], level, sense)
        nodes[node] = previous = first_after(times, previous, within, f"x{node} {sense}")
        within = STAGE_LIMIT
    end = first_after(crossings(t, waves["v(delayed)"], level, edge), previous, INJECT_LIMIT,
                      f"output {edge}")
    return start, nodes, end


def chain_taps(start, nodes, end, tap):
    """Delays at fine code 0 of every tap from 1 to tap that shares its parity,
    from one edge's crossing times at the input, x0..x31 and the output.

    An injected edge is slow, and the first stages below the tap carry that
    (about 38, 6 and 0.4 ps at ss). Each stage's excess is taken against the
    stage SAME below it, and a lower tap k gets the same excess on its own
    first stages, with the measured delay of every other stage."""
    nodes = np.asarray(nodes, dtype=float)
    if nodes.shape != (COARSE,) or not ENTRY + SAME <= tap < COARSE:
        raise ValueError(f"need {COARSE} node times and a tap in {ENTRY + SAME}..{COARSE - 1}")
    if not np.all(np.isfinite(nodes[:tap + 1])) or not (np.isfinite(start) and np.isfinite(end)):
        raise ValueError("crossing times hold NaN below the tap")
    times = np.concatenate([[start], nodes[tap::-1], [end]])
    if np.any(np.diff(times) <= 0):
        raise ValueError("crossing times must rise from the input down the chain to the output")

    stage = nodes[:tap] - nodes[1:tap + 1]
    excess = np.array([stage[tap - 1 - k] - stage[tap - 1 - k - SAME] for k in range(ENTRY)])
    typical = stage.copy()
    typical[tap - ENTRY:] -= excess[::-1]
    inject, tail = nodes[tap] - start, end - nodes[0]
    return {k: float(inject + typical[:k].sum() + excess[:min(ENTRY, k)].sum() + tail)
            for k in range(tap, 0, -2)}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pwl_rows(changes, width, high):
    """PWL points of each code bit, from (time, code) changes."""
    rows = []
    for bit in range(width):
        level = (changes[0][1] >> bit) & 1
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(time, level), (time + BIT_RAMP, new)]
                level = new
        rows.append(" ".join(f"{time:.6e} {high * value:.6g}" for time, value in points))
    return rows


def deck(corner, title, tap, fine_changes, stop, output, probes=()):
    vdd = corner["vdd"]
    saved = ["in", "delayed"] + list(probes)
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {spice.kit_stdcells()}",
        "",
        "* The direct operating point fails here, and the source stepping after",
        "* it took 13 s of a 20 s run at ss. Gmin stepping alone takes 1 s.",
        ".option noopiter",
        "",
        f"Vdd     vdd   0 {vdd}",
        f"Vedge   edge  0 pulse(0 {vdd} {LAUNCH:.6e} {RAMP:.6e} {RAMP:.6e} {CLOCK / 2 - RAMP:.6e} {CLOCK:.6e})",
        "Xdrive1 edge_n edge   vdd 0 sg13g2_inv_1",
        "Xdrive2 in     edge_n vdd 0 sg13g2_inv_2",
        f"Ven     en    0 {vdd}",
    ]
    lines += [f"Vc{bit}     c{bit}    0 {vdd * ((tap >> bit) & 1):.6g}" for bit in range(5)]
    lines += [f"Vf{bit}     f{bit}    0 pwl({row})" for bit, row in enumerate(pwl_rows(fine_changes, 3, vdd))]
    lines += [
        "",
        "Xline   in en c0 c1 c2 c3 c4 f0 f1 f2 delayed vdd 0 delay_line",
        "Xstrobe delayed clk clkb vdd 0 strobe_buffer",
        f"Vdata   data  0 {0.8 * vdd:.6g}",
        f"Vref    ref   0 {0.75 * vdd:.6g}",
        "Cwire   clk   0 6f",
        "Cwireb  clkb  0 6f",
        "Xslicer data ref clk clkb q_rise q_fall vdd 0 slicer_pair",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 10p {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {output} " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# One tap
# ------------------------------------------------------------------------------

# A run holds one tap from the operating point. Pair 0 is dropped, because
# the first edge out of a line at rest is about 20 ps slow at ss. Fine code f
# is measured on the falling edge of period 1 + f and the rising edge after
# it, and changes halfway between two edges at the fine stage.

def tap_plan(fine_codes, estimate):
    periods = [(HISTORY + code) * CLOCK for code in range(fine_codes)]
    changes = [(0.0, 0)] + [(periods[code] + FINE_LEAD + estimate, code) for code in range(1, fine_codes)]
    launches = {
        "fall": np.array([start + LAUNCH + CLOCK / 2 for start in periods]),
        "rise": np.array([start + LAUNCH + CLOCK for start in periods]),
    }
    stop = periods[-1] + LAUNCH + CLOCK + (estimate if estimate else LONGEST) + 0.4e-9
    return changes, launches, stop


def run_tap(corner, folder, tap, fine_codes, estimate, probes=False):
    """Delays of fine codes 0 to fine_codes - 1 at one tap, each edge, and
    the crossing times along the chain at fine code 0 when probed."""
    changes, launches, stop = tap_plan(fine_codes, estimate)
    names = [f"xline.x{node}" for node in range(tap, -1, -1)] if probes else []
    name = f"tap{tap}"
    spice.run(deck(corner, f"* delay line tap {tap}", tap, changes, stop, f"{name}.txt", names), folder, name)
    waves = read_wrdata(Path(folder) / f"{name}.txt")
    t, level = waves["time"], 0.5 * corner["vdd"]
    found = {}
    for edge in EDGE_NAMES:
        chain = follow(t, waves, level, edge, launches[edge][0], tap) if probes else None
        guess = chain[2] - chain[0] if chain else estimate
        found[edge] = edge_delays(t, waves["v(in)"], waves["v(delayed)"], level, edge, launches[edge], guess)
        found[f"{edge}_chain"] = chain
    return found


# ------------------------------------------------------------------------------
# Table at a corner
# ------------------------------------------------------------------------------

def measure_edges(corner, folder):
    """Table of each edge, {'rise': 256 delays, 'fall': 256 delays}, in s."""
    top = COARSE - 1
    odd = run_tap(corner, folder, top, 1, None, probes=True)
    chains = {edge: chain_taps(*odd[f"{edge}_chain"], top) for edge in EDGE_NAMES}

    # Only the fine changes need this, to fall between two edges
    known = sorted(chains["rise"])
    middle = [0.5 * (chains["rise"][k] + chains["fall"][k]) for k in known]
    slope, offset = np.polyfit(known, middle, 1)

    runs = {}
    for tap in sorted(FINE_TAPS, reverse=True):
        probed = tap == top - 1
        runs[tap] = run_tap(corner, folder, tap, FINE, float(offset + slope * tap), probes=probed)
        if probed:
            for edge in EDGE_NAMES:
                chains[edge].update(chain_taps(*runs[tap][f"{edge}_chain"], tap))

    for tap in DIRECT_TAPS:
        runs[tap] = run_tap(corner, folder, tap, 1, float(offset + slope * tap))

    # Against runs of the taps themselves, the split reads odd taps about
    # 1.5 ps long and even taps 0.5 ps long at ss, and the top two are exact.
    # The odd taps below the top are shifted onto a direct run in mid-line,
    # and the three lowest taps, where stage 0 is lighter, are run directly.
    table = {}
    for edge in EDGE_NAMES:
        coarse = np.zeros(COARSE)
        for tap, delay in chains[edge].items():
            coarse[tap] = delay
        coarse[1:top:2] += runs[ODD_SHIFT][edge][0] - coarse[ODD_SHIFT]
        for tap in FINE_TAPS + DIRECT_TAPS:
            coarse[tap] = runs[tap][edge][0]
        taps = sorted(FINE_TAPS)
        table[edge] = build_table(coarse, taps, [runs[tap][edge] for tap in taps])
    return table


def measure(corner, folder):
    """dly_s: the 256 delays of the line (s), mean of both edges, code = coarse * 8 + fine."""
    table = measure_edges(corner, folder)
    return 0.5 * (table["rise"] + table["fall"])
