#!/usr/bin/env python3
# ==============================================================================
# lane.py: PRBS7 write and read of the slice at one corner
# ==============================================================================

import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as link_model  # noqa: E402
import blocks      # noqa: E402
import cores       # noqa: E402
import dram        # noqa: E402
import floating    # noqa: E402
import lanemeas    # noqa: E402
import measure     # noqa: E402
import read_trace  # noqa: E402
import replay      # noqa: E402
import spice       # noqa: E402
import stimulus    # noqa: E402
import write_trace # noqa: E402
from code_search import (CLOCK, CLOCK_START, DRAM_VREF_SHARE, SLEW, code_bits,  # noqa: E402
                         preamble, write_dq_phase, write_strobe_delay)

WORD_PERIOD = 8 * CLOCK        # ck125
RATES = {"2g": (500e-12, 0), "1g": (1e-9, 1)}   # UI, half_rate

DECKS = cores.share(4)         # lane decks running at once at each corner
COMPARED = 127
HALVES = ("a", "b")
HALF_FIRST = (0, 64)           # first pattern bit of each half
HALF_BITS = (64, 63)           # pattern bits compared in each half
READ_BURST = 64                # bits the DRAM sends in each read deck, four words
WRITE_WORDS = 4                # words of each traced write


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

# Every deck runs once, as written. Its netlist is checked first for nets with
# no DC path to ground, and a deck that ngspice cannot start fails the lane.

def run_deck(deck, folder, name):
    floating.check(deck, folder, name)
    return spice.run(deck, folder, name)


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


# ------------------------------------------------------------------------------
# Lane runs
# ------------------------------------------------------------------------------
# The lane is simulated as write decks and read decks, run side by side. Each
# deck holds the slice levels that its bits pass through and those that load
# its nets, and a logic stand-in holds every input of a level left out. The
# 127-bit pattern goes in two bursts of 64 and 63 bits, each in its own deck.
# A write deck is one whole write of the Verilated logic. A short record run
# of this lane's DQ driver gives the die-side currents that the other eight
# lanes replay, in the write and in the read alike.

READ_FIRST_BIT = None          # set from the traced read by place_read
LAUNCH_CLOCK_TO_D = 185e-12
LEAD_CYCLES = 1
WRITE_TAIL = 2.5e-9
RESET_RELEASE = 4e-9
REPLAY_TOLERANCE = 30e-6
REPLAY_LANES = 8
READ_MARGIN = 1e-9
READ_EYE_SEARCH = 2e-9
SLICE_PROBES = ["i(vm_vdd)", "i(vm_vdd_dqs)", "i(vm_vddq)", "i(vm_vssq)", "i(vm_vddq_dq)",
                "i(vm_vssq_dq)", "i(vm_vddq_dqs)", "i(vm_vssq_dqs)", "i(vm_return)",
                "v(vdd)", "v(vddq_die)", "v(vssq_die)"]
WRITE_PROBES = ["v(dq_far)", "v(dqs_far)", "v(dram_dq_src)", "i(vdram_dq)", "v(dram_dqs_src)",
                "i(vdram_dqs)", "v(dq_oe)", "v(dq_odt)", "@brep_vssq[i]"] + SLICE_PROBES
READ_PROBES = ["v(dq)", "v(dqs)", "v(dq_in)", "v(vref)", "v(rx_en)", "v(sclk)", "v(sclkb)", "v(q_rise)", "v(q_fall)",
               "v(rise_d)", "v(fall_d)", "v(rise_new)", "v(fall_new)", "i(vm_vddq_dq)", "@brep_vddq[i]", "v(vddq_die)", "v(vssq_die)"]
RECORD_PROBES = ["i(vm_vddq_dq)", "i(vm_vssq_dq)"]

def ports(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


# Slice levels as the lane decks place them
ENABLES = write_trace.ENABLES
LAUNCH_NEXT = ports("d_next_", 8) + " " + " ".join(f"{name}_next" for name in ENABLES)
LAUNCH_LEVEL = f"Xlaunch ck125 ck250 {LAUNCH_NEXT} {ports('d_', 8)} {' '.join(ENABLES)} vdd_sl 0 slice_launch"
TX_LEVEL = ("Xtx ck250 ck500 ck1g rst_n half_rate " + ports("d_", 8)
            + f" tx_en {ports('tc', 5)} {ports('tf', 3)} ser_q dqs_tx vdd_sl 0 vdd_dqs_sl slice_tx")
IO_LEVEL = (f"Xio ser_q dqs_tx dq_oe dq_odt dqs_oe dqs_odt slew0 slew1 {ports('pu', 6)} {ports('pd', 6)}"
            " dq dqs dq_in dqs_in vdd_sl 0 vddq_sl vssq_sl vddq_dq_sl vssq_dq_sl vdd_dqs_sl vddq_dqs_sl"
            " vssq_dqs_sl slice_io")
INPUTS_LEVEL = "Xin dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb dqs_rx q_rise q_fall vdd_sl 0 slice_inputs"
RX_LEVEL = (f"Xrx dqs_rx rx_en {ports('rc', 5)} {ports('rf', 3)} {ports('v', 6)} {ports('t', 4)} vref_en"
            " sclk sclkb vref vref_dqs vdd_sl 0 vddq_sl vssq_sl slice_rx")
RX_FILE = spice.ROOT / "cells/slice_rx.spice"
TAPS_FILE = spice.ROOT / "cells/vref_taps.spice"
CAPTURE_LEVEL = "Xcap q_rise q_fall sclk sclkb strobe_reset_n rise_d fall_d rise_new fall_new vdd_sl 0 slice_capture"
CAPTURE_FILE = spice.ROOT / "cells/slice_capture.spice"
GATE_LEVEL = "Xgate ck125 rx_en_next rx_clear_next {rx_en} strobe_reset_n vdd_sl 0 slice_gate"
GATE_FILE = spice.ROOT / "cells/slice_gate.spice"
GATES = ("logic", "preamble")
GATE = "logic"
CHANNELS = [
    "* channels and DRAM",
    "Xchdq dq dq_far channel",
    "Xchdqs dqs dqs_far channel",
    "Xdramdq dq_far dram_dq_src dram_pin",
    "Xdramdqs dqs_far dram_dqs_src dram_pin",
]


# A full deck holds the whole Vref ladder. The lane runs the reduced deck, and
# the lane_cost bench runs both.
FULL_DECK = False


def rx_level(codes, temp):
    """The RX level of a read deck. The reduced deck takes slice_rx with its
    Vref ladder reduced to the taps of the deck's codes (vref_taps)."""
    if FULL_DECK:
        return [RX_LEVEL]
    ports, body = blocks.subckt(RX_FILE.read_text(), "slice_rx")
    ladders = [words for words in body if words[0][0].lower() == "x" and words[-1].lower() == "vref_ladder"]
    if len(ladders) != 1:
        raise spice.SpiceError(f"slice_rx holds {len(ladders)} vref_ladder instances, not one")
    lines = [f".include {TAPS_FILE}", "* slice_rx with the Vref ladder at the selected taps",
             ".subckt slice_rx_taps " + " ".join(ports)]
    for words in body:
        if words is ladders[0]:
            words = words[:-1] + ["vref_taps", f"code={codes['vref']}", f"trim={codes['trim']}", f"temp={temp:g}"]
        lines.append(" ".join(words))
    return lines + [".ends slice_rx_taps", RX_LEVEL.rsplit(" ", 1)[0] + " slice_rx_taps"]


def configure(rate):
    """Module timing for one line rate."""
    global UI, HALF_RATE
    UI, HALF_RATE = RATES[rate]


configure("2g")


def clocks(vdd):
    lines = ["* bench clocks"]
    lines += stimulus.clock("ck1g", "ck1g", CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck500", "ck500", 2 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck250", "ck250", 4 * CLOCK, CLOCK_START, vdd)
    lines += stimulus.clock("ck125", "ck125", 8 * CLOCK, CLOCK_START, vdd)
    return lines


# ------------------------------------------------------------------------------
# Writes of the Verilated logic
# ------------------------------------------------------------------------------

IDLE = {"tx_en": 0, "dq_oe": 0, "dqs_oe": 0, "dq_odt": 1, "dqs_odt": 1}


def write_frame(trace, index):
    """Cycles of one traced write, counted from the trace's first cycle: the
    deck's first, LEAD_CYCLES before the first enable change, and the one
    after whose edge every enable is idle again. The deck stops WRITE_TAIL
    after that edge."""
    enables = trace["enables"]
    cycles = len(enables["tx_en"])
    idle = [all(enables[name][k] == level for name, level in IDLE.items()) for k in range(cycles)]
    begin = trace["starts"][index] - trace["first_cycle"]
    on = next((k for k in range(begin, cycles) if not idle[k]), None)
    off = None if on is None else next((k for k in range(on, cycles) if idle[k]), None)
    if off is None:
        raise spice.SpiceError(f"write {index} of the trace never ends")
    first = on - LEAD_CYCLES
    if first < 0 or on == begin or not all(idle[first:on]) or np.any(trace["bytes"][2 * first:2 * on]):
        raise spice.SpiceError(f"write {index} of the trace does not start from a quiet line")
    stop = CLOCK_START + (off - first) * WORD_PERIOD + WRITE_TAIL
    edges = int(np.ceil(stop / WORD_PERIOD)) + 1
    if first + edges > cycles:
        raise spice.SpiceError(f"the trace ends before write {index}'s deck")
    return {"first": first, "on": on - first, "off": off - first, "edges": edges, "stop": stop}


def flop_changes(values, period):
    """D of a flop whose Q must follow values edge by edge: each value is
    presented LAUNCH_CLOCK_TO_D after the edge ahead of the one that takes it,
    as the logic's own flop would present it."""
    return [(CLOCK_START + (edge - 1) * period + LAUNCH_CLOCK_TO_D, int(value))
            for edge, value in enumerate(values) if edge > 0]


def launch_sources(vdd, trace, frame):
    """The logic's next values at tx_gear's byte flops and the enables' flops."""
    first, edges = frame["first"], frame["edges"]
    lines = ["* Verilated logic: next values at the launch flops"]
    for name in ENABLES:
        values = trace["enables"][name][first:first + edges]
        lines += stimulus.logic(f"n_{name}", f"{name}_next", flop_changes(values, WORD_PERIOD), int(values[0]), vdd)
    data = trace["bytes"][2 * first:2 * (first + edges)]
    for bit in range(8):
        values = (data >> bit) & 1
        lines += stimulus.logic(f"n_d{bit}", f"d_next_{bit}", flop_changes(values, WORD_PERIOD / 2),
                                int(values[0]), vdd)
    return lines


def drive_codes(codes):
    return (code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6)
            + [("slew0", SLEW[1]), ("slew1", SLEW[0])])


def held_levels(vdd, setting):
    lines = []
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    return lines


def receive_controls(vdd, write, timing=None):
    """Receiver enables and slicer clocks as the bench holds or the logic
    drives them.

    A write holds rx_en low and the slicer clocks where rx_en low leaves them
    (sclk low, sclkb high). A read presents the traced rx_en and rx_clear at
    their flops' D, cycle by cycle. The preamble case instead raises rx_en at
    a typed time inside the preamble's low clock, and the flop's rx_en is
    left unconnected.
    """
    lines = ["* logic stand-in: receiver controls"]
    if write:
        return lines + held_levels(vdd, [("rx_bias_en", 0), ("rx_en", 0), ("sclk", 0), ("sclkb", 1)])
    lines += held_levels(vdd, [("rx_bias_en", 1)])
    lines += ["* Verilated logic: next values at the receive flops"]
    for name in ("rx_en", "rx_clear"):
        values = timing["controls"][name]
        lines += stimulus.logic(f"n_{name}", f"{name}_next", flop_changes(values, WORD_PERIOD), int(values[0]), vdd)
    if timing.get("typed_enable") is not None:
        lines += stimulus.logic("rxen", "rx_en", [(timing["typed_enable"], 1)], 0, vdd)
    return lines


def finish(lines, stop, probes, output):
    # Only the probes are saved, because a full save holds every unknown of the
    # deck at every time point.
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


# ------------------------------------------------------------------------------
# Record decks
# ------------------------------------------------------------------------------

RECORD_DRIVER = ("Xdrv ser_q oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd_sl 0"
                 " vddq_dq_sl vssq_dq_sl driver")
RECORD_PAD = ["Xpad dq vddq_sl vssq_sl pad_esd", "Xcap vddq_sl vssq_sl decap",
              "Xchdq dq dq_far channel", "Xdramdq dq_far dram_dq_src dram_pin"]


def write_record_deck(corner, codes, trace, frame, output):
    """DQ serializer and driver alone, with the write deck's launch flops and
    logic, for this lane's die-side driver currents in the write."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* hush-strobe lane: DQ driver current record, write")
    lines += supplies(corner) + clocks(vdd) + launch_sources(vdd, trace, frame)
    lines += ["* logic stand-in: codes"]
    lines += held_levels(vdd, drive_codes(codes))
    launch = LAUNCH_LEVEL.replace(" ".join(ENABLES), "tx_en oe dqs_oe odt dqs_odt")
    lines += [
        launch,
        "Xser " + " ".join(f"d_{bit}" for bit in range(8)) + " ck250 ck500 ck1g ser_q vdd_sl 0 serializer",
        "Cserq ser_q 0 10f",
        RECORD_DRIVER,
    ] + RECORD_PAD + [dram.odt_source("dram_dq", "dram_dq_src", vddq)]
    return finish(lines, frame["stop"], RECORD_PROBES, output)


def read_record_deck(corner, codes, burst, stop, output):
    """DQ termination alone under the DRAM's read burst, for this lane's
    die-side termination currents in the read."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* hush-strobe lane: DQ termination current record, read")
    lines += supplies(corner)
    lines += ["* logic stand-in: modes and codes"]
    lines += held_levels(vdd, drive_codes(codes) + [("oe", 0), ("odt", 1), ("ser_q", 0)])
    lines += [RECORD_DRIVER] + RECORD_PAD
    lines += [dram.pwl_source("dram_dq", "dram_dq_src", dram.read_dq_steps(burst, READ_FIRST_BIT, UI), vddq)]
    return finish(lines, stop, RECORD_PROBES, output)


def replay_lines(record):
    """The other eight lanes: this lane's die-side VDDQ and VSSQ currents, eight
    times each from its own source, and a decap for each lane."""
    wave = measure.read_wrdata(record)
    t = np.append(wave["time"], wave["time"][-1] + 50e-12)
    vddq = np.append(wave["i(vm_vddq_dq)"], 0.0)
    vssq = np.append(wave["i(vm_vssq_dq)"], 0.0)
    lines = ["* other eight lanes of the byte"]
    lines += replay.replay_source("rep_vddq", "vddq_die", "0", t, vddq, REPLAY_LANES, REPLAY_TOLERANCE)
    lines += replay.replay_source("rep_vssq", "0", "vssq_die", t, vssq, REPLAY_LANES, REPLAY_TOLERANCE)
    return lines + [f"Xdecap{lane} vddq_die vssq_die decap" for lane in range(1, REPLAY_LANES + 1)]


# ------------------------------------------------------------------------------
# Write and read decks
# ------------------------------------------------------------------------------
# The write deck leaves out the RX delay line, the strobe buffer and the Vref
# ladder: no write bit passes through them and none loads a pad. The receivers
# stay on the pads, idle, and a static level at the trained Vref stands in for
# the ladder on their ref pins, which are gates only. The read deck leaves out
# tx_gear, the serializer and the TX DQS line and keeps both drivers as the
# termination, their data inputs held low. Its Vref ladder keeps only the
# strings, gates and decoupling of the trained taps (rx_level), because the
# rest of the selector is static. This took a fifth off the read decks' CPU
# at tt (lane_read_cost bench).

def write_deck(corner, codes, trace, frame, replays, output):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* hush-strobe lane: PRBS7 write")
    lines += supplies(corner) + clocks(vdd) + launch_sources(vdd, trace, frame)
    lines += ["* logic stand-in: rate, reset and codes"]
    lines += stimulus.static("half", "half_rate", HALF_RATE, vdd)
    lines += stimulus.logic("rst", "rst_n", [(RESET_RELEASE, 1)], 0, vdd)
    setting = (drive_codes(codes)
               + code_bits("tc", codes["tx_delay"] >> 3, 5) + code_bits("tf", codes["tx_delay"] & 7, 3))
    lines += held_levels(vdd, setting)
    lines += receive_controls(vdd, True)
    lines += ["* Vref ladder stand-in"]
    lines += stimulus.held("vref", "vref", codes["vref_v"]) + stimulus.held("vrefdqs", "vref_dqs", codes["trim_v"])

    lines += ["* slice levels", LAUNCH_LEVEL, TX_LEVEL, IO_LEVEL, INPUTS_LEVEL]
    lines += CHANNELS + [
        dram.odt_source("dram_dq", "dram_dq_src", vddq),
        dram.odt_source("dram_dqs", "dram_dqs_src", vddq),
    ]
    return finish(lines + replays, frame["stop"], WRITE_PROBES, output)


def read_deck(corner, codes, timing, replays, stop, output):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* hush-strobe lane: PRBS7 read")
    lines += [f".include {CAPTURE_FILE}", f".include {GATE_FILE}"]
    lines += supplies(corner)
    lines += ["* bench clock"] + stimulus.clock("ck125", "ck125", WORD_PERIOD, CLOCK_START, vdd)
    lines += ["* logic stand-in: modes and codes"]
    setting = (drive_codes(codes)
               + code_bits("v", codes["vref"], 6) + code_bits("t", codes["trim"], 4)
               + code_bits("rc", codes["rx_delay"] >> 3, 5) + code_bits("rf", codes["rx_delay"] & 7, 3)
               + [("dq_oe", 0), ("dqs_oe", 0), ("dq_odt", 1), ("dqs_odt", 1), ("vref_en", 1),
                  ("ser_q", 0), ("dqs_tx", 0)])
    lines += held_levels(vdd, setting)
    lines += receive_controls(vdd, False, timing)

    gate = GATE_LEVEL.format(rx_en="rx_en_flop" if timing.get("typed_enable") is not None else "rx_en")
    lines += ["* slice levels", IO_LEVEL, INPUTS_LEVEL] + rx_level(codes, corner["temp"]) + [CAPTURE_LEVEL, gate]
    lines += CHANNELS + [
        dram.read_sources(list(timing["read_bits"]), READ_FIRST_BIT, UI, vddq, "dram_dq_src", "dram_dqs_src"),
    ]
    return finish(lines + replays, stop, READ_PROBES, output)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_chain(corner, folder, codes, trace, frame, half):
    run_deck(write_record_deck(corner, codes, trace, frame, f"record_write_{half}.txt"), folder, f"record_write_{half}")
    replays = replay_lines(folder / f"record_write_{half}.txt")
    run_deck(write_deck(corner, codes, trace, frame, replays, f"write_{half}.txt"), folder, f"write_{half}")


def read_stop(codes):
    """End of a read deck: the last decisions in their capture flops or DQ
    and DQS back in the termination at the pads, whichever is later, and
    READ_MARGIN after that.

    At UI offset m the last bit is decided on strobe edge READ_BURST - 1 - m
    and taken into its flop two edges later. The flops are read 0.6 ns after
    their clock, and read_results' window closes 0.8 ns before the stop.
    """
    offset = codes["rx_offset"]
    if offset not in (0, 1, 2):
        raise spice.SpiceError(f"UI offset {offset}: only 0 to 2 keep bits 0 and 1 on the preamble's toggle")
    captured = READ_FIRST_BIT + (READ_BURST + 1 - offset) * UI + codes["strobe_s"]
    released = dram.burst_end(READ_BURST, READ_FIRST_BIT, UI) + codes["channel_s"]
    return max(captured, released) + READ_MARGIN


def place_read(trace, codes):
    """The cycles of the traced read that a read deck takes, its stop, and its
    DRAM burst, whose first bit time goes into READ_FIRST_BIT.

    The deck's first clk125 edge comes LEAD_CYCLES ahead of rx_en's rise. The
    DRAM's preamble starts on the edge trace latency cycles after the one
    that sent rd_req, as the link model's DRAM has it, and the gate must open
    at least one cycle ahead of it, while the termination holds DQS high.
    """
    global READ_FIRST_BIT
    enable = trace["controls"]["rx_en"]
    rises = np.flatnonzero((enable[1:] == 1) & (enable[:-1] == 0)) + 1
    if enable[0] or rises.size != 1:
        raise spice.SpiceError("rx_en of the read trace does not rise exactly once from low")
    first = int(rises[0]) - LEAD_CYCLES
    preamble = trace["request"] + trace["latency"] - first
    if first < 0 or preamble < LEAD_CYCLES + 1:
        raise spice.SpiceError("the traced gate does not open a clk125 cycle before the preamble")
    READ_FIRST_BIT = CLOCK_START + preamble * WORD_PERIOD + dram.PREAMBLE_UI * UI
    stop = read_stop(codes)
    edges = int(np.ceil(stop / WORD_PERIOD)) + 1
    if first + edges > enable.size:
        raise spice.SpiceError("the read trace ends before the read deck")
    controls = {name: trace["controls"][name][first:first + edges] for name in ("rx_en", "rx_clear")}
    return {"first": first, "edges": edges, "stop": stop, "controls": controls}


def preamble_toggle(codes):
    """When the preamble toggle's rise is due at the slicer clock."""
    return READ_FIRST_BIT - (dram.PREAMBLE_UI - 2) * UI + codes["strobe_s"]


def read_chain(corner, folder, codes, timing, half, stop):
    run_deck(read_record_deck(corner, codes, timing["read_bits"], stop, f"record_read_{half}.txt"),
              folder, f"record_read_{half}")
    replays = replay_lines(folder / f"record_read_{half}.txt")
    run_deck(read_deck(corner, codes, timing, replays, stop, f"read_{half}.txt"), folder, f"read_{half}")


# ------------------------------------------------------------------------------
# Codes from the link model
# ------------------------------------------------------------------------------
# The model bench's block runs give the parameter set, and hs_link trains the
# logic on it. Every read and drive code of the lane comes from that run.

def model_codes(corner, folder):
    parameter_file, entries, zq, _, _ = link_model.parameter_set(corner, folder)
    figures = link_model.hs_link(folder, "hs_link_link", "link", parameter_file)
    suffix = "_1g" if HALF_RATE else ""
    try:
        if figures["zq_fail"] or figures["train_fail" + suffix]:
            raise spice.SpiceError("ZQ or read training failed on the model")
        codes = {"pu": int(figures["pu_code"]), "pd": int(figures["pd_code"]),
                 "vref": int(figures["vref_code" + suffix]), "trim": int(figures["dqs_trim" + suffix]),
                 "rx_delay": int(figures["delay_code" + suffix]), "rx_offset": int(figures["ui_offset" + suffix])}
    except KeyError as missing:
        raise spice.SpiceError(f"hs_link link printed no {missing}") from None

    # The read steps were taken at the ZQ run's codes, so the link must agree.
    if (codes["pu"], codes["pd"]) != (zq["pu"], zq["pd"]):
        raise spice.SpiceError("hs_link link and hs_link zq found different segment codes")

    codes["vref_v"] = float(entries["vref_dq_v"][codes["vref"]])
    codes["trim_v"] = float(entries["vref_dqs_v"][codes["trim"]])
    rise, fall = np.asarray(entries["read_rise_v"]), np.asarray(entries["read_fall_v"])
    codes["high"], codes["low"] = float(rise[-1]), float(fall[-1])

    # DRAM edge to the pad crossing, and to the slicer clock at the codes
    steps = np.arange(rise.size) * entries["read_dt"]
    arrive = measure.crossings(steps, rise, 0.5 * (codes["high"] + codes["low"]), "rise")
    if arrive.size == 0:
        raise spice.SpiceError("the read step never crosses the middle of the read levels")
    dly = np.asarray(entries["dly_s"])
    codes["channel_s"] = float(arrive[0])
    codes["strobe_s"] = float(entries["strobe_rise_s"][codes["trim"]] + dly[codes["rx_delay"]] - dly[0])
    return codes, figures, parameter_file, dly


def tx_delay_code(corner, folder, codes, dly):
    """TX DQS code a quarter clock after DQ, set open loop from the delay
    table and one write strobe run at code 0."""
    with ThreadPoolExecutor(max_workers=DECKS) as pool:
        phase_job = pool.submit(write_dq_phase, corner, folder, codes, UI, HALF_RATE, run_deck)
        first_job = pool.submit(write_strobe_delay, corner, folder, codes, 0, HALF_RATE, run_deck)
        phase, first = phase_job.result(), first_job.result()
    delays = first + dly - dly[0]
    target, _ = lanemeas.pick_target((phase + UI / 2) % UI, UI, delays[0], delays[-1], 10e-12, 8)
    return int(np.argmin(np.abs(delays - target)))


def model_eye(folder, parameter_file, codes, bursts):
    """The model's read waveform at the lane's codes, measured burst by burst
    as the lane's read decks are."""
    output = folder / "model_eye.txt"
    found = link_model.hs_link(folder, "hs_link_eye", "eye", parameter_file, "--pu", codes["pu"],
                               "--pd", codes["pd"], "--vref", codes["vref"], "--trim", codes["trim"],
                               "--delay", codes["rx_delay"], "--rate", 1 if HALF_RATE else 2,
                               "--out", output)
    try:
        first, ui = found["first_bit_s"], found["ui_s"]
    except KeyError as missing:
        raise spice.SpiceError(f"hs_link eye printed no {missing}") from None
    if abs(ui - UI) > 1e-15:
        raise spice.SpiceError(f"hs_link eye ran at a UI of {ui:g} s")
    wave = measure.read_wrdata(output)
    above = wave["v(dq_in)"] - wave["v(vref)"]
    return [lanemeas.read_eye(wave["time"], above, bits, first + offset * UI, UI, READ_EYE_SEARCH, 2e-12)
            for offset, bits in bursts]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def replay_skew(run, name, probe, wave, t0, t1, edges=False):
    """Lag of the replayed lanes' current behind this lane's own, which must
    stay within 50 ps. With edges set the slopes are matched instead."""
    record = measure.read_wrdata(run / f"record_{name}.txt")
    own, replayed = wave[probe], record[probe]
    if edges:
        own = np.gradient(own, wave["time"])
        replayed = np.gradient(replayed, record["time"])
    skew = lanemeas.best_lag(wave["time"], own, record["time"], replayed, t0, t1, 300e-12, 1e-12)
    if not abs(skew) <= 50e-12:
        raise spice.SpiceError(f"{name}: replayed lanes are {1e12 * skew:.0f} ps out of phase")
    return skew


def replay_count(name, total, lane):
    """Lanes' worth of current in total, which must be nine."""
    total = np.asarray(total, dtype=float)
    lane = np.asarray(lane, dtype=float)
    if total.size == 0 or total.shape != lane.shape or not np.all(np.isfinite(total) & np.isfinite(lane)):
        raise spice.SpiceError(f"{name}: no matched, finite currents to count lanes from")
    if np.mean(lane) == 0:
        raise spice.SpiceError(f"{name}: this lane draws no current")
    lanes = np.mean(total) / np.mean(lane)
    if not abs(lanes - (REPLAY_LANES + 1)) <= 0.45:
        raise spice.SpiceError(f"{name}: {lanes:.2f} lanes' current, not nine")
    return float(lanes)


def worst_eye(results):
    """Smallest eye height and width over the bursts."""
    return {"height": min(result["height"] for result in results),
            "width_ui": min(result["width_ui"] for result in results)}


def worst_read(reads):
    """Worst figures over the read decks, for the report."""
    return {**worst_eye(reads),
            "first": max(result["first"] for result in reads),
            "setup": min(result["setup"] for result in reads),
            "hold": min(result["hold"] for result in reads),
            "rail_pp": max(result["rail_pp"] for result in reads)}


def worst_replay(results):
    """Replayed lane count furthest from nine and the largest skew, signs kept."""
    return {"lanes": max((result["lanes"] for result in results), key=lambda value: abs(value - REPLAY_LANES - 1)),
            "skew": max((result["skew"] for result in results), key=abs)}


def strobe_edges(t, dqs, reference):
    """DQS crossings of the reference from the first rise to the last fall.
    The fall into the driven-low preamble and the rise back to the
    termination bound the write and carry no bit."""
    edges = measure.crossings(t, dqs - reference, 0.0, "both")
    rises = measure.crossings(t, dqs - reference, 0.0, "rise")
    falls = measure.crossings(t, dqs - reference, 0.0, "fall")
    if rises.size == 0 or falls.size == 0 or falls[-1] < rises[0]:
        raise spice.SpiceError("no whole DQS pulse reaches the DRAM")
    return edges[(edges >= rises[0]) & (edges <= falls[-1])]


def locate_burst(captured, count, sent, position=None):
    """Position, errors and pattern offset of count bits among the DRAM's
    captures, which hold the preamble's and postamble's strobe edges too.

    Without a position the one that best matches the periodic pattern sent is
    taken. That suits a burst from the pattern's start, whose six zeros follow
    a one. A burst from inside the pattern can match one edge early as well,
    behind the preamble's zeros, so later bursts take the first one's
    position, as a DRAM takes its write latency.
    """
    if len(captured) < count:
        raise spice.SpiceError(f"only {len(captured)} bits captured at the DRAM, {count} sent")
    if position is not None:
        if not 0 <= position <= len(captured) - count:
            raise spice.SpiceError(f"{len(captured)} bits captured at the DRAM, too few for the burst")
        return (position,) + measure.align_compare(captured[position:position + count], sent)
    found = [measure.align_compare(captured[place:place + count], sent) + (place,)
             for place in range(len(captured) - count + 1)]
    errors, offset, position = min(found, key=lambda entry: (entry[0], entry[2]))
    return position, errors, offset


def write_results(corner, run, half, count, position=None):
    """Bits captured at the DRAM, DQS high time, energy and replay checks of
    one write deck, at the given position among the strobe edges or the
    best-matching one."""
    vddq = corner["vddq"]
    reference = DRAM_VREF_SHARE * vddq
    wave = measure.read_wrdata(run / f"write_{half}.txt")
    t = wave["time"]
    edges = strobe_edges(t, wave["v(dqs_far)"], reference)
    captured = (measure.sample(t, wave["v(dq_far)"] - reference, edges) > 0).astype(int)
    position, errors, offset = locate_burst(captured, count, measure.prbs7(127), position)

    # figures over the compared bits
    t0 = edges[position] - UI / 2
    t1 = t0 + count * UI
    dqs_high = measure.high_times(t, wave["v(dqs_far)"], reference, t0, t1)

    # replayed lanes against this lane
    skew = replay_skew(run, f"write_{half}", "i(vm_vssq_dq)", wave, t0, t1)
    # The write starts from a quiet line, so the decaps carry the burst's first
    # nanoseconds and the package's share over the burst is no count of lanes
    # (9.15 and 9.46 at tt). As in the read, the replayed current itself is
    # weighed against this lane's own.
    during = (t > t0) & (t < t1)
    lanes = replay_count(f"write {half}", (wave["@brep_vssq[i]"] + wave["i(vm_vssq_dq)"])[during],
                         wave["i(vm_vssq_dq)"][during])

    # write energy, with one eighth of DQS
    def pin(volts, amps):
        return lanemeas.supply_energy(t, wave[volts], wave[amps], t0, t1)

    lane_energy = (pin("v(vdd)", "i(vm_vdd)") + pin("v(vddq_die)", "i(vm_vddq)")
                   + pin("v(vddq_die)", "i(vm_vddq_dq)")
                   - pin("v(vssq_die)", "i(vm_vssq)") - pin("v(vssq_die)", "i(vm_vssq_dq)")
                   - pin("v(dram_dq_src)", "i(vdram_dq)"))
    strobe_energy = (pin("v(vdd)", "i(vm_vdd_dqs)") + pin("v(vddq_die)", "i(vm_vddq_dqs)")
                     - pin("v(vssq_die)", "i(vm_vssq_dqs)") - pin("v(dram_dqs_src)", "i(vdram_dqs)"))
    return {"errors": errors, "bits": count, "offset": offset, "dqs_high": dqs_high,
            "energy": lane_energy + strobe_energy / 8, "lanes": lanes, "skew": skew,
            "captures": len(captured), "position": position}


def write_bursts(corner, run):
    """Both write decks, the second read at the first's position, which must
    continue the pattern of the first."""
    first = write_results(corner, run, HALVES[0], HALF_BITS[0])
    second = write_results(corner, run, HALVES[1], HALF_BITS[1], first["position"])
    if (second["offset"] - first["offset"]) % 127 != HALF_FIRST[1]:
        raise spice.SpiceError("the second write burst does not continue the pattern of the first")
    return [first, second]


def read_results(corner, run, half, burst, count, toggle):
    """Decisions at rise_new and fall_new of one read deck against the first
    count bits of its burst, the slicers' hand-off to them, the eye on those
    bits against the slice's Vref, the slicer clock edges from the gate's
    opening to the preamble toggle (due at the slicer clock at toggle), and
    replay checks."""
    vdd = corner["vdd"]
    wave = measure.read_wrdata(run / f"read_{half}.txt")
    missing = [name for name in READ_PROBES if name not in wave]
    if missing:
        raise spice.SpiceError(f"read {half}: {', '.join(missing)} not in the run")
    t = wave["time"]

    # The count ends half a UI ahead of the toggle's rise, so 1.5 UI after
    # the preamble's first fall.
    try:
        gate = lanemeas.gate_edges(t, wave["v(sclk)"], wave["v(sclkb)"], wave["v(rx_en)"], 0.5 * vdd,
                                   toggle - UI / 2)
        lanemeas.check_dropped(gate, 0.5 * vdd)
    except ValueError as failure:
        raise spice.SpiceError(f"read {half}: {failure}") from None
    sent = burst[:count]
    above = wave["v(dq_in)"] - wave["v(vref)"]
    eye = lanemeas.read_eye(t, above, sent, READ_FIRST_BIT, UI, READ_EYE_SEARCH, 2e-12)
    start = eye["start"]
    window = (READ_FIRST_BIT - 4 * UI, t[-1] - 0.8e-9)
    times, decisions, handoff, setup, hold = [], [], 0, [], []
    pins = (("v(q_rise)", "v(rise_d)", "v(rise_new)", "v(sclk)"), ("v(q_fall)", "v(fall_d)", "v(fall_new)", "v(sclkb)"))
    for slicer, data, flop, clock in pins:
        try:
            edges, bits = lanemeas.flop_decisions(t, wave[flop], wave[clock], 0.5 * vdd, window[0], window[1], 0.6e-9)
            sliced = measure.slicer_bits(t, wave[slicer], wave[clock], 0.5 * vdd, "rise",
                                         window[0], window[1], 0.6e-9)[:-1]
            margins = lanemeas.capture_margins(t, wave[data], wave[clock], 0.5 * vdd, window[0], window[1])
        except ValueError as failure:
            raise spice.SpiceError(f"read {half} {flop}: {failure}") from None
        if len(sliced) != len(bits):
            raise spice.SpiceError(f"read {half} {flop}: {len(bits)} captures for {len(sliced)} slicer decisions")
        handoff += int(np.sum(sliced != bits))
        setup.append(margins[0])
        hold.append(margins[1])
        times += list(edges)
        decisions += list(bits)
    errors, compared, first = lanemeas.indexed_compare(times, decisions, start, UI, sent)
    if compared != count:
        raise spice.SpiceError(f"read {half}: {compared} bits compared at the flops, {count} sent")

    # replayed lanes against this lane, on VDDQ where the termination draws
    t0 = READ_FIRST_BIT
    t1 = t0 + count * UI
    # Nine lanes' termination current droops the rail and lowers this lane's own
    # current against the one-lane record, which pulls a plain match by tens
    # of ps, so the read matches slopes.
    skew = replay_skew(run, f"read_{half}", "i(vm_vddq_dq)", wave, t0, t1, edges=True)
    # The rail droops through the burst and the decaps supply part of the
    # current, so the package's share is no count of lanes here. The replayed
    # current itself is weighed against this lane's own.
    during = (t > t0) & (t < t1)
    lanes = replay_count(f"read {half}", (wave["@brep_vddq[i]"] + wave["i(vm_vddq_dq)"])[during],
                         wave["i(vm_vddq_dq)"][during])
    rail = wave["v(vddq_die)"][during] - wave["v(vssq_die)"][during]
    return {"errors": errors, "bits": compared, "first": first, "start": start,
            "height": eye["height"], "width_ui": eye["width_ui"], "lanes": lanes, "skew": skew,
            "rail_pp": float(rail.max() - rail.min()), "handoff": handoff,
            "setup": min(setup), "hold": min(hold), "sclk_rises": len(gate["clk"]),
            "sclkb_rises": len(gate["clkb"]), "opening": float(gate["clk"][0] - gate["opening"])}


def gate_report(run, results):
    """Slicer clock rises before the preamble toggle and each read deck's CPU."""
    report = {}
    for half, result in zip(HALVES, results):
        report[f"gate_sclk_rises_{half}"] = result["sclk_rises"]
        report[f"gate_sclkb_rises_{half}"] = result["sclkb_rises"]
        report[f"read_{half}_cpu_s"] = spice.CPU_SECONDS.get(str(run / f"read_{half}.log"), float("nan"))
    report["gate_opening_ps"] = 1e12 * max(result["opening"] for result in results)
    return report


def report_part(part, run, corner, codes, lane_cpu, read_bits):
    """Figures of the write decks or the read decks alone, for design runs."""
    if part == "write":
        results = write_bursts(corner, run)
        report = {"write_errors": sum(result["errors"] for result in results),
                  "bits_written": sum(result["bits"] for result in results),
                  "dqs_high_ps": 1e12 * float(np.mean(np.concatenate([result["dqs_high"] for result in results]))),
                  "energy_pj_bit": 1e12 * sum(result["energy"] for result in results)
                  / sum(result["bits"] for result in results)}
    else:
        toggle = preamble_toggle(codes)
        results = [read_results(corner, run, half, read_bits[first:first + READ_BURST], count, toggle)
                   for half, first, count in zip(HALVES, HALF_FIRST, HALF_BITS)]
        worst = worst_read(results)
        report = {"read_errors": sum(result["errors"] for result in results),
                  "bits_read": sum(result["bits"] for result in results),
                  "first_read_bit": worst["first"],
                  "eye_height_mv": 1e3 * worst["height"],
                  "eye_width_ui": worst["width_ui"]}
        report.update(gate_report(run, results))
    report["deck_cpu_s"] = lane_cpu
    report["cpu_s_per_bit"] = lane_cpu / report["bits_written" if part == "write" else "bits_read"]
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# ------------------------------------------------------------------------------
# One-word write at both rates
# ------------------------------------------------------------------------------

def enable_window(wave, vdd):
    """1 where the DQ driver is on and its termination off, at the flops."""
    return ((wave["v(dq_oe)"] > 0.5 * vdd) & (wave["v(dq_odt)"] < 0.5 * vdd)).astype(float)


def one_word_results(corner, run, half, flight):
    """Strobe edges at the DRAM outside the DQ enable window, captures other
    than the word's 16 bits, and the first and last DQS pulse widths."""
    vdd = corner["vdd"]
    reference = DRAM_VREF_SHARE * corner["vddq"]
    wave = measure.read_wrdata(run / f"write_{half}.txt")
    t = wave["time"]
    edges = strobe_edges(t, wave["v(dqs_far)"], reference)

    # The DRAM sees the enables a channel flight after the flops.
    leaving = np.clip(edges - flight, t[0], t[-1])
    outside = int(np.count_nonzero(measure.sample(t, enable_window(wave, vdd), leaving) < 0.5))
    captured = (measure.sample(t, wave["v(dq_far)"] - reference, edges) > 0).astype(int)
    if len(captured) < 16:
        raise spice.SpiceError(f"only {len(captured)} bits captured at the DRAM, 16 sent")
    word = measure.prbs7(16)
    errors = [int(np.count_nonzero(captured[position:position + 16] != word))
              for position in range(len(captured) - 15)]
    position = int(np.argmin(errors))
    widths = measure.high_times(t, wave["v(dqs_far)"], reference, edges[0], edges[-1])
    return {"strobe_edges": len(edges), "edges_outside": outside, "other_captures": len(captured) - 16,
            "word_errors": errors[position], "first_pulse_ps": 1e12 * widths[0],
            "last_pulse_ps": 1e12 * widths[-1], "burst_edge": position}


def write_one(corner):
    """One whole one-word write of the logic at 2 and at 1 Gb/s."""
    folder = corner["dir"]
    configure("2g")
    codes, _, _, dly = model_codes(corner, folder / "model")
    report = {}
    for rate in ("2g", "1g"):
        configure(rate)
        codes["tx_delay"] = tx_delay_code(corner, folder / f"tx_delay_{rate}", codes, dly)
        run = folder / f"one_{rate}"
        trace = write_trace.run(run, 1 if HALF_RATE else 2, 1, 1, codes)
        write_chain(corner, run, codes, trace, write_frame(trace, 0), "one")
        results = one_word_results(corner, run, "one", codes["channel_s"])
        report[f"tx_delay_code_{rate}"] = codes["tx_delay"]
        report.update({f"{name}_{rate}": value for name, value in results.items()})
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(part="all"):
    corner = spice.corner()
    folder = corner["dir"]
    before = children_cpu()

    # codes from the logic on the model
    codes, figures, parameter_file, dly = model_codes(corner, folder / "model")
    codes["tx_delay"] = tx_delay_code(corner, folder / "tx_delay", codes, dly)
    setup_cpu = children_cpu() - before
    run = folder / "lane"

    # two whole writes of the logic back to back, one a deck
    if part != "read":
        trace = write_trace.run(run, 1 if HALF_RATE else 2, WRITE_WORDS, len(HALVES), codes)
        frames = [write_frame(trace, index) for index in range(len(HALVES))]

    # write and read decks of both bursts side by side
    read_bits = measure.prbs7(len(HALVES) * READ_BURST)
    if part != "write":
        reading = place_read(read_trace.run(run, 1 if HALF_RATE else 2, READ_BURST // 16, codes), codes)
        read_end = reading["stop"]
        typed = READ_FIRST_BIT - 3 * UI + codes["channel_s"] if GATE == "preamble" else None
    jobs = []
    # The write decks are the longer ones and go first.
    with ThreadPoolExecutor(max_workers=DECKS) as pool:
        if part != "read":
            jobs += [pool.submit(write_chain, corner, run, codes, trace, frame, half)
                     for half, frame in zip(HALVES, frames)]
        if part != "write":
            # Each read deck sends four whole words. The last bit of deck b
            # is pattern bit 127, bit 0 again, and is not compared.
            for half, first_bit in zip(HALVES, HALF_FIRST):
                burst = read_bits[first_bit:first_bit + READ_BURST]
                timing = {"controls": reading["controls"], "typed_enable": typed,
                          "read_bits": [int(bit) for bit in burst]}
                jobs.append(pool.submit(read_chain, corner, run, codes, timing, half, read_end))
        for job in jobs:
            job.result()
    lane_cpu = children_cpu() - before - setup_cpu
    if part != "all":
        report_part(part, run, corner, codes, lane_cpu, read_bits)
        return

    # write compare at the DRAM, the second burst continuing the first
    writes = write_bursts(corner, run)
    write_errors = sum(result["errors"] for result in writes)
    written = sum(result["bits"] for result in writes)
    energy = sum(result["energy"] for result in writes) / written
    dqs_high = np.concatenate([result["dqs_high"] for result in writes])

    # read compare at the capture flops
    toggle = preamble_toggle(codes)
    reads = [read_results(corner, run, half, read_bits[first:first + READ_BURST], count, toggle)
             for half, first, count in zip(HALVES, HALF_FIRST, HALF_BITS)]
    read_errors = sum(result["errors"] for result in reads)
    bits_read = sum(result["bits"] for result in reads)
    worst = worst_read(reads)

    # the model's eye on the same bursts
    model_reads = model_eye(folder / "model", parameter_file, codes,
                            [(first, read_bits[first:first + count]) for first, count in zip(HALF_FIRST, HALF_BITS)])
    modelled = worst_eye(model_reads)
    (run / "eye.json").write_text(json.dumps({
        "corner": corner["name"], "ui": UI, "bits": COMPARED,
        "height_mv": 1e3 * worst["height"], "width_ui": worst["width_ui"],
        "bursts": [{"file": f"read_{half}.txt", "start": result["start"], "bits": count}
                   for half, result, count in zip(HALVES, reads, HALF_BITS)]}))

    replayed = worst_replay(writes + reads)
    simulated = (sum(frame["stop"] for frame in frames) + len(HALVES) * read_end) / UI
    report = {
        "bit_errors": write_errors + read_errors,
        "write_errors": write_errors,
        "read_errors": read_errors,
        "bits_written": written,
        "bits_read": bits_read,
        "first_read_bit": worst["first"],
        "read_handoff_errors": sum(result["handoff"] for result in reads),
        "read_setup_ps": 1e12 * worst["setup"],
        "read_hold_ps": 1e12 * worst["hold"],
        "first_write_bit": writes[0]["offset"],
        "eye_height_mv": 1e3 * worst["height"],
        "eye_width_ui": worst["width_ui"],
        "model_eye_height_mv": 1e3 * modelled["height"],
        "model_eye_width_ui": modelled["width_ui"],
        "height_error_pct": lanemeas.error_pct(modelled["height"], worst["height"]),
        "width_error_pct": lanemeas.error_pct(modelled["width_ui"], worst["width_ui"]),
        "dqs_high_ps": 1e12 * float(np.mean(dqs_high)),
        "dqs_high_min_ps": 1e12 * float(np.min(dqs_high)),
        "dqs_high_max_ps": 1e12 * float(np.max(dqs_high)),
        "energy_pj_bit": 1e12 * energy,
        "read_rail_pp_mv": 1e3 * worst["rail_pp"],
        "replay_lanes": replayed["lanes"],
        "replay_skew_ps": 1e12 * replayed["skew"],
        **gate_report(run, reads),
        "cpu_s_per_bit": lane_cpu / (written + bits_read),
        "cpu_s_per_ui": lane_cpu / simulated,
        "setup_cpu_s": setup_cpu,
        "pu_code": codes["pu"],
        "pd_code": codes["pd"],
        "vref_code": codes["vref"],
        "dqs_trim_code": codes["trim"],
        "rx_delay_code": codes["rx_delay"],
        "rx_ui_offset": codes["rx_offset"],
        "tx_delay_code": codes["tx_delay"],
        "read_high_mv": 1e3 * codes["high"],
        "read_low_mv": 1e3 * codes["low"],
        "strobe_delay_ps": 1e12 * codes["strobe_s"],
        "channel_delay_ps": 1e12 * codes["channel_s"],
        "model_training_cycles": figures["training_cycles_1g" if HALF_RATE else "training_cycles"],
        "model_idle_exit_errors": figures["idle_exit_errors"],
        "model_idle_exit_bits": figures["idle_exit_bits"],
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="PRBS7 write and read of the slice at one corner")
    parser.add_argument("--rate", choices=sorted(RATES), default="2g", help="line rate, 1g sets half_rate")
    parser.add_argument("--gate", choices=GATES, default="logic",
                        help="rx_en from the traced logic, or raised inside the preamble's low clock "
                        "(a design case, not the lane's figures)")
    parser.add_argument("--part", choices=("all", "read", "write", "one"), default="all",
                        help="decks to run; read or write alone is a design run, not the lane's figures, "
                        "and one writes one word at both rates")
    parser.add_argument("--deck", choices=("reduced", "full"), default="reduced",
                        help="full keeps the whole Vref ladder")
    arguments = parser.parse_args()
    configure(arguments.rate)
    FULL_DECK = arguments.deck == "full"
    GATE = arguments.gate
    try:
        if arguments.part == "one":
            write_one(spice.corner())
        else:
            main(arguments.part)
    except (spice.SpiceError, ValueError, KeyError, FileNotFoundError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
