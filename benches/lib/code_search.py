# ==============================================================================
# code_search.py: codes from short block runs at one corner
# ==============================================================================

import lanemeas
import measure
import spice
import stimulus

CLOCK = 1e-9                   # ck1g
CLOCK_START = 100e-12
SLEW = (1, 0)                  # slew1 slew0
DRAM_VREF_SHARE = 0.75
STROBE_EDGE = 2e-9             # measured rise of the strobe run's clock

ROOT = spice.ROOT
BLOCKS = ["cells/serializer.spice", "cells/driver.spice"]
LEVELS = ["cells/slice_launch.spice", "cells/slice_tx.spice", "cells/slice_io.spice", "cells/slice_inputs.spice", "cells/slice_rx.spice"]
BENCH_MODELS = ["benches/channel.spice", "benches/dram.spice", "benches/package.spice"]
OPTIONS = "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"
FIRST_POINT = "noopiter gminsteps=0"   # straight to source stepping


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def preamble(corner, title, first_point=FIRST_POINT):
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {spice.kit_stdcells()}",
    ]
    lines += [f".include {ROOT / path}" for path in BLOCKS + LEVELS + BENCH_MODELS]
    lines += [f".option {OPTIONS} {first_point}".rstrip(), ""]
    return lines


def code_bits(prefix, value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {prefix}={value} outside {width} bits")
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width)]


# ------------------------------------------------------------------------------
# Segment codes
# ------------------------------------------------------------------------------

def segment_codes(corner, folder):
    """The code nearest 240 ohm on each side, from the segment DC sweep."""
    deck = (ROOT / "benches/segsweep.sp").read_text().splitlines()
    body = deck[1:]
    text = "\n".join(preamble(corner, "* segment sweep at the lane's corner") + body) + "\n"
    found = spice.measures(spice.run(text, folder, "segsweep"))
    try:
        return int(round(found["pu_code_240"])), int(round(found["pd_code_240"]))
    except KeyError as missing:
        raise spice.SpiceError(f"segment sweep printed no {missing}") from None


# ------------------------------------------------------------------------------
# Write strobe delay
# ------------------------------------------------------------------------------

def write_common(corner, codes, lines):
    vdd = corner["vdd"]
    lines += stimulus.static("oe", "oe", 1, vdd)
    lines += stimulus.static("odt", "odt", 0, vdd)
    lines += stimulus.static("s0", "s0", SLEW[1], vdd)
    lines += stimulus.static("s1", "s1", SLEW[0], vdd)
    for name, level in code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6):
        lines += stimulus.static(name, name, level, vdd)


def write_dq_phase(corner, folder, codes, ui, half_rate, run=spice.run):
    """Delay of DQ crossings at the DRAM after edges of the clock that DQS
    comes from (ck1g, or ck500 at half rate), modulo one UI. run starts the
    deck, as spice.run does."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    threshold = DRAM_VREF_SHARE * vddq
    reference = "ck500" if half_rate else "ck1g"
    lines = preamble(corner, f"* write DQ phase after {reference}")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    write_common(corner, codes, lines)
    lines += stimulus.clock("ck1g", "ck1g", CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck500", "ck500", 2 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck250", "ck250", 4 * CLOCK, CLOCK_START, vdd)
    for bit in range(8):
        lines += stimulus.static(f"d{bit}", f"d{bit}", (bit // (1 + half_rate) + 1) % 2, vdd)
    lines += [
        "Xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd 0 serializer",
        "Cq q 0 10f",
        "Xdrv q oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd 0 vddq 0 driver",
        "Xpad dq vddq 0 pad_esd",
        "Xch dq far channel",
        "Xdram far src dram_pin",
        f"Vsrc src 0 {vddq}",
        ".tran 2p 14n 0 25p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"linearize v({reference}) v(far)",
        f"wrdata dq_phase.txt v({reference}) v(far)",
        "quit",
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, "dq_phase")
    wave = measure.read_wrdata(folder / "dq_phase.txt")
    t = wave["time"]
    clock_edges = measure.crossings(t, wave[f"v({reference})"], 0.5 * vdd, "both")
    data_edges = measure.crossings(t, wave["v(far)"], threshold, "both")
    settled = 6e-9
    return lanemeas.phase_after(clock_edges[clock_edges > settled - ui], data_edges[data_edges > settled], ui)


def write_strobe_deck(corner, codes, delay_code, half_rate):
    vdd, vddq = corner["vdd"], corner["vddq"]
    threshold = DRAM_VREF_SHARE * vddq
    lines = preamble(corner, "* write strobe path delay")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    write_common(corner, codes, lines)
    setting = code_bits("tc", delay_code >> 3, 5) + code_bits("tf", delay_code & 7, 3)
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    lines += stimulus.static("txen", "tx_en", 1, vdd)
    lines += stimulus.logic("rst", "rst_n", [(0.2e-9, 1)], 0, vdd)

    # The strobe gate takes tx_en on a falling edge, so a first pulse opens it
    # and the second is measured.
    lines += stimulus.logic("ck", "ck", [(0.5e-9, 1), (1.0e-9, 0), (STROBE_EDGE, 1), (5.0e-9, 0)], 0, vdd)
    fast, slow = ("ck_off", "ck") if half_rate else ("ck", "ck_off")
    lines += stimulus.static("ck_off", "ck_off", 0, vdd) + stimulus.static("half", "half_rate", half_rate, vdd)
    lines += [
        "Cck ck 0 20f",
        f"Xstrobe {fast} {slow} half_rate rst_n tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd 0 tx_strobe",
        "Xdrv dqs_tx oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs vdd 0 vddq 0 driver",
        "Xpad dqs vddq 0 pad_esd",
        "Xch dqs far channel",
        "Xdram far src dram_pin",
        f"Vsrc src 0 {vddq}",
        ".tran 2p 8n 0 25p",
        f".meas tran ck_rise when v(ck)={0.5 * vdd} rise=2",
        f".meas tran far_rise when v(far)={threshold} rise=1 td={STROBE_EDGE:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_strobe_delay(corner, folder, codes, delay_code, half_rate, run=spice.run):
    log = run(write_strobe_deck(corner, codes, delay_code, half_rate), folder, f"wstrobe_{delay_code}")
    found = spice.measures(log)
    try:
        return found["far_rise"] - found["ck_rise"]
    except KeyError as missing:
        raise spice.SpiceError(f"write strobe run {delay_code} measured no {missing}") from None
