# ==============================================================================
# zq_tables.py: segment tables and ZQ reference for the link model
# ==============================================================================

import math
import re
from pathlib import Path

import spice
import stimulus

ROOT            = spice.ROOT
CODES           = 64
ZQ_RESISTOR_OHM = 240.0
CLOCK_PERIOD    = 8e-9
CLOCK_DELAY     = 2e-9

# Offset search: trim steps in series with the board resistor, about half of
# each step reaching the ZQ pin
TRIM_SPAN_V     = 8e-3
TRIM_STEPS      = 9

LEVELS          = ["cells/zq.spice", "benches/package.spice"]

SEGMENT_LINE = re.compile(r"^segment_code\s+(\S+)\s+pu_ohm\s+(\S+)\s+pd_ohm\s+(\S+)\s*$", re.MULTILINE)


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def preamble(corner, title, levels=LEVELS):
    return spice.opening(corner, title, levels) + [""]


def bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise TableError(f"code {code!r} outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def level_lines(corner, trim="0", clock=None):
    """Supplies, ZQ pin with its board resistor, clock and the zq level. The
    code, sel and swap inputs are left to the caller. clock holds the lines
    that drive clk, a free-running clock when None."""
    # Gear, as in the zq bench, whose sweeps stopped under the trapezoidal rule
    lines = [
        ".option method=gear",
        "",
        f"Vdd      vdd        0 {corner['vdd']}",
        f"Vddq     vddq_board 0 {corner['vddq']}",
        "Xpackage vddq_board 0 vddq vssq package",
        "",
        "Xpin     zq vddq vssq pad_esd",
        f"Rzq      zq zq_return {ZQ_RESISTOR_OHM:g}",
        f"Vtrim    zq_return 0 {trim}",
        "",
    ]
    if clock is None:
        clock = stimulus.clock("clock", "clk", CLOCK_PERIOD, CLOCK_DELAY, corner["vdd"])
    lines += clock
    lines += [
        "",
        "XZQ zq sel swap clk pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 q",
        "+ vdd 0 vddq vssq zq",
        "Xcapture captured clk q vdd vdd 0 sg13g2_dfrbpq_1",
        "",
    ]
    return lines


# ------------------------------------------------------------------------------
# Segment tables
# ------------------------------------------------------------------------------

def segment_deck(corner):
    deck = (ROOT / "benches/segsweep.sp").read_text().splitlines()
    return "\n".join(preamble(corner, "* segment sweep", levels=[]) + deck[1:]) + "\n"


def segment_table(log):
    """Pull-up and pull-down ohms against code from the segsweep log."""
    pull_up = [None] * CODES
    pull_down = [None] * CODES
    for match in SEGMENT_LINE.finditer(log):
        try:
            code = int(match.group(1))
            up, down = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise TableError(f"garbled segment line: {match.group(0)!r}") from None
        if not 0 <= code < CODES:
            raise TableError(f"segment code {code} outside 0 to {CODES - 1}")
        if pull_up[code] is not None:
            raise TableError(f"segment code {code} given twice")
        for value in (up, down):
            if not (math.isfinite(value) and value > 0):
                raise TableError(f"segment code {code}: {value} ohm")
        pull_up[code], pull_down[code] = up, down
    missing = [code for code in range(CODES) if pull_up[code] is None]
    if missing:
        raise TableError(f"segment sweep gave no line for codes {missing[:4]}")
    for name, table in (("pull-up", pull_up), ("pull-down", pull_down)):
        if any(later >= earlier for earlier, later in zip(table, table[1:])):
            raise TableError(f"{name} resistance does not fall with code")
    return pull_up, pull_down


def nearest_code(table, target):
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


# ------------------------------------------------------------------------------
# Comparator offset in the level
# ------------------------------------------------------------------------------

def offset_deck(corner, code, pull_up_ohm):
    """Bisection on a trim source under the board resistor, sel and swap low,
    the pull-up at code. The search starts from the trim that puts the pin at
    VDDQ/2 for the segment's own resistance."""
    vddq = corner["vddq"]
    pin = vddq * ZQ_RESISTOR_OHM / (ZQ_RESISTOR_OHM + pull_up_ohm)
    centre = (vddq / 2 - pin) * (ZQ_RESISTOR_OHM + pull_up_ohm) / pull_up_ohm

    lines = preamble(corner, "* zq comparator offset in the level")
    lines += [".param trim = 0", ""]
    lines += level_lines(corner, trim="{trim}")
    for name, level in [("sel", 0), ("swap", 0)]:
        lines += stimulus.static(name, name, level, corner["vdd"])
    for bit, level in enumerate(bits(code)):
        lines += stimulus.static(f"pu{bit}", f"pu{bit}", level, corner["vdd"])
        lines += stimulus.static(f"pd{bit}", f"pd{bit}", 0, corner["vdd"])

    # q is high when half - zq is above the trip. Each run decides once, on
    # the first clock edge after the operating point, as hs_zq clocks the
    # comparator once after its settle cycles. A free-running clock moves the
    # trip by up to 0.6 mV at ss with kickback that the logic never applies.
    stop = CLOCK_DELAY + CLOCK_PERIOD - 0.5e-9
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"let low  = {centre - TRIM_SPAN_V:.6e}",
        f"let high = {centre + TRIM_SPAN_V:.6e}",
        "let seen_more = 0",
        "let seen_less = 0",
        "let difference_low = 0",
        "let difference_high = 0",
        "let divider = 0",
        "let step = 0",
        f"while step < {TRIM_STEPS}",
        "  let middle = (low + high) / 2",
        "  alterparam trim = $&middle",
        "  reset",
        f"  tran 20p {stop:.4e}",
        "  let difference = v(xzq.half)[0] - v(zq)[0]",
        "  let divider = v(xzq.half)[0]",
        "  let last = length(time) - 1",
        "  if v(q)[last] > v(vdd)[0] / 2",
        "    let low = middle",
        "    let difference_low = difference",
        "    let seen_more = 1",
        "  else",
        "    let high = middle",
        "    let difference_high = difference",
        "    let seen_less = 1",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let trip = (difference_low + difference_high) / 2",
        'echo "offset_seen_more = $&seen_more"',
        'echo "offset_seen_less = $&seen_less"',
        'echo "offset_bracket_v = $&difference_low $&difference_high"',
        'echo "zq_divider_v = $&divider"',
        'echo "offset_trip_v = $&trip"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_result(found):
    """Divider and offset from the search's printed values.

    The trip is the divider less the pin at which q changes. The link model
    takes the offset as positive when it pushes the decision towards more
    conductance, which is the trip with its sign reversed.
    """
    for name in ("offset_seen_more", "offset_seen_less", "zq_divider_v", "offset_trip_v"):
        if name not in found or not math.isfinite(found[name]):
            raise TableError(f"offset search printed no {name}")
    if found["offset_seen_more"] != 1 or found["offset_seen_less"] != 1:
        raise TableError("offset search never saw q change; its trip lies outside the trim span")
    if not 0 < found["zq_divider_v"]:
        raise TableError(f"divider at {found['zq_divider_v']} V")
    return found["zq_divider_v"], -found["offset_trip_v"]


# ------------------------------------------------------------------------------
# Tables for one corner
# ------------------------------------------------------------------------------

def measure(corner, folder):
    """seg_pu_ohm, seg_pd_ohm, zq_resistor_ohm, zq_divider_v and zq_offset_v
    at the corner, from a segment DC sweep and an offset search in the level."""
    folder = Path(folder)
    pull_up, pull_down = segment_table(spice.run(segment_deck(corner), folder, "zq_segments"))

    code = nearest_code(pull_up, ZQ_RESISTOR_OHM)
    deck = offset_deck(corner, code, pull_up[code])
    found = spice.measures(spice.run(deck, folder, "zq_offset"))
    divider, offset = offset_result(found)

    return {
        "seg_pu_ohm": pull_up,
        "seg_pd_ohm": pull_down,
        "zq_resistor_ohm": ZQ_RESISTOR_OHM,
        "zq_divider_v": divider,
        "zq_offset_v": offset,
    }
