# ==============================================================================
# blocks.py: block runs for the link model's parameter set
# ==============================================================================

from pathlib import Path

import numpy as np

import blockmeas
import code_search
import dram
import measure
import spice
import stimulus
from code_search import SLEW, code_bits, preamble

UI = 500e-12
CLOCK = 1e-9
VREF_SHARE = 0.75

# Step responses
READ_DT      = 5e-12
READ_WINDOW  = 10e-9
READ_EDGE    = 0.3e-9       # first source edge, after the DC start
WRITE_DT     = 5e-12
WRITE_WINDOW = 10e-9
BYTE         = 4 * CLOCK    # ck250 period
BYTE_DELAY   = 185e-12      # gearbox clock to d, as in the lane
STEP_SETTLED = 2e-3

# Strobe path, one run with the receiver's bias start-up at its head
DQS_FIRST      = 0.5e-9
DQS_STEADY     = 2          # last edge pairs averaged
BIAS_AT        = 1.5e-9
BIAS_RUN       = 6.7e-9
PATH_TAIL      = 2.2e-9
BIAS_TOLERANCE = 5e-12

# Receiver alone, against trim code
RECEIVER_FIRST = 0.2e-9
RECEIVER_PAIRS = 3
RECEIVER_TAIL  = 1.0e-9
TRIM_CODES     = 16
TRIM_RUNS      = (0, 4, 8, 12, 15)  # codes simulated, the rest fitted
TRIM_DEGREE    = 3
LADDER_LOAD    = 10e6               # on each output in turn, for its resistance

# Vref wake, at the taps nearest 0.75 VDDQ and the middle of the trim
WAKE_CODE    = 35
WAKE_TRIM    = 8
WAKE_AT      = 20e-9
WAKE_DT      = 5e-9
WAKE_WINDOW  = 1.5e-6
WAKE_SETTLED = 1e-3

# Slicer searches
TRIAL_SEARCH    = (0.0125, 9, 3.5e-9)   # span, steps, stop
TRIAL_FULL      = (0.05, 11, 3.5e-9)
HELD_READ       = (2.85e-9, 2.95e-9)    # rise slicer in reset, SR latch holding
LEVEL_TOP       = 40e-3
LEVEL_STEPS     = 31        # three to an octave, down to 40 uV
LEVEL_EDGE      = 20e-12
WARM_CYCLES     = 2
CAPTURE_LEAD    = 30e-12
PHASE_TOLERANCE = 2e-12

OUTPUT_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def held(vdd, setting):
    lines = []
    for name, level in setting:
        lines += stimulus.static(name, name, level, vdd)
    return lines


def driver_setting(codes, oe, odt):
    return ([("oe", oe), ("odt", odt), ("s0", SLEW[1]), ("s1", SLEW[0])]
            + code_bits("pu", codes["pu"], 6) + code_bits("pd", codes["pd"], 6))


def driver(data, pad, vddq, vssq):
    return (f"Xdrv {data} oe odt s0 s1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 {pad} vdd 0"
            f" {vddq} {vssq} driver")


def supplies(corner):
    # The die rails are ideal here. Through the package a single lane's
    # termination current leaves a tail of about 10 mV that lasts longer than
    # the L/R of the package (5 ns), which a step response cannot hold, and
    # the byte's rail noise is the sso bench's.
    return [f"Vvdd vdd 0 {corner['vdd']}", f"Vvddq vddq 0 {corner['vddq']}"]


def steps_pwl(name, node, edges, high):
    """A DRAM source that starts settled low and toggles at each edge, each a
    ramp of the DRAM's edge time centred on it."""
    level = 0
    points = [(0.0, 0.0)]
    for time in edges:
        points.append((time - dram.EDGE_S / 2, level * high))
        level = 1 - level
        points.append((time + dram.EDGE_S / 2, level * high))
    return f"B{name} {node} 0 " + stimulus.pwl_value(points)


def slicer_inputs(vdd, level):
    """Slicer pair on dq_in with its clocks held where rx_en low leaves them,
    so that it loads the pad net and makes no kickback."""
    lines = held(vdd, [("sclk", 0), ("sclkb", 1)])
    lines += stimulus.held("vref", "vref", level)
    return lines + ["Xsl dq_in vref sclk sclkb q_rise q_fall vdd 0 slicer_pair"]


def transient(step, stop, probes, output):
    return [
        ".save " + " ".join(probes),
        ".control",
        f"tran {step} {stop:.6e} 0 25p",
        *OUTPUT_SETTINGS,
        f"wrdata {output} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]


def finish(lines):
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Read levels and ladder tables
# ------------------------------------------------------------------------------

def code_sources(prefix, width, sweep, vdd):
    """Logic code bits that follow the swept source, each behind 1 kohm. A
    DC sweep then starts every code from the solution of the one before,
    where a separate operating point for each code needs source stepping."""
    lines = []
    for bit in range(width):
        code = f"(v({sweep}) + 0.5)"
        value = f"floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})"
        lines += [f"B{prefix}{bit} {prefix}{bit}_s 0 V = {vdd:.6g} * ({value})",
                  f"R{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k"]
    return lines


def ladder_deck(corner, middle):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* Vref ladder tables")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}", "Vcode code 0 0", "Vtrim trim 0 0"]
    lines += code_sources("v", 6, "code", vdd) + code_sources("t", 4, "trim", vdd)
    lines += held(vdd, [("en", 1), ("rx_bias_en", 1), ("rx_en", 0), ("sclk", 0), ("sclkb", 1)])
    lines += stimulus.held("dqin", "dq_in", middle, 20) + stimulus.held("dqsin", "dqs_in", middle, 20)
    lines += [
        "Xlad v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq 0 vref_ladder",
        "Cvref vref 0 20f",
        "Cvrefs vref_dqs 0 20f",
        f"Bloaddq vref 0 I = v(vref) / {LADDER_LOAD:g} * u(v(code) - 63.5)",
        f"Bloaddqs vref_dqs 0 I = v(vref_dqs) / {LADDER_LOAD:g} * u(v(trim) - 15.5)",
        "Xin dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb dqs_rx q_rise q_fall vdd 0 slice_inputs",
        ".control",
        *OUTPUT_SETTINGS,
        "dc vcode 0 127 1",
        "wrdata ladder_dq.txt v(vref)",
        "dc vtrim 0 31 1",
        "wrdata ladder_dqs.txt v(vref_dqs)",
        "quit",
        ".endc",
        ".end",
    ]
    return finish(lines)


def ladder_tables(corner, folder):
    """Both ladders against code with en high, and their output resistance."""
    spice.run(ladder_deck(corner, VREF_SHARE * corner["vddq"]), folder, "ladder")
    tables = {}
    for name, output, count in (("dq", "v(vref)", 64), ("dqs", "v(vref_dqs)", 16)):
        wave = measure.read_wrdata(folder / f"ladder_{name}.txt")
        codes = next(iter(wave.values()))
        if codes.size != 2 * count or np.any(np.abs(codes - np.arange(2 * count)) > 1e-6):
            raise spice.SpiceError(f"ladder run gave {codes.size} of {2 * count} {name} codes")
        tables[f"vref_{name}_v"] = wave[output][:count]
        tables[f"vref_{name}_ohm"] = output_resistance(wave[output][count:], wave[output][:count], LADDER_LOAD)
    return tables


# Each sweep runs every code twice, the second time with LADDER_LOAD from the
# output to ground, so that the loaded codes follow on from the others. A
# separate loaded sweep needs an operating point of its own, where source
# stepping failed with a current drawn, and the ladder run then took 20 CPU s
# at ss instead of 5.

def output_resistance(loaded, unloaded, load):
    """Resistance at each code from the drop that a load resistor to ground
    makes at the output."""
    loaded = np.asarray(loaded, dtype=float)
    unloaded = np.asarray(unloaded, dtype=float)
    if loaded.shape != unloaded.shape or loaded.ndim != 1 or not load > 0:
        raise spice.SpiceError("output resistance needs two tables of one shape and a positive load")
    if not (np.all(np.isfinite(loaded)) and np.all(np.isfinite(unloaded))) or np.any(loaded <= 0):
        raise spice.SpiceError("ladder table holds a level that is not a positive number")
    resistance = load * (unloaded - loaded) / loaded
    if np.any(resistance <= 0):
        raise spice.SpiceError("the load did not lower the ladder's output at every code")
    return resistance


def nearest(table, level):
    return int(np.argmin(np.abs(np.asarray(table) - level)))


# ------------------------------------------------------------------------------
# Read and write step responses
# ------------------------------------------------------------------------------

def step_pair(name, dt, rise, fall):
    """Each step must end where the other starts, or the record is short."""
    if abs(rise[0] - fall[-1]) > STEP_SETTLED or abs(fall[0] - rise[-1]) > STEP_SETTLED:
        raise spice.SpiceError(f"{name} steps end {1e3 * (fall[-1] - rise[0]):+.2f} mV and"
                               f" {1e3 * (rise[-1] - fall[0]):+.2f} mV from where the other starts")
    return {f"{name}_dt": dt, f"{name}_rise_v": rise, f"{name}_fall_v": fall}


def pad_to_dram(corner, data):
    """The DQ driver from data, its pad with the slicer pair on it, and the
    channel to the DRAM pin, whose source node src the caller drives."""
    lines = [
        driver(data, "dq", "vddq", "0"),
        "Xpad dq vddq 0 pad_esd",
        "Rw dq dq_in 15",
        "Cw dq_in 0 30f",
    ]
    lines += slicer_inputs(corner["vdd"], VREF_SHARE * corner["vddq"])
    return lines + ["Xch dq far channel", "Xdram far src dram_pin"]


def read_step_deck(corner, codes):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* read step responses at the controller pad")
    lines += supplies(corner)
    lines += held(vdd, [("d", 0)] + driver_setting(codes, 0, 1))
    lines += pad_to_dram(corner, "d")
    lines.append(steps_pwl("dram", "src", [READ_EDGE, READ_EDGE + READ_WINDOW], vddq))
    return finish(lines + transient("2p", READ_EDGE + 2 * READ_WINDOW, ["v(dq_in)"], "read_step.txt"))


def read_steps(corner, folder, codes):
    spice.run(read_step_deck(corner, codes), folder, "read_step")
    wave = measure.read_wrdata(folder / "read_step.txt")
    count = int(round(READ_WINDOW / READ_DT))
    t, v = wave["time"], wave["v(dq_in)"]
    rise = blockmeas.step_response(t, v, READ_EDGE, READ_DT, count, True, STEP_SETTLED)
    fall = blockmeas.step_response(t, v, READ_EDGE + READ_WINDOW, READ_DT, count, False, STEP_SETTLED)
    return step_pair("read", READ_DT, rise, fall)


def write_step_deck(corner, codes, rise_at, fall_at, stop):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* write step responses at the DRAM pin")
    lines += supplies(corner)
    lines += stimulus.clock("ck1g", "ck1g", CLOCK, code_search.CLOCK_START, vdd)
    lines += stimulus.clock("ck500", "ck500", 2 * CLOCK, code_search.CLOCK_START, vdd)
    lines += stimulus.clock("ck250", "ck250", BYTE, code_search.CLOCK_START, vdd)
    for bit in range(8):
        lines += stimulus.logic(f"d{bit}", f"d_{bit}", [(rise_at, 1), (fall_at, 0)], 0, vdd)
    lines += held(vdd, driver_setting(codes, 1, 0))
    lines += [
        "Xser " + " ".join(f"d_{bit}" for bit in range(8)) + " ck250 ck500 ck1g ser_q vdd 0 serializer",
        "Cserq ser_q 0 10f",
    ]
    lines += pad_to_dram(corner, "ser_q")
    lines.append(dram.odt_source("dram", "src", vddq))
    return finish(lines + transient("2p", stop, ["v(ser_q)", "v(far)"], "write_step.txt"))


def write_steps(corner, folder, codes):
    # Every serializer input changes together just after a ck250 edge, so
    # ser_q makes one edge of each kind. The window between them is whole
    # bytes and longer than the record.
    vdd = corner["vdd"]
    rise_at = code_search.CLOCK_START + BYTE_DELAY
    fall_at = rise_at + 3 * BYTE
    stop = fall_at + BYTE + WRITE_WINDOW
    spice.run(write_step_deck(corner, codes, rise_at, fall_at, stop), folder, "write_step")
    wave = measure.read_wrdata(folder / "write_step.txt")
    t = wave["time"]
    rises = measure.crossings(t, wave["v(ser_q)"], 0.5 * vdd, "rise")
    falls = measure.crossings(t, wave["v(ser_q)"], 0.5 * vdd, "fall")
    if rises.size != 1 or falls.size != 1:
        raise spice.SpiceError(f"serializer made {rises.size} rising and {falls.size} falling edges, not one each")
    count = int(round(WRITE_WINDOW / WRITE_DT))
    rise = blockmeas.step_response(t, wave["v(far)"], rises[0], WRITE_DT, count, True, STEP_SETTLED)
    fall = blockmeas.step_response(t, wave["v(far)"], falls[0], WRITE_DT, count, False, STEP_SETTLED)
    return step_pair("write", WRITE_DT, rise, fall)


# ------------------------------------------------------------------------------
# Read strobe path
# ------------------------------------------------------------------------------
# A whole strobe path run costs 20 to 30 CPU seconds, so it runs once, at the
# trim code nearest the middle of the read levels, with the receiver's bias
# start-up at its head. The trim moves only the receiver's switching point, so
# the other codes come from runs of the receiver alone and enter as
# differences against that code. The run leaves the Vref ladder out and holds
# both references at the ladder run's levels behind its output resistance and
# decaps, because every reference pin in it is a gate and no ladder ripple is
# measured. That takes about a third off the run.

def dqs_front():
    """DQS pad with its driver in ODT, its wire and the DRAM through the
    channel."""
    return [
        driver("d", "dqs", "vddq", "0"),
        "Xpad dqs vddq 0 pad_esd",
        "Rw dqs dqs_in 15",
        "Cw dqs_in 0 30f",
        "Xch dqs far channel",
        "Xdram far src dram_pin",
    ]


def dqs_edges(first, stop):
    """DRAM DQS edges every UI from a low start, rising first."""
    return list(first + UI * np.arange(int(np.floor((stop - first) / UI + 1e-6)) + 1))


SLICE_RX = ["dqs_rx", "rx_en", "rc0", "rc1", "rc2", "rc3", "rc4", "rf0", "rf1", "rf2", "v0", "v1", "v2", "v3", "v4",
            "v5", "t0", "t1", "t2", "t3", "vref_en", "sclk", "sclkb", "vref", "vref_dqs", "vdd", "0", "vddq", "0"]


def capture_load(extra=0):
    """What rx_gear's capture logic hangs on each slicer clock in the slice:
    its branch of wire and six flop clock pins, less the extra flops a deck
    already holds on each clock."""
    lines = ["Csclk_logic sclk 0 8f", "Csclkb_logic sclkb 0 8f"]
    for clock in ("sclk", "sclkb"):
        lines += [f"Xload_{clock}{k} load_{clock}{k} {clock} 0 vdd vdd 0 sg13g2_dfrbpq_1"
                  for k in range(6 - extra)]
    return lines


def path_deck(corner, codes, trim, vref_code, ladder):
    """The whole strobe path. With the ladder run's tables the slice_rx level
    goes in without its ladder, and both references are held at the ladder's
    levels behind its output resistance and decaps; without them the level
    goes in whole (full form)."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    stop = BIAS_AT + BIAS_RUN
    lines = preamble(corner, "* read strobe path and DQS receiver bias start-up")
    lines += supplies(corner)
    setting = driver_setting(codes, 0, 1) + [("d", 0)] + code_bits("rc", 0, 5) + code_bits("rf", 0, 3)
    if ladder is None:
        setting += code_bits("v", vref_code, 6) + code_bits("t", trim, 4) + [("vref_en", 1)]
    lines += held(vdd, setting + [("rx_en", 1)])
    lines += stimulus.logic("bias", "rx_bias_en", [(BIAS_AT, 1)], 0, vdd)
    lines += stimulus.held("dqin", "dq_in", VREF_SHARE * vddq, 20)
    lines += dqs_front()
    lines.append("Xin dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb dqs_rx q_rise q_fall vdd 0 slice_inputs")
    if ladder is None:
        lines.append("Xrx " + " ".join(SLICE_RX) + " slice_rx")
    else:
        level = (code_search.ROOT / "cells/slice_rx.spice").read_text()
        lines += flattened(level, "slice_rx", SLICE_RX, "vref_ladder", "rx")
        for name, output, code in (("dq", "vref", vref_code), ("dqs", "vref_dqs", trim)):
            lines += stimulus.held(f"{name}ref", output, ladder[f"vref_{name}_v"][code],
                                   ladder[f"vref_{name}_ohm"][code])
            lines += ladder_decaps(corner["netlist"], output)
    lines += capture_load()
    lines.append(steps_pwl("dram", "src", dqs_edges(DQS_FIRST, stop - PATH_TAIL), vddq))
    probes = ["v(rx_bias_en)", "v(dqs_in)", "v(vref_dqs)", "v(dqs_rx)", "v(sclk)", "v(sclkb)"]
    return finish(lines + transient("2p", stop, probes, "path.txt"))


def last_delays(sources, outputs, count):
    """Mean delay of the last count output edges after the last count sources."""
    if len(outputs) < count or len(sources) < count:
        raise spice.SpiceError(f"fewer than {count} edges at the end of a strobe run")
    return float(np.mean(blockmeas.paired_delays(sources[-count:], outputs[-count:])))


def strobe_path(corner, folder, codes, trim, vref_code, ladder=None):
    """Strobe delays at one trim code, the receiver's share of them, and the
    time from bias_en to the first DQS edge from which every receiver output
    edge has its settled delay. Edges come every UI, so that time is an
    upper bound within one UI."""
    vdd = corner["vdd"]
    spice.run(path_deck(corner, codes, trim, vref_code, ladder), folder, "path")
    wave = measure.read_wrdata(folder / "path.txt")
    t = wave["time"]
    start = measure.crossings(t, wave["v(rx_bias_en)"], 0.5 * vdd, "rise")
    if start.size != 1:
        raise spice.SpiceError("bias_en did not rise once")
    edges = np.array(dqs_edges(DQS_FIRST, BIAS_AT + BIAS_RUN - PATH_TAIL))
    result = {}
    for edge, sources, clock in (("rise", edges[0::2], "v(sclk)"), ("fall", edges[1::2], "v(sclkb)")):
        clocks = measure.crossings(t, wave[clock], 0.5 * vdd, "rise")
        outputs = measure.crossings(t, wave["v(dqs_rx)"], 0.5 * vdd, edge)
        result[f"path_{edge}"] = last_delays(sources, clocks, DQS_STEADY)
        result[f"receiver_{edge}"] = last_delays(sources, outputs, DQS_STEADY)

    above = wave["v(dqs_in)"] - wave["v(vref_dqs)"]
    times, errors = [], []
    for edge in ("rise", "fall"):
        inputs = measure.crossings(t, above, 0.0, edge)
        inputs = inputs[inputs > start[0]]
        delays = blockmeas.window_delays(inputs, measure.crossings(t, wave["v(dqs_rx)"], 0.5 * vdd, edge), UI)
        settled = delays[-4:]
        if inputs.size < 5 or not np.all(np.isfinite(settled)):
            raise spice.SpiceError(f"receiver output missed a {edge} at the end of the run")
        times += list(inputs)
        errors += list(delays - np.median(settled))
    order = np.argsort(times)
    valid = blockmeas.first_valid(np.array(times)[order], np.array(errors)[order], 0.0, BIAS_TOLERANCE)
    result["rx_bias_start_s"] = valid - start[0]
    return result


# ------------------------------------------------------------------------------
# Receiver alone, against trim code
# ------------------------------------------------------------------------------
# The receiver's load is the delay line's input stage, held idle. That stage is
# all of the line that dqs_rx drives, and with en low the rest of the line
# stays still. The DQS reference is the ladder's level at each code behind the
# ladder's output resistance, both from the ladder run, with the ladder's own
# decaps from the netlist. The ref pin is a gate and no ladder ripple is
# measured here. The idle input stage sits on an off NMOS, which is why only
# differences between trim codes are taken from these runs. TRIM_RUNS are
# simulated and the other codes fitted against the reference level. The full
# form keeps the ladder and the whole line and runs every code, and
# model_runs_check holds the two together.

def receiver_edges():
    return np.array(dqs_edges(RECEIVER_FIRST, RECEIVER_FIRST + (2 * RECEIVER_PAIRS - 1) * UI))


def receiver_head(corner, codes, title, setting, nodesets):
    vdd, vddq = corner["vdd"], corner["vddq"]
    first_point = "" if nodesets else code_search.FIRST_POINT
    lines = preamble(corner, title, first_point=first_point)
    lines += supplies(corner)
    setting = (driver_setting(codes, 0, 1) + [("d", 0)] + setting
               + [("rx_en", 1), ("rx_bias_en", 1), ("line_en", 0)])
    lines += held(vdd, setting)
    lines += dqs_front()
    return lines + [
        "Xrcv dqs_in vref_dqs rx_bias_en rx_en dqs_rx vdd 0 dqs_receiver",
        "Cdqsrx dqs_rx 0 8f",
        "Cvrefs vref_dqs 0 20f",
        steps_pwl("dram", "src", list(receiver_edges()), vddq),
    ]


def receiver_control(lines, nodesets, changes):
    """An operating point when no nodesets are given, else one transient for
    each (trim, alter lines) of changes."""
    lines = lines + [f".nodeset v({node})={volts:.8g}" for node, volts in nodesets.items()]
    if not nodesets:
        return finish(lines + [".control", "op", "print all > operating_point.txt", "quit", ".endc", ".end"])

    stop = receiver_edges()[-1] + RECEIVER_TAIL
    lines += [".save v(dqs_rx)", ".control", *OUTPUT_SETTINGS]
    for trim, alters in changes:
        lines += alters + [f"tran 2p {stop:.6e} 0 25p", f"wrdata receiver_{trim}.txt v(dqs_rx)", "destroy all"]
    return finish(lines + ["quit", ".endc", ".end"])


def receiver_deck(corner, codes, reference, nodesets):
    """Short form. reference maps each trim code run to its (level, ohm), and
    the first code seeds the operating point."""
    trims = sorted(reference)
    level, ohm = reference[trims[0]]
    lines = receiver_head(corner, codes, "* DQS receiver delay against the DQS reference", [], nodesets)
    lines += stimulus.held("dqsref", "vref_dqs", level, ohm)
    lines += ladder_decaps(corner["netlist"])
    lines.append("Xline dqs_rx line_en line_p line_n vdd 0 delay_input")
    changes = [(trim, [f"alter vdqsref dc = {reference[trim][0]:.6g}", f"alter rdqsref = {reference[trim][1]:g}"])
               for trim in trims]
    return receiver_control(lines, nodesets, changes)


def receiver_full_deck(corner, codes, vref_code, nodesets):
    """Full form, the ladder and the whole delay line, every trim code."""
    vdd = corner["vdd"]
    setting = (code_bits("v", vref_code, 6) + code_bits("t", 0, 4) + code_bits("rc", 0, 5) + code_bits("rf", 0, 3)
               + [("vref_en", 1)])
    lines = receiver_head(corner, codes, "* DQS receiver delay against trim code", setting, nodesets)
    lines += [
        "Xlad v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en vref vref_dqs vddq 0 vref_ladder",
        "Cvref vref 0 20f",
        "Xdly dqs_rx line_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 strobe vdd 0 delay_line",
        "Cstrobe strobe 0 8f",
    ]
    changes = [(trim, [f"alter v{name} dc = {vdd * level:.6g}" for name, level in code_bits("t", trim, 4)])
               for trim in range(TRIM_CODES)]
    return receiver_control(lines, nodesets, changes)


def ladder_decaps(netlist, output="vref_dqs"):
    """Capacitors of vref_ladder on output (vref or vref_dqs) in the netlist,
    as deck lines with the ladder's rails on the deck's."""
    rails = {output: output, "vddq": "vddq", "vssq": "0"}
    lines = []
    for words in subckt(Path(netlist).read_text(), "vref_ladder")[1]:
        name = words[0].lower()
        if name.startswith("c"):
            nodes = words[1:3]
        elif name.startswith("x") and len(words) >= 4 and words[3].lower().startswith("cap_"):
            nodes = words[1:3]
        else:
            continue
        nodes = [node.lower() for node in nodes]
        if output not in nodes:
            continue
        if not all(node in rails for node in nodes):
            raise spice.SpiceError(f"ladder capacitor {words[0]} reaches {nodes} inside the ladder")
        lines.append(" ".join([words[0]] + [rails[node] for node in nodes] + words[3:]))
    if not lines:
        raise spice.SpiceError(f"no capacitor of vref_ladder on {output} in the netlist")
    return lines


def flattened(text, name, connections, dropped, prefix):
    """Elements of subcircuit name as deck lines, its ports on connections,
    its inner nets and element names prefixed, and its instances of the
    subcircuit dropped left out. Exactly one such instance must be there."""
    ports, body = subckt(text, name)
    if len(connections) != len(ports):
        raise spice.SpiceError(f"{name} has {len(ports)} ports, not {len(connections)}")
    nets = dict(zip(ports, connections))
    lines, left_out = [], 0
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            nodes, model, rest = words[1:plain[-1]], [words[plain[-1]]], words[plain[-1] + 1:]
            if model[0].lower() == dropped:
                left_out += 1
                continue
        elif kind in "rcl" and len(words) >= 4:
            nodes, model, rest = words[1:3], [], words[3:]
        else:
            raise spice.SpiceError(f"{name}: element {words[0]} is of no kind this deck takes")
        mapped = [nets.get(node.lower(), node if node == "0" else f"{prefix}_{node.lower()}") for node in nodes]
        lines.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:]}"] + mapped + model + rest))
    if left_out != 1:
        raise spice.SpiceError(f"{name} holds {left_out} instances of {dropped}, not one")
    return lines


def subckt(text, name):
    """Ports and element lines of one subcircuit, split into words, with
    continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:]]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None or inside:
        raise spice.SpiceError(f"no whole subcircuit {name} in the netlist")
    return ports, body


def operating_point(path):
    """Node voltages of a 'print all' file, without branch currents."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or name.startswith("@"):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise spice.SpiceError(f"{path}: garbled node voltage {line!r}") from None
    if not nodes:
        raise spice.SpiceError(f"{path}: no node voltages")
    return nodes


def seeded_runs(deck, folder, name):
    """An operating point, then the runs seeded from it as nodesets, because
    one found by source stepping costs as much as the transient after it."""
    spice.run(deck({}), folder, f"{name}_op")
    spice.run(deck(operating_point(Path(folder) / "operating_point.txt")), folder, name)


def receiver_table(folder, vdd, trims):
    """Source edge to receiver output of the last rise and fall at each trim."""
    edges = receiver_edges()
    rise, fall = [], []
    for trim in trims:
        wave = measure.read_wrdata(Path(folder) / f"receiver_{trim}.txt")
        t, out = wave["time"], wave["v(dqs_rx)"]
        rise.append(blockmeas.paired_delays(edges[0::2], measure.crossings(t, out, 0.5 * vdd, "rise"))[-1])
        fall.append(blockmeas.paired_delays(edges[1::2], measure.crossings(t, out, 0.5 * vdd, "fall"))[-1])
    return {"rise": np.array(rise), "fall": np.array(fall)}


def trim_fit(levels, runs, delays, degree):
    """Delay at every code from the codes run, a least-squares polynomial of
    the given degree in the reference level."""
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    runs = [int(trim) for trim in runs]
    if levels.ndim != 1 or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("reference levels must be finite and rise strictly with code")
    if not runs or sorted(set(runs)) != runs or runs[0] < 0 or runs[-1] >= levels.size:
        raise ValueError(f"codes run {runs} must rise strictly within 0..{levels.size - 1}")
    if delays.shape != (len(runs),) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need one finite delay for each of {len(runs)} codes run")
    if len(runs) <= degree:
        raise ValueError(f"{len(runs)} codes cannot fix a polynomial of degree {degree} with one to spare")
    centre = levels[runs].mean()
    span = levels[runs[-1]] - levels[runs[0]]
    coefficients = np.polyfit((levels[runs] - centre) / span, delays, degree)
    return np.polyval(coefficients, (levels - centre) / span)


def receiver_delays(corner, folder, codes, ladder):
    """Short form: the receiver's delays at TRIM_RUNS, fitted to every code."""
    levels, ohms = ladder["vref_dqs_v"], ladder["vref_dqs_ohm"]
    reference = {trim: (levels[trim], ohms[trim]) for trim in TRIM_RUNS}
    seeded_runs(lambda nodesets: receiver_deck(corner, codes, reference, nodesets), folder, "receiver")
    runs = receiver_table(folder, corner["vdd"], TRIM_RUNS)
    return {edge: trim_fit(levels, TRIM_RUNS, runs[edge], TRIM_DEGREE) for edge in ("rise", "fall")}


def receiver_full(corner, folder, codes, vref_code):
    """Full form: every trim code through the ladder, the whole line as load."""
    seeded_runs(lambda nodesets: receiver_full_deck(corner, codes, vref_code, nodesets), folder, "receiver_full")
    return receiver_table(folder, corner["vdd"], range(TRIM_CODES))


def strobe_tables(strobe, receiver, trim):
    """Strobe delay against trim code: the whole path at code trim plus the
    receiver's change from it."""
    return {f"strobe_{edge}_s": strobe[f"path_{edge}"] + receiver[edge] - receiver[edge][trim]
            for edge in ("rise", "fall")}


# ------------------------------------------------------------------------------
# Vref wake
# ------------------------------------------------------------------------------

def wake_deck(corner, vref_code, trim, middle):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = preamble(corner, "* Vref ladder wake from en low")
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vddq}"]
    setting = code_bits("v", vref_code, 6) + code_bits("t", trim, 4) + [("rx_en", 0), ("sclk", 0), ("sclkb", 1)]
    lines += held(vdd, setting)
    lines += stimulus.logic("en", "en", [(WAKE_AT, 1)], 0, vdd)
    lines += stimulus.held("dqin", "dq_in", middle, 20) + stimulus.held("dqsin", "dqs_in", middle, 20)
    lines += [
        "Xlad v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq 0 vref_ladder",
        "Cvref vref 0 20f",
        "Cvrefs vref_dqs 0 20f",
        "Xin dq_in dqs_in vref vref_dqs en rx_en sclk sclkb dqs_rx q_rise q_fall vdd 0 slice_inputs",
    ]
    stop = WAKE_AT + WAKE_WINDOW + 50e-9
    lines += [
        ".save v(en) v(vref)",
        ".control",
        f"tran 1n {stop:.6e} 0 2n",
        *OUTPUT_SETTINGS,
        "wrdata wake.txt v(en) v(vref)",
        "quit",
        ".endc",
        ".end",
    ]
    return finish(lines)


def vref_wake(corner, folder, vref_code, trim, middle):
    """Vref every WAKE_DT after en rises, as a fraction of its final value.
    With en low the ladder carries no current and its taps rest at VDDQ, so
    the fraction starts above one."""
    vdd = corner["vdd"]
    spice.run(wake_deck(corner, vref_code, trim, middle), folder, "wake")
    wave = measure.read_wrdata(folder / "wake.txt")
    t = wave["time"]
    start = measure.crossings(t, wave["v(en)"], 0.5 * vdd, "rise")
    if start.size != 1:
        raise spice.SpiceError("en did not rise once")
    count = int(round(WAKE_WINDOW / WAKE_DT)) + 1
    fraction = blockmeas.settling_fraction(t, wave["v(vref)"], start[0], WAKE_DT, count, WAKE_SETTLED)
    return {"vref_wake_dt": WAKE_DT, "vref_wake_frac": fraction}


# ------------------------------------------------------------------------------
# Slicer pair
# ------------------------------------------------------------------------------
# Each slicer is searched and scored on the edges its own clock has, one slicer
# after the other, so that a clkb in the wrong phase still gives figures that
# the link model can judge.
#
# The search spans 12.5 mV either side of zero, several times the nominal
# offsets, and an offset beyond it leaves no bracket and fails. Its nine trials
# end on the same 49 uV bracket as the full form's eleven over 50 mV. Each trial
# keeps three decisions of each slicer, because with two the first decision
# after the operating point still moved the fall slicer's offset by 1 mV at ss.

SLICERS = (("rise", "v(sclk)"), ("fall", "v(sclkb)"))


def slicer_deck(corner, trial, stair):
    """Slicer pair clocked by the strobe buffer, data through the 20 ohm of
    line and ODT, reference through the ladder's tap resistance. Data sits
    trial + stair above the reference. The rx_gear flops take each output on
    the next edge of its own clock. The strobe leaves the delay line through
    an inverter of about inv_2's size, and each slicer clock carries the
    slice's wire and the six clock pins of rx_gear's capture logic."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    level = VREF_SHARE * vddq
    lines = preamble(corner, "* slicer pair offset and resolution")
    lines += [f"Vvdd vdd 0 {vdd}", f".param trial = {trial:.6g}"]
    lines += stimulus.clock("ck", "strobe", CLOCK, 0.1e-9, vdd, second="sg13g2_inv_2")
    lines += [
        "Xbuf strobe sclk sclkb vdd 0 strobe_buffer",
        "Csclk sclk 0 12f",
        "Csclkb sclkb 0 12f",
        *capture_load(extra=1),
        f"Bstair stair 0 {stimulus.pwl_value(stair)}",
        f"Vref ref_source 0 {level:.6g}",
        "Bdata in_source 0 V = v(ref_source) + {trial} + v(stair)",
        "Rin in_source in 20",
        "Cpad in 0 0.8p",
        "Rref ref_source ref 12k",
        "Cref ref 0 4p",
        "Xsl in ref sclk sclkb q_rise q_fall vdd 0 slicer_pair",
        "Xcaprise captured_rise sclk q_rise vdd vdd 0 sg13g2_dfrbpq_1",
        "Xcapfall captured_fall sclkb q_fall vdd vdd 0 sg13g2_dfrbpq_1",
    ]
    return lines


def offset_deck(corner, search):
    """Bisection of each slicer's trip point with the data level held over
    the whole run, so that every decision sees it wherever its clock edge
    falls. The first trial also writes both clocks. search is the span
    either side of zero, the number of trials and the stop of each."""
    span, steps, stop = search
    lines = slicer_deck(corner, 0.0, [(0.0, 0.0)])
    # The search's vectors are made before any analysis, so that they sit in
    # the const plot and outlive destroy all.
    lines += [".control", *OUTPUT_SETTINGS, "let step = 0", "let low = 0", "let high = 0", "let mid = 0",
              "let up = 0"]
    for own, (slicer, _) in enumerate(SLICERS):
        lines += [
            f"let const.low = {-span}",
            f"let const.high = {span}",
            "let const.step = 0",
            f"while const.step < {steps}",
            "let const.mid = (const.low + const.high) / 2",
            "alterparam trial = $&const.mid",
            "reset",
            f"tran 5p {stop:.6e}",
        ]
        if slicer == SLICERS[0][0]:
            lines += ["if const.step eq 0", "wrdata clocks.txt v(sclk) v(sclkb)", "end"]
        # Each decision is read while its slicer is in reset and the SR latch
        # holds it, because near the trip point the latch is still resolving
        # half a clock after its edge.
        start, stop_read = (HELD_READ[0] + own * CLOCK / 2, HELD_READ[1] + own * CLOCK / 2)
        lines += [
            f"let const.up = vecmax(v(q_{slicer}) * (time gt {start:.4e}) * (time lt {stop_read:.4e}))"
            " gt v(vdd)[0] / 2",
            f"echo trial {slicer} $&const.mid $&const.up",
            "if const.up",
            "let const.high = const.mid",
            "else",
            "let const.low = const.mid",
            "end",
            "destroy all",
            "let const.step = const.step + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end"]
    return finish(lines)


def trials(log, slicer):
    rows = [line.split() for line in log.splitlines() if line.startswith(f"trial {slicer} ")]
    try:
        return [(float(row[2]), int(round(float(row[3])))) for row in rows]
    except (IndexError, ValueError):
        raise spice.SpiceError(f"garbled {slicer} trial row in the offset run") from None


def overdrive_levels():
    return LEVEL_TOP * 2.0 ** (-np.arange(LEVEL_STEPS) / 3.0)


def stair_points(levels, trips, own, phase):
    """Data above the reference for the run of slicer own (0 rise, 1 fall).

    Each clock cycle has a signed overdrive: warm-up cycles at the top level,
    then each level once, the sign changing every cycle so that each decision
    follows one of the other sign. Bits alternate between the two slicers as
    on a read, each at its slicer's trip point plus the overdrive of its
    cycle, and a UI long. The bits of slicer own are centred on its clock
    edges at phase + k CLOCK.
    """
    if own not in (0, 1):
        raise ValueError(f"slicer {own!r} is neither 0 nor 1")
    if not 0 <= phase < CLOCK:
        raise ValueError(f"clock phase {phase:g} s lies outside one period")
    schedule = [levels[0]] * WARM_CYCLES + list(levels) + [levels[0]] * 2
    values = []
    for cycle, level in enumerate(schedule):
        sign = 1 if cycle % 2 == 0 else -1
        values += [trips[0] + sign * level, trips[1] + sign * level]

    first = phase - own * UI
    points = [(0.0, values[0])]
    for bit in range(1, len(values)):
        start = first + (bit - 0.5) * UI
        if start <= 0:
            points = [(0.0, values[bit])]
        else:
            points += [(start, values[bit - 1]), (start + LEVEL_EDGE, values[bit])]
    return points, len(schedule)


def clock_phases(path, vdd):
    """Phase of each slicer clock's rising edge within the bench clock."""
    wave = measure.read_wrdata(path)
    phases = []
    for slicer, clock in SLICERS:
        rises = measure.crossings(wave["time"], wave[clock], 0.5 * vdd, "rise")
        try:
            phases.append(blockmeas.clock_phase(rises, CLOCK, PHASE_TOLERANCE))
        except ValueError as failure:
            raise spice.SpiceError(f"{clock} in the offset run: {failure}") from None
    return phases


def resolved_levels(t, clock, captured, vdd, cycles):
    """Whether each decision of the stair's cycles came out with the sign of
    its overdrive, from the bits that the rx_gear flop took."""
    captures = measure.crossings(t, clock, 0.5 * vdd, "rise")
    edges = captures[captures < (cycles - 2) * CLOCK]
    if edges.size != cycles - 2:
        raise spice.SpiceError(f"the slicer clock made {edges.size} edges, not {cycles - 2}")
    bits = blockmeas.flop_bits(t, captured, edges, captures, 0.5 * vdd, CAPTURE_LEAD)
    cycle = np.floor(edges / CLOCK).astype(int)
    expected = (cycle % 2 == 0).astype(int)
    scored = cycle >= WARM_CYCLES
    return bits[scored] == expected[scored]


def slicer(corner, folder, search=TRIAL_SEARCH):
    """Systematic offset of each slicer and the smallest overdrive both
    resolve in time for the rx_gear flops."""
    vdd = corner["vdd"]
    log = spice.run(offset_deck(corner, search), folder, "slicer_offset")
    trips = [blockmeas.trip_point(trials(log, slicer)) for slicer, _ in SLICERS]
    phases = clock_phases(folder / "clocks.txt", vdd)

    levels = overdrive_levels()
    resolved = np.ones(levels.size, dtype=bool)
    for own, ((slicer, clock), phase) in enumerate(zip(SLICERS, phases)):
        stair, cycles = stair_points(levels, trips, own, phase)
        output = f"v(captured_{slicer})"
        record = f"resolve_{slicer}.txt"
        deck = slicer_deck(corner, 0.0, stair) + transient("5p", cycles * CLOCK + 0.2e-9, [clock, output], record)
        spice.run(finish(deck), folder, f"slicer_resolve_{slicer}")
        wave = measure.read_wrdata(folder / record)
        resolved &= resolved_levels(wave["time"], wave[clock], wave[output], vdd, cycles)
    return {"slicer_offset_v": trips, "slicer_min_v": blockmeas.smallest_resolved(levels, resolved)}
