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

TOLERANCE = 2e-12   # strobe table entries, either edge
EDGES     = ("rise", "fall")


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
    """(edge, code, signed difference) of the largest magnitude."""
    found = []
    for edge in EDGES:
        code = int(np.argmax(np.abs(differences[edge])))
        found.append((abs(differences[edge][code]), edge, code, float(differences[edge][code])))
    _, edge, code, difference = max(found)
    return edge, code, difference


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
        short, full = short_job.result(), full_job.result()

    differences = entry_differences(short, full, codes["trim"])
    table = report(short, full, differences, codes["trim"])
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
    for form in ("short", "full"):
        figures[f"cpu_s_{form}"] = sum(model.cpu_by_run(folder / form).values())
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")

    if abs(difference) > TOLERANCE:
        raise ValueError(f"strobe {edge} entry at trim code {code} is {1e12 * difference:+.2f} ps from the full"
                         f" form, beyond {1e12 * TOLERANCE:g} ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, params.ParamsError, ValueError, KeyError, OSError) as failure:
        print(f"model runs check failed: {failure}", file=sys.stderr)
        sys.exit(1)
