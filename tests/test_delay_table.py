# ==============================================================================
# test_delay_table.py: delay table, chain split and step picks
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
sys.path.insert(0, str(ROOT / "benches"))
import delay_table        # noqa: E402
import delay_table_check  # noqa: E402

PS = 1e-12

# Bit weights that no shift or reversal of the code can reproduce
F0, F1, F2 = 10.0, 21.0, 43.0


def fine_row(unit=1.0):
    return np.array([unit * ((code & 1) * F0 + (code >> 1 & 1) * F1 + (code >> 2 & 1) * F2) for code in range(8)])


def coarse_row():
    return 500.0 + 80.0 * np.arange(32) + 3.0 * (np.arange(32) % 2)


# ------------------------------------------------------------------------------
# Table from taps and fine span
# ------------------------------------------------------------------------------

def test_table_places_coarse_and_fine_bits():
    fine = np.array([600.0 + fine_row(1.1), 681.0 + fine_row(), 2900.0 + fine_row()])
    table = delay_table.build_table(coarse_row(), [0, 1, 30], fine)
    assert table.shape == (256,)
    assert table[0] == pytest.approx(500.0)
    assert table[8] == pytest.approx(583.0)
    assert table[1] == pytest.approx(500.0 + 1.1 * F0)
    assert table[2] == pytest.approx(500.0 + 1.1 * F1)
    assert table[4] == pytest.approx(500.0 + 1.1 * F2)
    assert table[8 * 17 + 1] == pytest.approx(500.0 + 80.0 * 17 + 3.0 + F0)
    assert table[8 * 17 + 4] == pytest.approx(500.0 + 80.0 * 17 + 3.0 + F2)
    assert table[255] == pytest.approx(500.0 + 80.0 * 31 + 3.0 + F0 + F1 + F2)


def test_table_takes_span_from_next_measured_tap():
    fine = np.array([100.0 + fine_row(), 2000.0 + fine_row(2.0)])
    table = delay_table.build_table(coarse_row(), [0, 20], fine)
    assert table[7] - table[0] == pytest.approx(F0 + F1 + F2)
    assert table[8 * 5 + 7] - table[8 * 5] == pytest.approx(2.0 * (F0 + F1 + F2))
    assert table[8 * 25 + 2] - table[8 * 25] == pytest.approx(2.0 * F1)


@pytest.mark.parametrize("coarse, taps, fine", [
    (np.ones(31), [0], np.ones((1, 8))),
    (np.ones(32), [0, 1], np.ones((1, 8))),
    (np.ones(32), [0], np.ones((1, 7))),
    (np.ones(32), [1, 0], np.ones((2, 8))),
    (np.ones(32), [0, 32], np.ones((2, 8))),
    (np.ones(32), [], np.ones((0, 8))),
    (np.r_[np.ones(31), np.nan], [0], np.ones((1, 8))),
    (np.r_[np.ones(31), 0.0], [0], np.ones((1, 8))),
    (np.ones(32), [0], -np.ones((1, 8))),
])
def test_table_refuses_bad_input(coarse, taps, fine):
    with pytest.raises(ValueError):
        delay_table.build_table(coarse, taps, fine)


# ------------------------------------------------------------------------------
# Steps and differences
# ------------------------------------------------------------------------------

def test_steps_known_answer_in_both_orders():
    assert delay_table.steps([0.0, 10.0, 12.0, 30.0, 31.0]) == (1.0, 4, 18.0, 3)
    assert delay_table.steps([0.0, 1.0, 19.0, 21.0, 31.0]) == (1.0, 1, 18.0, 2)


def test_steps_keep_a_negative_step():
    low, code, high, _ = delay_table.steps([0.0, 10.0, 7.0, 20.0])
    assert (low, code, high) == (-3.0, 2, 13.0)


@pytest.mark.parametrize("values", [[1.0], [], [0.0, np.nan, 2.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_steps_refuse_garbage(values):
    with pytest.raises(ValueError):
        delay_table.steps(values)


def test_largest_difference_keeps_sign_in_both_orders():
    reference = np.arange(256, dtype=float)
    table = reference.copy()
    table[10], table[200] = 10.0 - 3.0, 200.0 + 2.0
    assert delay_table.largest_difference(table, reference) == (-3.0, 10)
    table[10], table[200] = 10.0 - 2.0, 200.0 + 3.0
    assert delay_table.largest_difference(table, reference) == (3.0, 200)


@pytest.mark.parametrize("table", [np.ones(255), np.r_[np.ones(255), np.nan]])
def test_largest_difference_refuses_garbage(table):
    with pytest.raises(ValueError):
        delay_table.largest_difference(table, np.ones(256))


def test_worst_steps_take_either_edge():
    dip = np.arange(256) * 10.0
    dip[100] += 6.0
    jump = np.arange(256) * 10.0
    jump[50:] += 10.0
    assert delay_table_check.worst_steps({"rise": dip, "fall": jump}) == (4.0, 20.0)
    assert delay_table_check.worst_steps({"rise": jump, "fall": dip}) == (4.0, 20.0)


# ------------------------------------------------------------------------------
# Chain split
# ------------------------------------------------------------------------------

INJECT, TAIL = 300.0, 190.0
EXCESS = [38.0, 6.0, 0.4, 0.3]


def chain(tap, stage_even=80.0, stage_odd=88.0, first=70.0):
    """Crossing times (ps) of one edge injected at tap."""
    typical = np.array([first] + [stage_odd if j % 2 else stage_even for j in range(1, 32)])
    stage = typical.copy()
    for k, extra in enumerate(EXCESS):
        stage[tap - 1 - k] += extra
    nodes = np.full(32, np.nan)
    nodes[tap] = INJECT
    for j in range(tap - 1, -1, -1):
        nodes[j] = nodes[j + 1] + stage[j]
    return 0.0, nodes, nodes[0] + TAIL, typical


def expected_tap(k, typical):
    return INJECT + typical[:k].sum() + sum(EXCESS[:min(4, k)]) + TAIL


@pytest.mark.parametrize("tap", [31, 30])
def test_chain_split_known_answer(tap):
    start, nodes, end, typical = chain(tap)
    found = delay_table.chain_taps(start, nodes, end, tap)
    assert sorted(found) == list(range(tap % 2 or 2, tap + 1, 2))
    for k, delay in found.items():
        assert delay == pytest.approx(expected_tap(k, typical))
    assert found[tap] == pytest.approx(end - start)
    assert found[tap - 2] - found[tap - 4] == pytest.approx(typical[tap - 4] + typical[tap - 3])


def test_chain_split_keeps_a_light_first_stage():
    start, nodes, end, typical = chain(31, first=50.0)
    assert delay_table.chain_taps(start, nodes, end, 31)[1] == pytest.approx(INJECT + 50.0 + 38.0 + TAIL)


def test_chain_split_refuses_garbage():
    start, nodes, end, _ = chain(31)
    with pytest.raises(ValueError):
        delay_table.chain_taps(start, nodes, end, 11)
    broken = nodes.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        delay_table.chain_taps(start, broken, end, 31)
    swapped = nodes.copy()
    swapped[7], swapped[8] = nodes[8], nodes[7]
    with pytest.raises(ValueError):
        delay_table.chain_taps(start, swapped, end, 31)
    with pytest.raises(ValueError):
        delay_table.chain_taps(start, nodes[:31], end, 31)


# ------------------------------------------------------------------------------
# Edge pairing on waveforms
# ------------------------------------------------------------------------------

def square(edges, stop, step=5 * PS, high=1.2, ramp=20 * PS):
    """A waveform starting low that toggles at the given times."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for k, at in enumerate(edges):
        rise = np.clip((t - at) / ramp, 0.0, 1.0)
        v = v + (rise if k % 2 == 0 else -rise)
    return t, high * v


def clocked(delays, stop=8e-9):
    """Input at 1 GHz and an output where edge k leaves delays[k] after it."""
    launches = [delay_table.LAUNCH + k * delay_table.CLOCK / 2 for k in range(len(delays))]
    t, v_in = square(launches, stop)
    _, v_out = square([at + delay for at, delay in zip(launches, delays)], stop)
    return t, v_in, v_out


def test_edge_delays_known_answer():
    delays = [2.3e-9, 2.31e-9, 2.32e-9, 2.35e-9, 2.41e-9, 2.40e-9]
    t, v_in, v_out = clocked(delays)
    launches = [delay_table.LAUNCH + 1e-9, delay_table.LAUNCH + 2e-9]
    rise = delay_table.edge_delays(t, v_in, v_out, 0.6, "rise", launches, 2.3e-9)
    fall = delay_table.edge_delays(t, v_in, v_out, 0.6, "fall", [at + 0.5e-9 for at in launches], 2.3e-9)
    assert rise == pytest.approx([2.32e-9, 2.41e-9], abs=0.05 * PS)
    assert fall == pytest.approx([2.35e-9, 2.40e-9], abs=0.05 * PS)


def test_edge_delays_refuse_a_lost_edge():
    t, v_in, v_out = clocked([2.3e-9] * 6)
    with pytest.raises(ValueError):
        delay_table.edge_delays(t, v_in, v_out, 0.6, "rise", [delay_table.LAUNCH + 1e-9], 2.8e-9)
    with pytest.raises(ValueError):
        delay_table.edge_delays(t, v_in, np.zeros_like(v_out), 0.6, "rise", [delay_table.LAUNCH], 2.3e-9)


def test_follow_reads_the_chain_in_order():
    tap, stage = 3, 90 * PS
    launch = delay_table.LAUNCH
    t, v_in = square([launch], 3e-9)
    waves = {"time": t, "v(in)": v_in}
    arrival = launch + 250 * PS
    for node in range(tap, -1, -1):
        # a rising input leaves every even node falling
        _, rising = square([arrival], 3e-9)
        waves[f"v(xline.x{node})"] = rising if node % 2 else 1.2 - rising
        arrival += stage
    _, waves["v(delayed)"] = square([arrival + 100 * PS], 3e-9)
    start, nodes, end = delay_table.follow(t, waves, 0.6, "rise", launch, tap)
    assert nodes[tap] - start == pytest.approx(250 * PS, abs=0.05 * PS)
    assert nodes[0] - nodes[1] == pytest.approx(stage, abs=0.05 * PS)
    assert end - nodes[0] == pytest.approx(190 * PS, abs=0.05 * PS)
    waves["v(xline.x2)"] = 1.2 - waves["v(xline.x2)"]
    with pytest.raises(ValueError):
        delay_table.follow(t, waves, 0.6, "rise", launch, tap)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def test_code_bits_in_order():
    rows = delay_table.pwl_rows([(0.0, 0), (1e-9, 1), (2e-9, 6)], 3, 1.0)
    assert rows[0] == "0.000000e+00 0 1.000000e-09 0 1.020000e-09 1 2.000000e-09 1 2.020000e-09 0"
    assert rows[1] == "0.000000e+00 0 2.000000e-09 0 2.020000e-09 1"
    assert rows[2] == "0.000000e+00 0 2.000000e-09 0 2.020000e-09 1"


def test_sweep_rows_read_every_code():
    log = "".join(f"sweep_code {code} {1e-9 + code * 1e-11:.5E} {1.1e-9 + code * 1e-11:.5E}\n"
                  for code in reversed(range(256)))
    found = delay_table_check.sweep_rows("junk = 1\n" + log)
    assert found["rise"][0] == pytest.approx(1e-9)
    assert found["fall"][255] == pytest.approx(1.1e-9 + 2.55e-9)


@pytest.mark.parametrize("damage", ["drop", "repeat", "nan", "zero"])
def test_sweep_rows_refuse_garbage(damage):
    rows = [f"sweep_code {code} {1e-9:.5E} {1e-9:.5E}" for code in range(256)]
    if damage == "drop":
        del rows[17]
    elif damage == "repeat":
        rows[17] = rows[16]
    elif damage == "nan":
        rows[17] = "sweep_code 17 nan 1E-9"
    else:
        rows[17] = "sweep_code 17 0 1E-9"
    with pytest.raises(delay_table_check.spice.SpiceError):
        delay_table_check.sweep_rows("\n".join(rows) + "\n")
