# ==============================================================================
# test_floating.py: nets with no DC path to ground
# ==============================================================================

import os
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import floating  # noqa: E402
import lane      # noqa: E402
import measure   # noqa: E402

# Three floating nets on a driven node: cap_only behind a capacitor, gate_only
# on a MOS gate, tied_off behind the extraction's 1e15 ohm tie.
FLOATING = """* three floating nets
.model nch nmos level=1
Vsupply  vdd       0         1.2
Rload    vdd       out       10k
M1       out       gate_only 0        0  nch w=1u l=0.13u
Cseries  out       cap_only  1f
Cshunt   cap_only  0         1f
Ctie     out       tied_off  1f
Rtie     tied_off  0         1e15
.tran 1p 1n
.end
"""

TIED = FLOATING.replace(".tran", "Rcap cap_only 0 1meg\nRgate gate_only vdd 1k\nRtied tied_off 0 9.9e14\n.tran")

NESTED = """* a floating net two subcircuits down
.subckt inner port
Cin   port  hidden  1f
Cout  hidden 0      1f
.ends inner
.subckt outer port
Xlow port inner
Rpath port 0 1k
.ends outer
Vin a 0 1
Xtop a outer
.end
"""


def nets(text, folder):
    return {net: elements for group in floating.floating_nets(text, folder) for net, elements in group}


# ------------------------------------------------------------------------------
# Floating and tied nets
# ------------------------------------------------------------------------------

def test_each_floating_net_is_named_with_its_elements(tmp_path):
    found = nets(FLOATING, tmp_path)
    assert set(found) == {"cap_only", "gate_only", "tied_off"}
    assert found["cap_only"] == ["cseries", "cshunt"]
    assert found["gate_only"] == ["m1"]
    assert found["tied_off"] == ["ctie", "rtie"]
    with pytest.raises(floating.FloatingError, match="gate_only"):
        floating.check(FLOATING, tmp_path, "read_a")


def test_the_same_nets_tied_pass(tmp_path):
    assert floating.floating_nets(TIED, tmp_path) == []
    floating.check(TIED, tmp_path, "read_a")


def test_open_resistance_bound(tmp_path):
    deck = "* ties\nV1 a 0 1\nR1 a b 1k\nC1 b c 1f\nRc c 0 {}\n.end\n"
    assert nets(deck.format("1000t"), tmp_path) == {"c": ["c1", "rc"]}
    assert nets(deck.format("2e15"), tmp_path) == {"c": ["c1", "rc"]}
    assert nets(deck.format("0.99e15"), tmp_path) == {}
    assert nets(deck.format("{2*5e14}"), tmp_path) == {"c": ["c1", "rc"]}
    assert nets(deck.format("r=1e14"), tmp_path) == {}


def test_resistance_from_parameters(tmp_path):
    deck = """* parameters
.param open=1e15
.subckt tie a r=1k
R1 a 0 {r}
.ends tie
V1 n 0 1
C1 n p 1f
C2 n q 1f
C3 n s 1f
X1 p tie
X2 q tie r={open*2}
Rs s 0 'open/10'
.end
"""
    assert nets(deck, tmp_path) == {"q": ["c2", "x2.r1"]}


def test_floating_net_two_levels_down_is_found(tmp_path):
    found = nets(NESTED, tmp_path)
    assert found == {"xtop.xlow.hidden": ["xtop.xlow.cin", "xtop.xlow.cout"]}
    tied = NESTED.replace("Cout  hidden 0      1f", "Rout  hidden 0      1k")
    assert nets(tied, tmp_path) == {}


def test_a_group_without_ground_is_one_finding(tmp_path):
    deck = "* island\nV1 a 0 1\nC1 a b 1f\nVfloat b c 0.5\nL1 c d 1n\n.end\n"
    assert [[net for net, _ in group] for group in floating.floating_nets(deck, tmp_path)] == [["b", "c", "d"]]


# ------------------------------------------------------------------------------
# Element kinds
# ------------------------------------------------------------------------------

def test_sources_and_lines(tmp_path):
    deck = """* kinds
Vin a 0 1
Bv  b 0 V=v(a)*2
Bi  c 0 I=v(a)*1m
Gself d 0 d 0 1m
Gother e 0 a 0 1m
Eamp f 0 a 0 2
T1 f 0 g 0 z0=50 td=1n
Rg g 0 1k
Epoly h 0 poly(1) a 0 0 2
Gvalue k 0 value={v(a)*1m}
.end
"""
    assert set(nets(deck, tmp_path)) == {"c", "e", "k"}


def test_diode_and_bipolar_join_their_terminals(tmp_path):
    deck = """* junctions
.model dj d
.model qn npn
Vin a 0 1
D1 a b dj
Q1 c b e qn
Ce c 0 1f
.end
"""
    assert nets(deck, tmp_path) == {}


def test_if_branches_must_agree(tmp_path):
    agreeing = """* branches
.subckt cell a
.param pick=1
.if (pick == 1)
R1 a 0 1k
.else
R1 a 0 2k
.endif
.ends cell
X1 n cell
.end
"""
    assert nets(agreeing, tmp_path) == {}
    differing = agreeing.replace("R1 a 0 2k", "C1 a 0 1f")
    with pytest.raises(floating.FloatingError, match="branches"):
        floating.floating_nets(differing, tmp_path)


# ------------------------------------------------------------------------------
# Decks that cannot be read
# ------------------------------------------------------------------------------

def test_missing_include_fails(tmp_path):
    deck = f"* missing\n.include {tmp_path / 'nokit.lib'}\nV1 a 0 1\n.end\n"
    with pytest.raises(floating.FloatingError, match="nokit.lib"):
        floating.check(deck, tmp_path, "read_a")
    (tmp_path / "nokit.lib").write_text(".lib other\nR1 a 0 1k\n.endl other\n")
    with pytest.raises(floating.FloatingError, match="no section"):
        floating.check(f"* section\n.lib {tmp_path / 'nokit.lib'} mos_tt\n.end\n", tmp_path, "read_a")


def test_unreadable_decks_fail(tmp_path):
    cases = {
        "unknown subcircuit": "X1 a 0 nowhere",
        "gives 1 nodes": ".subckt two p q\nR1 p q 1k\n.ends\nX1 a two",
        "does not read": "Ynew a 0 b 0 model",
        "not defined": "R1 a 0 {undefined_value*2}",
        "unread card": ".bogus a b",
    }
    for message, body in cases.items():
        with pytest.raises(floating.FloatingError, match=message):
            floating.floating_nets(f"* bad\nV1 a 0 1\n{body}\n.end\n", tmp_path)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

def kit_header(tmp_path):
    """The kit's corner libraries at tt and its ESD cells, as signoff's header
    gives them."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    sections = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                ("cornerDIO.lib", "dio_tt"))
    lines = [f".lib {models / name} {section}" for name, section in sections]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines + [f".include {models / 'sg13g2_esd.lib'}"]) + "\n")
    return header


def test_kit_gate_rsil_body_and_mim_plate(tmp_path):
    deck = f"""* kit devices
.include {kit_header(tmp_path)}
Vdd vdd 0 1.2
XM1 vdd gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XR1 vdd mid body rsil w=1u l=2u
XR2 mid 0 0 rsil w=1u l=2u
XC1 vdd plate cap_cmim w=7u l=7u
.end
"""
    found = nets(deck, tmp_path)
    assert set(found) == {"gate", "body", "plate"}
    assert found["body"] == ["xr1.nr1"]
    assert found["plate"] == ["xc1.c1"]
    tied = deck.replace("body rsil", "0 rsil").replace("gate 0 0", "vdd 0 0").replace(".end", "Rp plate 0 1k\n.end")
    assert nets(tied, tmp_path) == {}


# ------------------------------------------------------------------------------
# Lane decks
# ------------------------------------------------------------------------------

def schematic_cells(tmp_path, planted=""):
    """The lane's leaf cells from their schematics, as signoff hands them to a
    bench, with planted lines added to the slicer pair."""
    cells = tomllib.loads((ROOT / "signoff/lane.toml").read_text())["library"]["cells"]
    text = ""
    for cell in cells:
        body = (ROOT / f"cells/{cell}.spice").read_text()
        if cell == "slicer_pair" and planted:
            body = body.replace(".ends", planted + "\n.ends")
        text += body + "\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return netlist


def read_deck(tmp_path, planted=""):
    corner = {"name": "tt", "vdd": 1.2, "vddq": 1.2, "temp": 25.0, "header": str(kit_header(tmp_path)),
              "netlist": str(schematic_cells(tmp_path, planted))}
    codes = {"pu": 21, "pd": 20, "vref": 36, "trim": 7, "rx_delay": 72}
    bits = measure.prbs7(64)
    controls = {"rx_en": np.array([0, 1, 1, 1, 1]), "rx_clear": np.zeros(5, dtype=int)}
    timing = {"controls": controls, "typed_enable": None, "read_bits": [int(bit) for bit in bits]}
    before = lane.READ_FIRST_BIT
    lane.READ_FIRST_BIT = 18e-9
    try:
        return lane.read_deck(corner, codes, timing, [], 1e-9, "read_a.txt")
    finally:
        lane.READ_FIRST_BIT = before


def test_lane_read_deck_on_the_schematic_passes(tmp_path):
    floating.check(read_deck(tmp_path), tmp_path, "read_a")


def test_lane_read_deck_with_a_floating_slicer_net_fails(tmp_path):
    deck = read_deck(tmp_path, "Cplant ref island 1f\nRplant island 0 1e15")
    found = nets(deck, tmp_path)
    assert found == {"xin.xslicer.island": ["xin.xslicer.cplant", "xin.xslicer.rplant"]}
