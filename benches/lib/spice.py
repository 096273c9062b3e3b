# ==============================================================================
# spice.py: ngspice runs for the command benches
# ==============================================================================

import math
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Lines that void a run. ngspice often exits 0 after them, and a run that
# cannot start may print only "Transient solution failed".
FATAL = re.compile(
    r"(^error|\berror:|simulation interrupted|timestep too small|"
    r"transient solution failed|dc solution failed|transient op failed|"
    r"operating point could not be simulated|simulation\(s\) aborted|"
    r"could not find a valid modelname|unknown subckt|no such vector|"
    r"singular matrix|"
    r"measure .* failed|incomplete or empty netlist)",
    re.IGNORECASE | re.MULTILINE,
)


# A singular matrix met while the operating point is stepped is a warning, and
# the run is sound once ngspice reports the stepping completed (source, gmin
# or dynamic gmin). The note can land mid-line, after an OSDI model's debug
# text on the other stream.
STEPPING_DONE = re.compile(r"Note: (source|gmin|dynamic gmin) stepping completed", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# CPU seconds of every finished run, by log path
CPU_SECONDS = {}


def fatal(text):
    """The first line that voids a run, or None."""
    for match in FATAL.finditer(text):
        line_start = text.rfind("\n", 0, match.start()) + 1
        warning = text.startswith("Warning: singular matrix", line_start)
        if warning and STEPPING_DONE.search(text, match.end()):
            continue
        return match.group(0)
    return None


# ------------------------------------------------------------------------------
# Corner settings from signoff
# ------------------------------------------------------------------------------

def corner():
    """The corner that signoff runs, read from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SpiceError(f"not run by signoff: {missing} is unset") from None


def kit_stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_esd():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib"


def opening(corner, title, paths):
    """Title and includes of a deck at the corner: signoff's header and cells,
    the kit's standard cells, its ESD library where the header lacks it, and
    the project's files in paths."""
    lines = [
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {kit_stdcells()}",
    ]
    if "sg13g2_esd" not in Path(corner["header"]).read_text():
        lines.append(f".include {kit_esd()}")
    return lines + [f".include {ROOT / path}" for path in paths]


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(deck, folder, name, timeout_s=None):
    """Write deck to folder/name.sp, run ngspice in batch and return the log.

    Raises SpiceError on a non-zero exit or on any line that voids a run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        # The run is reaped with wait4 rather than by Popen, because only
        # wait4 gives this one child's CPU time when runs share the process.
        timer = threading.Timer(timeout_s, proc.kill) if timeout_s else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            if timer:
                timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[str(log)] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    bad = fatal(text)
    if proc.returncode != 0 or bad:
        where = bad if bad else f"exit {proc.returncode}"
        raise SpiceError(f"{name}: {where}; see {log}")
    return text


MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def measures(log):
    """The .meas results of a log, as a dict of floats.

    A batch deck with .meas lines whose control block runs the analysis and
    ends without quit runs it a second time and prints every result again,
    so a repeat is taken only when it gives the same value.
    """
    found = {}
    for match in MEASURE.finditer(log):
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"measure {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"measure {name} = {text} is not finite")
        if found.get(name, value) != value:
            raise SpiceError(f"measure {name} printed as {found[name]:g} and {value:g}")
        found[name] = value
    return found
