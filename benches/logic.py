#!/usr/bin/env python3
# ==============================================================================
# logic.py: hs_ctrl and rx_gear closed around the link model
# ==============================================================================

import argparse
import concurrent.futures
import functools
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import params       # noqa: E402
import placement    # noqa: E402
import write_frame  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "hs_link"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def figures(text):
    """name = number lines of one model run; a repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("failed:"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"unexpected line from the model: {line!r}")
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        # Every check looks for a miss with a comparison, which a NaN never meets
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} = {value} is not finite")
    if not found:
        raise BenchError("the model printed no figures")
    return found


def model(*arguments):
    result = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"hs_link {' '.join(map(str, arguments))} exited {result.returncode}: "
                         f"{result.stderr.strip()}")
    return figures(result.stdout)


def shared(function):
    """Cache of a model run that cases on several workers share; one run a key."""
    cached = functools.lru_cache(maxsize=None)(function)
    guard = threading.Lock()
    locks = {}

    @functools.wraps(function)
    def call(*arguments):
        with guard:
            lock = locks.setdefault(arguments, threading.Lock())
        with lock:
            return cached(*arguments)
    return call


def workers_default():
    text = os.environ.get("LOGIC_WORKERS")
    if not text:
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"LOGIC_WORKERS={text!r} is not a count of workers")
    return int(text)


def nearest_code(table, target):
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Each case returns the checks that failed, as short sentences.

def zq_case(path):
    entries = params.read(path)
    run = model("zq", path)
    pull_up = entries["seg_pu_ohm"]
    pull_down = entries["seg_pd_ohm"]
    expected_pu = nearest_code(pull_up, params.scalar(entries, "zq_resistor_ohm"))
    expected_pd = nearest_code(pull_down, pull_up[int(run["pu_code"])])
    misses = []
    if run["zq_fail"] != 0:
        misses.append("calibration failed")
    if abs(run["pu_code"] - expected_pu) > 1:
        misses.append(f"pull-up code {run['pu_code']:.0f}, nearest match {expected_pu}")
    if abs(run["pd_code"] - expected_pd) > 1:
        misses.append(f"pull-down code {run['pd_code']:.0f}, nearest match {expected_pd}")
    return misses


def zq_pin_case(path, pin):
    run = model("zq", path, "--pin", pin)
    misses = []
    if run["zq_fail"] != 1 or run["zq_timeout"] != 1:
        misses.append("failure and time-out not both set")
    if run["codes_kept"] != 1:
        misses.append("codes not kept at their last good value")
    return misses


def read_checks(run, misses):
    if run["read_done"] != 1:
        misses.append("no read at the trained codes")
    if run["read_errors"] != 0:
        misses.append(f"{run['read_errors']:.0f} errors in a read at the trained codes")
    if run["first_bit_sampled"] != 1:
        misses.append("bit 0 of the burst has no strobe edge")
    elif not 0.25 <= run["first_bit_phase_ui"] <= 0.75:
        misses.append(f"bit 0 sampled {run['first_bit_phase_ui']:.2f} UI into its own bit")


# Training takes a few CPU seconds and is deterministic for a given set, rate,
# lag and seed, so the cases that look at one training share its run.
@shared
def placed(path, rate, lag):
    """Training, 100 reads at the trained codes, and the point's placement or why there is none."""
    with tempfile.TemporaryDirectory() as folder:
        where = Path(folder) / "placement.txt"
        run = model("train", path, "--rate", rate, "--strobe-lag", lag, "--reads", 100, "--placement", where)
        try:
            return run, placement.read(where)
        except (placement.PlacementError, OSError) as error:
            return run, str(error)


def trained(path):
    return placed(path, 2, 0)[0]


def windows_case(path):
    run = trained(path)
    misses = []
    if run["windows"] < 3:
        misses.append(f"{run['windows']:.0f} passing windows on the trained row, fewer than 3")
    return misses


def centred_case(path):
    run = trained(path)
    misses = []
    if run["train_fail"] != 0:
        misses.append("training failed")
    if run["margin_ui"] < 0.25:
        misses.append(f"margin {run['margin_ui']:.2f} UI inside the chosen window, less than 0.25")
    read_checks(run, misses)
    return misses


def offset_three_case(path):
    run = model("train", path, "--most-offset", 3)
    misses = []
    if run["train_fail"] != 0:
        misses.append("training failed")
    if run["ui_offset"] > 2:
        misses.append(f"UI offset {run['ui_offset']:.0f} chosen")
    read_checks(run, misses)
    return misses


def slow_rate_case(path):
    run = placed(path, 1, 0)[0]
    misses = []
    if run["train_fail"] != 0:
        misses.append("training at 1 Gb/s failed")
    read_checks(run, misses)
    return misses


def dead_dq_case(path):
    run = model("train", path, "--dead-dq")
    misses = []
    if run["train_fail"] != 1:
        misses.append("training passed on a dead DQ")
    if (run["delay_code"], run["ui_offset"], run["vref_code"], run["dqs_trim"]) != (0, 0, 32, 8):
        misses.append("codes changed by a failed training")
    return misses


# ------------------------------------------------------------------------------
# Read framing and status
# ------------------------------------------------------------------------------

# Each of these model runs serves several cases, and runs are deterministic
# for a given set, rate and seed.
@shared
def read_runs(path, rate):
    return model("reads", path, "--rate", rate)


@shared
def refusal_runs(path):
    return model("refusals", path)


@shared
def abort_runs(path, rate):
    return model("abort", path, "--rate", rate)


def exact_burst_case(path, rate):
    run = read_runs(path, rate)
    misses = []
    if run["train_fail"] != 0:
        misses.append("training failed")
    for words in (1, 2, 4):
        name = f"burst_{words}"
        if run[f"{name}_reads_done"] != 2:
            misses.append(f"{run[f'{name}_reads_done']:.0f} of 2 reads of {words} words done")
        if run[f"{name}_words"] != run[f"{name}_words_wanted"]:
            misses.append(f"{run[f'{name}_words']:.0f} of {run[f'{name}_words_wanted']:.0f} words "
                          f"delivered in reads of {words}")
        if run[f"{name}_timeouts"] != 0:
            misses.append(f"{run[f'{name}_timeouts']:.0f} timed-out reads of {words} words")
        if run[f"{name}_errors"] != 0 or run[f"{name}_counted"] != 0:
            misses.append(f"{run[f'{name}_errors']:.0f} errors reported and {run[f'{name}_counted']:.0f} "
                          f"counted in reads of {words} words")
    return misses


def failing_read_case(path):
    run = read_runs(path, 2)
    misses = []
    if run["failing_counted"] == 0:
        misses.append(f"no bit errors at code {run['failing_code']:.0f}, so the case tests nothing")
    if run["failing_errors"] != run["failing_counted"]:
        misses.append(f"{run['failing_errors']:.0f} errors reported for a read with "
                      f"{run['failing_counted']:.0f} bit errors")
    if run["before_errors"] != 0 or run["after_errors"] != 0:
        misses.append(f"{run['before_errors']:.0f} and {run['after_errors']:.0f} errors reported by the "
                      "reads at the trained code before and after")
    return misses


def abort_case(path, rate):
    run = abort_runs(path, rate)
    misses = []
    if run["abort_mid_burst"] != 1:
        misses.append(f"the idle request came after {run['words_before_abort']:.0f} words, not inside the burst")
    if run["idle_timeout"] != 1 or run["read_timeout"] != 1:
        misses.append("idle time-out and read time-out not both reported")
    if run["errors_after"] != 0:
        misses.append(f"{run['errors_after']:.0f} errors in {run['bits_after']:.0f} bits after idle exit")
    if run["next_read_words"] != 15 or run["next_read_counted"] != 0 or run["next_read_errors"] != 0:
        misses.append(f"next read: {run['next_read_words']:.0f} of 15 words, {run['next_read_counted']:.0f} "
                      "bit errors")
    return misses


def refusal_case(path, scenario):
    run = refusal_runs(path)
    misses = []
    if run[f"{scenario}_answered"] != 1:
        misses.append("refused start not answered with done and refused")
    if run[f"{scenario}_kept"] != 1:
        misses.append("running sequence did not end with its own result")
    return misses


def abort_release_case(path, rate):
    run = abort_runs(path, rate)
    misses = []
    if run["abort_requests"] != 0:
        misses.append(f"{run['abort_requests']:.0f} read requests while the abort flag was high")
    if run["abort_line_gap_ns"] < 0:
        misses.append(f"read done {-run['abort_line_gap_ns']:.1f} ns before its burst left the line")
    return misses


# ------------------------------------------------------------------------------
# Stopped trainings, burst lengths and training length
# ------------------------------------------------------------------------------

STRIKES = ("request", "preamble", "words", "last")


def stop_checks(run, strike):
    name = f"stop_{strike}"
    if run[f"{name}_found"] != 1:
        return [f"no TIMEOUT up to 96 struck at {strike}"]
    misses = []
    if run[f"{name}_strikes_alike"] != 1:
        misses.append(f"{strike}: repeated time-outs struck at other points")
    if run[f"{name}_flagged"] != 1:
        misses.append(f"{strike}: done, fail and time-out not all reported")
    if run[f"{name}_quiet"] != 1:
        misses.append(f"{strike}: burst engine still reading at done")
    if run[f"{name}_late_requests"] != 0:
        misses.append(f"{strike}: {run[f'{name}_late_requests']:.0f} read requests after the time-out")
    if run[f"{name}_line_gap_ns"] < 0:
        misses.append(f"{strike}: done {-run[f'{name}_line_gap_ns']:.1f} ns before the last burst left the line")
    words = run["burst_words"]
    if (run[f"{name}_read_done"] != 1 or run[f"{name}_read_requests"] != 1 or
            run[f"{name}_read_words"] != words):
        misses.append(f"{strike}: next read made {run[f'{name}_read_requests']:.0f} requests and took "
                      f"{run[f'{name}_read_words']:.0f} of {words:.0f} words")
    if run[f"{name}_read_errors"] != 0 or run[f"{name}_read_counted"] != 0:
        misses.append(f"{strike}: next read reported {run[f'{name}_read_errors']:.0f} errors with "
                      f"{run[f'{name}_read_counted']:.0f} bit errors")
    if run[f"{name}_write_done"] != 1 or run[f"{name}_write_gap_ns"] < 0:
        misses.append(f"{strike}: write drivers on {-run[f'{name}_write_gap_ns']:.1f} ns before the DRAM "
                      "released the line")
    if run[f"{name}_sleep_outputs"] != 0 or run[f"{name}_idle_cycle"] != 1:
        misses.append(f"{strike}: {run[f'{name}_sleep_outputs']:.0f} cycles of rd_req or rx_en in sleep")
    return misses


def training_stop_case(path, rate):
    run = model("stops", path, "--rate", rate)
    misses = []
    if run["train_fail"] != 0:
        misses.append("bring-up training failed")
    for strike in STRIKES:
        misses += stop_checks(run, strike)
    return misses


def burst_written_case(path, rate):
    run = model("lengths", path, "--rate", rate)
    misses = []
    for first, second in ((4, 2), (4, 1), (2, 8)):
        name = f"length_read_{first}_{second}"
        if (run[f"{name}_done"] != 1 or run[f"{name}_words"] != first or run[f"{name}_requested"] != first or
                run[f"{name}_timeout"] != 0):
            misses.append(f"read of {first} with BURST written to {second}: {run[f'{name}_words']:.0f} words, "
                          f"{run[f'{name}_requested']:.0f} requested")
        if run[f"{name}_errors"] != 0 or run[f"{name}_counted"] != 0:
            misses.append(f"read of {first} with BURST written to {second}: {run[f'{name}_errors']:.0f} errors "
                          f"reported, {run[f'{name}_counted']:.0f} counted")
        if (run[f"{name}_next_words"] != second or run[f"{name}_next_requested"] != second or
                run[f"{name}_next_errors"] != 0 or run[f"{name}_next_timeout"] != 0):
            misses.append(f"read after BURST {second}: {run[f'{name}_next_words']:.0f} words")
    for first, second in ((4, 1), (2, 8)):
        name = f"length_write_{first}_{second}"
        if run[f"{name}_done"] != 1 or run[f"{name}_words"] != first:
            misses.append(f"write of {first} with BURST written to {second}: {run[f'{name}_words']:.0f} words")
        if run[f"{name}_next_done"] != 1 or run[f"{name}_next_words"] != second:
            misses.append(f"write after BURST {second}: {run[f'{name}_next_words']:.0f} words")
    return misses


def training_length_case(path, rate):
    runs = {burst: model("train", path, "--rate", rate, "--burst", burst) for burst in (1, 15)}
    misses = []
    for burst, run in runs.items():
        if run["train_fail"] != 0 or run["train_timeout"] != 0:
            misses.append(f"training at BURST {burst} failed (time-out {run['train_timeout']:.0f}) "
                          f"after {run['training_cycles']:.0f} cycles")
        if run["read_done"] != 1 or run["read_errors"] != 0 or run["read_bits"] != 16 * burst:
            misses.append(f"read of {burst} words after training: {run['read_bits']:.0f} bits, "
                          f"{run['read_errors']:.0f} errors")
    if runs[1]["training_cycles"] != runs[15]["training_cycles"]:
        misses.append(f"training took {runs[1]['training_cycles']:.0f} cycles at BURST 1 and "
                      f"{runs[15]['training_cycles']:.0f} at BURST 15")
    return misses


def strobe_lag_case(path, lag):
    run = placed(path, 2, lag)[0]
    misses = []
    if run["train_fail"] != 0:
        misses.append(f"training failed with {lag:+d} ps of strobe lag")
    read_checks(run, misses)
    return misses


# Every trained point keeps a quarter UI each side and sits within a tenth of a
# UI of its eye's centre wherever that centre is inside the delay range.
LEAST_MARGIN_UI = 0.25
MOST_OFFSET_UI = 0.1


def placement_checks(point):
    if isinstance(point, str):
        return [f"no placement: {point}"]
    misses = []
    if point.early_ui < LEAST_MARGIN_UI:
        misses.append(f"early margin {point.early_ui:.3f} UI")
    if point.late_ui < LEAST_MARGIN_UI:
        misses.append(f"late margin {point.late_ui:.3f} UI")
    if point.centre_inside and abs(point.offset_ui) > MOST_OFFSET_UI:
        misses.append(f"{point.offset_ui:+.3f} UI from the eye's centre")
    return misses


def placement_case(path, rate, lag):
    run, point = placed(path, rate, lag)
    if run["train_fail"] != 0:
        return ["training failed"], {}
    misses = placement_checks(point)
    read_checks(run, misses)
    found = {"phase_ui": run["first_bit_phase_ui"]}
    if not isinstance(point, str):
        found.update(early_ui=point.early_ui, late_ui=point.late_ui)
    return misses, found


def idle_exit_case(path, bits):
    run = model("link", path, "--bits", bits)
    misses = []
    for rate in ("2g", "1g"):
        if run[f"idle_exit_errors_{rate}"] != 0:
            misses.append(f"{run[f'idle_exit_errors_{rate}']:.0f} errors after idle exit at {rate}")
        if run[f"idle_exit_bits_{rate}"] < bits:
            misses.append(f"{run[f'idle_exit_bits_{rate}']:.0f} bits checked at {rate}")
    return misses


def rate_change_case(path):
    run = model("rates", path)
    misses = []
    if run["train_fail"] != 0 or run["train_fail_1g"] != 0:
        misses.append("bring-up training failed")
    for name in ("errors_2g", "errors_1g", "errors_2g_again"):
        if run[name] != 0:
            misses.append(f"{run[name]:.0f} errors ({name})")
    if run["codes_restored"] != 1 or run["codes_changed"] != 0:
        misses.append("codes of a rate not restored through idle")
    if run["trainings"] != 0:
        misses.append("training ran after bring-up")
    return misses


def register_case(path):
    run = model("registers", path)
    misses = []
    if run["register_failures"] != 0 or run["register_checks"] < 20:
        misses.append(f"{run['register_failures']:.0f} of {run['register_checks']:.0f} register checks failed")
    return misses


# ------------------------------------------------------------------------------
# Write framing
# ------------------------------------------------------------------------------
# hs_ctrl with tx_gear in Icarus, a behavioural serializer after them. These
# cases take no parameter set.

WRITE_FRAME_BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "write_frame"
CLOCK_PS = 8000
STROBE_PERIOD_PS = {2: 1000, 1: 2000}    # ck1g, ck500
EXTRA_PULSES = {2: 8, 1: 4}             # pulses beyond one for every two bits of the burst


@shared
def write_frame_image(rtl, folder):
    return write_frame.compile_bench(rtl, folder)


def write_checks(rate, latency_ps, write_latency, words, write):
    where = f"{words}-word write at {latency_ps / 1000:g} ns"
    if not write["burst_found"]:
        return [f"{where}: no burst at the pad"]
    misses = []
    if write["outside"]:
        misses.append(f"{where}: {write['outside']} bits outside the enables")
    if write["bits"] != 16 * words:
        misses.append(f"{where}: {write['bits']} of {16 * words} bits delivered")
    if write["errors"]:
        misses.append(f"{where}: {write['errors']} bits differ from PRBS7")
    if write["unstrobed"]:
        misses.append(f"{where}: {write['unstrobed']} bits without a strobe edge")
    if write["strobe_outside"]:
        misses.append(f"{where}: {write['strobe_outside']} strobe edges outside dqs_oe")
    pulses = 8 * words + EXTRA_PULSES[rate]
    if write["pulses"] != pulses:
        misses.append(f"{where}: {write['pulses']} strobe pulses, not {pulses}")

    # The first bit leaves one and a half cycles after the write latency, plus
    # the serializer's own latency, at either rate and start parity.
    first_bit = write_latency * CLOCK_PS + 3 * CLOCK_PS // 2 + latency_ps
    if write["first_bit_ps"] != first_bit:
        misses.append(f"{where}: first bit {write['first_bit_ps']} ps after the start, not {first_bit} ps")

    # DQS is driven low for a clock before its first rise and half a clock
    # after its last fall, as the DRAM frames its own read strobe.
    period = STROBE_PERIOD_PS[rate]
    if write["dqs_lead_ps"] < period:
        misses.append(f"{where}: DQS low for {write['dqs_lead_ps']} ps before its first rise")
    if write["dqs_lag_ps"] < period // 2:
        misses.append(f"{where}: DQS low for {write['dqs_lag_ps']} ps after its last fall")
    return misses


def write_frame_case(rate, parity, rtl=write_frame.RTL, folder=WRITE_FRAME_BUILD):
    image = write_frame_image(Path(rtl), Path(folder))
    misses = []
    for latency_ps in write_frame.SERIALIZER_PS.values():
        run = write_frame.run(image, rate, parity, latency_ps)
        for words in write_frame.BURSTS:
            misses += write_checks(rate, latency_ps, run["write_latency"], words, run["writes"][words])
    return misses


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------

LAGS = {-150: "lagm150", 0: "lag0", 150: "lagp150"}


def placement_cases(sets):
    return [(f"trained point at {rate} Gb/s at {corner}, " + (f"strobe lag {lag:+d} ps" if lag else "no strobe lag"),
             f"place_{corner}_{rate}g_{tag}",
             functools.partial(placement_case, path, rate, lag))
            for corner, path in sets.items() for rate in (2, 1) for lag, tag in LAGS.items()]


def cases(folder, bits):
    sets = {corner: folder / f"model_{corner}.txt" for corner in ("tt", "ss", "ff")}
    for corner, path in sets.items():
        if not path.is_file():
            raise BenchError(f"{path}: parameter set missing")
    tt, ss, ff = sets["tt"], sets["ss"], sets["ff"]
    scenarios = [
        ("ZQ at tt",                          "zq_tt",          lambda: zq_case(tt)),
        ("ZQ at ss",                          "zq_ss",          lambda: zq_case(ss)),
        ("ZQ at ff",                          "zq_ff",          lambda: zq_case(ff)),
        ("ZQ pin open",                       "zq_open",        lambda: zq_pin_case(tt, "open")),
        ("ZQ pin shorted",                    "zq_short",       lambda: zq_pin_case(tt, "short")),
        ("training at 2 Gb/s, three windows", "three_windows",  lambda: windows_case(tt)),
        ("training at 2 Gb/s at tt, centred", "centred_tt",     lambda: centred_case(tt)),
        ("training at 2 Gb/s at ss, centred", "centred_ss",     lambda: centred_case(ss)),
        ("training at 2 Gb/s at ff, centred", "centred_ff",     lambda: centred_case(ff)),
        ("UI offset three at ss",             "offset_three",   lambda: offset_three_case(ss)),
        ("1 Gb/s window at ff",               "slow_window_ff", lambda: slow_rate_case(ff)),
        ("training with a dead DQ",           "dead_dq",        lambda: dead_dq_case(tt)),
        ("idle exit at both rates",           "idle_exit",      lambda: idle_exit_case(tt, bits)),
        ("2, 1, 2 Gb/s without training",     "rate_change",    lambda: rate_change_case(tt)),
        ("register access",                   "registers",      lambda: register_case(tt)),
        ("exact bursts at 2 Gb/s at tt",      "bursts_tt",      lambda: exact_burst_case(tt, 2)),
        ("exact bursts at 2 Gb/s at ss",      "bursts_ss",      lambda: exact_burst_case(ss, 2)),
        ("exact bursts at 2 Gb/s at ff",      "bursts_ff",      lambda: exact_burst_case(ff, 2)),
        ("exact bursts at 1 Gb/s at tt",      "bursts_1g_tt",   lambda: exact_burst_case(tt, 1)),
        ("exact bursts at 1 Gb/s at ss",      "bursts_1g_ss",   lambda: exact_burst_case(ss, 1)),
        ("exact bursts at 1 Gb/s at ff",      "bursts_1g_ff",   lambda: exact_burst_case(ff, 1)),
        ("read at a failing code",            "failing_read",   lambda: failing_read_case(tt)),
        ("idle time-out mid-burst at 2 Gb/s", "abort_2g",       lambda: abort_case(tt, 2)),
        ("idle time-out mid-burst at 1 Gb/s", "abort_1g",       lambda: abort_case(tt, 1)),
        ("strobe lag -150 ps at ss",          "lag_early_ss",   lambda: strobe_lag_case(ss, -150)),
        ("strobe lag +150 ps at ss",          "lag_late_ss",    lambda: strobe_lag_case(ss, 150)),
        ("strobe lag -150 ps at ff",          "lag_early_ff",   lambda: strobe_lag_case(ff, -150)),
        ("strobe lag +150 ps at ff",          "lag_late_ff",    lambda: strobe_lag_case(ff, 150)),
        *placement_cases(sets),
        ("training refused during a read",    "refuse_train_read",  lambda: refusal_case(tt, "train_during_read")),
        ("training refused during a write",   "refuse_train_write", lambda: refusal_case(tt, "train_during_write")),
        ("training refused during training",  "refuse_train_train", lambda: refusal_case(tt, "train_during_train")),
        ("read refused during a write",       "refuse_read_write",  lambda: refusal_case(tt, "read_during_write")),
        ("read refused during training",      "refuse_read_train",  lambda: refusal_case(tt, "read_during_train")),
        ("ZQ refused during a read",          "refuse_zq_read",     lambda: refusal_case(tt, "zq_during_read")),
        ("write refused during a read",       "refuse_write_read",  lambda: refusal_case(tt, "write_during_read")),
        ("read refused during a read",        "refuse_read_read",   lambda: refusal_case(tt, "read_during_read")),
        ("write refused during a write",      "refuse_write_write", lambda: refusal_case(tt, "write_during_write")),
        ("ZQ refused during ZQ",              "refuse_zq_zq",       lambda: refusal_case(tt, "zq_during_zq")),
        ("abort waits for the line at 2 Gb/s", "abort_line_2g",     lambda: abort_release_case(tt, 2)),
        ("abort waits for the line at 1 Gb/s", "abort_line_1g",     lambda: abort_release_case(tt, 1)),
        ("write framing at 2 Gb/s, even start", "write_2g_even", lambda: write_frame_case(2, "even")),
        ("write framing at 2 Gb/s, odd start",  "write_2g_odd",  lambda: write_frame_case(2, "odd")),
        ("write framing at 1 Gb/s, even start", "write_1g_even", lambda: write_frame_case(1, "even")),
        ("write framing at 1 Gb/s, odd start",  "write_1g_odd",  lambda: write_frame_case(1, "odd")),
    ]
    for corner, path in sets.items():
        for rate in (2, 1):
            label = f"{rate} Gb/s at {corner}"
            suffix = f"{rate}g_{corner}"
            scenarios += [
                (f"training time-outs inside a burst at {label}", f"train_stop_{suffix}",
                 functools.partial(training_stop_case, path, rate)),
                (f"BURST written during a read and a write at {label}", f"burst_written_{suffix}",
                 functools.partial(burst_written_case, path, rate)),
                (f"training at BURST 1 and 15 at {label}", f"train_length_{suffix}",
                 functools.partial(training_length_case, path, rate)),
            ]
    return scenarios


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--bits", type=int, default=100000)
    parser.add_argument("--case", help="run this case alone and exit 1 if it fails")
    parser.add_argument("--workers", type=int, default=workers_default(),
                        help="cases run at once (LOGIC_WORKERS, else the cores this process may use)")
    options = parser.parse_args()
    if options.workers < 1:
        raise BenchError("--workers must be at least 1")

    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: run make model")
    failures = 0
    scenarios = cases(Path(options.folder), options.bits)
    if options.case is not None:
        scenarios = [scenario for scenario in scenarios if scenario[0] == options.case]
        if not scenarios:
            raise BenchError(f"no case named {options.case!r}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        running = [(name, key, pool.submit(case)) for name, key, case in scenarios]
        results = [(name, key, future.result()) for name, key, future in running]
    for name, key, outcome in results:
        misses, found = outcome if isinstance(outcome, tuple) else (outcome, {})
        if misses:
            failures += 1
            print(f"FAIL {name}: " + "; ".join(misses))
        for figure, value in found.items():
            print(f"{key}_{figure} = {value:.4f}")
        print(f"{key}_misses = {len(misses)}")
    print(f"failures = {failures}")
    print(f"cases = {len(scenarios)}")
    if options.case is not None and failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params.ParamsError, write_frame.WriteFrameError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
