#!/usr/bin/env python3
# ==============================================================================
# lane_cost.py: full and reduced lane decks side by side
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LANE = Path(__file__).resolve().parent / "lane.py"
DECKS = ("full", "reduced")

# figure: largest difference of the reduced deck from the full one
TOLERANCES = {
    "read": {"read_errors": 0, "bits_read": 0, "eye_height_mv": 1.0, "eye_width_ui": 0.005},
    "write": {"write_errors": 0, "bits_written": 0, "dqs_high_ps": 1.0, "energy_pj_bit": 0.1},
}
CPU_FIGURES = ("deck_cpu_s", "cpu_s_per_bit")


class CostError(ValueError):
    pass


def parse_figures(text, wanted):
    """The name = number lines of a lane run, which must hold every wanted
    figure."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CostError(f"garbled figure {line!r}") from None
        if not math.isfinite(found[match.group(1)]):
            raise CostError(f"figure {line.strip()!r} is not finite")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CostError(f"the run printed no {', '.join(missing)}")
    return found


def compare(full, reduced, tolerances):
    """Figures where the reduced deck is further from the full deck than
    the tolerance allows, as messages."""
    misses = []
    for name, tolerance in tolerances.items():
        difference = reduced[name] - full[name]
        if abs(difference) > tolerance:
            misses.append(f"{name}: reduced {reduced[name]:g} against full {full[name]:g}")
    return misses


def run_lane(part, deck, folder):
    """One lane run of part with deck in its own folder, its output as text."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(LANE), "--part", part, "--deck", deck],
                          env=environment, capture_output=True, text=True)
    (folder / "lane.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CostError(f"the {deck} {part} run failed: {done.stderr.strip().splitlines()[-1:]}")
    return done.stdout


def main(part):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise CostError("not run by signoff: SIGNOFF_DIR is unset") from None
    tolerances = TOLERANCES[part]
    wanted = list(tolerances) + list(CPU_FIGURES)

    # Both decks run at once, each with half the cores, so their CPU figures
    # are taken under the same load.
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        jobs = {deck: pool.submit(run_lane, part, deck, folder / deck) for deck in DECKS}
        figures = {deck: parse_figures(job.result(), wanted) for deck, job in jobs.items()}

    for name in wanted:
        for deck in DECKS:
            print(f"{name}_{deck} = {figures[deck][name]:.6g}")
    saving = 1 - figures["reduced"]["cpu_s_per_bit"] / figures["full"]["cpu_s_per_bit"]
    print(f"cpu_saving_pct = {100 * saving:.3g}")
    misses = compare(figures["full"], figures["reduced"], tolerances)
    for miss in misses:
        print(f"lane_cost: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="full and reduced lane decks side by side")
    parser.add_argument("--part", choices=sorted(TOLERANCES), default="read")
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.part))
    except CostError as failure:
        print(f"lane_cost failed: {failure}", file=sys.stderr)
        sys.exit(1)
