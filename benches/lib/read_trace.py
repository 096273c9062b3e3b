# ==============================================================================
# read_trace.py: Verilated read trace of hs_ctrl
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PROGRAM = ROOT / "build" / "model" / "read_trace"
HEADER = ("rate_gbps", "words", "delay", "offset", "vref", "trim", "latency", "first_cycle")
CONTROLS = ("rx_en", "rx_clear", "rd_req")
TIMEOUT_S = 60


class TraceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def parse(text):
    """Header and clk125 read controls of a trace, with the cycle of its one
    read request.

    Controls are indexed by clk125 cycle from first_cycle, and every cycle must
    follow the one before. A trace without its end line is taken as cut short.
    """
    header, levels = {}, []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if ended:
            raise TraceError(f"line {number}: text after the end line")
        key = fields[0]
        try:
            if key in HEADER and len(fields) == 2:
                if key in header:
                    raise TraceError(f"line {number}: {key} given twice")
                header[key] = int(fields[1])
            elif key == "rx" and len(fields) == 5:
                if "first_cycle" not in header or int(fields[1]) != header["first_cycle"] + len(levels):
                    raise TraceError(f"line {number}: clk125 cycle {fields[1]} out of order")
                values = [int(field) for field in fields[2:]]
                if any(value not in (0, 1) for value in values):
                    raise TraceError(f"line {number}: control levels must be 0 or 1")
                levels.append(values)
            elif key == "end" and len(fields) == 1:
                ended = True
            else:
                raise TraceError(f"line {number} not understood: {line.strip()!r}")
        except ValueError as failure:
            if isinstance(failure, TraceError):
                raise
            raise TraceError(f"line {number} not understood: {line.strip()!r}") from None

    if not ended:
        raise TraceError("the trace has no end line")
    missing = [name for name in HEADER if name not in header]
    if missing:
        raise TraceError(f"no {', '.join(missing)} line")
    if header["rate_gbps"] not in (1, 2):
        raise TraceError(f"rate_gbps = {header['rate_gbps']}")
    if not levels:
        raise TraceError("no clk125 cycle in the trace")
    controls = {name: np.array([values[k] for values in levels], dtype=int) for k, name in enumerate(CONTROLS)}
    requests = np.flatnonzero(controls["rd_req"])
    if requests.size != 1:
        raise TraceError(f"{requests.size} read requests in the trace, one expected")
    return {**header, "controls": controls, "request": int(requests[0])}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    return parse(path.read_text())


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, rate, words, codes, name="read_trace"):
    """Trace one read at the lane's codes."""
    if not PROGRAM.is_file():
        raise TraceError(f"no {PROGRAM.name} program; make model builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    asked = {"rate_gbps": rate, "words": words, "delay": codes["rx_delay"], "offset": codes["rx_offset"],
             "vref": codes["vref"], "trim": codes["trim"]}
    command = [str(PROGRAM), "--rate", str(rate), "--words", str(words), "--delay", str(asked["delay"]),
               "--offset", str(asked["offset"]), "--vref", str(asked["vref"]), "--trim", str(asked["trim"]),
               "--out", str(output)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TraceError(f"{PROGRAM.name} ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise TraceError(f"{PROGRAM.name} exited with {result.returncode}: {result.stderr.strip()}")
    trace = read(output)
    for key, value in asked.items():
        if trace[key] != value:
            raise TraceError(f"trace {key} = {trace[key]}, but {value} was asked for")
    return trace
