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
OFFSET_TOLERANCE = 0.1e-3   # slicer offsets, two bisection steps
EDGES            = ("rise", "fall")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def entry_differences(short, full, trim):
    """Each strobe table entry of the short form less that of the full form.
    Both share the path run, so only the receiver's change from code trim
    differs between them."""
    zero = {f"path_{edge}": 0.0 for edge in EDGES}
    tables = []
    for receiver in (short, full):
        for edge in EDGES:
            delays = np.asarray(receiver[edge], dtype=float)
            if delays.shape != (blocks.TRIM_CODES,) or not np.all(np.isfinite(delays)):
                raise ValueError(f"need {blocks.TRIM_CODES} finite {edge} delays, got shape {delays.shape}")
        tables.append(blocks.strobe_tables(zero, receiver, trim))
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


def misses(differences, offsets, smallest):
    """Every difference beyond its tolerance, as a sentence."""
    found = []
    edge, code, difference = worst(differences)
    if not abs(difference) <= TOLERANCE:
        found.append(f"strobe {edge} entry at trim code {code} is {1e12 * difference:+.2f} ps from the full"
                     f" form, beyond {1e12 * TOLERANCE:g} ps")
    for (slicer, _), offset in zip(blocks.SLICERS, offsets):
        if not abs(offset) <= OFFSET_TOLERANCE:
            found.append(f"{slicer} slicer offset is {1e3 * offset:+.3f} mV from the full form,"
                         f" beyond {1e3 * OFFSET_TOLERANCE:g} mV")
    if smallest[0] != smallest[1]:
        found.append(f"smallest resolved overdrive is {1e3 * smallest[0]:.3g} mV, {1e3 * smallest[1]:.3g} mV"
                     " in the full form")
    return found


def report(short, full, differences, trim):
    rows = ["# code  run  short_rise_ps  full_rise_ps  difference_ps  short_fall_ps  full_fall_ps  difference_ps"]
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

        short_job = pool.submit(blocks.receiver_delays, corner, folder / "short", codes, ladder)
        full_job = pool.submit(blocks.receiver_full, corner, folder / "full", codes, codes["vref"])
        slicer_job = pool.submit(blocks.slicer, corner, folder / "short/slicer")
        slicer_full_job = pool.submit(blocks.slicer, corner, folder / "full/slicer", blocks.TRIAL_FULL)
        short, full = short_job.result(), full_job.result()
        slicer_short, slicer_full = slicer_job.result(), slicer_full_job.result()

    differences = entry_differences(short, full, codes["trim"])
    offsets, smallest = slicer_differences(slicer_short, slicer_full)
    table = report(short, full, differences, codes["trim"])
    table += "# slicer  short_offset_mv  full_offset_mv  difference_mv\n"
    for (slicer, _), difference, low, high in zip(blocks.SLICERS, offsets, slicer_short["slicer_offset_v"],
                                                  slicer_full["slicer_offset_v"]):
        table += f"{slicer:>8}  {1e3 * low:15.4f}  {1e3 * high:14.4f}  {1e3 * difference:13.4f}\n"
    (folder / "differences.txt").write_text(table)
    print(table, end="")

    edge, code, difference = worst(differences)
    figures = {
        "trim_code": codes["trim"],
        "strobe_error_ps": 1e12 * difference,
        "strobe_error_code": code,
        "tolerance_ps": 1e12 * TOLERANCE,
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

    failures = misses(differences, offsets, smallest)
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, params.ParamsError, ValueError, KeyError, OSError) as failure:
        print(f"model runs check failed: {failure}", file=sys.stderr)
        sys.exit(1)
