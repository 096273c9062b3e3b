#!/usr/bin/env python3
# ==============================================================================
# model_strobe.py: strobe path run, then idle exit in the model
# ==============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import model   # noqa: E402
import params  # noqa: E402
import spice   # noqa: E402

CASES = spice.ROOT / "tests/cases"
RATES = ("2g", "1g")


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def committed_set(corner_name, folder=CASES):
    """The corner's committed parameter set, as the logic bench reads it."""
    path = Path(folder) / f"model_{corner_name}.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no committed parameter set for corner {corner_name} ({path})")
    entries = params.read(path)
    missing = [name for name in model.CONTRACT if name not in entries]
    if missing:
        raise spice.SpiceError(f"{path} has no " + ", ".join(missing))
    return entries


def strobe_entries(committed, strobe, trim):
    """Strobe tables and bias start from the path run. The committed tables
    stand in for the receiver against trim code, because only their
    differences from the path run's code are taken."""
    receiver = {}
    for edge in ("rise", "fall"):
        table = np.asarray(committed[f"strobe_{edge}_s"], dtype=float)
        if table.size != blocks.TRIM_CODES:
            raise spice.SpiceError(f"committed strobe_{edge}_s has {table.size} entries,"
                                   f" not {blocks.TRIM_CODES}")
        receiver[edge] = table
    if not 0 <= trim < blocks.TRIM_CODES:
        raise spice.SpiceError(f"trim code {trim} is outside the strobe tables")
    entries = blocks.strobe_tables(strobe, receiver, trim)
    entries["rx_bias_start_s"] = strobe["rx_bias_start_s"]
    return entries


def exit_figures(figures):
    """Errors and bits after idle exit at each rate, their sum and the fewer
    bits of the two."""
    report = {}
    for rate in RATES:
        for kind in ("errors", "bits"):
            name = f"idle_exit_{kind}_{rate}"
            if name not in figures:
                raise spice.SpiceError(f"hs_link link printed no {name}")
            value = figures[name]
            if not (value >= 0 and float(value).is_integer()):
                raise spice.SpiceError(f"hs_link link printed {name} = {value}, not a count")
            report[f"strobe_exit_{kind}_{rate}"] = int(value)
    if min(report[f"strobe_exit_bits_{rate}"] for rate in RATES) == 0:
        raise spice.SpiceError("hs_link link checked no bits after idle exit")
    report["strobe_exit_errors"] = sum(report[f"strobe_exit_errors_{rate}"] for rate in RATES)
    report["strobe_exit_bits"] = min(report[f"strobe_exit_bits_{rate}"] for rate in RATES)
    return report


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner()
    folder = corner["dir"]
    committed = committed_set(corner["name"])

    codes = model.zq_codes(corner, folder, {name: committed[name] for name in model.ZQ_NAMES})
    ladder = blocks.ladder_tables(corner, folder / "ladder")
    read = {name: committed[name] for name in ("read_rise_v", "read_fall_v")}
    codes.update(model.reference_codes(read, ladder))
    strobe = blocks.strobe_path(corner, folder / "path", codes, codes["trim"], codes["vref"], ladder)

    entries = dict(committed)
    entries.update(strobe_entries(committed, strobe, codes["trim"]))
    parameter_file = folder / "model_params.txt"
    params.write(parameter_file, [(name, model.plain(entries[name])) for name in model.CONTRACT],
                 [f"hush-strobe link model parameters at {corner['name']}: the committed set, with the strobe"
                  " tables and bias start from this netlist's path run"])
    figures = model.hs_link(folder, "hs_link_link", "link", parameter_file)

    report = exit_figures(figures)
    report.update({
        "trim_code": codes["trim"],
        "vref_code": codes["vref"],
        "strobe_rise_ps": 1e12 * strobe["path_rise"],
        "strobe_fall_ps": 1e12 * strobe["path_fall"],
        "rx_bias_start_ps": 1e12 * strobe["rx_bias_start_s"],
    })
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s_children"] = usage.ru_utime + usage.ru_stime
    model.print_report(report, folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, params.ParamsError, ValueError, KeyError, OSError) as failure:
        print(f"model_strobe failed: {failure}", file=sys.stderr)
        sys.exit(1)
