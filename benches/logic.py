#!/usr/bin/env python3
# ==============================================================================
# logic.py: hs_ctrl and rx_gear closed around the link model
# ==============================================================================

import argparse
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import params       # noqa: E402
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
    if not found:
        raise BenchError("the model printed no figures")
    return found


def model(*arguments):
    result = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"hs_link {' '.join(map(str, arguments))} exited {result.returncode}: "
                         f"{result.stderr.strip()}")
    return figures(result.stdout)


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


# Both training cases at tt read one run, because training takes a few CPU
# seconds and is deterministic for a given set and seed.
@functools.lru_cache(maxsize=None)
def trained(path):
    return model("train", path)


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
    run = model("train", path, "--rate", 1)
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
@functools.lru_cache(maxsize=None)
def read_runs(path, rate):
    return model("reads", path, "--rate", rate)


@functools.lru_cache(maxsize=None)
def refusal_runs(path):
    return model("refusals", path)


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
    run = model("abort", path, "--rate", rate)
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


def strobe_lag_case(path, lag):
    run = model("train", path, "--strobe-lag", lag, "--reads", 100)
    misses = []
    if run["train_fail"] != 0:
        misses.append(f"training failed with {lag:+d} ps of strobe lag")
    read_checks(run, misses)
    return misses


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


@functools.lru_cache(maxsize=None)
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

def cases(folder, bits):
    sets = {corner: folder / f"model_{corner}.txt" for corner in ("tt", "ss", "ff")}
    for corner, path in sets.items():
        if not path.is_file():
            raise BenchError(f"{path}: parameter set missing")
    tt, ss, ff = sets["tt"], sets["ss"], sets["ff"]
    return [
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
        ("training refused during a read",    "refuse_train_read",  lambda: refusal_case(tt, "train_during_read")),
        ("training refused during a write",   "refuse_train_write", lambda: refusal_case(tt, "train_during_write")),
        ("training refused during training",  "refuse_train_train", lambda: refusal_case(tt, "train_during_train")),
        ("read refused during a write",       "refuse_read_write",  lambda: refusal_case(tt, "read_during_write")),
        ("read refused during training",      "refuse_read_train",  lambda: refusal_case(tt, "read_during_train")),
        ("ZQ refused during a read",          "refuse_zq_read",     lambda: refusal_case(tt, "zq_during_read")),
        ("write refused during a read",       "refuse_write_read",  lambda: refusal_case(tt, "write_during_read")),
        ("write framing at 2 Gb/s, even start", "write_2g_even", lambda: write_frame_case(2, "even")),
        ("write framing at 2 Gb/s, odd start",  "write_2g_odd",  lambda: write_frame_case(2, "odd")),
        ("write framing at 1 Gb/s, even start", "write_1g_even", lambda: write_frame_case(1, "even")),
        ("write framing at 1 Gb/s, odd start",  "write_1g_odd",  lambda: write_frame_case(1, "odd")),
    ]


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--bits", type=int, default=100000)
    parser.add_argument("--case", help="run this case alone and exit 1 if it fails")
    options = parser.parse_args()

    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: run make model")
    failures = 0
    scenarios = cases(Path(options.folder), options.bits)
    if options.case is not None:
        scenarios = [scenario for scenario in scenarios if scenario[0] == options.case]
        if not scenarios:
            raise BenchError(f"no case named {options.case!r}")
    for name, key, case in scenarios:
        misses = case()
        if misses:
            failures += 1
            print(f"FAIL {name}: " + "; ".join(misses))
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
