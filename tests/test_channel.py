# ==============================================================================
# test_channel.py: channel bench and pulse comparison
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import channel_check  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def test_channel_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel_check.py")],
        env=environment, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    figures = spice.measures(result.stdout)
    assert abs(figures["loss_db_1ghz"] - 6.0) <= 0.3
    assert figures["pulse_error_pct"] <= 2.0


@pytest.mark.parametrize("loss_db, error_pct, expected", [
    (6.0, 0.1, True),
    (5.69, 0.1, False),
    (6.31, 0.1, False),
    (6.0, 2.1, False),
])
def test_limits(loss_db, error_pct, expected):
    figures = {"loss_db_1ghz": loss_db, "pulse_error_pct": error_pct}
    assert channel_check.passes(figures) is expected


def test_missing_channel_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(channel_check.deck(tmp_path / "absent.spice"), tmp_path, "channel")


# ------------------------------------------------------------------------------
# RC low pass, known answer
# ------------------------------------------------------------------------------

TAU_S  = 100e-12
STEP_S = 1e-12
COUNT  = 4096
RISE_S = 200e-12
FALL_S = 700e-12
EDGE_S = 100e-12


def ramp(time):
    return np.maximum(time, 0.0)


def ramp_through_rc(time):
    late = np.maximum(time, 0.0)
    return late - TAU_S * (1.0 - np.exp(-late / TAU_S))


def trapezoid(shape, time):
    return (shape(time - RISE_S) - shape(time - RISE_S - EDGE_S)
            - shape(time - FALL_S) + shape(time - FALL_S - EDGE_S)) / EDGE_S


def rc_case():
    time = np.arange(COUNT) * STEP_S
    frequency = np.fft.rfftfreq(COUNT, STEP_S)
    transfer = 1.0 / (1.0 + 2j * np.pi * frequency * TAU_S)
    return time, frequency, transfer


def test_rc_pulse_known_answer():
    time, frequency, transfer = rc_case()
    exact = trapezoid(ramp_through_rc, time)
    predicted = channel_check.predicted_output(trapezoid(ramp, time), STEP_S, frequency, transfer)
    assert channel_check.pulse_error_pct(predicted, exact) < 0.1
    assert abs(np.max(predicted) - np.max(exact)) < 1e-3


def test_rc_pulse_catches_gain_and_sign():
    time, frequency, transfer = rc_case()
    exact = trapezoid(ramp_through_rc, time)
    source = trapezoid(ramp, time)
    doubled = channel_check.predicted_output(source, STEP_S, frequency, 2.0 * transfer)
    mirrored = channel_check.predicted_output(source, STEP_S, frequency, np.conj(transfer))
    assert channel_check.pulse_error_pct(doubled, exact) > 50.0
    assert channel_check.pulse_error_pct(mirrored, exact) > 10.0


def test_error_is_relative_to_predicted_peak():
    predicted = np.array([0.0, 1.0, 2.0, 1.0])
    simulated = np.array([0.0, 1.0, 1.9, 1.0])
    assert channel_check.pulse_error_pct(simulated, predicted) == pytest.approx(5.0)
    assert channel_check.pulse_error_pct(predicted, simulated) == pytest.approx(100 * 0.1 / 1.9)


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------


def test_wrong_grid_raises():
    time, frequency, transfer = rc_case()
    source = trapezoid(ramp, time)
    with pytest.raises(ValueError):
        channel_check.predicted_output(source, STEP_S, frequency[:-1], transfer[:-1])
    with pytest.raises(ValueError):
        channel_check.predicted_output(source, 2 * STEP_S, frequency, transfer)
    with pytest.raises(ValueError):
        channel_check.predicted_output(source, STEP_S, frequency[::-1], transfer)


def test_garbled_samples_raise():
    time, frequency, transfer = rc_case()
    source = trapezoid(ramp, time)
    broken = transfer.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        channel_check.predicted_output(source, STEP_S, frequency, broken)
    with pytest.raises(ValueError):
        channel_check.pulse_error_pct(source, source[:-1])
    with pytest.raises(ValueError):
        channel_check.pulse_error_pct(source, np.zeros_like(source))


@pytest.mark.parametrize("text", [
    "",
    " frequency v(dram) v(dram)\n",
    " frequency v(dram) v(dram)\n 0 1 0\n 1 0.5\n",
    " frequency v(dram) v(dram)\n 0 1 0\n 1 nan 0\n",
    " frequency v(dram) v(dram)\n 0 1 0\n 1 x 0\n",
    " frequency v(dram) v(dram)\n 1 1 0\n 0 0.5 0\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        channel_check.read_table(path, 3)


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        channel_check.read_table(tmp_path / "absent.txt", 3)
