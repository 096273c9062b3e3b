#!/usr/bin/env python3
# ==============================================================================
# model_runs_check.py: shortened model block runs against their full forms
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks     # noqa: E402
import model      # noqa: E402
import params     # noqa: E402
import spice      # noqa: E402
import zq_tables  # noqa: E402

TOLERANCE        = 2e-12    # strobe table entries, either edge
START_TOLERANCE  = 5e-12    # receiver bias start-up, the same DQS edge
OFFSET_TOLERANCE = 0.1e-3   # slicer offsets, two bisection steps
EDGES            = ("rise", "fall")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def entry_differences(short_path, short_receiver, full_path, full_receiver, trim):
    """Each strobe table entry of the short form less that of the full form,
    each form's path run at code trim moved by its own receiver's change."""
    tables = []
    for path, receiver in ((short_path, short_receiver), (full_path, full_receiver)):
        for edge in EDGES:
            delays = np.asarray(receiver[edge], dtype=float)
            if delays.shape != (blocks.TRIM_CODES,) or not np.all(np.isfinite(delays)):
                raise ValueError(f"need {blocks.TRIM_CODES} finite {edge} delays, got shape {delays.shape}")
            if not np.isfinite(path[f"path_{edge}"]):
                raise ValueError(f"path {edge} delay is not a number")
        tables.append(blocks.strobe_tables(path, receiver, trim))
    return {edge: tables[0][f"strobe_{edge}_s"] - tables[1][f"strobe_{edge}_s"] for edge in EDGES}


def worst(differences):
    """(edge, code, signed difference) of the largest magnitude, where NaN
    counts as the largest."""
    found = []
    for edge in EDGES:
        values = np.asarray(differences[edge], dtype=float)
        magnitude = np.where(np.isnan(values), np.inf, np.abs(values))
        code = int(np.argmax(magnitude))
        found.append((magnitude[code], edge, code, float(values[code])))
    _, edge, code, difference = max(found, key=lambda row: row[0])
    return edge, code, difference


def slicer_differences(short, full):
    """Offset of each slicer (short less full), and the smallest resolved
    overdrive of each form."""
    offsets = []
    for form in (short, full):
        values = np.asarray(form["slicer_offset_v"], dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)) or not np.isfinite(form["slicer_min_v"]):
            raise ValueError("need two finite slicer offsets and a finite smallest overdrive")
        offsets.append(values)
    return offsets[0] - offsets[1], (float(short["slicer_min_v"]), float(full["slicer_min_v"]))


def misses(differences, start, offsets, smallest):
    """Every difference beyond its tolerance, as a sentence."""
    found = []
    edge, code, difference = worst(differences)
    if not abs(difference) <= TOLERANCE:
        found.append(f"strobe {edge} entry at trim code {code} is {1e12 * difference:+.2f} ps from the full"
                     f" form, beyond {1e12 * TOLERANCE:g} ps")
    if not abs(start) <= START_TOLERANCE:
        found.append(f"receiver bias start-up is {1e12 * start:+.1f} ps from the full form,"
                     f" beyond {1e12 * START_TOLERANCE:g} ps")
    for (slicer, _), offset in zip(blocks.SLICERS, offsets):
        if not abs(offset) <= OFFSET_TOLERANCE:
            found.append(f"{slicer} slicer offset is {1e3 * offset:+.3f} mV from the full form,"
                         f" beyond {1e3 * OFFSET_TOLERANCE:g} mV")
    if smallest[0] != smallest[1]:
        found.append(f"smallest resolved overdrive is {1e3 * smallest[0]:.3g} mV, {1e3 * smallest[1]:.3g} mV"
                     " in the full form")
    return found


def report(short, full, differences, trim):
    """Receiver delays of both forms and the difference of each strobe table
    entry, by trim code."""
    rows = ["# code  run  short_rise_ps  full_rise_ps  entry_diff_ps  short_fall_ps  full_fall_ps  entry_diff_ps"]
    for code in range(blocks.TRIM_CODES):
        run = "yes" if code in blocks.TRIM_RUNS else "fit"
        values = []
        for edge in EDGES:
            values += [1e12 * short[edge][code], 1e12 * full[edge][code], 1e12 * differences[edge][code]]
        mark = "  (trim of the path run)" if code == trim else ""
        rows.append(f"{code:6d}  {run:>3}  " + "  ".join(f"{value:13.2f}" for value in values) + mark)
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner()
    folder = corner["dir"]

    with ThreadPoolExecutor(max_workers=model.RUNS) as pool:
        zq_job = pool.submit(zq_tables.measure, corner, folder / "zq")
        ladder_job = pool.submit(blocks.ladder_tables, corner, folder / "ladder")
        codes = model.zq_codes(corner, folder, zq_job.result())
        read = blocks.read_steps(corner, folder / "read", codes)
        ladder = ladder_job.result()
        codes.update(model.reference_codes(read, ladder))

        trim, vref = codes["trim"], codes["vref"]
        jobs = {
            "short": pool.submit(blocks.receiver_delays, corner, folder / "short", codes, ladder),
            "full": pool.submit(blocks.receiver_full, corner, folder / "full", codes, vref),
            "short_path": pool.submit(blocks.strobe_path, corner, folder / "short/path", codes, trim, vref, ladder),
            "full_path": pool.submit(blocks.strobe_path, corner, folder / "full/path", codes, trim, vref),
            "short_slicer": pool.submit(blocks.slicer, corner, folder / "short/slicer"),
            "full_slicer": pool.submit(blocks.slicer, corner, folder / "full/slicer", blocks.TRIAL_FULL),
        }
        found = {name: job.result() for name, job in jobs.items()}

    short, full = found["short"], found["full"]
    differences = entry_differences(found["short_path"], short, found["full_path"], full, trim)
    start = found["short_path"]["rx_bias_start_s"] - found["full_path"]["rx_bias_start_s"]
    slicer_short, slicer_full = found["short_slicer"], found["full_slicer"]
    offsets, smallest = slicer_differences(slicer_short, slicer_full)
    table = report(short, full, differences, trim)
    table += "# path  short_ps  full_ps  difference_ps\n"
    for name in ("path_rise", "path_fall", "rx_bias_start_s"):
        low, high = found["short_path"][name], found["full_path"][name]
        table += f"{name.removesuffix('_s'):>15}  {1e12 * low:8.2f}  {1e12 * high:8.2f}  {1e12 * (low - high):8.2f}\n"
    table += "# slicer  short_offset_mv  full_offset_mv  difference_mv\n"
    for (slicer, _), difference, low, high in zip(blocks.SLICERS, offsets, slicer_short["slicer_offset_v"],
                                                  slicer_full["slicer_offset_v"]):
        table += f"{slicer:>8}  {1e3 * low:15.4f}  {1e3 * high:14.4f}  {1e3 * difference:13.4f}\n"
    (folder / "differences.txt").write_text(table)
    print(table, end="")

    edge, code, difference = worst(differences)
    figures = {
        "trim_code": trim,
        "strobe_error_ps": 1e12 * difference,
        "strobe_error_code": code,
        "tolerance_ps": 1e12 * TOLERANCE,
        "bias_start_error_ps": 1e12 * start,
    }
    for edge_name in EDGES:
        figures[f"strobe_error_{edge_name}_ps"] = 1e12 * float(np.max(np.abs(differences[edge_name])))
    for (slicer, _), offset in zip(blocks.SLICERS, offsets):
        figures[f"offset_error_{slicer}_mv"] = 1e3 * float(offset)
    figures["slicer_min_short_mv"], figures["slicer_min_full_mv"] = (1e3 * value for value in smallest)
    for form in ("short", "full"):
        figures[f"cpu_s_{form}"] = sum(model.cpu_by_run(folder / form).values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    failures = misses(differences, start, offsets, smallest)
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, params.ParamsError, ValueError, KeyError, OSError) as failure:
        print(f"model runs check failed: {failure}", file=sys.stderr)
        sys.exit(1)
