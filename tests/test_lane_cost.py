# ==============================================================================
# test_lane_cost.py: reduced lane decks and their comparison
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks     # noqa: E402
import lane       # noqa: E402
import lane_cost  # noqa: E402
import vref_taps  # noqa: E402
import spice      # noqa: E402

CODES = {"vref": 41, "trim": 6}
READ = lane_cost.TOLERANCES["read"]
WRITE = lane_cost.TOLERANCES["write"]


# ------------------------------------------------------------------------------
# Reduced read deck
# ------------------------------------------------------------------------------

@pytest.fixture
def reduced(monkeypatch):
    monkeypatch.setattr(lane, "FULL_DECK", False)


def test_rx_level_swaps_the_ladder_for_the_taps_of_the_codes(reduced):
    lines = lane.rx_level(CODES, 95.0)
    taps = [line for line in lines if line.startswith("Xvref ")]
    assert taps == ["Xvref v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en vref vref_dqs vddq vssq vref_taps"
                    " code=41 trim=6 temp=95"]
    assert not any("vref_ladder" in line for line in lines)

    # the rest of slice_rx, port for port, under its own name
    ports, body = blocks.subckt(lane.RX_FILE.read_text(), "slice_rx")
    ports_taps, body_taps = blocks.subckt("\n".join(lines), "slice_rx_taps")
    assert ports_taps == ports and len(body_taps) == len(body)
    assert lines[-1] == lane.RX_LEVEL.replace(" slice_rx", " slice_rx_taps")


def test_full_deck_keeps_slice_rx_whole(monkeypatch):
    monkeypatch.setattr(lane, "FULL_DECK", True)
    assert lane.rx_level(CODES, 25.0) == [lane.RX_LEVEL]


def test_rx_level_refuses_a_level_without_one_ladder(reduced, monkeypatch, tmp_path):
    level = tmp_path / "slice_rx.spice"
    text = lane.RX_FILE.read_text()
    for body in (text.replace("vref_ladder", "nokit_ladder"),
                 text.replace(".ends slice_rx", "Xspare v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en a b vddq vssq"
                              " vref_ladder\n.ends slice_rx")):
        level.write_text(body)
        monkeypatch.setattr(lane, "RX_FILE", level)
        with pytest.raises(spice.SpiceError, match="vref_ladder instances"):
            lane.rx_level(CODES, 25.0)


def record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time i(vm_vddq_dq) i(vm_vssq_dq)\n0 0 0\n1e-9 1e-3 -1e-3\n2e-9 0 0\n")
    return path


@pytest.mark.parametrize("full", [False, True])
def test_both_decks_keep_eight_replay_decaps(monkeypatch, tmp_path, full):
    monkeypatch.setattr(lane, "FULL_DECK", full)
    lines = lane.replay_lines(record(tmp_path))
    assert [line for line in lines if line.endswith(" decap")] == [
        f"Xdecap{lane_index} vddq_die vssq_die decap" for lane_index in range(1, 9)]


# ------------------------------------------------------------------------------
# Cell against the full ladder
# ------------------------------------------------------------------------------

def test_taps_cell_keeps_the_full_ladders_device_sizes():
    _, full = blocks.subckt((ROOT / "cells/vref_ladder.spice").read_text(), "vref_ladder")
    _, taps = blocks.subckt((ROOT / "cells/vref_taps.spice").read_text(), "vref_taps")

    def sizes(body, prefix):
        return {" ".join(words[5:]) for words in body if words[0].startswith(prefix)}

    for prefix in ("XMenable", "XMv", "XMt", "XMdq_level", "XMdqs_level"):
        assert sizes(taps, prefix) == sizes(full, prefix)
    capacitors = {tuple(words) for words in full if words[0].startswith("XC")}
    assert {tuple(words) for words in taps if words[0].startswith("XC")} == capacitors


def string_length(text, name, code, head):
    """Length in um of a lumped string of vref_taps at a code and head."""
    found = re.search(rf"^{name}\s.*?l={{(.*?)}}", text, re.MULTILINE)
    expression = found.group(1).replace("0.6u", "0.6").replace("head", str(head))
    return eval(expression.replace("code", str(code)).replace("trim", str(code)))


def test_taps_cell_strings_hold_the_ladders_units():
    text = (ROOT / "cells/vref_taps.spice").read_text()
    unit, head = 0.6, 0.27
    for name, units, total in (("XRdq", 70, 140), ("XRdqs", 106, 150)):
        for code in (0, 13):
            below, above = units + code, total - units - code
            assert string_length(text, f"{name}_below", code, head) == pytest.approx(below * unit + (below - 1) * head)
            assert string_length(text, f"{name}_above", code, head) == pytest.approx(above * unit + (above - 1) * head)


def test_tap_check_deck_pairs_each_ladder_with_its_reduction():
    corner = {"vdd": 1.2, "vddq": 1.2, "temp": 95.0, "header": __file__, "netlist": "netlist.spice"}
    deck = vref_taps.check_deck(corner, [(5, 3)])
    assert "Xfull0 high low high low low low high high low low en full0 full_dqs0 vddq 0 vref_ladder" in deck
    assert "Xtaps0 high low high low low low high high low low en taps0 taps_dqs0 vddq 0 vref_taps" \
           " code=5 trim=3 temp=95" in deck


def test_tap_errors_are_reduced_less_full():
    found = {"v(full0)": 0.80, "v(taps0)": 0.8001, "v(full_dqs0)": 0.90, "v(taps_dqs0)": 0.8998}
    (code, trim, dq, dqs), = vref_taps.tap_errors(found, [(20, 4)])
    assert (code, trim) == (20, 4)
    assert dq == pytest.approx(1e-4) and dqs == pytest.approx(-2e-4)
    del found["v(taps_dqs0)"]
    with pytest.raises(spice.SpiceError, match="taps_dqs0"):
        vref_taps.tap_errors(found, [(20, 4)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_taps_keep_the_sign_in_either_order(order):
    errors = [(20, 4, 1e-4, -3e-4), (40, 9, -6e-4, 2e-4), (52, 12, 2e-4, 1e-4)][::order]
    dq, dqs = vref_taps.worst_taps(errors)
    assert (dq[0], dq[2]) == (40, -6e-4)
    assert (dqs[1], dqs[3]) == (4, -3e-4)


@pytest.mark.parametrize("errors", [[], [(20, 4, float("nan"), 1e-4), (40, 9, 1e-4, 1e-4)]])
def test_worst_taps_refuse_no_pairs_or_a_garbled_one(errors):
    with pytest.raises(spice.SpiceError):
        vref_taps.worst_taps(errors)


def test_printed_voltages_refuse_a_garbled_line():
    assert vref_taps.printed_voltages("v(full0) = 8.1e-01\nNo. of Data Rows : 1\n") == {"v(full0)": 0.81}
    with pytest.raises(spice.SpiceError, match="garbled"):
        vref_taps.printed_voltages("v(full0) = nan-ish\n")


# ------------------------------------------------------------------------------
# Comparison of the two decks
# ------------------------------------------------------------------------------

def read_figures(height, width, errors=0):
    return {"read_errors": errors, "bits_read": 127, "eye_height_mv": height, "eye_width_ui": width}


def test_parse_figures_takes_name_equals_number_lines():
    text = "read_errors = 0\nbits_read = 127\neye_height_mv = 301.5\nnoise line\neye_width_ui = 0.781\n"
    assert lane_cost.parse_figures(text, READ) == read_figures(301.5, 0.781)


def test_parse_figures_refuses_missing_or_garbled_figures():
    with pytest.raises(lane_cost.CostError, match="eye_width_ui"):
        lane_cost.parse_figures("read_errors = 0\nbits_read = 127\neye_height_mv = 301.5\n", READ)
    with pytest.raises(lane_cost.CostError, match="garbled"):
        lane_cost.parse_figures("eye_height_mv = lots\n", READ)
    with pytest.raises(lane_cost.CostError, match="finite"):
        lane_cost.parse_figures("read_errors = 0\nbits_read = 127\neye_height_mv = nan\neye_width_ui = 0.8\n", READ)


def test_compare_passes_within_tolerance():
    assert lane_cost.compare(read_figures(300.0, 0.780), read_figures(300.9, 0.7849), READ) == []


@pytest.mark.parametrize("full, reduced", [
    (read_figures(300.0, 0.780), read_figures(301.5, 0.780)),
    (read_figures(301.5, 0.780), read_figures(300.0, 0.780)),
])
def test_compare_catches_a_height_either_way(full, reduced):
    misses = lane_cost.compare(full, reduced, READ)
    assert len(misses) == 1 and misses[0].startswith("eye_height_mv")


@pytest.mark.parametrize("full, reduced", [
    (read_figures(300.0, 0.780), read_figures(300.0, 0.790)),
    (read_figures(300.0, 0.790), read_figures(300.0, 0.780)),
])
def test_compare_catches_a_width_either_way(full, reduced):
    assert [miss.split(":")[0] for miss in lane_cost.compare(full, reduced, READ)] == ["eye_width_ui"]


def test_compare_catches_any_error_count_change():
    assert lane_cost.compare(read_figures(300.0, 0.78), read_figures(300.0, 0.78, errors=1), READ)


def test_compare_holds_write_energy_to_a_tenth_of_a_picojoule():
    full = {"write_errors": 0, "bits_written": 127, "dqs_high_ps": 500.0, "energy_pj_bit": 2.00}
    assert lane_cost.compare(full, dict(full, energy_pj_bit=2.09), WRITE) == []
    assert lane_cost.compare(full, dict(full, energy_pj_bit=2.11), WRITE)
    assert lane_cost.compare(dict(full, energy_pj_bit=2.11), full, WRITE)
    assert lane_cost.compare(full, dict(full, dqs_high_ps=498.5), WRITE)
