#!/usr/bin/env python3
# ==============================================================================
# lane.py: PRBS7 write and read of the slice at one corner
# ==============================================================================
# The codes that the logic will find on the model (segment, Vref, DQS trim, RX
# and TX delay) are found here from short block runs at the same corner.

import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import dram        # noqa: E402
import lanemeas    # noqa: E402
import measure     # noqa: E402
import replay      # noqa: E402
import spice       # noqa: E402
import stimulus    # noqa: E402

UI = 500e-12
CLOCK = 2 * UI
WORD_PERIOD = 16 * UI
CLOCK_START = 100e-12
SLEW = (1, 0)                  # slew1 slew0
DRAM_VREF_SHARE = 0.75

WRITE_SKIP = 2
READ_BITS = 128
COMPARED = 127
HALVES = ("a", "b")
HALF_FIRST = (0, 64)           # first pattern bit of each half
HALF_BITS = (64, 63)           # pattern bits compared in each half

ROOT = spice.ROOT
LEVELS = ["cells/serializer.spice", "cells/driver.spice", "cells/slice.spice"]
BENCH_MODELS = ["benches/channel.spice", "benches/dram.spice", "benches/package.spice"]
TX_GEAR = ROOT / "build/tx_gear/tx_gear.spice"


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def preamble(corner, title, gear=False):
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {spice.kit_stdcells()}",
    ]
    lines += [f".include {ROOT / path}" for path in LEVELS + BENCH_MODELS]
    if gear:
        lines.append(f".include {TX_GEAR}")
    lines += [".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 noopiter gminsteps=0", ""]
    return lines


def supplies(corner):
    """Core supply ideal, VDDQ through the package, every slice rail metered."""
    return [
        f"Vvdd vdd 0 {corner['vdd']}",
        f"Vvddq vddq_board 0 {corner['vddq']}",
        "Xpkg vddq_board vssq_board vddq_die vssq_die package",
        "Vm_return    vssq_board  0           0",
        "Vm_vdd       vdd         vdd_sl      0",
        "Vm_vdd_dqs   vdd         vdd_dqs_sl  0",
        "Vm_vddq      vddq_die    vddq_sl     0",
        "Vm_vssq      vssq_sl     vssq_die    0",
        "Vm_vddq_dq   vddq_die    vddq_dq_sl  0",
        "Vm_vssq_dq   vssq_dq_sl  vssq_die    0",
        "Vm_vddq_dqs  vddq_die    vddq_dqs_sl 0",
        "Vm_vssq_dqs  vssq_dqs_sl vssq_die    0",
    ]


SLICE_PORTS = (
    "ck125 ck250 ck500 ck1g rst_n half_rate "
    + " ".join(f"word_{bit}" for bit in range(16))
    + " dq_oe dq_odt dqs_oe dqs_odt slew0 slew1 "
    + " ".join(f"pu{bit}" for bit in range(6)) + " " + " ".join(f"pd{bit}" for bit in range(6))
    + " tx_en " + " ".join(f"tc{bit}" for bit in range(5)) + " " + " ".join(f"tf{bit}" for bit in range(3))
    + " rx_en " + " ".join(f"rc{bit}" for bit in range(5)) + " " + " ".join(f"rf{bit}" for bit in range(3))
    + " " + " ".join(f"v{bit}" for bit in range(6)) + " " + " ".join(f"t{bit}" for bit in range(4))
    + " vref_en q_rise q_fall dq dqs"
).split()
SLICE_SUPPLIES = "vdd_sl 0 vddq_sl vssq_sl vddq_dq_sl vssq_dq_sl vdd_dqs_sl vddq_dqs_sl vssq_dqs_sl"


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
# Vref codes from read levels and the ladder table
# ------------------------------------------------------------------------------

def vref_codes(corner, folder, codes):
    """DQ Vref and DQS trim codes nearest the middle of the read levels."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* read levels and Vref ladder table")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    lines += stimulus.static("d", "d", 0, vdd)
    lines += stimulus.static("oe", "oe", 0, vdd)
    lines += stimulus.static("odt", "odt", 1, vdd)
    lines += stimulus.static("s0", "s0", SLEW[1], vdd)
    lines += stimulus.static("s1", "s1", SLEW[0], vdd)
    for name, level in code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6):
        lines += stimulus.static(name, name, level, vdd)
    lines += [
        "Xdrv d oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd 0 vddq 0 driver",
        "Xpad pad vddq 0 pad_esd",
        "Xch pad far channel",
        "Xdram far src dram_pin",
        f"Vsrc src 0 {vddq}",
    ]
    bits = [f"v{bit}" for bit in range(6)] + [f"t{bit}" for bit in range(4)]
    for name in bits:
        lines += stimulus.static(name, name, 0, vdd)
    lines += stimulus.static("en", "en", 1, vdd)
    lines += ["Xlad v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq 0 vref_ladder"]
    lines += [
        ".control",
        "let target = 0",
        "let lo = 0",
        "let hi = 0",
        "let mid = 0",
        "let rest = 0",
        "let level = 0",
        "op",
        "let const.target = v(pad) / 2",
        "echo level_high = $&v(pad)",
        "alter vsrc dc = 0",
        "op",
        "let const.target = const.target + v(pad) / 2",
        "echo level_low = $&v(pad)",
    ]
    lines += ladder_search("vv", 6, "vref", vdd) + ladder_search("vt", 4, "vref_dqs", vdd)
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "levels")
    found = spice.measures(log)
    high, low = found["level_high"], found["level_low"]
    middle = 0.5 * (high + low)
    result = {"high": high, "low": low}
    for output, key in (("vref", "vref"), ("vref_dqs", "trim")):
        table = lanemeas.ladder_points(log, output)
        code = min(table, key=lambda code: abs(table[code] - middle))
        result[key] = code
        result[f"{key}_v"] = table[code]
    return result


def ladder_search(source, width, output, vdd):
    """Control lines of a bisection over one ladder code, for a ladder that
    rises with code; every code visited is echoed as 'ladder OUTPUT CODE V'."""

    def apply(vector):
        lines = [f"let const.rest = {vector}"]
        for bit in range(width):
            lines += [
                "let const.level = const.rest - 2 * floor(const.rest / 2)",
                f"alter {source}{bit} dc = {vdd} * const.level",
                "let const.rest = floor(const.rest / 2)",
            ]
        return lines + ["op", f"echo ladder {output} $&{vector} $&v({output})"]

    lines = ["let const.lo = 0", f"let const.hi = {2 ** width - 1}"]
    lines += apply("const.lo") + apply("const.hi")
    lines += ["while const.hi - const.lo > 1", "let const.mid = floor((const.lo + const.hi) / 2)"]
    lines += apply("const.mid")
    lines += [f"if v({output}) < const.target", "let const.lo = const.mid", "else",
              "let const.hi = const.mid", "end", "end"]
    for bit in range(width):
        lines.append(f"alter {source}{bit} dc = 0")
    return lines


# ------------------------------------------------------------------------------
# Read strobe delay
# ------------------------------------------------------------------------------

def read_strobe_deck(corner, codes, delay_code):
    """One DQS rise and fall from the DRAM through the channel to the slicer clocks."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* read strobe path delay")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    lines += stimulus.static("d", "d", 0, vdd)
    lines += stimulus.static("oe", "oe", 0, vdd)
    lines += stimulus.static("odt", "odt", 1, vdd)
    lines += stimulus.static("s0", "s0", SLEW[1], vdd)
    lines += stimulus.static("s1", "s1", SLEW[0], vdd)
    setting = (code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6)
               + code_bits("v", codes["vref"], 6) + code_bits("t", codes["trim"], 4)
               + code_bits("rc", delay_code >> 3, 5) + code_bits("rf", delay_code & 7, 3))
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    lines += stimulus.static("ven", "ven", 1, vdd)
    lines += stimulus.logic("rxen", "rx_en", [(1.5e-9, 1)], 0, vdd)
    steps = [(0.5e-9, 0), (3.0e-9, 1), (8.0e-9, 0)]
    lines += [
        dram.pwl_source("dram_dqs", "src", steps, vddq),
        "Xdram far src dram_pin",
        "Xch dqs far channel",
        "Xdrv d oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs vdd 0 vddq 0 driver",
        "Xpad dqs vddq 0 pad_esd",
        "Rw dqs dqs_in 15",
        "Cw dqs_in 0 30f",
        "Xlad v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 ven vref vref_dqs vddq 0 vref_ladder",
        "Xrx dqs_in vref_dqs rx_en dqs_rx vdd 0 dqs_receiver",
        "Xdly dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 strobe vdd 0 delay_line",
        "Xbuf strobe sclk sclkb vdd 0 strobe_buffer",
        "Xsl vref vref sclk sclkb qr qf vdd 0 slicer_pair",
        ".tran 2p 14n 0 25p",
        f".meas tran pad_rise when v(dqs)={0.5 * (codes['high'] + codes['low'])} rise=1 td=2.5n",
        f".meas tran pad_fall when v(dqs)={0.5 * (codes['high'] + codes['low'])} fall=1 td=7.5n",
        f".meas tran clk_rise when v(sclk)={0.5 * vdd} rise=1 td=3.2n",
        f".meas tran clkb_rise when v(sclkb)={0.5 * vdd} rise=1 td=8.2n",
        f".meas tran far_fall when v(far)={0.5 * (codes['high'] + codes['low'])} fall=1 td=0.3n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_strobe_delay(corner, folder, codes, delay_code):
    log = spice.run(read_strobe_deck(corner, codes, delay_code), folder, f"strobe_{delay_code}")
    found = spice.measures(log)
    try:
        rise = found["clk_rise"] - found["pad_rise"]
        fall = found["clkb_rise"] - found["pad_fall"]
        channel = found["pad_rise"] - 3.0e-9
    except KeyError as missing:
        raise spice.SpiceError(f"strobe run {delay_code} measured no {missing}") from None
    return rise, fall, channel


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


def write_dq_phase(corner, folder, codes):
    """Delay of DQ crossings at the DRAM after ck1g edges, modulo one UI."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    threshold = DRAM_VREF_SHARE * vddq
    lines = preamble(corner, "* write DQ phase after ck1g")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    write_common(corner, codes, lines)
    lines += stimulus.clock("ck1g", "ck1g", CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck500", "ck500", 2 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck250", "ck250", 4 * CLOCK, CLOCK_START, vdd)
    for bit in range(8):
        lines += stimulus.static(f"d{bit}", f"d{bit}", (bit + 1) % 2, vdd)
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
        "linearize v(ck1g) v(far)",
        "wrdata dq_phase.txt v(ck1g) v(far)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", folder, "dq_phase")
    wave = measure.read_wrdata(folder / "dq_phase.txt")
    t = wave["time"]
    clock_edges = measure.crossings(t, wave["v(ck1g)"], 0.5 * vdd, "both")
    data_edges = measure.crossings(t, wave["v(far)"], threshold, "both")
    settled = 6e-9
    return lanemeas.phase_after(clock_edges[clock_edges > settled - UI], data_edges[data_edges > settled], UI)


def write_strobe_deck(corner, codes, delay_code):
    vdd, vddq = corner["vdd"], corner["vddq"]
    threshold = DRAM_VREF_SHARE * vddq
    lines = preamble(corner, "* write strobe path delay")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    write_common(corner, codes, lines)
    setting = code_bits("tc", delay_code >> 3, 5) + code_bits("tf", delay_code & 7, 3)
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    lines += stimulus.static("txen", "tx_en", 1, vdd)
    lines += stimulus.logic("ck", "ck", [(1.0e-9, 1), (4.0e-9, 0)], 0, vdd, )
    lines += [
        "Cck ck 0 20f",
        "Xdly ck tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd 0 delay_line",
        "Cdqs dqs_tx 0 10f",
        "Xdrv dqs_tx oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs vdd 0 vddq 0 driver",
        "Xpad dqs vddq 0 pad_esd",
        "Xch dqs far channel",
        "Xdram far src dram_pin",
        f"Vsrc src 0 {vddq}",
        ".tran 2p 7n 0 25p",
        f".meas tran ck_rise when v(ck)={0.5 * vdd} rise=1",
        f".meas tran far_rise when v(far)={threshold} rise=1 td=1n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_strobe_delay(corner, folder, codes, delay_code):
    log = spice.run(write_strobe_deck(corner, codes, delay_code), folder, f"wstrobe_{delay_code}")
    found = spice.measures(log)
    try:
        return found["far_rise"] - found["ck_rise"]
    except KeyError as missing:
        raise spice.SpiceError(f"write strobe run {delay_code} measured no {missing}") from None


# ------------------------------------------------------------------------------
# Lane runs
# ------------------------------------------------------------------------------
# The lane is simulated as write decks and read decks, run side by side, each
# with every block of the slice and the idle direction held idle. The 127-bit
# pattern goes in two bursts of 64 and 63 bits, each in its own deck, so that no
# deck runs longer than about half an hour of CPU. A short record run of the DQ
# transmit path gives the currents that the other eight lanes replay during
# each write.

WRITE_END = 56.5e-9
READ_FIRST_BIT = 6e-9
WORD_DELAY = 300e-12
GEAR_CLOCK_TO_D = 185e-12
REPLAY_TOLERANCE = 30e-6
SLICE_PROBES = ["i(vm_vdd)", "i(vm_vdd_dqs)", "i(vm_vddq)", "i(vm_vssq)", "i(vm_vddq_dq)",
                "i(vm_vssq_dq)", "i(vm_vddq_dqs)", "i(vm_vssq_dqs)", "i(vm_return)",
                "v(vdd)", "v(vddq_die)", "v(vssq_die)"]
WRITE_PROBES = ["v(dq_far)", "v(dqs_far)", "v(dram_dq_src)", "i(vdram_dq)", "v(dram_dqs_src)",
                "i(vdram_dqs)"] + SLICE_PROBES
READ_PROBES = ["v(dq)", "v(dqs)", "v(xslice.dq_in)", "v(xslice.sclk)", "v(xslice.sclkb)",
               "v(q_rise)", "v(q_fall)"]
RECORD_PROBES = ["i(vm_vddq_dq)", "i(vm_vssq_dq)"]


def write_words():
    return int(np.ceil(WRITE_END / WORD_PERIOD)) + 1


def clocks(vdd):
    lines = ["* bench clocks"]
    lines += stimulus.clock("ck1g", "ck1g", CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck500", "ck500", 2 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck250", "ck250", 4 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck125", "ck125", 8 * CLOCK, CLOCK_START, vdd)
    return lines


def pattern(first_bit, count):
    """count bits of the PRBS7 stream from first_bit on."""
    return measure.prbs7(first_bit + count)[first_bit:]


def words(vdd, active, first_bit):
    """The logic's 16-bit words, a PRBS7 stream from first_bit with word[0] first."""
    count = write_words()
    stream = pattern(first_bit, 16 * count)
    lines = ["* logic stand-in: words"]
    for bit in range(16):
        changes = [(CLOCK_START + WORD_DELAY + k * WORD_PERIOD, int(stream[16 * k + bit]))
                   for k in range(count)] if active else []
        lines += stimulus.logic(f"w{bit}", f"word_{bit}", changes, 0, vdd)
    lines += stimulus.logic("rst", "rst_n", [(6.0e-9, 1)] if active else [], 0, vdd)
    lines += stimulus.static("half", "half_rate", 0, vdd)
    return lines


def finish(lines, stop, probes, output):
    # Only the probes are kept: the deck has about 20,000 unknowns, and a full
    # save holds every one of them at every time point.
    lines += [
        ".save " + " ".join(probes),
        f".tran 2p {stop:.6e} 0 25p",
        ".control",
        "run",
        "rusage traniter tranpoints trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "linearize " + " ".join(probes),
        f"wrdata {output} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def byte_changes(stream, bit):
    """Changes of serializer input d[bit] as the gearbox presents bytes: the
    low byte of word k on the ck250 edge 4 ns after the clk125 edge that takes
    word k, the high byte 4 ns later, each after the gearbox's clock to d."""
    changes = []
    for index in range(len(stream) // 8):
        word, half = divmod(index, 2)
        edge = CLOCK_START + (word + 1) * WORD_PERIOD + (half + 1) * 4 * CLOCK
        changes.append((edge + GEAR_CLOCK_TO_D, int(stream[8 * index + bit])))
    return changes


def record_deck(corner, codes, stop, first_bit, output):
    """DQ serializer and driver alone, fed the gearbox's bytes, for this lane's
    die-side driver currents."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    stream = pattern(first_bit, 16 * write_words())
    lines = preamble(corner, "* hush-strobe lane: DQ driver current record")
    lines += supplies(corner) + clocks(vdd)
    lines += ["* gearbox stand-in: bytes"]
    for bit in range(8):
        lines += stimulus.logic(f"d{bit}", f"d_{bit}", byte_changes(stream, bit), 0, vdd)
    lines += ["* logic stand-in: modes and codes"]
    setting = (code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6)
               + [("oe", 1), ("odt", 0), ("slew0", SLEW[1]), ("slew1", SLEW[0])])
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    lines += [
        "Xser " + " ".join(f"d_{bit}" for bit in range(8)) + " ck250 ck500 ck1g ser_q vdd_sl 0 serializer",
        "Cserq ser_q 0 10f",
        "Xdrv ser_q oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd_sl 0"
        " vddq_dq_sl vssq_dq_sl driver",
        "Xpad dq vddq_sl vssq_sl pad_esd",
        "Xcap vddq_sl vssq_sl decap",
        "Xchdq dq dq_far channel",
        "Xdramdq dq_far dram_dq_src dram_pin",
        dram.odt_source("dram_dq", "dram_dq_src", vddq),
    ]
    return finish(lines, stop, RECORD_PROBES, output)


def slice_deck(corner, codes, timing, write, replays, stop, first_bit, output):
    """The whole slice in write or in read, the other direction idle."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    title = "write" if write else "read"
    lines = preamble(corner, f"* hush-strobe lane: PRBS7 {title}", gear=True)
    lines += supplies(corner) + clocks(vdd) + words(vdd, write, first_bit)
    lines += ["* logic stand-in: modes and codes"]
    setting = (code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6)
               + code_bits("v", codes["vref"], 6) + code_bits("t", codes["trim"], 4)
               + code_bits("rc", codes["rx_delay"] >> 3, 5) + code_bits("rf", codes["rx_delay"] & 7, 3)
               + code_bits("tc", codes["tx_delay"] >> 3, 5) + code_bits("tf", codes["tx_delay"] & 7, 3)
               + [("slew0", SLEW[1]), ("slew1", SLEW[0]), ("vref_en", 1),
                  ("dq_oe", write), ("dqs_oe", write), ("tx_en", write),
                  ("dq_odt", 1 - write), ("dqs_odt", 1 - write)])
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    if write:
        lines += stimulus.static("rxen", "rx_en", 0, vdd)
    else:
        lines += stimulus.logic("rxen", "rx_en", [(timing["rx_enable"], 1)], 0, vdd)

    lines += ["* slice"]
    lines += ["Xslice " + " ".join(SLICE_PORTS) + " " + SLICE_SUPPLIES + " slice"]

    lines += ["* channels and DRAM"]
    lines += [
        "Xchdq dq dq_far channel",
        "Xchdqs dqs dqs_far channel",
        "Xdramdq dq_far dram_dq_src dram_pin",
        "Xdramdqs dqs_far dram_dqs_src dram_pin",
    ]
    if write:
        lines += [dram.odt_source("dram_dq", "dram_dq_src", vddq),
                  dram.odt_source("dram_dqs", "dram_dqs_src", vddq)]
        lines += ["* other eight lanes of the byte"] + replays
        return finish(lines, stop, WRITE_PROBES, output)
    lines += [dram.read_sources(list(timing["read_bits"]), READ_FIRST_BIT, UI, vddq,
                                "dram_dq_src", "dram_dqs_src")]
    lines += ["* other eight lanes' decap"]
    lines += [f"Xdecap{lane} vddq_die vssq_die decap" for lane in range(1, 9)]
    return finish(lines, stop, READ_PROBES, output)


def replay_lines(record):
    """The other eight lanes: this lane's die-side VDDQ and VSSQ currents, eight
    times each from its own source, and a decap for each lane."""
    wave = measure.read_wrdata(record)
    t = np.append(wave["time"], wave["time"][-1] + 50e-12)
    vddq = np.append(wave["i(vm_vddq_dq)"], 0.0)
    vssq = np.append(wave["i(vm_vssq_dq)"], 0.0)
    lines = replay.replay_source("rep_vddq", "vddq_die", "0", t, vddq, 8, REPLAY_TOLERANCE)
    lines += replay.replay_source("rep_vssq", "0", "vssq_die", t, vssq, 8, REPLAY_TOLERANCE)
    lines += [f"Xdecap{lane} vddq_die vssq_die decap" for lane in range(1, 9)]
    return lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def find_rx_delay(corner, folder, codes):
    first = read_strobe_delay(corner, folder, codes, 0)
    last = read_strobe_delay(corner, folder, codes, 255)
    # A UI offset of more than two leaves bit 0 without a strobe edge (the
    # preamble has two), so a later window is taken only when no earlier one is
    # in range, and bits_read then shows the loss.
    try:
        target, offset = lanemeas.pick_target(UI / 2, UI, first[0], last[0], 10e-12, 2)
    except ValueError:
        target, offset = lanemeas.pick_target(UI / 2, UI, first[0], last[0], 10e-12, 4)
    code, delay = lanemeas.search_code(lambda code: read_strobe_delay(corner, folder, codes, code)[0], target)
    return code, delay, offset, first[2]


def find_tx_delay(corner, folder, codes):
    phase = write_dq_phase(corner, folder, codes)
    first = write_strobe_delay(corner, folder, codes, 0)
    last = write_strobe_delay(corner, folder, codes, 255)
    target, _ = lanemeas.pick_target((phase + UI / 2) % UI, UI, first, last, 10e-12, 8)
    code, _ = lanemeas.search_code(lambda code: write_strobe_delay(corner, folder, codes, code), target)
    return code


def write_chain(corner, folder, codes, timing, half):
    first_bit = HALF_FIRST[HALVES.index(half)]
    spice.run(record_deck(corner, codes, WRITE_END, first_bit, f"record_{half}.txt"), folder, f"record_{half}")
    replays = replay_lines(folder / f"record_{half}.txt")
    spice.run(slice_deck(corner, codes, timing, 1, replays, WRITE_END, first_bit, f"write_{half}.txt"),
              folder, f"write_{half}")


def write_results(corner, run, half, count):
    """Bits captured at the DRAM, energy and replay checks of one write deck."""
    vddq = corner["vddq"]
    wave = measure.read_wrdata(run / f"write_{half}.txt")
    t = wave["time"]
    _, captured = measure.write_capture(t, wave["v(dq_far)"], wave["v(dqs_far)"],
                                        DRAM_VREF_SHARE * vddq, 20e-9, WRITE_END)
    if len(captured) < WRITE_SKIP + count:
        raise spice.SpiceError(f"write {half}: only {len(captured)} bits captured at the DRAM")
    written = captured[WRITE_SKIP:WRITE_SKIP + count]
    errors, offset = measure.align_compare(written, measure.prbs7(127))

    # replay alignment: the recorded current against this lane's own
    record = measure.read_wrdata(run / f"record_{half}.txt")
    skew = lanemeas.best_lag(t, wave["i(vm_vssq_dq)"], record["time"], record["i(vm_vssq_dq)"],
                             20e-9, WRITE_END - 4e-9, 300e-12, 1e-12)
    if abs(skew) > 50e-12:
        raise spice.SpiceError(f"write {half}: replayed lanes are {1e12 * skew:.0f} ps out of phase")

    # write energy, with one eighth of DQS
    t0 = 22e-9
    t1 = t0 + count * UI

    def pin(volts, amps):
        return lanemeas.supply_energy(t, wave[volts], wave[amps], t0, t1)

    lane_energy = (pin("v(vdd)", "i(vm_vdd)") + pin("v(vddq_die)", "i(vm_vddq)")
                   + pin("v(vddq_die)", "i(vm_vddq_dq)")
                   - pin("v(vssq_die)", "i(vm_vssq)") - pin("v(vssq_die)", "i(vm_vssq_dq)")
                   - pin("v(dram_dq_src)", "i(vdram_dq)"))
    strobe_energy = (pin("v(vdd)", "i(vm_vdd_dqs)") + pin("v(vddq_die)", "i(vm_vddq_dqs)")
                     - pin("v(vssq_die)", "i(vm_vssq_dqs)") - pin("v(dram_dqs_src)", "i(vdram_dqs)"))

    # replay check: the package carries nine lanes' VSSQ current
    during = (t > t0) & (t < t1)
    own = np.mean(wave["i(vm_vssq)"][during] + wave["i(vm_vssq_dqs)"][during])
    lanes = (np.mean(wave["i(vm_return)"][during]) - own) / np.mean(wave["i(vm_vssq_dq)"][during])
    if abs(lanes - 9) > 0.45:
        raise spice.SpiceError(f"write {half}: package VSSQ current is {lanes:.2f} lanes, not nine")
    return {"errors": errors, "bits": len(written), "offset": offset,
            "energy": lane_energy + strobe_energy / 8, "lanes": lanes, "skew": skew}


def read_results(corner, codes, run, half, burst, count):
    """Decisions at q_rise and q_fall of one read deck against the first count
    bits of its burst."""
    vdd = corner["vdd"]
    wave = measure.read_wrdata(run / f"read_{half}.txt")
    t = wave["time"]
    sent = burst[:count]
    centre, _ = lanemeas.arrival(t, wave["v(xslice.dq_in)"], codes["vref_v"], burst,
                                 READ_FIRST_BIT, UI, 2.5e-9, 2e-12)
    start = READ_FIRST_BIT + centre
    window = (READ_FIRST_BIT - 4 * UI, t[-1] - 0.8e-9)
    times, decisions = [], []
    for output, clock in (("v(q_rise)", "v(xslice.sclk)"), ("v(q_fall)", "v(xslice.sclkb)")):
        edges = measure.crossings(t, wave[clock], 0.5 * vdd, "rise")
        edges = edges[(edges > window[0]) & (edges < window[1])]
        bits = measure.slicer_bits(t, wave[output], wave[clock], 0.5 * vdd, "rise",
                                   window[0], window[1], 0.6e-9)
        if len(bits) != len(edges):
            raise spice.SpiceError(f"read {half} {output}: {len(bits)} decisions for {len(edges)} clock edges")
        times += list(edges)
        decisions += list(bits)
    errors, compared, first = lanemeas.indexed_compare(times, decisions, start, UI, sent)
    eye = measure.eye(t, wave["v(xslice.dq_in)"], start, UI, sent, codes["vref_v"])
    return {"errors": errors, "bits": compared, "first": first, "start": start,
            "height": eye["height"], "width_ui": eye["width_ui"]}


def main():
    corner = spice.corner()
    folder = corner["dir"]
    vdd, vddq = corner["vdd"], corner["vddq"]
    before = children_cpu()

    # codes from block runs
    codes = {}
    codes["pu"], codes["pd"] = segment_codes(corner, folder / "codes")
    codes.update(vref_codes(corner, folder / "codes", codes))
    with ThreadPoolExecutor(max_workers=2) as pool:
        rx = pool.submit(find_rx_delay, corner, folder / "rx_delay", codes)
        tx = pool.submit(find_tx_delay, corner, folder / "tx_delay", codes)
        codes["rx_delay"], rx_delay, rx_offset, channel_delay = rx.result()
        codes["tx_delay"] = tx.result()
    setup_cpu = children_cpu() - before

    # write and read decks of both bursts side by side
    read_bits = np.concatenate((measure.prbs7(COMPARED), [0]))
    timing = {"rx_enable": READ_FIRST_BIT - 3 * UI + channel_delay}
    read_stop = READ_FIRST_BIT + (READ_BITS // 2 + 2) * UI + channel_delay + rx_delay + 1.5e-9
    run = folder / "lane"
    jobs = []
    with ThreadPoolExecutor(max_workers=2 * len(HALVES)) as pool:
        for half, first_bit in zip(HALVES, HALF_FIRST):
            burst = read_bits[first_bit:first_bit + READ_BITS // 2]
            read_timing = dict(timing, read_bits=[int(bit) for bit in burst])
            jobs.append(pool.submit(write_chain, corner, run, codes, timing, half))
            jobs.append(pool.submit(spice.run, slice_deck(corner, codes, read_timing, 0, [], read_stop,
                                                          first_bit, f"read_{half}.txt"), run, f"read_{half}"))
        for job in jobs:
            job.result()
    lane_cpu = children_cpu() - before - setup_cpu

    # write compare at the DRAM, the second burst continuing the first
    writes = [write_results(corner, run, half, count) for half, count in zip(HALVES, HALF_BITS)]
    if (writes[1]["offset"] - writes[0]["offset"]) % 127 != HALF_FIRST[1]:
        raise spice.SpiceError("the second write burst does not continue the pattern of the first")
    write_errors = sum(result["errors"] for result in writes)
    written = sum(result["bits"] for result in writes)
    energy = sum(result["energy"] for result in writes) / written
    lanes = max((result["lanes"] for result in writes), key=lambda value: abs(value - 9))
    skew = max((result["skew"] for result in writes), key=abs)

    # read compare at the slicer outputs
    reads = [read_results(corner, codes, run, half, read_bits[first:first + READ_BITS // 2], count)
             for half, first, count in zip(HALVES, HALF_FIRST, HALF_BITS)]
    read_errors = sum(result["errors"] for result in reads)
    bits_read = sum(result["bits"] for result in reads)
    read_first = max(result["first"] for result in reads)
    eye = {"height": min(result["height"] for result in reads),
           "width_ui": min(result["width_ui"] for result in reads)}
    (run / "eye.json").write_text(json.dumps({
        "corner": corner["name"], "ui": UI, "bits": COMPARED, "vref": codes["vref_v"],
        "height_mv": 1e3 * eye["height"], "width_ui": eye["width_ui"],
        "bursts": [{"file": f"read_{half}.txt", "start": result["start"], "bits": count}
                   for half, result, count in zip(HALVES, reads, HALF_BITS)]}))

    simulated = len(HALVES) * (WRITE_END + read_stop) / UI
    report = {
        "bit_errors": write_errors + read_errors,
        "write_errors": write_errors,
        "read_errors": read_errors,
        "bits_written": written,
        "bits_read": bits_read,
        "first_read_bit": read_first,
        "first_write_bit": writes[0]["offset"],
        "eye_height_mv": 1e3 * eye["height"],
        "eye_width_ui": eye["width_ui"],
        "energy_pj_bit": 1e12 * energy,
        "replay_lanes": lanes,
        "replay_skew_ps": 1e12 * skew,
        "cpu_s_per_bit": lane_cpu / (written + bits_read),
        "cpu_s_per_ui": lane_cpu / simulated,
        "setup_cpu_s": setup_cpu,
        "pu_code": codes["pu"],
        "pd_code": codes["pd"],
        "vref_code": codes["vref"],
        "dqs_trim_code": codes["trim"],
        "rx_delay_code": codes["rx_delay"],
        "rx_ui_offset": rx_offset,
        "tx_delay_code": codes["tx_delay"],
        "read_high_mv": 1e3 * codes["high"],
        "read_low_mv": 1e3 * codes["low"],
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, FileNotFoundError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
