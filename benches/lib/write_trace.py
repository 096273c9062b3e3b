# ==============================================================================
# write_trace.py: Verilated write trace of hs_ctrl with tx_gear
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PROGRAM = ROOT / "build" / "model" / "write_trace"
HEADER = ("rate_gbps", "words", "writes", "pu", "pd", "tx_delay", "first_cycle")
ENABLES = ("tx_en", "dq_oe", "dqs_oe", "dq_odt", "dqs_odt")
TIMEOUT_S = 60


class TraceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def parse(text):
    """Header, write starts, clk250 bytes and clk125 enables of a trace.

    Bytes are indexed by clk250 edge and enables by clk125 cycle, both from
    first_cycle's edge, and every index must follow the one before. A trace
    without its end line is taken as cut short.
    """
    header, starts, data, enables = {}, None, [], []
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
            elif key == "start" and starts is None:
                starts = [int(field) for field in fields[1:]]
            elif key == "d" and len(fields) == 3:
                if int(fields[1]) != len(data):
                    raise TraceError(f"line {number}: clk250 edge {fields[1]} out of order")
                value = int(fields[2], 16)
                if not 0 <= value <= 0xFF:
                    raise TraceError(f"line {number}: byte {fields[2]} out of range")
                data.append(value)
            elif key == "en" and len(fields) == 7:
                if "first_cycle" not in header or int(fields[1]) != header["first_cycle"] + len(enables):
                    raise TraceError(f"line {number}: clk125 cycle {fields[1]} out of order")
                levels = [int(field) for field in fields[2:]]
                if any(level not in (0, 1) for level in levels):
                    raise TraceError(f"line {number}: enable levels must be 0 or 1")
                enables.append(levels)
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
    if missing or starts is None:
        raise TraceError(f"no {', '.join(missing) or 'start'} line")
    if header["rate_gbps"] not in (1, 2):
        raise TraceError(f"rate_gbps = {header['rate_gbps']}")
    if len(starts) != header["writes"]:
        raise TraceError(f"{len(starts)} write starts for {header['writes']} writes")
    if not enables or len(data) != 2 * len(enables):
        raise TraceError(f"{len(data)} clk250 bytes for {len(enables)} clk125 cycles")
    first = header["first_cycle"]
    if any(not first <= start < first + len(enables) for start in starts):
        raise TraceError("a write starts outside the traced cycles")
    return {**header, "starts": starts, "bytes": np.array(data, dtype=int),
            "enables": {name: np.array([levels[k] for levels in enables], dtype=int)
                        for k, name in enumerate(ENABLES)}}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    return parse(path.read_text())


def slots(trace):
    """Serializer slots in order, d[0] of each byte first."""
    data = trace["bytes"]
    return ((data[:, None] >> np.arange(8)) & 1).reshape(-1)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, rate, words, writes, codes, name="write_trace"):
    """Trace writes back to back at the lane's codes, each continuing the
    PRBS7 stream of the one before."""
    if not PROGRAM.is_file():
        raise TraceError(f"no {PROGRAM.name} program; make model builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    command = [str(PROGRAM), "--rate", str(rate), "--words", str(words), "--writes", str(writes),
               "--pu", str(codes["pu"]), "--pd", str(codes["pd"]), "--tx-delay", str(codes["tx_delay"]),
               "--continue", "--out", str(output)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TraceError(f"{PROGRAM.name} ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise TraceError(f"{PROGRAM.name} exited with {result.returncode}: {result.stderr.strip()}")
    trace = read(output)
    asked = {"rate_gbps": rate, "words": words, "writes": writes, "pu": codes["pu"], "pd": codes["pd"],
             "tx_delay": codes["tx_delay"]}
    for key, value in asked.items():
        if trace[key] != value:
            raise TraceError(f"trace {key} = {trace[key]}, but {value} was asked for")
    return trace
