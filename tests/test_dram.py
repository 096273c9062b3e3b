# ==============================================================================
# test_dram.py: DRAM read waveforms and pin model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import dram  # noqa: E402
import spice  # noqa: E402

VDDQ  = 1.2
UI_S  = 500e-12
T0_S  = 3e-9
BITS  = [1, 0, 0, 1, 1, 1, 0, 1, 1, 0]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def crossings(points, fraction, rising=None):
    """Times at which a PWL waveform passes fraction * VDDQ."""
    level = fraction * VDDQ
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - level) * (v2 - level) < 0:
            if rising is None or rising == (v2 > v1):
                found.append(t1 + (level - v1) * (t2 - t1) / (v2 - v1))
    return np.array(found)


def dq_points():
    return dram.waveform(dram.read_dq_steps(BITS, T0_S, UI_S), VDDQ)


def dqs_points():
    return dram.waveform(dram.read_dqs_steps(len(BITS), T0_S, UI_S), VDDQ)


def value_at(points, time):
    times, volts = zip(*points)
    return np.interp(time, times, volts)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------


def test_edge_is_60ps_20_to_80():
    points = dq_points()
    for rising in (True, False):
        low = crossings(points, 0.2, rising)
        high = crossings(points, 0.8, rising)
        assert low.size > 0 and low.size == high.size
        span = high - low if rising else low - high
        assert np.allclose(span, 60e-12, atol=1e-15)


def test_dq_edges_only_at_changing_bit_boundaries():
    expected = [T0_S + k * UI_S for k in range(len(BITS)) if BITS[k] != ([1] + BITS)[k]]
    expected.append(T0_S + len(BITS) * UI_S)
    assert np.allclose(crossings(dq_points(), 0.5), expected, atol=1e-15)


def test_dq_bits_and_odt_levels():
    points = dq_points()
    for k, bit in enumerate(BITS):
        assert value_at(points, T0_S + (k + 0.5) * UI_S) == pytest.approx(bit * VDDQ)
    assert value_at(points, T0_S - UI_S) == pytest.approx(VDDQ)
    assert value_at(points, T0_S + (len(BITS) + 2) * UI_S) == pytest.approx(VDDQ)


def test_dqs_edge_at_every_bit_boundary():
    edges = crossings(dqs_points(), 0.5)
    inside = edges[(edges > T0_S - UI_S / 2) & (edges < T0_S + (len(BITS) - 0.5) * UI_S)]
    boundaries = T0_S + UI_S * np.arange(len(BITS))
    assert np.allclose(inside, boundaries, atol=1e-15)


def test_dqs_preamble_and_postamble():
    points = dqs_points()
    falling = crossings(points, 0.5, rising=False)
    rising = crossings(points, 0.5, rising=True)
    assert falling[0] == pytest.approx(T0_S - 4 * UI_S, abs=1e-15)
    assert rising[0] - falling[0] == pytest.approx(2 * UI_S, abs=1e-15)
    assert falling[1] - rising[0] == pytest.approx(UI_S, abs=1e-15)
    assert rising[1] == pytest.approx(T0_S, abs=1e-15)
    assert value_at(points, falling[0] - UI_S) == pytest.approx(VDDQ)

    # ten bits end low, so the postamble toggle starts with a rise
    end = T0_S + len(BITS) * UI_S
    assert rising[-2] == pytest.approx(end, abs=1e-15)
    assert falling[-1] == pytest.approx(end + UI_S, abs=1e-15)
    assert rising[-1] == pytest.approx(end + 2 * UI_S, abs=1e-15)
    assert value_at(points, end + 1.5 * UI_S) == pytest.approx(0.0)
    assert value_at(points, end + 3 * UI_S) == pytest.approx(VDDQ)


def test_dqs_four_bit_burst_edges():
    points = dram.waveform(dram.read_dqs_steps(4, T0_S, UI_S), VDDQ)
    units = np.array([-4, -2, -1, 0, 1, 2, 3, 4, 5, 6])
    directions = [False, True, False, True, False, True, False, True, False, True]
    edges = crossings(points, 0.5)
    assert np.allclose(edges, T0_S + units * UI_S, atol=1e-15)
    for edge, rising in zip(edges, directions):
        before = value_at(points, edge - 0.25 * UI_S)
        after = value_at(points, edge + 0.25 * UI_S)
        assert (after > before) == rising

    # held low between the postamble fall and the release
    assert value_at(points, T0_S + 5.1 * UI_S) == pytest.approx(0.0)
    assert value_at(points, T0_S + 5.9 * UI_S) == pytest.approx(0.0)
    assert value_at(points, T0_S + 7 * UI_S) == pytest.approx(VDDQ)


def test_burst_end_after_both_releases():
    end = dram.burst_end(4, T0_S, UI_S)
    assert end == pytest.approx(T0_S + 6 * UI_S + 50e-12, abs=1e-15)
    dqs = dram.waveform(dram.read_dqs_steps(4, T0_S, UI_S), VDDQ)
    dq = dram.waveform(dram.read_dq_steps([1, 0, 1, 0], T0_S, UI_S), VDDQ)
    assert dqs[-1][0] == pytest.approx(end, abs=1e-15)
    assert dq[-1][0] == pytest.approx(T0_S + 4 * UI_S + 50e-12, abs=1e-15)
    assert dq[-1][0] < end


def test_dq_released_after_its_last_bit():
    points = dram.waveform(dram.read_dq_steps([1, 1, 0, 0], T0_S, UI_S), VDDQ)
    assert value_at(points, T0_S + 3.5 * UI_S) == pytest.approx(0.0)
    assert crossings(points, 0.5, rising=True)[-1] == pytest.approx(T0_S + 4 * UI_S, abs=1e-15)
    assert value_at(points, T0_S + 4.5 * UI_S) == pytest.approx(VDDQ)


def test_odd_burst_raises():
    with pytest.raises(ValueError, match="odd"):
        dram.read_dqs_steps(9, T0_S, UI_S)
    with pytest.raises(ValueError, match="odd"):
        dram.read_sources([1, 0, 1], T0_S, UI_S, VDDQ, "dq_src", "dqs_src")
    with pytest.raises(ValueError, match="odd"):
        dram.read_dqs_steps(1, T0_S, UI_S)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("bits, t0, ui", [
    ([], T0_S, UI_S),
    (BITS, T0_S, -UI_S),
    (BITS, T0_S, 0.0),
    (BITS, T0_S, 50e-12),
    ([0, 2, 1], T0_S, UI_S),
    ([True, False], T0_S, UI_S),
    (BITS, float("nan"), UI_S),
])
def test_bad_burst_raises(bits, t0, ui):
    with pytest.raises(ValueError):
        dram.read_dq_steps(bits, t0, ui)
    with pytest.raises(ValueError):
        dram.read_sources(bits, t0, ui, VDDQ, "dq_src", "dqs_src")


def test_burst_before_time_zero_raises():
    with pytest.raises(ValueError):
        dram.waveform(dram.read_dqs_steps(len(BITS), 3 * UI_S, UI_S), VDDQ)


def test_bad_count_raises():
    for count in (0, -3, 2.0, True):
        with pytest.raises(ValueError):
            dram.read_dqs_steps(count, T0_S, UI_S)


def test_odt_source():
    assert dram.odt_source("dram_dq", "dq_src", VDDQ) == "Vdram_dq dq_src 0 dc 1.2"
    with pytest.raises(ValueError):
        dram.odt_source("dram_dq", "dq_src", 0.0)


def test_bad_steps_raise():
    with pytest.raises(ValueError):
        dram.waveform([(1e-9, 0), (1e-9, 1)], VDDQ)
    with pytest.raises(ValueError):
        dram.waveform([(1e-9, 0), (1.05e-9, 1)], VDDQ)
    with pytest.raises(ValueError):
        dram.waveform([(1e-9, 0.5)], VDDQ)
    with pytest.raises(ValueError):
        dram.waveform([(1e-9, 0)], -VDDQ)


# ------------------------------------------------------------------------------
# Pin model in ngspice
# ------------------------------------------------------------------------------


def test_pin_in_ngspice(tmp_path):
    sources = dram.read_sources([0, 1], 3e-9, UI_S, VDDQ, "dq_src", "dqs_src")
    deck = f"""dram pin check
.include {ROOT / "benches" / "dram.spice"}
{sources}
Xdq   dq_pad   dq_src   dram_pin
Rload dq_pad   0        40
Xdqs  dqs_pad  dqs_src  dram_pin
.tran 1p 6n
.meas tran odt_pad_v    find v(dq_pad) at=1n
.meas tran low_pad_v    find v(dq_pad) at=3.25n
.meas tran odt_current  find i(bdram_dq) at=1n
.meas tran late_pad_v   find v(dq_pad) at=5.9n
.meas tran src_fall_s   trig v(dq_src) val={0.8 * VDDQ} fall=1 targ v(dq_src) val={0.2 * VDDQ} fall=1
.meas tran strobe_s     when v(dqs_src)={0.5 * VDDQ} rise=2
.end
"""
    found = spice.measures(spice.run(deck, tmp_path, "pin"))
    assert found["odt_pad_v"] == pytest.approx(VDDQ / 2, rel=1e-3)
    assert found["late_pad_v"] == pytest.approx(VDDQ / 2, rel=1e-3)
    assert found["low_pad_v"] == pytest.approx(0.0, abs=1e-3)
    assert found["odt_current"] == pytest.approx(-VDDQ / 80, rel=1e-3)
    assert found["src_fall_s"] == pytest.approx(60e-12, rel=1e-3)
    assert found["strobe_s"] == pytest.approx(3e-9, abs=0.5e-12)
