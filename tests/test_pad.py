# ==============================================================================
# test_pad.py: pad bench measurements and ZQ tables
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pad        # noqa: E402
import padmeas    # noqa: E402
import zq_tables  # noqa: E402

VDD = 1.2


# ------------------------------------------------------------------------------
# Resistance from a DC operating point
# ------------------------------------------------------------------------------

def test_pull_up_known_answer():
    # 0.6 V across the pull-up, 15 mA out of the pad
    assert padmeas.driver_ohm("up", 1.2, 0.6, 0.015) == pytest.approx(40.0)


def test_pull_down_known_answer():
    # the pad sinks 12 mA through 0.57 V above a 1 mV VSSQ
    assert padmeas.driver_ohm("down", 0.001, 0.571, -0.0114) == pytest.approx(50.0)


@pytest.mark.parametrize("side, rail, pad_v, current", [
    ("up", 1.2, 0.6, -0.015),     # current of a pull-down
    ("down", 0.0, 0.6, 0.015),    # current of a pull-up
    ("up", 0.6, 1.2, 0.015),      # rail and pad exchanged
    ("down", 0.6, 0.0, -0.015),
])
def test_swapped_sign_or_rail_fails(side, rail, pad_v, current):
    with pytest.raises(ValueError):
        padmeas.driver_ohm(side, rail, pad_v, current)


@pytest.mark.parametrize("side, rail, pad_v, current", [
    ("left", 1.2, 0.6, 0.015),
    ("up", float("nan"), 0.6, 0.015),
    ("up", 1.2, None, 0.015),
    ("up", 1.2, 0.6, "15m"),
    ("up", 1.2, 0.6, 0.0),
])
def test_garbled_operating_point_fails(side, rail, pad_v, current):
    with pytest.raises(ValueError):
        padmeas.driver_ohm(side, rail, pad_v, current)


# ------------------------------------------------------------------------------
# Return loss from an impedance
# ------------------------------------------------------------------------------

def test_return_loss_of_a_resistor():
    # 80 ohm against 40 ohm reflects one third, 9.54 dB
    frequency = np.array([1e6, 1e8, 1e9])
    loss, _ = padmeas.return_loss_db(frequency, np.full(3, 80 + 0j), 40, 1e9)
    assert loss == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_return_loss_of_termination_and_capacitance():
    # 40 ohm parallel 1 pF: |gamma| = wRC / |2 + jwRC| at 1 GHz, 18.1 dB
    frequency = np.logspace(6, 9, 31)
    omega_rc = 2 * np.pi * frequency * 40 * 1e-12
    impedance = 40 / (1 + 1j * omega_rc)
    loss, at = padmeas.return_loss_db(frequency, impedance, 40, 1e9)
    worst = omega_rc[-1] / abs(2 + 1j * omega_rc[-1])
    assert loss == pytest.approx(-20 * math.log10(worst), abs=1e-6)
    assert loss == pytest.approx(18.1, abs=0.1)
    assert at == pytest.approx(1e9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_return_loss_takes_the_worst_in_either_order(worst_first):
    frequency = np.array([1e7, 1e8, 1e9])
    impedance = np.array([60 + 0j, 44 + 0j, 42 + 0j])
    if not worst_first:
        impedance = impedance[::-1]
    loss, at = padmeas.return_loss_db(frequency, impedance, 40, 1e9)
    assert loss == pytest.approx(-20 * math.log10(20 / 100))
    assert at == (1e7 if worst_first else 1e9)


def test_return_loss_leaves_out_points_above_the_limit():
    frequency = np.array([1e8, 1e9, 2e9])
    impedance = np.array([40.0 + 0j, 44 + 0j, 400 + 0j])
    loss, at = padmeas.return_loss_db(frequency, impedance, 40, 1e9)
    assert loss == pytest.approx(-20 * math.log10(4 / 84))
    assert at == 1e9


@pytest.mark.parametrize("frequency, impedance", [
    ([1e6, 1e8], [40, 40]),                    # ends below 1 GHz
    ([], []),
    ([1e6, 1e9], [40]),
    ([1e9, 1e6], [40, 40]),
    ([1e6, 1e9], [40, float("nan")]),
])
def test_return_loss_refuses_a_bad_sweep(frequency, impedance):
    with pytest.raises(ValueError):
        padmeas.return_loss_db(frequency, np.asarray(impedance, dtype=complex), 40, 1e9)


def test_impedance_table_reads_one_label():
    log = ("impedance clock_low 1e6 40.0 -0.1\n"
           "impedance clock_high 1e6 41.0 -0.2\n"
           "impedance clock_low 1e9 35.0 -9.0\n")
    frequency, impedance = padmeas.impedance_table(log, "clock_low")
    assert list(frequency) == [1e6, 1e9]
    assert impedance[1] == 35.0 - 9.0j


@pytest.mark.parametrize("log", [
    "impedance clock_low 1e6 40.0\nimpedance clock_low 1e9 35.0 -9.0\n",
    "impedance clock_low 1e6 40.0 x\nimpedance clock_low 1e9 35.0 -9.0\n",
    "impedance clock_high 1e6 40.0 0\nimpedance clock_high 1e9 35.0 -9.0\n",
])
def test_impedance_table_refuses_garbled_or_missing_lines(log):
    with pytest.raises(ValueError):
        padmeas.impedance_table(log, "clock_low")


# ------------------------------------------------------------------------------
# Bracket decision
# ------------------------------------------------------------------------------

def decisions(low_state, high_state):
    """q volts from more-conductance flags at steps -1, 0, 1 for each swap."""
    table = {}
    for swap, flags in ((0, low_state), (1, high_state)):
        for step, more in zip((-1, 0, 1), flags):
            table[(swap, step)] = VDD * (more ^ swap)
    return table


def test_bracket_when_the_flip_lies_about_the_code():
    assert padmeas.brackets(decisions((1, 1, 0), (1, 0, 0)), VDD) == 1


def test_no_bracket_when_the_flip_lies_beyond_a_neighbour():
    assert padmeas.brackets(decisions((1, 1, 1), (1, 1, 0)), VDD) == 0
    assert padmeas.brackets(decisions((1, 1, 0), (0, 0, 0)), VDD) == 0


def test_no_bracket_with_the_edges_swapped():
    # the decisions of a level whose q has the wrong polarity
    assert padmeas.brackets(decisions((0, 0, 1), (0, 1, 1)), VDD) == 0


def test_q_reads_through_swap():
    assert padmeas.needs_more(1.2, 0, VDD) == 1
    assert padmeas.needs_more(1.2, 1, VDD) == 0
    assert padmeas.needs_more(0.0, 1, VDD) == 1


@pytest.mark.parametrize("table", [
    {(0, -1): 1.2, (0, 1): 0.0},
    {**decisions((1, 1, 0), (1, 0, 0)), (1, 0): 0.6},
    {**decisions((1, 1, 0), (1, 0, 0)), (0, 1): float("nan")},
])
def test_bracket_refuses_missing_or_unresolved_decisions(table):
    with pytest.raises(ValueError):
        padmeas.brackets(table, VDD)


def test_schedule_visits_each_neighbour_in_both_swap_states():
    slots = pad.zq_schedule(30, 28)
    seen = [(s["sel"], s["swap"], s["pu"], s["pd"]) for s in slots]
    assert (0, 0, 29, 28) in seen and (0, 1, 31, 28) in seen
    assert (1, 0, 30, 27) in seen and (1, 1, 30, 29) in seen
    assert len(seen) == len(set(seen)) == 12


def zq_found(slots, pull_up, pull_down):
    """zq_q_k volts for the schedule, each arm given its more-conductance
    flags at steps -1, 0, 1, alike in both swap states."""
    flags = {0: pull_up, 1: pull_down}
    return {f"zq_q_{k}": VDD * (flags[slot["sel"]][slot["step"] + 1] ^ slot["swap"]) for k, slot in enumerate(slots)}


@pytest.mark.parametrize("pull_up, pull_down, expected", [
    ((1, 1, 0), (1, 1, 1), (1, 0)),
    ((0, 0, 0), (1, 0, 0), (0, 1)),
])
def test_zq_brackets_keep_each_arm_apart(pull_up, pull_down, expected):
    slots = pad.zq_schedule(30, 28)
    assert pad.zq_brackets(zq_found(slots, pull_up, pull_down), slots, VDD) == expected


def test_zq_brackets_refuse_a_missing_or_unresolved_decision():
    slots = pad.zq_schedule(30, 28)
    found = zq_found(slots, (1, 1, 0), (1, 0, 0))
    del found["zq_q_7"]
    with pytest.raises(pad.BenchError):
        pad.zq_brackets(found, slots, VDD)
    with pytest.raises(ValueError):
        pad.zq_brackets(dict(zq_found(slots, (1, 1, 0), (1, 0, 0)), zq_q_2=0.6), slots, VDD)


def pad_log(low_ohm, high_ohm, points=None):
    """A pad deck log: 40, 48 and 120 ohm at both pins, and the receive-mode
    impedance at 1 GHz of each clock state."""
    lines = []
    for mode, rail, current in (("pull_up", 1.2, 0.6 / 40), ("pull_down", 0.0, -0.6 / 48), ("odt", 1.2, 0.6 / 120)):
        for pin in pad.PINS:
            lines.append(f"operating_point {mode} {pin} {rail} 0.6 {current:.9g}")
    for state, ohm in (("clock_low", low_ohm), ("clock_high", high_ohm)):
        for hertz, real in points or ((1e6, 40.0), (5e8, 41.0), (1e9, ohm)):
            lines.append(f"impedance {state} {hertz:g} {real:g} 0")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("low_ohm, high_ohm", [(50.0, 44.0), (44.0, 50.0)])
def test_pad_figures_take_the_worse_clock_state(low_ohm, high_ohm):
    resistance, (loss, hertz) = pad.pad_figures(pad_log(low_ohm, high_ohm))
    assert loss == pytest.approx(-20 * math.log10(10 / 90))
    assert hertz == 1e9
    for pin in pad.PINS:
        assert resistance[("pull_up", pin)] == pytest.approx(40.0)
        assert resistance[("pull_down", pin)] == pytest.approx(48.0)
        assert resistance[("odt", pin)] == pytest.approx(120.0)


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("operating_point odt dqs", "operating_point odt dq"),
    lambda log: log.replace("operating_point pull_down dq 0.0 0.6 -", "operating_point pull_down dq 0.0 0.6 "),
    lambda log: log.replace("operating_point pull_up dq 1.2 0.6", "operating_point pull_up dq 1.2 x"),
    lambda log: "\n".join(line for line in log.splitlines() if "clock_high" not in line),
    lambda log: log.replace("impedance clock_low 1e+09 50 0", "impedance clock_low 1e+09 nan 0"),
])
def test_pad_figures_refuse_a_garbled_log(damage):
    with pytest.raises((pad.BenchError, ValueError)):
        pad.pad_figures(damage(pad_log(50.0, 44.0)))


# ------------------------------------------------------------------------------
# Model output and ZQ tables
# ------------------------------------------------------------------------------

def test_model_codes_known_answer():
    found = padmeas.model_codes("pu_code = 29\npd_code = 30\nzq_fail = 0\nzq_cycles = 412\n")
    assert (found["pu_code"], found["pd_code"], found["zq_fail"]) == (29, 30, 0)


@pytest.mark.parametrize("text", [
    "pu_code = 29\nzq_fail = 0\n",
    "pu_code = 29\npd_code = 30\npd_code = 31\nzq_fail = 0\n",
    "pu_code = 29\npd_code = 64\nzq_fail = 0\n",
    "pu_code = 29\npd_code = 3x\nzq_fail = 0\n",
    "pu_code = 29\npd_code = 30\nzq_fail = 2\n",
])
def test_model_codes_refuse_garbled_output(text):
    with pytest.raises(ValueError):
        padmeas.model_codes(text)


def segment_log(count=64, skip=None, repeat=None):
    lines = []
    for code in range(count):
        if code == skip:
            continue
        ohm = 240 * 42 / (21 + code)
        lines.append(f"segment_code {code} pu_ohm {ohm:.4f} pd_ohm {ohm * 1.01:.4f}")
        if code == repeat:
            lines.append(lines[-1])
    return "\n".join(lines) + "\n"


def test_segment_table_known_answer():
    pull_up, pull_down = zq_tables.segment_table(segment_log())
    assert len(pull_up) == len(pull_down) == 64
    assert pull_up[21] == pytest.approx(240.0)
    assert pull_down[0] == pytest.approx(480 * 1.01)
    assert zq_tables.nearest_code(pull_up, 240) == 21


@pytest.mark.parametrize("log", [
    segment_log(skip=40),
    segment_log(repeat=5),
    segment_log().replace("pu_ohm 240.0000", "pu_ohm -240.0000"),
    segment_log().replace("segment_code 63 pu_ohm", "segment_code 64 pu_ohm"),
    segment_log().replace("pu_ohm 240.0000", "pu_ohm 600.0000"),
])
def test_segment_table_refuses_garbled_sweeps(log):
    with pytest.raises(zq_tables.TableError):
        zq_tables.segment_table(log)


def test_offset_result_reverses_the_trip():
    # q changes 0.2 mV below the divider, so the offset pushes towards more
    found = {"offset_seen_more": 1, "offset_seen_less": 1, "zq_divider_v": 0.6, "offset_trip_v": -2e-4}
    assert zq_tables.offset_result(found) == (0.6, 2e-4)
    assert zq_tables.offset_result(dict(found, offset_trip_v=3e-4)) == (0.6, -3e-4)


def test_offset_result_needs_both_decisions():
    found = {"offset_seen_more": 1, "offset_seen_less": 1, "zq_divider_v": 0.6, "offset_trip_v": -2e-4}
    with pytest.raises(zq_tables.TableError):
        zq_tables.offset_result(dict(found, offset_seen_less=0))
    with pytest.raises(zq_tables.TableError):
        zq_tables.offset_result(dict(found, offset_trip_v=float("nan")))
    with pytest.raises(zq_tables.TableError):
        zq_tables.offset_result({"zq_divider_v": 0.6})
