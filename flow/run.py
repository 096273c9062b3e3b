#!/usr/bin/env python3
# ==============================================================================
# run.py: slice logic through the stock OpenROAD flow
# ==============================================================================

import argparse
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "hs_logic.sdc"
SLACK    = ROOT / "flow" / "slack.tcl"
# signoff starts the bench once for each transistor corner, none of which
# bears on the flow: the first start runs it in one folder and the others,
# held on the lock meanwhile, print its figures from build/flow/run.record
WORK     = ROOT / "build" / "flow" / "run"
LOCK     = ROOT / "build" / "flow" / "run.lock"
DESIGN   = Path("ihp-sg13g2") / "hs_logic" / "base"
RESULTS  = WORK / "results" / DESIGN
REPORTS  = WORK / "reports" / DESIGN
LIBRARY  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "core_area_um2", "cell_count")

FIGURE    = re.compile(r"^(\w+) = (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def read_corner(text, corner):
    """Figures printed by slack.tcl for one corner; every one must be there."""
    figures = {}
    seen_corner = None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "corner":
            seen_corner = value
            continue
        if name not in CORNER_FIGURES:
            continue
        if name in figures:
            raise FlowError(f"{corner}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: {name} is not a number ({value})") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{corner}: {name} = {value} (no constrained path)")
        figures[name] = number
    if seen_corner != corner:
        raise FlowError(f"{corner}: timing session reported corner {seen_corner}")
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{corner}: missing {', '.join(missing)}")
    return figures


def count_violations(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")) and not line.lower().startswith("violation"):
            raise FlowError(f"route report: unparsed line: {line.strip()}")
    return count


def worst_of(corners):
    """Worst setup and hold slack over the corners, and the size figures."""
    if not corners:
        raise FlowError("no corner timed")
    figures = {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns":  min(values["hold_slack_ns"] for values in corners.values()),
    }
    for name in ("core_area_um2", "cell_count"):
        values = {corner[name] for corner in corners.values()}
        if len(values) != 1:
            raise FlowError(f"{name} differs between corners: {sorted(values)}")
        figures[name] = values.pop()
    for corner, values in corners.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    return figures


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------

def run_flow(cores):
    # Make can't see a changed config.mk, so every run starts afresh
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    if cores:
        command.append(f"NUM_CORES={cores}")

    # Yosys's abc hangs where TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed (exit {result.returncode}), see {WORK / 'flow.log'}")


def time_corner(corner):
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    timing = WORK / "timing"
    timing.mkdir(exist_ok=True)
    environment = dict(
        os.environ,
        FLOW_CORNER=corner,
        FLOW_LIBERTY=str(LIBRARY / CORNERS[corner]),
        FLOW_ODB=str(RESULTS / "6_final.odb"),
        FLOW_SPEF=str(RESULTS / "6_final.spef"),
        FLOW_SDC=str(SDC),
        FLOW_REPORT=str(timing / f"{corner}.txt"),
    )
    command = ["openroad", "-exit", "-no_splash", "-no_init", "-threads", "1", str(SLACK)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    (timing / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{corner}: openroad failed (exit {result.returncode}), see {timing / f'{corner}.log'}")
    return read_corner(result.stdout, corner)


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    return count_violations(report.read_text())


# ------------------------------------------------------------------------------
# One run for the three starts
# ------------------------------------------------------------------------------

def inputs_digest():
    """Digest of everything the flow reads from the project."""
    paths = sorted((ROOT / "flow").glob("*")) + sorted((ROOT / "rtl").glob("*.sv"))
    digest = hashlib.sha256()
    digest.update(os.environ.get("FLOW_HOME", "").encode())
    for path in paths:
        if path.is_file():
            digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def read_record(path, digest):
    """Printed lines and exit status of the run with these inputs, or None."""
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != f"digest = {digest}":
        return None
    match = re.fullmatch(r"status = ([01])", lines[1])
    if not match:
        raise FlowError(f"{path}: unparsed status line: {lines[1]}")
    return int(match.group(1)), lines[2:]


def printed_lines(figures):
    lines = []
    for name, value in figures.items():
        if name in ("route_violations", "cell_count"):
            lines.append(f"{name} = {int(value)}")
        elif name.endswith("_ns"):
            lines.append(f"{name} = {value:.4f}")
        else:
            lines.append(f"{name} = {value:.1f}")
    return lines


def flow_figures(options):
    """Run the flow and time it; the printed lines, or FlowError."""
    start = time.monotonic()
    if not options.skip_flow:
        run_flow(options.cores)
    figures = worst_of({corner: time_corner(corner) for corner in CORNERS})
    figures["route_violations"] = route_violations()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["wall_s"] = time.monotonic() - start
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    return printed_lines(figures)


def shared_run(options):
    """The first start runs the flow; a start with the same inputs after it
    (the other corners of one sign-off) prints that run's lines and status,
    so a failed run fails every start and is not run again."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    record = WORK.parent / "run.record"
    digest = inputs_digest()
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        previous = read_record(record, digest)
        if previous is not None:
            status, lines = previous
            return status, lines + ["reused = 1"]
        try:
            status, lines = 0, flow_figures(options)
        except FlowError as error:
            status, lines = 1, [f"error = {error}"]
        record.write_text("\n".join([f"digest = {digest}", f"status = {status}"] + lines) + "\n")
        return status, lines + ["reused = 0"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Slice logic through the stock OpenROAD flow")
    parser.add_argument("--cores", type=int, help="override the config's NUM_CORES")
    parser.add_argument("--skip-flow", action="store_true", help="read the figures of the last run")
    parser.add_argument("--work", type=Path, help="work folder in place of build/flow/run")
    options = parser.parse_args()

    global WORK, RESULTS, REPORTS
    if options.work:
        WORK    = options.work.resolve()
        RESULTS = WORK / "results" / DESIGN
        REPORTS = WORK / "reports" / DESIGN

    try:
        if options.skip_flow or options.work:
            status, lines = 0, flow_figures(options)
        else:
            status, lines = shared_run(options)
    except FlowError as error:
        status, lines = 1, [f"error = {error}"]

    for line in lines:
        if line.startswith("error = "):
            print(f"flow: {line[len('error = '):]}", file=sys.stderr)
        else:
            print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
