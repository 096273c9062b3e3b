# ==============================================================================
# delay_table_check.py: model delay table against the full sweep
# ==============================================================================

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import delay_table  # noqa: E402
import spice        # noqa: E402

ROOT = spice.ROOT
SWEEP = ROOT / "benches/dly.sp"

# Every code's delay is echoed after the sweep's own figures. The rows carry
# no equals sign, so nothing reads them as figures.
DUMP = """let row = 0
while row < 256
  let rise_row = rise[row]
  let fall_row = fall[row]
  echo sweep_code $&row $&rise_row $&fall_row
  let row = row + 1
end
"""

ROW = re.compile(r"^sweep_code\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

def sweep_deck(corner):
    body = SWEEP.read_text().splitlines()[1:]
    text = "\n".join(body) + "\n"
    if text.count(".control\n") != 1 or text.count(".endc\n") != 1:
        raise spice.SpiceError(f"{SWEEP.name} needs exactly one control block")
    text = text.replace(".control\n", ".control\nset num_threads=1\n").replace(".endc\n", DUMP + ".endc\n")
    head = [
        "* delay line sweep over all codes, every code printed",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {spice.kit_stdcells()}",
    ]
    return "\n".join(head) + "\n" + text


def sweep_rows(log):
    """{'rise': 256 delays, 'fall': 256 delays} from the echoed rows."""
    rows = ROW.findall(log)
    codes = [int(float(code)) for code, _, _ in rows]
    if sorted(codes) != list(range(delay_table.CODES)):
        raise spice.SpiceError(f"sweep printed {len(rows)} code rows, not codes 0..{delay_table.CODES - 1} once each")
    rise = np.empty(delay_table.CODES)
    fall = np.empty(delay_table.CODES)
    for code, (_, rise_text, fall_text) in zip(codes, rows):
        rise[code], fall[code] = float(rise_text), float(fall_text)
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))) or np.any(rise <= 0) or np.any(fall <= 0):
        raise spice.SpiceError("sweep holds a delay that is not a positive number")
    return {"rise": rise, "fall": fall}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def both_edges(table):
    return 0.5 * (table["rise"] + table["fall"])


def worst_steps(table):
    rise = delay_table.steps(table["rise"])
    fall = delay_table.steps(table["fall"])
    return min(rise[0], fall[0]), max(rise[2], fall[2])


def main():
    corner = spice.corner()
    folder = corner["dir"]

    before = children_cpu()
    table = delay_table.measure_edges(corner, folder / "table")
    table_cpu = children_cpu() - before

    before = children_cpu()
    log = spice.run(sweep_deck(corner), folder / "sweep", "sweep")
    sweep = sweep_rows(log)
    sweep_cpu = children_cpu() - before

    with open(folder / "delays.txt", "w") as out:
        out.write("# code  table_rise_ps  table_fall_ps  sweep_rise_ps  sweep_fall_ps\n")
        for code in range(delay_table.CODES):
            values = [table["rise"][code], table["fall"][code], sweep["rise"][code], sweep["fall"][code]]
            out.write(f"{code:4d}  " + "  ".join(f"{1e12 * value:10.2f}" for value in values) + "\n")

    figures = {}
    figures["table_error_ps"], figures["table_error_code"] = delay_table.largest_difference(
        both_edges(table), both_edges(sweep))
    for edge in delay_table.EDGE_NAMES:
        figures[f"table_error_{edge}_ps"], figures[f"table_error_{edge}_code"] = delay_table.largest_difference(
            table[edge], sweep[edge])
    figures["table_min_step_ps"], figures["table_max_step_ps"] = worst_steps(table)
    figures["sweep_min_step_ps"], figures["sweep_max_step_ps"] = worst_steps(sweep)

    for name, value in figures.items():
        if name.endswith("_code"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {1e12 * value:.2f}")
    print(f"table_cpu_s = {table_cpu:.1f}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"delay table check failed: {error}", file=sys.stderr)
        sys.exit(1)
