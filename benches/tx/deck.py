#!/usr/bin/env python3
# ==============================================================================
# deck.py: writes benches/tx.sp from a fixed PRBS7 segment
# ==============================================================================

import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Timing, in nanoseconds
# ------------------------------------------------------------------------------

START      = 1.0     # first rising edge of every clock
EDGE       = 0.05    # source edge, 0 to 100 %
RESET_END  = 6.5     # clear of the clk125 and clk250 edges
WORD_DELAY = 0.3     # word change after its clk125 edge
WORDS      = 4
UI         = 0.5
SAMPLE     = 0.4     # after the nominal launching edge of a slot
WINDOW     = 0.2     # a crossing search opens this long before its edge

# The first word is taken at clk125 edge START + 8 and loaded at the clk250
# edge 4 ns later. Its bit 0 leaves on the ck1g falling edge 3.5 ns after that.
FIRST_BYTE = START + 8.0 + 4.0
FIRST_SLOT = FIRST_BYTE + 3.5

# name, period, first and second inverter
CLOCKS = [
    ("ck125", 8.0, "inv_4", "inv_8"),
    ("ck250", 4.0, "inv_4", "inv_8"),
    ("ck500", 2.0, "inv_4", "inv_4"),
    ("ck1g",  1.0, "inv_4", "inv_4"),
]


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, first bit out first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


BITS = prbs7(16 * WORDS)


def slot(j):
    return FIRST_SLOT + UI * j


def ns(value):
    return f"{value:.3f}n"


def rule(title):
    line = "* " + "-" * 78
    return [line, f"* {title}", line, ""]


# ------------------------------------------------------------------------------
# Deck sections
# ------------------------------------------------------------------------------

def header():
    banner = "* " + "=" * 78
    return [
        "hush-strobe transmit path: tx_gear, serializer and predriver load",
        banner,
        "* tx.sp: tx_gear and serializer at 2 Gb/s",
        banner,
        "",
        ".include build/tx_gear/tx_gear.spice",
        ".include cells/serializer.spice",
        "",
        "Vdd vdd 0 {vdd}",
        "",
    ]


def clocks():
    lines = rule("Clocks, rising together")
    for name, period, first, second in CLOCKS:
        width = period / 2 - EDGE
        lines.append(f"V{name} {name}_source 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} "
                     f"{ns(width)} {ns(period)})")
        lines.append(f"X{name}_first  {name}_middle {name}_source vdd 0 sg13g2_{first}")
        lines.append(f"X{name}_second {name}        {name}_middle vdd 0 sg13g2_{second}")
        lines.append("")
    return lines


def pwl(name, changes, initial):
    points = [f"0 {initial}"]
    level = initial
    for time, value in changes:
        points.append(f"{ns(time)} {level}")
        points.append(f"{ns(time + EDGE)} {value}")
        level = value
    return f"V{name} {name}_source 0 pwl({' '.join(points)})"


def driven(name, changes, initial):
    return [
        pwl(name, changes, initial),
        f"X{name}_first  {name}_middle {name}_source vdd 0 sg13g2_inv_1",
        f"X{name}_second {name}        {name}_middle vdd 0 sg13g2_inv_1",
    ]


def inputs():
    lines = rule("Reset, rate and word")
    lines += driven("rst_n", [(RESET_END, "{vdd}")], "0")
    lines += driven("half_rate", [], "0")
    lines.append("")
    lines.append(f"* PRBS7 (x^7 + x^6 + 1), {len(BITS)} bits, word[0] first")
    for b in range(16):
        changes = []
        level = 0
        for k in range(WORDS):
            value = BITS[16 * k + b]
            if value != level:
                changes.append((START + 8.0 * k + WORD_DELAY, "{vdd}" if value else "0"))
                level = value
        lines += driven(f"word_{b}", changes, "0")
    lines.append("")
    return lines


def blocks():
    word = " ".join(f"word_{b}" for b in range(16))
    data = " ".join(f"d_{i}" for i in range(8))
    return rule("Gearbox and serializer") + [
        f"Xgear ck125 ck250 rst_n half_rate {word}",
        f"+ {data} vdd 0 tx_gear",
        "",
        f"Xserializer {data} ck250 ck500 ck1g q vdd 0 serializer",
        "",
        "* gearbox to serializer, estimated wire load",
    ] + [f"Cwire_d_{i} d_{i} 0 3f" for i in range(8)] + [
        "",
    ] + rule("Predriver input load") + [
        "* The predriver is not built yet. Its input stage is taken as an",
        "* sg13g2_inv_4 behind 10 fF of estimated wire.",
        "Xload load q vdd 0 sg13g2_inv_4",
        "Cwire_q q 0 10f",
        "",
    ]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def chain(function, terms):
    expression = terms[0]
    for term in terms[1:]:
        expression = f"{function}({expression}, {term})"
    return expression


def sums(prefix, terms, group=8):
    """Partial sums in lines of a readable length, then their total."""
    lines = []
    parts = []
    for start in range(0, len(terms), group):
        name = f"{prefix}_{start // group}"
        lines.append(f".meas tran {name} param='{' + '.join(terms[start:start + group])}'")
        parts.append(name)
    return lines, " + ".join(parts)


def order():
    lines = rule("Bit order")
    terms = []
    for j, value in enumerate(BITS):
        lines.append(f".meas tran sample_{j} find v(q) at={ns(slot(j) + SAMPLE)}")
        terms.append(f"(sample_{j} {'<' if value else '>'} vdd/2)")
    partial, total = sums("wrong", terms)
    lines += partial
    lines.append(f".meas tran order_errors param='{total}'")
    lines.append("")
    return lines


def edges():
    """Clock to q for every data edge, by clock edge and data direction."""
    lines = rule("Clock to q")
    groups = {}
    for j in range(1, len(BITS)):
        if BITS[j] == BITS[j - 1]:
            continue
        clock = "rise" if j % 2 else "fall"
        data = "rise" if BITS[j] else "fall"
        name = f"delay_{j}"
        opens = ns(slot(j) - WINDOW)
        lines.append(f".meas tran {name} trig v(ck1g) val='vdd/2' {clock}=1 td={opens} "
                     f"targ v(q) val='vdd/2' {data}=1 td={opens}")
        groups.setdefault((clock, data), []).append(name)
    lines.append("")
    worst = []
    for (clock, data), names in sorted(groups.items()):
        label = f"q_{data}_on_{clock}"
        lines.append(f".meas tran {label} param='{chain('max', names)}'")
        worst.append(label)
    lines.append(f".meas tran clk_to_q_ps param='1e12 * {chain('max', worst)}'")
    lines.append("")
    return lines


def widths():
    """Single-UI pulses, by level and by the clock edge that opens them."""
    lines = rule("Duty-cycle distortion")
    groups = {}
    for j in range(1, len(BITS) - 1):
        if BITS[j] == BITS[j - 1] or BITS[j] == BITS[j + 1]:
            continue
        opens = "rise" if j % 2 else "fall"
        start = "rise" if BITS[j] else "fall"
        end = "fall" if BITS[j] else "rise"
        name = f"width_{j}"
        lines.append(f".meas tran {name} trig v(q) val='vdd/2' {start}=1 td={ns(slot(j) - WINDOW)} "
                     f"targ v(q) val='vdd/2' {end}=1 td={ns(slot(j + 1) - WINDOW)}")
        level = "high" if BITS[j] else "low"
        groups.setdefault((level, opens), []).append(name)
    if len(groups) != 4:
        sys.exit("deck.py: the segment lacks a single-UI pulse of some kind")
    lines.append("")
    means = []
    for (level, opens), names in sorted(groups.items()):
        label = f"{level}_pulse_on_{opens}"
        lines.append(f".meas tran {label} param='({' + '.join(names)}) / {len(names)}'")
        means.append(label)
    # half the spread of single-UI widths, so |high - low| / 2 on a 1010 pattern
    lines.append(f".meas tran dcd_ps param='0.5e12 * ({chain('max', means)} - {chain('min', means)})'")
    lines.append("")
    return lines


def byte(n):
    if n < 0:
        return [0] * 8
    word, half = divmod(n, 2)
    return BITS[16 * word + 8 * half:16 * word + 8 * half + 8]


def stage_changes():
    """Input changes of every stage, as (stage, net, time) at its rising edge."""
    changes = []
    for n in range(2 * WORDS):
        launch = FIRST_BYTE + 4.0 * n
        for i in range(8):
            if byte(n)[i] != byte(n - 1)[i]:
                changes.append(("250", f"d_{i}", launch))
        for i in range(4):
            net = f"xserializer.pair{i}{i + 4}"
            if byte(n)[i] != byte(n - 1)[i + 4]:
                changes.append(("500", net, launch + 2.0))
            if byte(n)[i + 4] != byte(n)[i]:
                changes.append(("500", net, launch + 4.0))
    padded = [0, 0] + BITS
    for j in range(0, len(BITS), 2):
        if padded[j + 2] != padded[j]:
            changes.append(("1g", "xserializer.even", slot(j) - UI))
        if padded[j + 3] != padded[j + 1]:
            changes.append(("1g", "xserializer.odd", slot(j) - UI))
    return changes


def holds(per_stage=12):
    """Input change after the stage's own rising edge, where its d1 latch closes."""
    lines = rule("Stage hold margins")
    chosen = {}
    for stage, net, time in stage_changes():
        chosen.setdefault(stage, [])
        if len(chosen[stage]) < per_stage:
            chosen[stage].append((net, time))
    for stage in ("250", "500", "1g"):
        names = []
        for k, (net, time) in enumerate(chosen[stage]):
            opens = ns(time - WINDOW)
            name = f"hold_{stage}_{k}"
            lines.append(f".meas tran {name} trig v(xserializer.clk{stage}) val='vdd/2' rise=1 td={opens} "
                         f"targ v({net}) val='vdd/2' cross=1 td={opens}")
            names.append(name)
        lines.append(f".meas tran hold_{stage}_ps param='1e12 * {chain('min', names)}'")
        lines.append("")
    return lines


def duty():
    """ck1g high time at the serializer pin, after the bench inverters."""
    return rule("Clock duty cycle") + [
        f".meas tran ck1g_high trig v(ck1g) val='vdd/2' rise=1 td={ns(slot(8))} "
        f"targ v(ck1g) val='vdd/2' fall=1 td={ns(slot(9))}",
        ".meas tran ck1g_high_ps param='1e12 * ck1g_high'",
        "",
    ]


def gear():
    """Gearbox clock to d, each bit on its first change after reset."""
    lines = rule("Gearbox clock to d")
    previous = [0] * 8
    found = {}
    for byte in range(2 * WORDS):
        word, half = divmod(byte, 2)
        for i in range(8):
            value = BITS[16 * word + 8 * half + i]
            if value != previous[i] and i not in found:
                found[i] = (byte, value)
            previous[i] = value
    names = []
    for i in sorted(found):
        byte, value = found[i]
        opens = ns(FIRST_BYTE + 4.0 * byte - WINDOW)
        name = f"gear_delay_{i}"
        lines.append(f".meas tran {name} trig v(ck250) val='vdd/2' rise=1 td={opens} "
                     f"targ v(d_{i}) val='vdd/2' {'rise' if value else 'fall'}=1 td={opens}")
        names.append(name)
    lines.append(f".meas tran gear_d_min_ps param='1e12 * {chain('min', names)}'")
    lines.append(f".meas tran gear_d_max_ps param='1e12 * {chain('max', names)}'")
    lines.append("")
    return lines


def analysis():
    stop = slot(len(BITS)) + 1.0
    return rule("Analysis") + [
        f".tran 10p {ns(stop)}",
        "",
        ".end",
    ]


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("benches/tx.sp")
    lines = header() + clocks() + inputs() + blocks() + order() + edges() + widths() + gear() + holds() + duty() + analysis()
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
