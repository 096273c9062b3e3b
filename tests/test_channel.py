# ==============================================================================
# test_channel.py: channel bench, impedance measures and the fit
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
import channel_fit  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def run_check(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel_check.py"), *map(str, arguments)],
        env=environment, capture_output=True, text=True, timeout=300,
    )
    return result, spice.measures(result.stdout)


def test_channel_bench(tmp_path):
    result, figures = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["loss_db_1ghz"] - 6.0) <= 0.3
    assert figures["pulse_error_pct"] <= 2.0
    for name in channel_check.Z0_NAMES:
        assert 36.0 <= figures[f"z0_ohm_{name}"] <= 44.0
    assert figures["s11_db_max"] <= -26.0


def test_reference_ladder_meets_the_line(tmp_path):
    result, figures = run_check(tmp_path, ROOT / "benches" / "reference" / "channel_ladder.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert -29.0 < figures["s11_db_max"] <= -26.0


def good_figures():
    figures = {"loss_db_1ghz": 6.0, "pulse_error_pct": 0.1, "s11_db_max": -30.0}
    figures.update({f"z0_ohm_{name}": 40.0 for name in channel_check.Z0_NAMES})
    return figures


@pytest.mark.parametrize("name, value, expected", [
    ("loss_db_1ghz", 5.69, False),
    ("loss_db_1ghz", 6.31, False),
    ("pulse_error_pct", 2.1, False),
    ("s11_db_max", -25.9, False),
    ("s11_db_max", -26.0, True),
    ("z0_ohm_100mhz", 35.9, False),
    ("z0_ohm_100mhz", 44.1, False),
    ("z0_ohm_2ghz", 35.9, False),
    ("z0_ohm_2ghz", 44.1, False),
    ("z0_ohm_1ghz", 36.0, True),
    ("z0_ohm_500mhz", float("nan"), False),
    ("s11_db_max", float("nan"), False),
])
def test_limits(name, value, expected):
    figures = good_figures()
    assert channel_check.passes(figures)
    figures[name] = value
    assert channel_check.passes(figures) is expected


def test_missing_channel_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(channel_check.deck(tmp_path / "absent.spice"), tmp_path, "channel")
    result, _ = run_check(tmp_path, tmp_path / "absent.spice")
    assert result.returncode == 2


def test_garbled_channel_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt channel ctrl dram\nRseries ctrl\n.ends channel\n")
    result, figures = run_check(tmp_path / "run", path)
    assert result.returncode == 2
    assert not figures


# ------------------------------------------------------------------------------
# Impedance measures, known answers
# ------------------------------------------------------------------------------

BAND = np.arange(100e6, 2e9 + 1, 5e6)


def line_abcd(frequency, z0, delay):
    theta = 2 * np.pi * frequency * delay
    return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                     [1j * np.sin(theta) / z0, np.cos(theta)]])


def tee_abcd(frequency, series, shunt):
    one, zero = np.ones_like(frequency, dtype=complex), np.zeros_like(frequency, dtype=complex)
    arm = np.array([[one, series * one], [zero, one]])
    leg = np.array([[one, zero], [one / shunt, one]])
    return channel_fit.cascade([arm, leg, arm])


def figures_of(abcd):
    return channel_check.impedance_figures(BAND, *channel_fit.s_from_abcd(abcd))


def test_resistive_pad_is_40_ohm():
    # 6 dB tee pad for 40 ohm: series 40/3, shunt 160/3
    figures = figures_of(tee_abcd(BAND, 40.0 / 3, 160.0 / 3))
    for name in channel_check.Z0_NAMES:
        assert figures[f"z0_ohm_{name}"] == pytest.approx(40.0, abs=1e-9)
    assert figures["s11_db_max"] < -150
    s21 = channel_fit.s_from_abcd(tee_abcd(BAND, 40.0 / 3, 160.0 / 3))[1]
    assert np.allclose(s21, 0.5)


def test_matched_line_passes():
    figures = figures_of(line_abcd(BAND, 40.0, 480e-12))
    assert channel_check.impedance_passes(figures)
    assert figures["z0_ohm_1ghz"] == pytest.approx(40.0, abs=1e-6)


def test_50_ohm_line_fails_with_known_s11():
    # quarter wave at 1 GHz: |S11| = 2 G / (1 + G^2) with G = 1/9
    figures = figures_of(line_abcd(BAND, 50.0, 250e-12))
    gamma = 10.0 / 90.0
    assert figures["s11_db_max"] == pytest.approx(20 * np.log10(2 * gamma / (1 + gamma ** 2)), abs=0.01)
    assert figures["z0_ohm_500mhz"] == pytest.approx(50.0, abs=1e-6)
    assert not channel_check.impedance_passes(figures)


@pytest.mark.parametrize("z0", [20.0, 80.0])
def test_factor_of_two_caught(z0):
    figures = figures_of(line_abcd(BAND, z0, 430e-12))
    assert figures["z0_ohm_2ghz"] == pytest.approx(z0, rel=1e-6)
    assert not channel_check.impedance_passes(figures)


@pytest.mark.parametrize("delay", [480e-12, -150e-12])
def test_group_delay_of_a_pure_delay_keeps_its_sign(delay):
    s21 = 0.5 * np.exp(-2j * np.pi * BAND * delay)
    assert channel_check.group_delay(BAND, s21, 1e9) == pytest.approx(delay, rel=1e-9)
    assert abs(channel_check.s21_at(BAND, s21, 1e9)) == pytest.approx(0.5)


@pytest.mark.parametrize("target", [1.0025e9, BAND[0], BAND[-1]])
def test_group_delay_refuses_a_point_off_the_grid_or_at_its_end(target):
    with pytest.raises(ValueError):
        channel_check.group_delay(BAND, np.exp(-2j * np.pi * BAND * 480e-12), target)


def test_image_impedance_of_each_end():
    # L pad, 30 ohm series then 70 ohm shunt: sqrt(30 * 100) at port 1 and
    # sqrt(70 * 21) at port 2
    one, zero = np.ones(BAND.size, dtype=complex), np.zeros(BAND.size, dtype=complex)
    pad = channel_fit.cascade([np.array([[one, 30.0 * one], [zero, one]]),
                               np.array([[one, zero], [one / 70.0, one]])])
    s11, s21, s12, s22 = channel_fit.s_from_abcd(pad)
    assert np.allclose(np.abs(channel_check.image_impedance(s11, s21, s12, s22)), np.sqrt(3000.0))
    assert np.allclose(np.abs(channel_check.image_impedance(s22, s12, s21, s11)), np.sqrt(1470.0))


@pytest.mark.parametrize("where", [0, -1])
def test_worst_s11_taken_at_either_end(where):
    s11 = np.full(BAND.size, 0.01, dtype=complex)
    s11[where] = 0.1
    ones = np.ones(BAND.size, dtype=complex)
    figures = channel_check.impedance_figures(BAND, s11, 0.5 * ones, 0.5 * ones, s11)
    assert figures["s11_db_max"] == pytest.approx(-20.0, abs=1e-9)


def test_band_outside_ignored():
    frequency = np.concatenate([[50e6], BAND, [2.5e9]])
    s11 = np.full(frequency.size, 0.01, dtype=complex)
    s11[0] = s11[-1] = 0.5
    ones = np.ones(frequency.size, dtype=complex)
    figures = channel_check.impedance_figures(frequency, s11, 0.3 * ones, 0.3 * ones, s11)
    assert figures["s11_db_max"] == pytest.approx(-40.0, abs=1e-9)


def test_garbled_s_parameters_raise():
    ones = np.ones(BAND.size, dtype=complex)
    broken = ones.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        channel_check.impedance_figures(BAND, broken, ones, ones, ones)
    with pytest.raises(ValueError):
        channel_check.impedance_figures(BAND[BAND > 1.01e9], ones[:10], ones[:10], ones[:10], ones[:10])
    with pytest.raises(ValueError):
        channel_check.s_parameters(np.ones((5, 7)))


def test_s_parameter_columns():
    # v(fa), v(fb), v(rb), v(ra) of a matched half-amplitude channel
    table = np.zeros((2, 9))
    table[:, 0] = [1e8, 2e8]
    table[:, 1] = 0.5
    table[:, 3] = 0.25
    table[:, 5] = 0.5
    table[:, 8] = -0.25
    frequency, s11, s21, s12, s22 = channel_check.s_parameters(table)
    assert np.allclose(s11, 0) and np.allclose(s22, 0)
    assert np.allclose(s21, 0.5) and np.allclose(s12, -0.5j)


# ------------------------------------------------------------------------------
# Channels through the bench, known answers
# ------------------------------------------------------------------------------

def test_50_ohm_line_fails_the_bench(tmp_path):
    path = tmp_path / "line50.spice"
    path.write_text(".subckt channel ctrl dram\nTline ctrl 0 dram 0 Z0=50 TD=250p\n.ends channel\n")
    result, figures = run_check(tmp_path / "run", path)
    assert result.returncode == 1
    assert figures["s11_db_max"] == pytest.approx(-13.17, abs=0.05)
    assert figures["z0_ohm_1ghz"] == pytest.approx(50.0, abs=0.1)


def test_resistive_pad_through_the_bench(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text(".subckt channel ctrl dram\nRa ctrl mid 13.3333333\nRb mid 0 53.3333333\n"
                    "Rc mid dram 13.3333333\n.ends channel\n")
    result, figures = run_check(tmp_path / "run", path)
    for name in channel_check.Z0_NAMES:
        assert figures[f"z0_ohm_{name}"] == pytest.approx(40.0, abs=0.01)
    assert figures["s11_db_max"] < -100


# ------------------------------------------------------------------------------
# Fit and netlist writer
# ------------------------------------------------------------------------------

POLES    = np.array([-2 * np.pi * 1e9 + 0j, -2 * np.pi * 0.8e9 + 2j * np.pi * 3e9])
RESIDUES = np.array([2 * np.pi * 0.5e9 + 0j, 2 * np.pi * (0.2e9 - 0.1e9j)])


def test_netlist_writer_known_answer(tmp_path):
    figures = {"fit_error_max": 0.0, "fit_error_rms": 0.0, "fit_peak": 0.5}
    path = tmp_path / "fitted.spice"
    path.write_text(channel_fit.fitted_netlist(POLES, RESIDUES, figures))
    channel_check.simulate(tmp_path / "run", path)
    frequency, s11, s21, s12, s22 = channel_check.s_parameters(
        channel_check.read_table(tmp_path / "run" / "sparam.txt", 9))
    # the matched two-port and the T line, with half the DC resistance at each end
    gain = (channel_fit.fit_response(POLES, RESIDUES, frequency)
            * np.exp(-2j * np.pi * frequency * channel_fit.DELAY_S))
    z0 = channel_fit.Z_REF_OHM
    matched = np.array([[(1 + gain ** 2) / (2 * gain), z0 * (1 - gain ** 2) / (2 * gain)],
                        [(1 - gain ** 2) / (2 * gain * z0), (1 + gain ** 2) / (2 * gain)]])
    one, zero = np.ones_like(gain), np.zeros_like(gain)
    end = np.array([[one, 0.5 * channel_fit.dc_resistance() * one], [zero, one]])
    expected = channel_fit.s_from_abcd(channel_fit.cascade([end, matched, end]))
    for simulated, known in zip((s11, s21, s12, s22), expected):
        assert np.max(np.abs(simulated - known)) < 1e-6
    assert 0.5 < channel_fit.dc_resistance() < 2.0
    assert np.max(np.abs(s11)) > 1e-3


def test_fit_problems_caught():
    figures = {"fit_error_max": 1e-5}
    assert channel_fit.fit_problems(POLES, RESIDUES, dict(figures)) == []
    assert channel_fit.fit_problems(-POLES.conj(), RESIDUES, dict(figures))
    assert channel_fit.fit_problems(POLES, 4 * RESIDUES, dict(figures))
    assert channel_fit.fit_problems(POLES, RESIDUES, {"fit_error_max": 2e-3})
    assert channel_fit.fit_problems(POLES, RESIDUES, {"fit_error_max": float("nan")})
    assert channel_fit.fit_problems(POLES, np.full_like(RESIDUES, np.nan), dict(figures))


def test_line_meets_its_own_limits():
    marks = np.array(channel_check.Z0_MARKS_HZ)
    z0 = np.abs(channel_check.image_impedance(*channel_fit.line_s(marks)))
    assert np.all((z0 > 36.0) & (z0 < 44.0))
    s21 = channel_fit.line_s(np.array([1e9]))[1]
    assert -20 * np.log10(abs(s21[0])) == pytest.approx(6.0, abs=0.1)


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


def committed_poles():
    lines = (ROOT / "benches" / "channel.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("* Poles in Hz"))
    poles = []
    for line in lines[start + 1:]:
        fields = line[1:].split()
        if len(fields) != 2:
            break
        poles.append(complex(float(fields[0]), float(fields[1].rstrip("j"))))
    return np.array(poles)


def test_committed_channel_is_the_fit():
    poles, residues, figures = channel_fit.fit_loss()
    assert channel_fit.fit_problems(poles, residues, figures) == []
    written = np.sort_complex(committed_poles())
    fitted = np.sort_complex(poles / (2 * np.pi))
    assert written.size == fitted.size
    assert np.allclose(written, fitted, rtol=1e-5, atol=1.0)
