#!/usr/bin/env python3
# ==============================================================================
# model.py: block runs at one corner, then the link model
# ==============================================================================

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import blocks       # noqa: E402
import cores        # noqa: E402
import delay_table  # noqa: E402
import params       # noqa: E402
import spice        # noqa: E402
import zq_tables    # noqa: E402

HS_LINK = spice.ROOT / "build/model/hs_link"
RUNS    = cores.share()

# Stated, not measured, because ngspice's devices are silent in a transient.
# The noise is four times the kT/C noise of a StrongARM slicer's integrating
# nodes (about 0.5 mV rms for 15 fF), and the termination's own noise is two
# orders smaller. The jitter allows for the DRAM's DQS and the strobe path
# together, whose receiver, delay line and buffer hold up to 2.7 ns of CMOS
# delay at ss.
NOISE_V_RMS  = 2e-3
JITTER_S_RMS = 5e-12

ZQ_NAMES = ["seg_pu_ohm", "seg_pd_ohm", "zq_resistor_ohm", "zq_divider_v", "zq_offset_v"]
CONTRACT = ["vddq"] + ZQ_NAMES + [
    "read_dt", "read_rise_v", "read_fall_v", "write_dt", "write_rise_v", "write_fall_v",
    "vref_dq_v", "vref_dqs_v", "vref_wake_dt", "vref_wake_frac", "rx_bias_start_s",
    "strobe_rise_s", "strobe_fall_s", "dly_s", "slicer_offset_v", "slicer_min_v",
    "noise_v_rms", "jitter_s_rms",
]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Link model
# ------------------------------------------------------------------------------

def plain(value):
    """A float, or a list of floats, for the parameter writer."""
    array = np.asarray(value, dtype=float)
    return float(array) if array.ndim == 0 else [float(item) for item in array.ravel()]


def hs_link(folder, name, *arguments):
    """Run the model, keep its output beside the runs and return its figures."""
    if not HS_LINK.is_file():
        raise spice.SpiceError(f"{HS_LINK} is not built")
    proc = subprocess.run([str(HS_LINK), *map(str, arguments)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise spice.SpiceError(f"hs_link {arguments[0]} exited with {proc.returncode}; see {folder / name}.log")
    found = {}
    for key, text in FIGURE.findall(proc.stdout):
        try:
            value = float(text)
        except ValueError:
            raise spice.SpiceError(f"hs_link {arguments[0]} printed {key} = {text}") from None
        if not math.isfinite(value) or key in found:
            raise spice.SpiceError(f"hs_link {arguments[0]} printed {key} = {text}, not one finite figure")
        found[key] = value
    return found


def zq_codes(corner, folder, zq):
    """Segment codes that the logic's ZQ calibration finds on the model."""
    path = folder / "zq_params.txt"
    params.write(path, [("vddq", corner["vddq"])] + [(name, plain(zq[name])) for name in ZQ_NAMES],
                 [f"ZQ tables at {corner['name']}, written by benches/model.py"])
    found = hs_link(folder, "hs_link_zq", "zq", path)
    try:
        if found["zq_fail"] != 0:
            raise spice.SpiceError("ZQ calibration failed on the model")
        return {"pu": int(found["pu_code"]), "pd": int(found["pd_code"])}
    except KeyError as missing:
        raise spice.SpiceError(f"hs_link zq printed no {missing}") from None


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def reference_codes(read, ladder):
    """Vref and trim codes nearest the middle of the read levels."""
    middle = 0.5 * (read["read_rise_v"][-1] + read["read_fall_v"][-1])
    return {"vref": blocks.nearest(ladder["vref_dq_v"], middle), "trim": blocks.nearest(ladder["vref_dqs_v"], middle)}


def block_runs(corner, folder):
    """Every entry of the parameter set, with the codes used. At most RUNS
    ngspice runs go at once, because every task runs its decks in turn."""
    entries = {"vddq": corner["vddq"], "noise_v_rms": NOISE_V_RMS, "jitter_s_rms": JITTER_S_RMS}
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        zq_job = pool.submit(zq_tables.measure, corner, folder / "zq")
        slicer_job = pool.submit(blocks.slicer, corner, folder / "slicer")
        zq = zq_job.result()
        codes = zq_codes(corner, folder, zq)

        read_job = pool.submit(blocks.read_steps, corner, folder / "read", codes)
        ladder_job = pool.submit(blocks.ladder_tables, corner, folder / "ladder")
        write_job = pool.submit(blocks.write_steps, corner, folder / "write", codes)
        delay_job = pool.submit(delay_table.measure, corner, folder / "delay")
        wake_job = pool.submit(blocks.vref_wake, corner, folder / "wake", blocks.WAKE_CODE, blocks.WAKE_TRIM,
                               blocks.VREF_SHARE * corner["vddq"])

        read, ladder = read_job.result(), ladder_job.result()
        codes.update(reference_codes(read, ladder))

        strobe_job = pool.submit(blocks.strobe_path, corner, folder / "path", codes, codes["trim"], codes["vref"],
                                 ladder)
        receiver_job = pool.submit(blocks.receiver_delays, corner, folder / "receiver", codes, ladder)
        for job in (slicer_job, write_job, wake_job):
            entries.update(job.result())
        strobe, receiver, delays = strobe_job.result(), receiver_job.result(), delay_job.result()
    entries.update(blocks.strobe_tables(strobe, receiver, codes["trim"]))
    entries["rx_bias_start_s"] = strobe["rx_bias_start_s"]
    entries.update(read)
    entries.update(ladder)
    entries.update({name: zq[name] for name in ZQ_NAMES})
    entries["dly_s"] = delays["dly_s"] if isinstance(delays, dict) else delays
    return entries, codes, strobe, receiver


def cpu_by_run(folder):
    """CPU seconds of each ngspice run under folder, by its name."""
    prefix = str(folder) + "/"
    return {path[len(prefix):].removesuffix(".log"): seconds
            for path, seconds in spice.CPU_SECONDS.items() if path.startswith(prefix)}


def print_report(report, folder):
    """Print the figures, then the CPU seconds of each ngspice run under
    folder and of all runs."""
    for name, seconds in sorted(cpu_by_run(folder).items()):
        report[f"cpu_s_{name.replace('/', '_')}"] = seconds
    report["cpu_s_spice"] = sum(spice.CPU_SECONDS.values())
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def parameter_set(corner, folder):
    """Block runs at the corner, written as the model's parameter file."""
    entries, codes, strobe, receiver = block_runs(corner, folder)
    missing = [name for name in CONTRACT if name not in entries]
    if missing:
        raise spice.SpiceError("no value for " + ", ".join(missing))

    parameter_file = folder / "model_params.txt"
    params.write(parameter_file, [(name, plain(entries[name])) for name in CONTRACT],
                 [f"hush-strobe link model parameters at {corner['name']}"
                  f" ({corner['vdd']:g} V, {corner['temp']:g} C), from block runs of this netlist"])
    return parameter_file, entries, codes, strobe, receiver


def main():
    corner = spice.corner()
    folder = corner["dir"]
    parameter_file, entries, codes, strobe, receiver = parameter_set(corner, folder)
    figures = hs_link(folder, "hs_link_link", "link", parameter_file)

    report = {
        "zq_pu_code": codes["pu"],
        "zq_pd_code": codes["pd"],
        "slicer_offset_rise_mv": 1e3 * entries["slicer_offset_v"][0],
        "slicer_offset_fall_mv": 1e3 * entries["slicer_offset_v"][1],
        "slicer_min_mv": 1e3 * entries["slicer_min_v"],
        "rx_bias_start_ps": 1e12 * entries["rx_bias_start_s"],
        "strobe_rise_ps": 1e12 * strobe["path_rise"],
        "strobe_fall_ps": 1e12 * strobe["path_fall"],
        # The receiver alone at the path run's trim code against that run. The
        # idle line input, the held reference and the shorter toggle ahead of
        # the measured edge shift it, and the trim differences leave that
        # shift out.
        "receiver_alone_shift_ps": 1e12 * (receiver["rise"][codes["trim"]] - strobe["receiver_rise"]),
        "read_high_mv": 1e3 * entries["read_rise_v"][-1],
        "read_low_mv": 1e3 * entries["read_fall_v"][-1],
    }
    report.update(figures)
    print_report(report, folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, params.ParamsError, ValueError, KeyError, OSError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
