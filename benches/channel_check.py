#!/usr/bin/env python3
# ==============================================================================
# channel_check.py: channel loss, impedance and pulse response
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import spice  # noqa: E402

CHANNEL = spice.ROOT / "benches" / "channel.spice"

# ------------------------------------------------------------------------------
# Test system and limits
# ------------------------------------------------------------------------------

Z0_OHM          = 40.0
PAD_F           = 200e-15
STEP_S          = 2.5e-12
POINTS          = 8000        # 20 ns window, 50 MHz bins
BIT_S           = 500e-12
EDGE_S          = 100e-12     # 0-100 % ramp, 60 ps 20-80 %
START_S         = 100e-12
LOSS_TARGET_DB  = 6.0
LOSS_WINDOW_DB  = 0.3
ERROR_LIMIT_PCT = 2.0
Z0_MARKS_HZ     = (100e6, 500e6, 1e9, 2e9)
Z0_NAMES        = ("100mhz", "500mhz", "1ghz", "2ghz")
Z0_LOW_OHM      = 36.0
Z0_HIGH_OHM     = 44.0
BAND_HZ         = (100e6, 2e9)
BAND_STEP_HZ    = 5e6
S11_LIMIT_DB    = -26.0
S11_FLOOR       = 1e-10

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def pulse_points():
    """Corners of the one-bit test pulse as (time, volts), 50 % width one bit."""
    rise = START_S
    fall = START_S + BIT_S
    return [(0.0, 0.0), (rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]


def band_points():
    return int(round((BAND_HZ[1] - BAND_HZ[0]) / BAND_STEP_HZ)) + 1


def deck(channel=CHANNEL):
    pwl = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in pulse_points())
    stop = STEP_S * POINTS
    fmax = 0.5 / STEP_S
    return f"""channel check in a {Z0_OHM:g} ohm system
.include {channel}

Vsource  src   0     dc 0 ac 1 pwl({pwl})
Rsource  src   ctrl  {Z0_OHM:g}
Cctrl    ctrl  0     {PAD_F * 1e15:g}f
Xchannel ctrl  dram  channel
Cdram    dram  0     {PAD_F * 1e15:g}f
Rload    dram  0     {Z0_OHM:g}

* bare channel driven from each end
Vforward fsrc  0     dc 0 ac 1
Rforward fsrc  fa    {Z0_OHM:g}
Xforward fa    fb    channel
Rfarload fb    0     {Z0_OHM:g}
Vreverse rsrc  0     dc 0 ac 1
Rreverse rsrc  rb    {Z0_OHM:g}
Xreverse ra    rb    channel
Rnearend ra    0     {Z0_OHM:g}

.control
set wr_singlescale
set wr_vecnames
ac lin {POINTS // 2 + 1} 0 {fmax:g}
wrdata ac.txt v(dram)
ac lin {band_points()} {BAND_HZ[0]:g} {BAND_HZ[1]:g}
wrdata sparam.txt v(fa) v(fb) v(rb) v(ra)
tran {STEP_S * 1e12:g}p {stop * 1e9:g}n 0 {STEP_S * 0.2e12:g}p
linearize v(src) v(dram)
wrdata tran.txt v(src) v(dram)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------


def read_table(path, columns):
    """A wrdata file with one scale column, as a float array of the given width."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise spice.SpiceError(f"{path.name}: no data")
    if any(len(row) != columns for row in rows):
        raise spice.SpiceError(f"{path.name}: expected {columns} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise spice.SpiceError(f"{path.name}: not numeric") from None
    if not np.all(np.isfinite(table)):
        raise spice.SpiceError(f"{path.name}: not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise spice.SpiceError(f"{path.name}: scale not increasing")
    return table


# ------------------------------------------------------------------------------
# Pulse response from S21
# ------------------------------------------------------------------------------


def predicted_output(source, step, frequency, transfer):
    """Output samples for source samples through a transfer function.

    source holds N samples at a uniform step, and transfer the complex ratio of
    output to source at frequency k / (N step) for k = 0 .. N // 2. The product
    is periodic in N step, so the response must settle inside the window.
    """
    source = np.asarray(source, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    count = source.size
    if source.ndim != 1 or count < 4:
        raise ValueError("source must be one row of at least 4 samples")
    if not step > 0:
        raise ValueError("step must be positive")
    if frequency.shape != (count // 2 + 1,) or transfer.shape != frequency.shape:
        raise ValueError(f"need {count // 2 + 1} frequencies and responses")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(transfer))):
        raise ValueError("samples must be finite")
    grid = np.arange(count // 2 + 1) / (count * step)
    if np.max(np.abs(frequency - grid)) > 1e-6 * grid[-1]:
        raise ValueError("frequencies are not the FFT grid of the source")
    return np.fft.irfft(np.fft.rfft(source) * transfer, n=count)


def pulse_error_pct(simulated, predicted):
    """Largest difference as a percentage of the predicted peak."""
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if simulated.shape != predicted.shape or simulated.size == 0:
        raise ValueError("responses differ in length")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(predicted))):
        raise ValueError("responses must be finite")
    peak = np.max(np.abs(predicted))
    if peak <= 0:
        raise ValueError("predicted response is zero")
    return 100.0 * np.max(np.abs(simulated - predicted)) / peak


# ------------------------------------------------------------------------------
# Channel figures
# ------------------------------------------------------------------------------


def grid_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ValueError(f"{target:g} Hz is not on the grid")
    return index


def s21_at(frequency, s21, target):
    return s21[grid_index(frequency, target)]


def group_delay(frequency, s21, target):
    """Group delay at a grid frequency from the phase of its two neighbours."""
    index = grid_index(frequency, target)
    if not 0 < index < len(frequency) - 1:
        raise ValueError(f"{target:g} Hz has no grid point on one side")
    phase = np.unwrap(np.angle(s21[index - 1:index + 2]))
    return -(phase[2] - phase[0]) / (2 * np.pi * (frequency[index + 1] - frequency[index - 1]))


def image_impedance(s11, s21, s12, s22, z_ref=Z0_OHM):
    """Image impedance at port 1, sqrt(Z open * Z short), from S in z_ref.

    For a uniform line this is its Z0. A fitted channel is matched at both
    ports, so there it equals the input impedance with the far end in 40 ohm.
    """
    s11, s21, s12, s22 = (np.asarray(x, dtype=complex) for x in (s11, s21, s12, s22))
    if not all(np.all(np.isfinite(x)) for x in (s11, s21, s12, s22)):
        raise ValueError("S-parameters must be finite")
    product = s12 * s21
    z_open = z_ref * ((1 + s11) * (1 - s22) + product) / ((1 - s11) * (1 - s22) - product)
    z_short = z_ref * ((1 + s11) * (1 + s22) - product) / ((1 - s11) * (1 + s22) + product)
    return np.sqrt(z_open * z_short)


def s_parameters(table):
    """S11, S21, S12, S22 of the bare channel from the sparam.txt columns
    v(fa), v(fb), v(rb), v(ra), each a real and an imaginary column."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 9:
        raise ValueError("expected frequency and four complex columns")
    volts = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(4)]
    return table[:, 0], 2 * volts[0] - 1, 2 * volts[1], 2 * volts[3], 2 * volts[2] - 1


def impedance_figures(frequency, s11, s21, s12, s22):
    """|Z0| at the marks and the largest |S11| over the band, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    z0 = np.abs(image_impedance(s11, s21, s12, s22))
    figures = {f"z0_ohm_{name}": float(s21_at(frequency, z0, mark))
               for name, mark in zip(Z0_NAMES, Z0_MARKS_HZ)}
    band = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    if not np.any(band):
        raise ValueError("no points in the band")
    worst = max(float(np.max(np.abs(np.asarray(s11)[band]))), S11_FLOOR)
    figures["s11_db_max"] = 20 * np.log10(worst)
    return figures


def simulate(folder, channel=CHANNEL):
    """Run the deck and return frequency, S21, time, source and output."""
    if not Path(channel).is_file():
        raise spice.SpiceError(f"{Path(channel).name}: missing")
    spice.run(deck(channel), folder, "channel")
    ac = read_table(Path(folder) / "ac.txt", 3)
    tran = read_table(Path(folder) / "tran.txt", 3)
    if ac.shape[0] != POINTS // 2 + 1 or tran.shape[0] < POINTS:
        raise spice.SpiceError("channel: short ac or tran data")
    frequency = ac[:, 0]
    s21 = 2.0 * (ac[:, 1] + 1j * ac[:, 2])
    tran = tran[:POINTS]
    return frequency, s21, tran[:, 0], tran[:, 1], tran[:, 2]


def measure(folder, channel=CHANNEL):
    frequency, s21, time, source, output = simulate(folder, channel)
    predicted = predicted_output(source, STEP_S, frequency, s21 / 2.0)
    sparam = read_table(Path(folder) / "sparam.txt", 9)
    if sparam.shape[0] != band_points():
        raise spice.SpiceError("channel: short S-parameter data")
    figures = {
        "loss_db_1ghz":    -20 * np.log10(abs(s21_at(frequency, s21, 1e9))),
        "loss_db_500mhz":  -20 * np.log10(abs(s21_at(frequency, s21, 500e6))),
        "delay_ps":        1e12 * group_delay(frequency, s21, 1e9),
        "pulse_peak_v":    float(np.max(output)),
        "pulse_error_pct": pulse_error_pct(output, predicted),
    }
    figures.update(impedance_figures(*s_parameters(sparam)))
    return figures


def impedance_passes(figures):
    z0 = [figures[f"z0_ohm_{name}"] for name in Z0_NAMES]
    return (all(Z0_LOW_OHM <= value <= Z0_HIGH_OHM for value in z0)
            and figures["s11_db_max"] <= S11_LIMIT_DB)


def passes(figures):
    return (abs(figures["loss_db_1ghz"] - LOSS_TARGET_DB) <= LOSS_WINDOW_DB
            and figures["pulse_error_pct"] <= ERROR_LIMIT_PCT
            and impedance_passes(figures))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "channel"))
    channel = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else CHANNEL
    try:
        figures = measure(folder, channel)
    except (spice.SpiceError, ValueError) as failure:
        print(f"channel_check: {failure}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if passes(figures) else 1


if __name__ == "__main__":
    sys.exit(main())
