# ==============================================================================
# write_frame.py: write framing testbench in Icarus
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "write_frame_tb.sv"
RTL = ROOT / "rtl"
DESIGN = ["hs_prbs.sv", "hs_zq.sv", "hs_train.sv", "hs_regs.sv", "hs_ctrl.sv", "tx_gear.sv"]
VVP_TIMEOUT_S = 120

# Serializer latency in ps, from the clk250 edge that loads a byte to the
# byte's first bit: both ends of the range that the enables must cover, and
# the latest first bit that the tx bench shows at each corner.
SERIALIZER_PS = {
    "shortest": 3500,
    "tt":       3623,
    "ss":       3676,
    "ff":       3590,
    "longest":  7500,
}

BURSTS   = (1, 2, 4)
PARITIES = ("even", "odd")
HEADER   = ("rate_gbps", "start_parity", "latency_ps", "write_latency")
FIGURES  = ("outside", "bits", "errors", "unstrobed", "pulses", "strobe_outside", "first_bit_ps",
            "dq_lead_ps", "dq_lag_ps", "dqs_lead_ps", "dqs_lag_ps")
FIGURE   = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+)")
WRITE    = re.compile(r"words(\d+)_([a-z_]+)")


class WriteFrameError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def figures(text):
    """name = integer lines; any other line, or a name given twice, is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise WriteFrameError(f"line {number} not understood: {line!r}")
        name, value = match.groups()
        if name in found:
            raise WriteFrameError(f"line {number}: {name} printed twice")
        found[name] = int(value)
    if not found:
        raise WriteFrameError("the testbench printed no figures")
    return found


def read_run(text, rate, parity, latency_ps):
    """The figures of every write of one run, by burst length.

    The run must echo the rate, start parity and latency asked for and give
    every figure of every burst, or a burst_found of 0 and nothing more.
    """
    found = figures(text)
    asked = {"rate_gbps": rate, "start_parity": PARITIES.index(parity), "latency_ps": latency_ps}
    for name in HEADER:
        if name not in found:
            raise WriteFrameError(f"no {name} line")
    for name, value in asked.items():
        if found[name] != value:
            raise WriteFrameError(f"{name} = {found[name]}, but {value} was asked for")

    writes = {}
    for name, value in found.items():
        if name in HEADER:
            continue
        match = WRITE.fullmatch(name)
        if not match or int(match.group(1)) not in BURSTS:
            raise WriteFrameError(f"unexpected figure {name}")
        writes.setdefault(int(match.group(1)), {})[match.group(2)] = value

    for words in BURSTS:
        write = writes.get(words)
        if write is None:
            raise WriteFrameError(f"no figures for the {words}-word write")
        if write.get("burst_found") not in (0, 1):
            raise WriteFrameError(f"{words}-word write: burst_found missing or not 0 or 1")
        expected = {"burst_found", *FIGURES} if write["burst_found"] else {"burst_found"}
        if set(write) != expected:
            raise WriteFrameError(f"{words}-word write: figures {sorted(set(write) ^ expected)} "
                                  "missing or unexpected")
    return {"write_latency": found["write_latency"], "writes": writes}


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def compile_bench(rtl, folder):
    """Compile the testbench with the design in rtl and return the image."""
    sources = [BENCH, *(Path(rtl) / name for name in DESIGN)]
    for path in sources:
        if not path.is_file():
            raise WriteFrameError(f"missing source {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "write_frame_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        errors = [line for line in compiled.stderr.splitlines() if "sorry:" not in line]
        raise WriteFrameError("iverilog failed:\n" + "\n".join(errors[:20]))
    return image


def run(image, rate, parity, latency_ps):
    """One run of the compiled testbench: three writes at one rate, start
    parity and serializer latency."""
    if not Path(image).is_file():
        raise WriteFrameError(f"no compiled testbench at {image}")
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+rate={rate}", f"+parity={parity}",
                                 f"+latency_ps={latency_ps}"],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=VVP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WriteFrameError(f"vvp ran past {VVP_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise WriteFrameError(f"vvp exited with {result.returncode}: {result.stdout.strip()[-400:]}")
    return read_run(result.stdout, rate, parity, latency_ps)
