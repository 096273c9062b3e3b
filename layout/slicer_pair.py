# ==============================================================================
# slicer_pair.py: layout of the StrongARM slicer pair
# ==============================================================================

import math
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Devices of cells/slicer_pair.spice, named without XMrise_ and XMfall_
# ------------------------------------------------------------------------------

# name        type    w (um)  l (um)  fingers
DEVICES = {
    "tail":   ("nmos", 16.0,   0.13,   4),
    "in":     ("nmos", 12.0,   0.35,   2),
    "ref":    ("nmos", 12.0,   0.35,   2),
    "nset":   ("nmos", 6.0,    0.20,   2),
    "nclear": ("nmos", 6.0,    0.20,   2),
    "pset":   ("pmos", 3.0,    0.20,   1),
    "pclear": ("pmos", 3.0,    0.20,   1),
    "rset":   ("pmos", 4.0,    0.26,   1),
    "rclear": ("pmos", 4.0,    0.26,   1),
    "rin":    ("pmos", 4.0,    0.26,   1),
    "rref":   ("pmos", 4.0,    0.26,   1),
    "sbn":    ("nmos", 0.3,    0.13,   1),
    "cbn":    ("nmos", 0.3,    0.13,   1),
    "sbp":    ("pmos", 1.0,    0.13,   1),
    "cbp":    ("pmos", 1.0,    0.13,   1),
    "sln":    ("nmos", 1.0,    0.13,   1),
    "cln":    ("nmos", 1.0,    0.13,   1),
    "slp":    ("pmos", 0.5,    0.13,   1),
    "clp":    ("pmos", 0.5,    0.13,   1),
    "qps":    ("pmos", 1.5,    0.13,   1),
    "bpc":    ("pmos", 1.5,    0.13,   1),
    "qpq":    ("pmos", 1.5,    0.13,   1),
    "bpq":    ("pmos", 1.5,    0.13,   1),
    "qns":    ("nmos", 1.0,    0.13,   1),
    "bnc":    ("nmos", 1.0,    0.13,   1),
    "qnq":    ("nmos", 1.0,    0.13,   1),
    "bnq":    ("nmos", 1.0,    0.13,   1),
}

# Reference input: MOS capacitor in ten 1 um fingers, rsil body
# name        w (um)  l (um)  fingers
KICK_CAP    = (62.0,   1.0,    10)
KICK_RES    = (2.0,    4.5)

MIRRORED = [("in", "ref"), ("nset", "nclear"), ("pset", "pclear"), ("rset", "rclear"),
            ("rin", "rref"), ("sbn", "cbn"), ("sbp", "cbp"), ("sln", "cln"),
            ("slp", "clp"), ("qps", "bpc"), ("qpq", "bpq"), ("qns", "bnc"), ("qnq", "bnq")]

# Devices that share one active are drawn from the first entry, so their
# width and length must agree; a size change there needs its own active.
SHARED = [("rset", "rin"), ("qps", "qpq"), ("sln", "qnq", "qns")]

for left, right in MIRRORED:
    assert DEVICES[left] == DEVICES[right], f"{left} and {right} must be drawn alike"
for group in SHARED:
    sizes = {DEVICES[name][1:3] for name in group}
    assert len(sizes) == 1, f"{', '.join(group)} share an active and must have one size"

# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
RES      = (24, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
TEXT     = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Rules used by the drawing (um)
# ------------------------------------------------------------------------------

CONT_SIZE    = 0.16
CONT_SPACE   = 0.18
END_COLUMN   = 0.34     # Cnt.c 0.07 + Cont 0.16 + Cnt.f 0.11
MID_COLUMN   = 0.38
GATE_EXTEND  = 0.18     # Gat.c
PAD_OFFSET   = 0.32     # gate contact centre from the active edge, keeps Cnt.e and M1.b
STRIP        = 0.26     # Metal1 over a source or drain column
VIA_SIZE     = 0.19
TRACK        = 0.20     # Metal2 and Metal3 wires
RING         = 0.30     # guard ring active and Metal1
PSD_GROW     = 0.30     # pSD.i, enclosure of a PFET gate
NWELL_GROW   = 0.24     # NW.e over the tie ring
HEAD_CONT    = 0.12     # Rsil.b, RES to the head contacts
HEAD         = 0.35     # Rsil.b 0.12 + Cont 0.16 + Cnt.d 0.07
EXT_GROW     = 0.18     # Rsil.e


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, y, x0, x1, width=TRACK, cap=0.145):
    x0, x1 = sorted((x0, x1))
    box(cell, layer, x0 - cap, y - width / 2, x1 + cap, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=TRACK, cap=0.145):
    y0, y1 = sorted((y0, y1))
    box(cell, layer, x - width / 2, y0 - cap, x + width / 2, y1 + cap)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA_SIZE)


def stack(cell, x, y, across=False):
    # Metal2 landing pad sized for M2.d (0.144 um2)
    via1(cell, x, y)
    if across:
        box(cell, METAL2, x - 0.28, y - 0.13, x + 0.28, y + 0.13)
    else:
        box(cell, METAL2, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    via2(cell, x, y)


def contacts_along(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.14 + CONT_SPACE) // (CONT_SIZE + CONT_SPACE)))
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = (y0 + y1) / 2 - span / 2
    for index in range(count):
        bottom = start + index * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, x - CONT_SIZE / 2, bottom, x + CONT_SIZE / 2, bottom + CONT_SIZE)


# ------------------------------------------------------------------------------
# MOS device
# ------------------------------------------------------------------------------

class Mos:
    """Gates run vertically; columns are source and drain from left to right."""

    def __init__(self, cell, name, x0, y0, gates, pad="top", reach=None):
        kind, w, l, fingers = DEVICES[name]
        self.w = w / fingers
        self.l = l
        self.y0, self.y1 = y0, y0 + self.w
        self.columns, self.gates = [], []
        x = x0
        for index in range(len(gates) + 1):
            last = index == len(gates)
            self.columns.append(x + (0.15 if index == 0 else 0.19))
            x += END_COLUMN if index == 0 or last else MID_COLUMN
            if not last:
                self.gates.append(x + l / 2)
                x += l
        self.x0, self.x1 = x0, x
        self.pad_y = self.y1 + PAD_OFFSET if pad == "top" else self.y0 - PAD_OFFSET

        box(cell, ACTIV, x0, self.y0, self.x1, self.y1)
        if kind == "pmos":
            box(cell, PSD, x0 - PSD_GROW, self.y0 - PSD_GROW, self.x1 + PSD_GROW, self.y1 + PSD_GROW)

        reach = reach or {}
        for index, cx in enumerate(self.columns):
            contacts_along(cell, cx, self.y0, self.y1)
            low, high = self.y0 + 0.02, self.y1 - 0.02
            if index in reach:
                low, high = min(low, reach[index]), max(high, reach[index])
            box(cell, METAL1, cx - STRIP / 2, low, cx + STRIP / 2, high)

        for gx in self.gates:
            if pad == "top":
                box(cell, GATPOLY, gx - l / 2, self.y0 - GATE_EXTEND, gx + l / 2, self.pad_y)
            else:
                box(cell, GATPOLY, gx - l / 2, self.pad_y, gx + l / 2, self.y1 + GATE_EXTEND)

        # one poly bar for each run of gates on the same net
        runs, start = [], 0
        for index in range(1, len(gates) + 1):
            if index == len(gates) or gates[index] != gates[start]:
                runs.append((self.gates[start], self.gates[index - 1]))
                start = index
        for first, last in runs:
            half = max(0.15, l / 2)
            box(cell, GATPOLY, first - half, self.pad_y - 0.15, last + half, self.pad_y + 0.15)
            # a lone pad is widened to 0.32 um for M1.d
            box(cell, METAL1, first - 0.16, self.pad_y - 0.145, last + 0.16, self.pad_y + 0.145)
        for gx in self.gates:
            square(cell, CONT, gx, self.pad_y, CONT_SIZE)


def ring(cell, x0, y0, x1, y1, tap):
    """Half a tie ring, open at the mirror axis x1, centre line on the given box."""
    half = RING / 2
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1)):
        box(cell, ACTIV, bx0 - half, by0 - half, bx1 + half, by1 + half)
        box(cell, METAL1, bx0 - half, by0 - half, bx1 + half, by1 + half)
        if tap == "p":
            box(cell, PSD, bx0 - half - 0.03, by0 - half - 0.03, bx1 + half + 0.03, by1 + half + 0.03)
    # contacts counted from x1, the mirror axis, so both halves share them there
    pitch = 0.5
    for y in (y0, y1):
        count = int(abs(x1 - x0) // pitch)
        for index in range(count + 1):
            square(cell, CONT, x1 - index * pitch * (1 if x1 > x0 else -1), y, CONT_SIZE)
    count = int(abs(y1 - y0) // pitch)
    for index in range(1, count):
        square(cell, CONT, x0, y0 + index * pitch, CONT_SIZE)


# ------------------------------------------------------------------------------
# Floor plan of one slicer (rising edge, y up from the pair's axis)
# ------------------------------------------------------------------------------

RING_X      = -4.16     # centre line of every ring's side


def finger(name):
    kind, w, l, fingers = DEVICES[name]
    return w / fingers


# Rows stack from the pair's axis, each at its drawn finger height.
TAIL_Y      = 1.00
PAIR_Y      = TAIL_Y + finger("tail") + 1.15
LATCH_N_Y   = PAIR_Y + finger("in") + 0.55
RING1_TOP   = LATCH_N_Y + finger("nset") + 1.75
NRING_LOW   = RING1_TOP + 0.80
RESET_Y     = NRING_LOW + 0.55
LATCH_P_Y   = RESET_Y + finger("rset") - finger("pset")
DIGITAL_P_Y = RESET_Y + finger("rset") + 2.99
NRING_TOP   = DIGITAL_P_Y + 2.00
RING2_LOW   = DIGITAL_P_Y + 2.80
DIGITAL_N_Y = DIGITAL_P_Y + 3.30
RING2_TOP   = DIGITAL_P_Y + 5.10

IN_X        = -2.75     # in bus (ref on the mirror)
CLOCK_X     = -1.37     # over the reset pair, so both latch nodes see it alike
SET_X       = -2.75
DRAIN_X     = -0.73
Q_X         = -0.26
SET_LOW_X   = -0.705
CROSS_Q_X   = -1.215
SET_BUF_X   = -2.235
VSS_STRAP_X = -3.75
VDD_STRAP_X = -4.20


def draw_centre(cell):
    """Tail and input pair, symmetric about x = 0."""
    tail = Mos(cell, "tail", -1.17, TAIL_Y, ["clk"] * 4, pad="top",
               reach={0: 0.0, 2: 0.0, 4: 0.0})
    pair = Mos(cell, "in", -1.61, PAIR_Y, ["in", "in", "ref", "ref"], pad="bottom")
    return tail, pair


def draw_half(cell, tail, pair):
    # clock to the tail, in to its pair, tail node
    hwire(cell, METAL2, tail.pad_y, CLOCK_X, 0.0)
    for gx in tail.gates[:2]:
        via1(cell, gx, tail.pad_y)
    via2(cell, CLOCK_X, tail.pad_y)

    hwire(cell, METAL2, pair.pad_y, IN_X, pair.gates[1])
    for gx in pair.gates[:2]:
        via1(cell, gx, pair.pad_y)
    via2(cell, IN_X, pair.pad_y)
    vwire(cell, METAL3, IN_X, 0.0, pair.pad_y)

    tail_y = TAIL_Y + 1.0
    hwire(cell, METAL2, tail_y, tail.columns[1], 0.0)
    via1(cell, tail.columns[1], tail_y)
    via2(cell, 0.0, tail_y)
    pair_tail_y = PAIR_Y + 1.5
    hwire(cell, METAL2, pair_tail_y, pair.columns[0], 0.0)
    via1(cell, pair.columns[0], pair_tail_y)
    via1(cell, 0.0, pair_tail_y)
    via2(cell, 0.0, pair_tail_y)
    vwire(cell, METAL3, 0.0, tail_y, pair_tail_y)

    drain_pair_y = PAIR_Y + 2.45
    stack(cell, DRAIN_X, drain_pair_y)

    # latch NMOS
    latch_n = Mos(cell, "nset", -2.04, LATCH_N_Y, ["clear", "clear"], pad="top")
    drain_latch_y = LATCH_N_Y + 0.35
    hwire(cell, METAL2, drain_latch_y, latch_n.columns[0], latch_n.columns[2])
    via1(cell, latch_n.columns[0], drain_latch_y)
    via1(cell, latch_n.columns[2], drain_latch_y)
    via2(cell, DRAIN_X, drain_latch_y)
    set_latch_y = LATCH_N_Y + 1.15
    hwire(cell, METAL2, set_latch_y, SET_X, latch_n.columns[1])
    via1(cell, latch_n.columns[1], set_latch_y)
    via2(cell, SET_X, set_latch_y)

    # reset and latch PMOS
    reset = Mos(cell, "rset", -2.16, RESET_Y, ["clk", "clk"], pad="top",
                reach={1: NRING_LOW})
    latch_p = Mos(cell, "pset", -3.25, LATCH_P_Y, ["clear"], pad="top",
                  reach={0: NRING_LOW})
    drain_reset_y = RESET_Y + 0.85
    stack(cell, DRAIN_X, drain_reset_y)
    vwire(cell, METAL3, DRAIN_X, drain_pair_y, drain_reset_y)
    set_reset_y = RESET_Y + 1.25
    hwire(cell, METAL2, set_reset_y, SET_X, reset.columns[0])
    via1(cell, reset.columns[0], set_reset_y)
    via1(cell, latch_p.columns[1], set_reset_y)
    via2(cell, SET_X, set_reset_y)
    stack(cell, CLOCK_X, reset.pad_y, across=True)
    vwire(cell, METAL3, CLOCK_X, tail.pad_y, reset.pad_y)

    # buffer and SR latch PMOS
    nand_p = Mos(cell, "qps", -1.62, DIGITAL_P_Y, ["cross_q", "set_low"], pad="bottom",
                 reach={0: NRING_TOP, 2: NRING_TOP})
    low_p = Mos(cell, "slp", -2.64, DIGITAL_P_Y, ["set_buffer"], pad="bottom",
                reach={0: NRING_TOP})
    buffer_p = Mos(cell, "sbp", -3.66, DIGITAL_P_Y, ["set"], pad="bottom",
                   reach={0: NRING_TOP})
    pad_p = nand_p.pad_y
    stack(cell, SET_LOW_X, pad_p)
    stack(cell, CROSS_Q_X, pad_p)
    stack(cell, SET_BUF_X, pad_p)
    hwire(cell, METAL2, pad_p, buffer_p.gates[0], SET_X, width=0.4)
    via1(cell, buffer_p.gates[0], pad_p)
    via2(cell, SET_X, pad_p)

    q_p_y = DIGITAL_P_Y + 1.1
    hwire(cell, METAL2, q_p_y, nand_p.columns[1], Q_X)
    via1(cell, nand_p.columns[1], q_p_y)
    via2(cell, Q_X, q_p_y)
    low_p_y = DIGITAL_P_Y + 0.3
    hwire(cell, METAL2, low_p_y, low_p.columns[1], SET_LOW_X)
    via1(cell, low_p.columns[1], low_p_y)
    via2(cell, SET_LOW_X, low_p_y)
    buffer_p_y = DIGITAL_P_Y + 0.75
    hwire(cell, METAL2, buffer_p_y, buffer_p.columns[1], SET_BUF_X)
    via1(cell, buffer_p.columns[1], buffer_p_y)
    via2(cell, SET_BUF_X, buffer_p_y)

    # buffer and SR latch NMOS
    nand_n = Mos(cell, "sln", -2.13, DIGITAL_N_Y, ["set_buffer", "cross_q", "set_low"], pad="top",
                 reach={1: RING2_LOW})
    buffer_n = Mos(cell, "sbn", -3.24, DIGITAL_N_Y + 0.7, ["set"], pad="top",
                   reach={0: RING2_LOW, 1: DIGITAL_N_Y + 0.05})
    pad_n = nand_n.pad_y
    stack(cell, SET_LOW_X, pad_n)
    stack(cell, CROSS_Q_X, pad_n)
    hwire(cell, METAL2, pad_n, SET_BUF_X, nand_n.gates[0], width=0.4)
    via1(cell, nand_n.gates[0], pad_n)
    via2(cell, SET_BUF_X, pad_n)
    hwire(cell, METAL2, pad_n, buffer_n.gates[0], SET_X, width=0.4)
    via1(cell, buffer_n.gates[0], pad_n)
    via2(cell, SET_X, pad_n)

    q_n_y = DIGITAL_N_Y + 0.25
    hwire(cell, METAL2, q_n_y, nand_n.columns[2], Q_X)
    via1(cell, nand_n.columns[3], q_n_y)
    via2(cell, Q_X, q_n_y)
    buffer_n_y = DIGITAL_N_Y + 0.25
    hwire(cell, METAL2, buffer_n_y, buffer_n.columns[1], nand_n.columns[0] + 0.03)
    via1(cell, buffer_n.columns[1], buffer_n_y)
    via2(cell, SET_BUF_X, buffer_n_y)
    low_n_y = DIGITAL_N_Y + 0.7
    hwire(cell, METAL2, low_n_y, nand_n.columns[0], SET_LOW_X)
    via1(cell, nand_n.columns[0], low_n_y)
    via2(cell, SET_LOW_X, low_n_y)

    # spines
    vwire(cell, METAL3, SET_X, set_latch_y, pad_n)
    vwire(cell, METAL3, SET_LOW_X, pad_p, pad_n)
    vwire(cell, METAL3, CROSS_Q_X, pad_p, pad_n)
    vwire(cell, METAL3, SET_BUF_X, pad_p, pad_n)
    vwire(cell, METAL3, Q_X, q_p_y, q_n_y)

    # tie rings and wells
    ring(cell, RING_X, 0.0, 0.0, RING1_TOP, "p")
    ring(cell, RING_X, NRING_LOW, 0.0, NRING_TOP, "n")
    ring(cell, RING_X, RING2_LOW, 0.0, RING2_TOP, "p")
    box(cell, NWELL, RING_X - RING / 2 - NWELL_GROW, NRING_LOW - RING / 2 - NWELL_GROW,
        0.0, NRING_TOP + RING / 2 + NWELL_GROW)

    # supply straps between rings and between the two slicers
    vwire(cell, METAL2, VDD_STRAP_X, 0.0, NRING_LOW)
    via1(cell, VDD_STRAP_X, NRING_LOW)
    stack(cell, VSS_STRAP_X, RING1_TOP)
    stack(cell, VSS_STRAP_X, RING2_LOW)
    vwire(cell, METAL3, VSS_STRAP_X, RING1_TOP, RING2_LOW)

    return {"latch_n": latch_n, "latch_p": latch_p, "pad_p": pad_p, "pad_n": pad_n}


def cross(cell, y, from_x, to_x):
    """Metal2 from the spine at from_x to the spine at to_x."""
    hwire(cell, METAL2, y, from_x, to_x)
    via2(cell, from_x, y)
    via2(cell, to_x, y)


def twist(cell, low, high, gate_x, pad_y, side, dip=None, drop=0.0):
    """Set to the gate at gate_x, clear to the gate at -gate_x.

    The net whose spine is at side * SET_X starts on the high track and dips
    under the other on Metal1, back up to Metal2 at dip or straight on to its
    gate. The other net's wire also drops this far under its spine.
    """
    jog = 0.3 * side
    spine, gate = SET_X * side, gate_x * side

    # net that stays on Metal2
    hwire(cell, METAL2, high, -spine, jog)
    via2(cell, -spine, high)
    if drop:
        vwire(cell, METAL2, -spine, high - drop, high)
    vwire(cell, METAL2, jog, low, high, cap=0.1)
    hwire(cell, METAL2, low, jog, -gate, cap=0.0)
    box(cell, METAL2, -gate, low - TRACK / 2, -gate - 0.145 * side, low + TRACK / 2)
    vwire(cell, METAL1, -gate, pad_y, low, width=STRIP)
    via1(cell, -gate, low)

    # net that dips under it
    hwire(cell, METAL2, high, spine, -jog)
    via2(cell, spine, high)
    via1(cell, -jog, high)
    vwire(cell, METAL1, -jog, low, high, width=STRIP)
    vwire(cell, METAL1, gate, pad_y, low, width=STRIP)
    if dip is None:
        hwire(cell, METAL1, low, -jog, gate, width=STRIP)
        return
    hwire(cell, METAL1, low, -jog, dip * side, width=STRIP)
    via1(cell, dip * side, low)
    hwire(cell, METAL2, low, dip * side, gate)
    via1(cell, gate, low)


def draw_slicer(library):
    half = library.new_cell("slicer_half")
    slicer = library.new_cell("slicer")
    tail, pair = draw_centre(slicer)
    rows = draw_half(half, tail, pair)
    slicer.add(gdstk.Reference(half))
    slicer.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # Both latch crossings twist at the axis, so that each latch node spends
    # half its run on either track. Set dips under clear on Metal1 at the NMOS
    # latch, where there is no room to surface before the gate, and clear dips
    # under set at the PMOS latch. Clear's Metal2 jog at the NMOS latch couples
    # 0.06 fF more to the drain nodes than set's Metal1, which pulls clear down
    # during evaluation, so clear's wire drops 1.1 um under its spine to carry
    # 0.045 fF more to the supplies. About 16 mV/fF of static imbalance and
    # 13 mV/fF of drain coupling reach the offset.
    latch_n, latch_p = rows["latch_n"], rows["latch_p"]
    twist(slicer, latch_n.pad_y + 0.5, latch_n.pad_y + 0.92, -latch_n.gates[1], latch_n.pad_y,
          1, drop=1.1)
    twist(slicer, latch_p.pad_y + 0.92, latch_p.pad_y + 1.34, -latch_p.gates[0], latch_p.pad_y,
          -1, dip=0.8)

    # SR latch outputs to the other NAND
    cross(slicer, NRING_TOP + 0.2, Q_X, -CROSS_Q_X)
    cross(slicer, NRING_TOP + 0.62, -Q_X, CROSS_Q_X)
    return slicer, rows


# ------------------------------------------------------------------------------
# Reference input on the pair's axis
# ------------------------------------------------------------------------------

AXIS_GAP    = 8.82      # each slicer's bottom ring from the pair's axis
RES_Y       = 7.12      # rsil centre line, body along x
CAP_Y       = -1.36     # middle source column of the MOS capacitor
CAP_GATE_X  = 3.57      # gate contacts beyond the active, on the ref_gate side


def contacts_across(cell, y, x0, x1):
    pitch = CONT_SIZE + CONT_SPACE
    count = max(1, int((x1 - x0 - CONT_SIZE) // pitch) + 1)
    start = (x0 + x1) / 2 - (count * CONT_SIZE + (count - 1) * CONT_SPACE) / 2
    for index in range(count):
        left = start + index * pitch
        box(cell, CONT, left, y - CONT_SIZE / 2, left + CONT_SIZE, y + CONT_SIZE / 2)


def draw_reference(cell):
    # tie ring sides joining the two slicers' rings
    half = RING / 2
    for x in (RING_X, -RING_X):
        box(cell, ACTIV, x - half, -AXIS_GAP, x + half, AXIS_GAP)
        box(cell, METAL1, x - half, -AXIS_GAP, x + half, AXIS_GAP)
        box(cell, PSD, x - half - 0.03, -AXIS_GAP, x + half + 0.03, AXIS_GAP)
        count = int((AXIS_GAP - 0.5) // 0.5)
        for index in range(-count, count + 1):
            square(cell, CONT, x, index * 0.5, CONT_SIZE)
        vwire(cell, METAL2, math.copysign(-VDD_STRAP_X, x), -AXIS_GAP, AXIS_GAP)

    # MOS capacitor, gates along x, an even count so a source column sits at CAP_Y
    w, l, fingers = KICK_CAP
    finger = w / fingers
    span = 2 * END_COLUMN + (fingers - 1) * MID_COLUMN + fingers * l
    bottom = CAP_Y - span / 2
    box(cell, ACTIV, -finger / 2, bottom, finger / 2, bottom + span)
    rows, gates = [bottom + 0.15], []
    y = bottom + END_COLUMN
    for index in range(fingers):
        gates.append((y, y + l))
        y += l
        if index < fingers - 1:
            rows.append(y + MID_COLUMN / 2)
            y += MID_COLUMN
    rows.append(bottom + span - 0.15)
    for y in rows:
        contacts_across(cell, y, -finger / 2 + 0.15, finger / 2 - 0.35)
        box(cell, METAL1, RING_X, y - 0.13, finger / 2 - 0.3, y + 0.13)
    gate_edge = CAP_GATE_X + CONT_SIZE / 2 + 0.07
    for low, high in gates:
        box(cell, GATPOLY, -finger / 2 - GATE_EXTEND, low, gate_edge, high)
    first, last = gates[0][0], gates[-1][1]
    box(cell, GATPOLY, gate_edge - 0.3, first, gate_edge, last)
    contacts_along(cell, CAP_GATE_X, first, last)
    vwire(cell, METAL1, CAP_GATE_X, first + 0.1, last - 0.1, width=STRIP, cap=0.0)

    # rsil, ref on the left head and ref_gate on the right. The body is
    # PolyRes under RES and the heads are GatPoly, as in the kit's PCell,
    # because Magic reads RES over poly in EXTBlock with no implant as rsil.
    # Magic connects a resistor body to no other layer, so it extracts the
    # body as a net held only by capacitance. A ref label on PolyRes joins
    # that net to ref, which the body reaches through its own resistance.
    width, length = KICK_RES
    x_body = length / 2
    x_head = x_body + HEAD
    low, high = RES_Y - width / 2, RES_Y + width / 2
    box(cell, POLYRES, -x_body, low, x_body, high)
    box(cell, RES, -x_body, low, x_body, high)
    box(cell, EXTBLOCK, -x_head - EXT_GROW, low - EXT_GROW, x_head + EXT_GROW, high + EXT_GROW)
    head_x = x_body + HEAD_CONT + CONT_SIZE / 2
    for sign in (1, -1):
        box(cell, GATPOLY, sign * x_body, low, sign * x_head, high)
        contacts_along(cell, sign * head_x, low, high)
        box(cell, METAL1, sign * (head_x - 0.11), low + 0.02, sign * (head_x + 0.11), high - 0.02)

    # ref_gate: right head and capacitor gate to the ref spine
    box(cell, METAL1, head_x - 0.11, RES_Y - 0.145, -IN_X + 0.145, RES_Y + 0.145)
    stack(cell, -IN_X, RES_Y)
    hwire(cell, METAL2, CAP_Y, -IN_X, CAP_GATE_X)
    via1(cell, CAP_GATE_X, CAP_Y)
    via2(cell, -IN_X, CAP_Y)

    # in and ref_gate spines across the axis
    vwire(cell, METAL3, IN_X, -AXIS_GAP, AXIS_GAP)
    vwire(cell, METAL3, -IN_X, -AXIS_GAP, AXIS_GAP)

    # ref pin at the axis, reached from above
    hwire(cell, METAL2, RES_Y, -head_x, 0.0)
    via1(cell, -head_x, RES_Y)
    via2(cell, 0.0, RES_Y)
    vwire(cell, METAL3, 0.0, RES_Y - 0.3, RES_Y + 0.3)
    cell.add(gdstk.Label("ref", (0.0, RES_Y), layer=POLYRES[0], texttype=POLYRES[1]))


# ------------------------------------------------------------------------------
# Pair: falling-edge slicer mirrored below the rising one
# ------------------------------------------------------------------------------

def build(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    slicer, rows = draw_slicer(library)
    top = library.new_cell("slicer_pair")
    top.add(gdstk.Reference(slicer, origin=(0.0, AXIS_GAP)))
    top.add(gdstk.Reference(slicer, origin=(0.0, -AXIS_GAP), x_reflection=True))
    draw_reference(top)

    labels = [
        ("in",     METAL3, IN_X, 0.0),
        ("ref",    METAL3, 0.0, RES_Y),
        ("clk",    METAL3, CLOCK_X, AXIS_GAP + LATCH_N_Y),
        ("clkb",   METAL3, CLOCK_X, -AXIS_GAP - LATCH_N_Y),
        ("q_rise", METAL3, Q_X, AXIS_GAP + DIGITAL_P_Y + 1.2),
        ("q_fall", METAL3, Q_X, -AXIS_GAP - DIGITAL_P_Y - 1.2),
        ("vdd",    METAL1, RING_X, AXIS_GAP + RESET_Y + 2.7),
        ("vss",    METAL1, RING_X, -4.0),
    ]
    for text, layer, x, y in labels:
        top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"slicer_pair: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer_pair.gds"))
