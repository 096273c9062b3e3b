# ==============================================================================
# spice.py: ngspice runs for the command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Lines that void a run. ngspice often exits 0 after them.
FATAL = re.compile(
    r"(^error|\berror:|simulation interrupted|timestep too small|"
    r"could not find a valid modelname|unknown subckt|no such vector|"
    r"singular matrix|"
    r"measure .* failed|incomplete or empty netlist)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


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
        proc = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s,
        )
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if proc.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit {proc.returncode}"
        raise SpiceError(f"{name}: {where}; see {log}")
    return text


def measures(log):
    """The .meas results of a log, as a dict of floats."""
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found
