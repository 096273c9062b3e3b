#!/usr/bin/env python3
# ==============================================================================
# reset.py: unknown logic outputs around reset, in Icarus
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT          = Path(__file__).resolve().parents[1]
BENCH         = ROOT / "tb" / "reset_tb.sv"
DESIGN        = ["hs_prbs.sv", "hs_zq.sv", "hs_train.sv", "hs_regs.sv", "hs_ctrl.sv", "rx_gear.sv", "tx_gear.sv"]
CELL_MODELS   = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
PHASES        = ["in_reset", "released", "first_cycle", "settled"]
VVP_TIMEOUT_S = 300

UNKNOWN = re.compile(r"unknown (\w+) (\S+) is ([xz])")
CHECKED = re.compile(r"checked (\w+): (\d+) bits, (\d+) unknown")
SUMMARY = re.compile(r"unknown_outputs = (\d+)")


class ResetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def read_log(text):
    """The output bits found unknown at any check, in the order first seen.

    Raises ResetError unless every line is understood, every check ran once
    in order, and the testbench's own count agrees with its listed bits.
    """
    names = []
    pending = []
    phases = []
    widths = set()
    summary = None

    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if summary is not None:
            raise ResetError(f"line {number} follows the summary: {line!r}")

        unknown = UNKNOWN.fullmatch(line)
        checked = CHECKED.fullmatch(line)
        closing = SUMMARY.fullmatch(line)

        if unknown:
            pending.append((unknown.group(1), unknown.group(2)))
        elif checked:
            phase, bits, count = checked.group(1), int(checked.group(2)), int(checked.group(3))
            if len(phases) == len(PHASES) or phase != PHASES[len(phases)]:
                raise ResetError(f"line {number}: check {phase!r} out of order")
            if bits == 0:
                raise ResetError(f"line {number}: check {phase!r} looked at no bits")
            if any(seen != phase for seen, _ in pending):
                raise ResetError(f"line {number}: an unknown bit is listed under another check than {phase!r}")
            listed = [name for _, name in pending]
            if len(set(listed)) != len(listed):
                raise ResetError(f"line {number}: a bit is listed twice in check {phase!r}")
            if count != len(listed):
                raise ResetError(f"line {number}: check {phase!r} counts {count} unknown bits but lists {len(listed)}")
            names += [name for name in listed if name not in names]
            phases.append(phase)
            widths.add(bits)
            pending = []
        elif closing:
            summary = int(closing.group(1))
        else:
            raise ResetError(f"line {number} not understood: {line!r}")

    if summary is None:
        raise ResetError("no unknown_outputs line in the log")
    if pending:
        raise ResetError("unknown bits listed after the last check")
    if phases != PHASES:
        raise ResetError(f"checks {phases} ran, expected {PHASES}")
    if len(widths) != 1:
        raise ResetError(f"checks looked at different numbers of bits: {sorted(widths)}")
    if summary != len(names):
        raise ResetError(f"the testbench counts {summary} unknown outputs but lists {len(names)}")
    return names


def read_log_file(path):
    path = Path(path)
    if not path.is_file():
        raise ResetError(f"no log at {path}")
    return read_log(path.read_text(errors="replace"))


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise ResetError("PDK_ROOT is unset, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / name for name in CELL_MODELS]


def simulate(rtl, folder):
    """Compile and run the testbench in folder and return the path of its log."""
    sources = [BENCH, *(rtl / name for name in DESIGN), *cell_models()]
    for path in sources:
        if not path.is_file():
            raise ResetError(f"missing source {path}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    (folder / "reset.log").unlink(missing_ok=True)

    # Compile
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        errors = [line for line in compiled.stderr.splitlines() if "sorry:" not in line]
        raise ResetError("iverilog failed:\n" + "\n".join(errors[:20]))

    # Run
    try:
        run = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=VVP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResetError(f"vvp ran past {VVP_TIMEOUT_S} s") from None
    log = folder / "reset.log"
    log.write_text(run.stdout)
    if run.returncode != 0:
        raise ResetError(f"vvp exited with {run.returncode}, see {log}")
    return log


def main():
    parser = argparse.ArgumentParser(description="unknown outputs of the slice logic around reset")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the design sources")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/reset)")
    arguments = parser.parse_args()

    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        names = read_log_file(simulate(arguments.rtl.resolve(), folder.resolve()))
    except (ResetError, OSError) as failure:
        print(f"reset: {failure}", file=sys.stderr)
        return 1

    for name in names:
        print(f"reset: unknown output {name}", file=sys.stderr)
    print(f"unknown_outputs = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
