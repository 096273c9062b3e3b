#!/usr/bin/env python3
# ==============================================================================
# pad.py: ZQ calibration on the model, pad figures on transistors
# ==============================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import cores       # noqa: E402
import padmeas     # noqa: E402
import params      # noqa: E402
import spice       # noqa: E402
import stimulus    # noqa: E402
import zq_tables   # noqa: E402

ROOT          = spice.ROOT

# The tree's own build of the link model, or another one named by HS_LINK
HS_LINK       = Path(os.environ.get("HS_LINK", ROOT / "build/model/hs_link"))
MODEL_SECONDS = 600

REFERENCE_OHM = 40.0
LIMIT_HZ      = 1e9
AC_START_HZ   = 1e6
AC_PER_DECADE = 20
SLEW          = (1, 0)          # slew1 slew0, as in the lane
VREF_SHARE    = 0.75

PINS          = ("dq", "dqs")
MODES         = ("pull_up", "pull_down", "odt")
CLOCK_STATES  = ("clock_low", "clock_high")

PAD_LEVELS    = ["cells/driver.spice", "cells/slice_io.spice", "cells/slice_inputs.spice",
                 "benches/package.spice"]


class BenchError(RuntimeError):
    pass


def code_bits(prefix, code):
    return [(f"{prefix}{bit}", level) for bit, level in enumerate(zq_tables.bits(code))]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def parameter_set(corner, tables, path):
    entries = [("vddq", corner["vddq"])] + [(name, tables[name]) for name in
                                             ("seg_pu_ohm", "seg_pd_ohm", "zq_resistor_ohm",
                                              "zq_divider_v", "zq_offset_v")]
    params.write(path, entries, notes=[f"pad bench, corner {corner['name']}, ZQ entries only"])


def model_zq(path, folder):
    run = subprocess.run([str(HS_LINK), "zq", str(path)], cwd=folder, capture_output=True,
                         text=True, timeout=MODEL_SECONDS)
    (Path(folder) / "hs_link_zq.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"hs_link zq exited {run.returncode}; see hs_link_zq.log")
    found = padmeas.model_codes(run.stdout)
    if found["zq_fail"]:
        raise BenchError("hs_link zq reports a failed calibration")
    return found["pu_code"], found["pd_code"]


# ------------------------------------------------------------------------------
# Driver resistance and return loss
# ------------------------------------------------------------------------------

# Control levels of both pins in each mode: oe, odt, data
MODE_LEVELS = {
    "pull_up":   (1, 0, 1),
    "pull_down": (1, 0, 0),
    "odt":       (0, 1, 0),
}
PIN_INPUTS = {"dq": ("dq_oe", "dq_odt", "ser_q"), "dqs": ("dqs_oe", "dqs_odt", "dqs_tx")}


def pad_deck(corner, codes):
    vdd, vddq = corner["vdd"], corner["vddq"]
    pull_up, pull_down = codes
    lines = zq_tables.preamble(corner, "* pad: driver resistance and return loss", PAD_LEVELS)
    lines += [
        f"Vvdd     vdd        0 {vdd}",
        f"Vvddq    vddq_board 0 {vddq}",
        "Xpackage vddq_board 0 vddq vssq package",
        "",
    ]

    held = [("slew0", SLEW[1]), ("slew1", SLEW[0]), ("rx_bias_en", 1), ("rx_en", 1),
            ("sclk", 0), ("sclkb", 1)]
    held += code_bits("pu", pull_up) + code_bits("pd", pull_down)
    for pin in PINS:
        held += list(zip(PIN_INPUTS[pin], MODE_LEVELS["odt"]))
    for name, level in held:
        lines += stimulus.static(name, name, level, vdd)
    lines += stimulus.held("vref", "vref", VREF_SHARE * vddq)
    lines += stimulus.held("vref_dqs", "vref_dqs", VREF_SHARE * vddq)

    lines += [
        "",
        "Xio ser_q dqs_tx dq_oe dq_odt dqs_oe dqs_odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5",
        "+ pd0 pd1 pd2 pd3 pd4 pd5 dq dqs dq_in dqs_in",
        "+ vdd 0 vddq vssq vddq vssq vdd vddq vssq slice_io",
        "Xin dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb dqs_rx q_rise q_fall vdd 0 slice_inputs",
        "",
    ]

    # Each pad is held at 0.5 VDDQ through Rforce for the DC points, which is
    # opened for the AC sweep.
    for pin in PINS:
        lines += [
            f"Rforce_{pin} {pin} force_{pin} 1g",
            f"Vforce_{pin} force_{pin} 0 {0.5 * vddq:.6g}",
        ]
    lines += ["Iprobe 0 dq dc 0 ac 1", ""]

    # ngspice's notes go to the other stream and can land inside a line of
    # figures, so every plot is kept and the figures are echoed at the end.
    control = [".control", "set num_threads=1"]
    control += [f"alter rforce_{pin} = 1m" for pin in PINS]
    for mode in MODES:
        for pin in PINS:
            for name, level in zip(PIN_INPUTS[pin], MODE_LEVELS[mode]):
                control.append(f"alter v{name} dc = {level * vdd:.6g}")
        control += ["op", f"set plot_{mode} = $curplot"]

    # Receive mode, ODT on: the last mode set above
    control += [f"alter rforce_{pin} = 1g" for pin in PINS]
    for state in CLOCK_STATES:
        high = state == "clock_high"
        control += [
            f"alter vsclk dc = {vdd * high:.6g}",
            f"alter vsclkb dc = {vdd * (not high):.6g}",
            f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {LIMIT_HZ:g}",
            f"set plot_{state} = $curplot",
        ]

    for mode in MODES:
        rail = "vssq" if mode == "pull_down" else "vddq"
        control.append(f"setplot $plot_{mode}")
        for pin in PINS:
            control += [
                f"let rail = v({rail})",
                f"let pad = v({pin})",
                f"let current = i(vforce_{pin})",
                f'echo "operating_point {mode} {pin} $&rail $&pad $&current"',
            ]
    for state in CLOCK_STATES:
        control += [
            f"setplot $plot_{state}",
            "let impedance_real = real(v(dq))",
            "let impedance_imag = imag(v(dq))",
            "let hertz = real(frequency)",
            "let point = 0",
            "while point < length(hertz)",
            "  let f_value = hertz[point]",
            "  let r_value = impedance_real[point]",
            "  let i_value = impedance_imag[point]",
            f'  echo "impedance {state} $&f_value $&r_value $&i_value"',
            "  let point = point + 1",
            "end",
        ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def operating_points(log):
    """(mode, pin) to (rail, pad, current) from the pad deck's log."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "operating_point":
            continue
        if len(words) != 6:
            raise BenchError(f"garbled operating point line: {line!r}")
        key = (words[1], words[2])
        if key in points:
            raise BenchError(f"operating point {key} given twice")
        points[key] = tuple(float(word) for word in words[3:])
    missing = [(mode, pin) for mode in MODES for pin in PINS if (mode, pin) not in points]
    if missing:
        raise BenchError(f"pad deck gave no operating point for {missing}")
    return points


def pad_figures(log):
    points = operating_points(log)
    resistance = {}
    for (mode, pin), (rail, pad, current) in points.items():
        side = "down" if mode == "pull_down" else "up"
        resistance[(mode, pin)] = padmeas.driver_ohm(side, rail, pad, current)

    losses = []
    for state in CLOCK_STATES:
        frequency, impedance = padmeas.impedance_table(log, state)
        losses.append(padmeas.return_loss_db(frequency, impedance, REFERENCE_OHM, LIMIT_HZ))
    return resistance, min(losses)


# ------------------------------------------------------------------------------
# ZQ level at the found codes
# ------------------------------------------------------------------------------

# Each arm: the code below, at and above the found code, first with swap low
# and then with swap high. As in hs_zq, the inputs settle with the clock idle
# and each decision takes one clock pulse.
SLOT_S   = 48e-9
EDGE_S   = 32e-9
HIGH_S   = 8e-9


def zq_schedule(pull_up, pull_down):
    slots = []
    for sel in (0, 1):
        for swap in (0, 1):
            for step in (-1, 0, 1):
                up = pull_up + step if sel == 0 else pull_up
                down = pull_down + step if sel == 1 else pull_down
                slots.append({"sel": sel, "swap": swap, "pu": up, "pd": down, "step": step})
    return slots


def zq_deck(corner, codes):
    vdd = corner["vdd"]
    slots = zq_schedule(*codes)

    # Inputs change at the start of a slot, swap with them while clk is low
    clock = []
    for k in range(len(slots)):
        clock += [(k * SLOT_S + EDGE_S, 1), (k * SLOT_S + EDGE_S + HIGH_S, 0)]
    lines = zq_tables.preamble(corner, "* pad: zq level about the found codes")
    lines += zq_tables.level_lines(corner, clock=stimulus.logic("clock", "clk", clock, 0, vdd))

    waves = {}
    for k, slot in enumerate(slots):
        values = {"sel": slot["sel"], "swap": slot["swap"]}
        values.update(dict(code_bits("pu", slot["pu"])))
        values.update(dict(code_bits("pd", slot["pd"])))
        for name, level in values.items():
            waves.setdefault(name, []).append((k * SLOT_S, level))
    for name, changes in waves.items():
        lines += stimulus.logic(name, name, changes[1:], changes[0][1], vdd)

    for k in range(len(slots)):
        lines.append(f".meas tran zq_q_{k} find v(q) at={(k + 1) * SLOT_S - 0.5e-9:.4e}")
    lines += [
        f".tran 20p {len(slots) * SLOT_S:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", slots


def zq_brackets(found, slots, vdd):
    decisions = {0: {}, 1: {}}
    for k, slot in enumerate(slots):
        name = f"zq_q_{k}"
        if name not in found:
            raise BenchError(f"zq deck printed no {name}")
        decisions[slot["sel"]][(slot["swap"], slot["step"])] = found[name]
    return padmeas.brackets(decisions[0], vdd), padmeas.brackets(decisions[1], vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner()
    folder = corner["dir"]
    try:
        if not HS_LINK.is_file():
            raise BenchError(f"{HS_LINK} is not built")
        tables = zq_tables.measure(corner, folder)
        parameter_path = folder / "zq_params.txt"
        parameter_set(corner, tables, parameter_path)
        codes = model_zq(parameter_path, folder)
        for code in codes:
            if not 1 <= code <= 62:
                raise BenchError(f"found code {code} has no neighbour on one side")

        zq_text, slots = zq_deck(corner, codes)
        with ThreadPoolExecutor(max_workers=cores.share(2)) as pool:
            pad_job = pool.submit(spice.run, pad_deck(corner, codes), folder, "pad")
            zq_job = pool.submit(spice.run, zq_text, folder, "zq_codes")
            pad_log, zq_log = pad_job.result(), zq_job.result()

        resistance, (loss, loss_hz) = pad_figures(pad_log)
        bracket_up, bracket_down = zq_brackets(spice.measures(zq_log), slots, corner["vdd"])
    except (spice.SpiceError, zq_tables.TableError, params.ParamsError, BenchError,
            ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"pad: {failure}", file=sys.stderr)
        return 1

    print(f"zq_resistor_ohm = {tables['zq_resistor_ohm']:g}")
    print(f"zq_divider_v = {tables['zq_divider_v']:.6f}")
    print(f"zq_offset_mv = {1e3 * tables['zq_offset_v']:.4f}")
    print(f"pu_code = {codes[0]}")
    print(f"pd_code = {codes[1]}")
    for pin in PINS:
        print(f"pad figures for {pin}")
        print(f"pu_ohm = {resistance[('pull_up', pin)]:.3f}")
        print(f"pd_ohm = {resistance[('pull_down', pin)]:.3f}")
        print(f"odt_ohm = {resistance[('odt', pin)]:.3f}")
    print(f"return_loss_db = {loss:.3f}")
    print(f"return_loss_worst_mhz = {loss_hz / 1e6:.1f}")
    print(f"zq_bracket_pu = {bracket_up}")
    print(f"zq_bracket_pd = {bracket_down}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
