# ==============================================================================
# test_stimulus.py: bench sources behind kit inverters
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
import spice  # noqa: E402
import stimulus  # noqa: E402


def test_levels_pwl_edges_and_order():
    points = stimulus.levels_pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0, 1.2, edge=30e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 30e-12, 1.2), (3e-9, 1.2), (3e-9 + 30e-12, 0.0)]


def test_levels_pwl_starting_high():
    points = stimulus.levels_pwl([(1e-9, 0)], 1, 1.2, edge=30e-12)
    assert points[0] == (0.0, 1.2) and points[-1] == (1e-9 + 30e-12, 0.0)


@pytest.mark.parametrize("changes", [[(1e-9, 2)], [(1e-9, 1), (1e-9 + 10e-12, 0)]])
def test_levels_pwl_refuses_bad_changes(changes):
    with pytest.raises(ValueError):
        stimulus.levels_pwl(changes, 0, 1.2, edge=30e-12)


def test_pwl_value_refuses_bad_times():
    assert stimulus.pwl_value([(0.0, 0.0), (1e-9, 1.2)]).startswith("V=pwl(time,\n+ 0.000000000e+00, 0,")
    with pytest.raises(ValueError):
        stimulus.pwl_value([(0.0, 0.0), (1e-9, 1.2), (1e-9, 0.0)])
    with pytest.raises(ValueError):
        stimulus.pwl_value([])
    with pytest.raises(ValueError):
        stimulus.pwl_value([(0.0, 0.0), (1.5, 1.2)])


def test_buffered_is_two_inverters_in_order():
    lines = stimulus.buffered("ck", "ck1g", "DC 0")
    assert lines[0].startswith("Vck ck_s 0")
    assert lines[1].split()[1:3] == ["ck_m", "ck_s"]
    assert lines[2].split()[1:3] == ["ck1g", "ck_m"]


def test_clock_has_half_period_high():
    source = stimulus.clock("c", "c", 1e-9, 0.1e-9, 1.2)[0]
    head, body = source.split("\n", 1)
    assert head == "Bc c_s 0 V=pwl(time - 1.000000e-09 * floor(time / 1.000000e-09),"
    text = " ".join(line.lstrip("+") for line in body.splitlines())
    numbers = [float(word) for word in text.replace(")", " ").replace(",", " ").split()]
    times, volts = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 0.1e-9, 0.13e-9, 0.6e-9, 0.63e-9, 1e-9, 1.0], abs=1e-18)
    assert volts == [0, 0, 1.2, 1.2, 0, 0, 0]


def test_clock_refuses_a_late_start():
    with pytest.raises(ValueError):
        stimulus.clock("c", "c", 1e-9, 0.48e-9, 1.2)
    with pytest.raises(ValueError):
        stimulus.clock("c", "c", 1e-9, -1e-12, 1.2)


def test_clock_repeats_in_ngspice(tmp_path):
    # 2 ns period, first ramp at 0.3 ns: mid-swing at 0.315 ns + 2k ns rising
    # and 1.315 ns + 2k ns falling
    source = stimulus.clock("c", "c", 2e-9, 0.3e-9, 1.2)[0]
    deck = "\n".join(["clock check", source, "Rload c_s 0 1k", ".tran 1p 9n",
                      ".meas tran third_rise when v(c_s)=0.6 rise=3",
                      ".meas tran fourth_fall when v(c_s)=0.6 fall=4", ".end", ""])
    found = spice.measures(spice.run(deck, tmp_path, "clock"))
    assert found["third_rise"] == pytest.approx(4.315e-9, abs=0.5e-12)
    assert found["fourth_fall"] == pytest.approx(7.315e-9, abs=0.5e-12)


def test_logic_holds_its_last_level_in_ngspice(tmp_path):
    # rises at 1 ns; pwl() alone would keep climbing at 40 V/ns after 1.03 ns
    source = stimulus.logic("w", "w", [(1e-9, 1)], 0, 1.2)[0]
    deck = "\n".join(["logic hold", source, "Rload w_s 0 1k", ".tran 2p 14n 0 25p",
                      ".meas tran late find v(w_s) at=10n",
                      ".meas tran early find v(w_s) at=0.5n", ".end", ""])
    found = spice.measures(spice.run(deck, tmp_path, "hold"))
    assert found["late"] == pytest.approx(1.2, abs=1e-6)
    assert found["early"] == pytest.approx(0.0, abs=1e-6)


def test_logic_is_a_b_source_until_it_is_held():
    lines = stimulus.logic("w", "w", [(1e-9, 1)], 0, 1.2)
    assert lines[0] == ("Bw w_s 0 V=pwl(time,\n"
                        "+ 0.000000000e+00, 0, 1.000000000e-09, 0, 1.030000000e-09, 1.2, 1.000000000e+00, 1.2)")
    assert stimulus.logic("w", "w", [], 1, 1.2)[0] == "Vw w_s 0 DC 1.2"


def test_static_level_and_refusal():
    assert stimulus.static("a", "a", 1, 1.2)[0] == "Va a_s 0 DC 1.2"
    with pytest.raises(ValueError):
        stimulus.static("a", "a", 2, 1.2)


def test_held_level_and_refusal():
    assert stimulus.held("ref", "vref", 0.8731234)[:2] == ["Vref ref_s 0 DC 0.873123", "Rref ref_s vref 1000"]
    with pytest.raises(ValueError):
        stimulus.held("ref", "vref", 0.9, resistance=0)
