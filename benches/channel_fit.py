#!/usr/bin/env python3
# ==============================================================================
# channel_fit.py: channel line, its vector fit and reference ladder
# ==============================================================================
# The lane takes the fitted channel, a matched two-port behind a lossless T
# line, because it is the cheapest. The lane's tt read deck (read_a, one run at
# a time, two sittings) took these CPU seconds, with the fit and ladder of the
# first form of this line (skin term rising as the square root of frequency
# down to DC, Debye band from 10 MHz, 11 poles):
#
#   channel                          CPU s            time points
#   earlier 44-section ladder        320.6, 351.7     4492
#   fitted channel                   236.3, 255.4     2929
#   refit ladder (benches/reference) 273.5, 292.5     3302
#
# The refit ladder is the same line and is kept only as a reference.

import sys
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import channel_check  # noqa: E402

Z_REF_OHM = channel_check.Z0_OHM

# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------
# Three 40 ohm sections in cascade, 480 ps in all, which gives the 495 ps
# group delay of the earlier ladder at 1 GHz with the pads. Losing 6 dB at
# 1 GHz in that length takes a loss tangent near 0.3, and a dielectric that
# lossy must be causal or no stable poles can fit the line: its capacitance
# falls with frequency (wideband Debye from 50 MHz to 100 GHz), which alone
# would pull |Z0| well below 40 ohm at 100 MHz. The skin term's internal
# inductance lifts it back, so the two are sized together: |Z0| holds 39.7 to
# 42.0 ohm from 100 MHz to 2 GHz. C is the capacitance at 2 GHz, where
# sqrt(L/C) is 40 ohm.
#
# The skin term sets in at 40 MHz (R dc + R onset (sqrt(1 + j f / f_onset)
# - 1), with R onset fixed by the skin resistance at 1 GHz), and the Debye
# band starts at 50 MHz. With a square-root rise down to DC, or a Debye band
# from 10 MHz, the step response creeps for tens of ns (6 mV of the read step
# still missing 10 ns after the edge), longer than the model's step tables
# hold.

#            name                  delay     R dc     R skin at 1 GHz
SECTIONS = [
    ("controller package",   48e-12,   0.1,     2.509),
    ("board trace",         384e-12,   0.8,    20.072),
    ("DRAM package",         48e-12,   0.1,     2.509),
]

LOSS_TANGENT     = 0.3057
DEBYE_LOW_HZ     = 50e6
DEBYE_HIGH_HZ    = 100e9
C_REFERENCE_HZ   = 2e9
SKIN_REFERENCE_HZ = 1e9
SKIN_ONSET_HZ    = 40e6


def skin_rise(frequency, r_skin):
    """Internal impedance above DC: r_skin sqrt(f / SKIN_REFERENCE_HZ) (1 + j)
    far above SKIN_ONSET_HZ, and zero at DC."""
    onset = r_skin * np.sqrt(2 * SKIN_ONSET_HZ / SKIN_REFERENCE_HZ)
    return onset * (np.sqrt(1 + 1j * np.asarray(frequency) / SKIN_ONSET_HZ) - 1)


def debye_shape(frequency):
    """Wideband Debye term, 1 at DC and 0 far above DEBYE_HIGH_HZ."""
    low, high = 2 * np.pi * DEBYE_LOW_HZ, 2 * np.pi * DEBYE_HIGH_HZ
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)


def debye_split(capacitance):
    """High-frequency capacitance and Debye step of a section whose real
    capacitance is capacitance at C_REFERENCE_HZ."""
    step = LOSS_TANGENT * np.log(DEBYE_HIGH_HZ / DEBYE_LOW_HZ) / (np.pi / 2)
    high = 1.0 - step * debye_shape(C_REFERENCE_HZ).real
    return capacitance * high, capacitance * step


def section_values(delay):
    inductance = Z_REF_OHM * delay
    capacitance = delay / Z_REF_OHM
    return inductance, capacitance


def series_impedance(frequency, delay, r_dc, r_skin):
    omega = 2 * np.pi * frequency
    inductance, _ = section_values(delay)
    return r_dc + skin_rise(frequency, r_skin) + 1j * omega * inductance


def shunt_admittance(frequency, delay):
    _, capacitance = section_values(delay)
    high, step = debye_split(capacitance)
    return 2j * np.pi * frequency * (high + step * debye_shape(frequency))


def line_abcd(frequency, delay, r_dc, r_skin):
    impedance = series_impedance(frequency, delay, r_dc, r_skin)
    admittance = shunt_admittance(frequency, delay)
    gamma = np.sqrt(impedance * admittance)
    z0 = np.sqrt(impedance / admittance)
    return np.array([[np.cosh(gamma), z0 * np.sinh(gamma)],
                     [np.sinh(gamma) / z0, np.cosh(gamma)]])


# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijk,jlk->ilk", total, matrix)
    return total


def s_from_abcd(abcd, z_ref=Z_REF_OHM):
    """S11, S21, S12, S22 of an ABCD matrix (2 x 2 x points)."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / z_ref + c * z_ref + d
    s11 = (a + b / z_ref - c * z_ref - d) / denominator
    s21 = 2.0 / denominator
    s12 = 2.0 * (a * d - b * c) / denominator
    s22 = (-a + b / z_ref - c * z_ref + d) / denominator
    return s11, s21, s12, s22


def line_s(frequency):
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1e-3)
    return s_from_abcd(cascade([line_abcd(frequency, *row[1:]) for row in SECTIONS]))


# ------------------------------------------------------------------------------
# Vector fit
# ------------------------------------------------------------------------------
# Removing 300 ps leaves about 180 ps of the line's dispersive delay to the
# poles. Removing more leaves them too little: the fit error grows tenfold
# by 380 ps.

DELAY_S          = 300e-12
FIT_MAX_HZ       = 10e9
FIT_POINTS       = 1001
REAL_POLES       = 2
COMPLEX_POLES    = 6
ERROR_LIMIT      = 1e-3     # largest |fit - line| in the fit band
STATE_F          = 1e-12
SUM_OHM          = 1e3


def fit_loss():
    """Poles, residues and the fit's error against the line without its delay."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequency = np.linspace(0.0, FIT_MAX_HZ, FIT_POINTS)
    frequency[0] = 1e3
    _, s21, _, _ = line_s(frequency)
    loss = s21 * np.exp(2j * np.pi * frequency * DELAY_S) / through_gain()

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=loss.reshape(-1, 1, 1), z0=Z_REF_OHM)
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=REAL_POLES, n_poles_cmplx=COMPLEX_POLES,
                          init_pole_spacing="lin", fit_constant=False, enforce_dc=True)

    poles = np.array(fitter.poles, dtype=complex)
    residues = np.array(fitter.residues[0], dtype=complex)
    model = fit_response(poles, residues, frequency)
    return poles, residues, {
        "fit_error_max": float(np.max(np.abs(model - loss))),
        "fit_error_rms": float(np.sqrt(np.mean(np.abs(model - loss) ** 2))),
    }


def dc_resistance():
    return sum(r_dc for _, _, r_dc, _ in SECTIONS)


DC_PASS = 0.999


def through_gain():
    """S21 at DC of the line's DC resistance alone. The fitted two-port is
    scaled to pass DC_PASS of DC and the DC resistance stands beside it as two
    series resistors, because a matched two-port that loses at DC is an
    attenuator with a shunt path, which would pull the read levels together.
    A two-port that passed all of DC would have no finite conductance matrix,
    and the lane's read deck then failed its operating point; 0.999 puts 40
    kohm from each port to ground, 0.6 mV on the read high level."""
    return 2 * Z_REF_OHM / (2 * Z_REF_OHM + dc_resistance()) / DC_PASS


def fit_response(poles, residues, frequency):
    """Sum of pole terms, a complex pole standing for its conjugate pair too."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros(s.shape, dtype=complex)
    for pole, residue in zip(poles, residues):
        total += residue / (s - pole)
        if pole.imag != 0:
            total += np.conj(residue) / (s - np.conj(pole))
    return total


def fit_problems(poles, residues, figures):
    """Reasons the fit can't be used, empty when it can. The two-port is
    matched, so it is passive wherever |S21| is at most 1."""
    problems = []
    if np.any(poles.real >= 0):
        problems.append("unstable pole")
    sweep = np.concatenate([[0.0], np.logspace(3, 13, 20001), np.abs(poles.imag) / (2 * np.pi)])
    peak = float(np.max(np.abs(fit_response(poles, residues, sweep))))
    figures["fit_peak"] = peak
    if not peak <= 1.0:
        problems.append(f"|S21| of the fit reaches {peak:.4f}, not passive")
    if not figures["fit_error_max"] <= ERROR_LIMIT:
        problems.append(f"fit error {figures['fit_error_max']:.2e} above {ERROR_LIMIT:g}")
    return problems


# ------------------------------------------------------------------------------
# Fitted channel netlist
# ------------------------------------------------------------------------------
# Each direction carries the incident wave of its port, V + 40 I, through the
# pole states to the far port, where it drives a Norton source beside the
# port's 40 ohm resistor. Each state node sits on 1 pF and keeps the scale of
# the incident wave, because a pole p is driven by |p| u. Being matched, the
# model leaves out the line's own reflections (S11 at most -27 dB), which the
# reference ladder keeps.

def number(value):
    return f"{value:.9g}"


def state_lines(tag, wave, output, poles, residues):
    lines = []
    for index, (pole, residue) in enumerate(zip(poles, residues), start=1):
        scale = abs(pole)
        gain = residue / scale
        if pole.imag == 0:
            node = f"{tag}s{index}"
            lines += [
                f"C{node}  {node}  0  {number(STATE_F)}",
                f"R{node}  {node}  0  {number(1.0 / (-pole.real * STATE_F))}",
                f"G{node}  0  {node}  {wave}  0  {number(scale * STATE_F)}",
                f"G{node}o  0  {output}  {node}  0  {number(gain.real / SUM_OHM)}",
            ]
            continue
        first, second = f"{tag}s{index}a", f"{tag}s{index}b"
        lines += [
            f"C{first}  {first}  0  {number(STATE_F)}",
            f"R{first}  {first}  0  {number(1.0 / (-pole.real * STATE_F))}",
            f"G{first}  0  {first}  {wave}  0  {number(2 * scale * STATE_F)}",
            f"G{first}x  0  {first}  {second}  0  {number(-pole.imag * STATE_F)}",
            f"C{second}  {second}  0  {number(STATE_F)}",
            f"R{second}  {second}  0  {number(1.0 / (-pole.real * STATE_F))}",
            f"G{second}x  0  {second}  {first}  0  {number(pole.imag * STATE_F)}",
            f"G{first}o  0  {output}  {first}  0  {number(gain.real / SUM_OHM)}",
            f"G{second}o  0  {output}  {second}  0  {number(-gain.imag / SUM_OHM)}",
        ]
    return lines


def fitted_netlist(poles, residues, figures):
    rule = "* " + "=" * 78
    thin = "* " + "-" * 78
    pole_rows = [f"*   {pole.real / (2 * np.pi):>14.6e} {pole.imag / (2 * np.pi):>+14.6e}j" for pole in poles]
    lines = [
        rule,
        "* channel.spice: fitted 40 ohm channel, controller to DRAM",
        rule,
        "",
        "* Generated by benches/channel_fit.py (make channel-fit), do not edit.",
        "* Line: " + ", ".join(f"{name} {delay * 1e12:g} ps" for name, delay, *_ in SECTIONS)
        + f", loss tangent {LOSS_TANGENT:g}.",
        f"* Matched two-port of the loss, then a lossless 40 ohm line of {DELAY_S * 1e12:g} ps,"
        f" with the line's {dc_resistance():g} ohm of DC resistance split between the ends.",
        f"* Fit error against the line, 0 to {FIT_MAX_HZ / 1e9:g} GHz: largest {figures['fit_error_max']:.2e},"
        f" rms {figures['fit_error_rms']:.2e}; largest |S21| of the fit {figures['fit_peak']:.4f}.",
        "* Poles in Hz (real, imaginary), a complex pole with its conjugate:",
        *pole_rows,
        "",
        thin,
        "* Channel",
        thin,
        "",
        ".subckt channel ctrl dram",
        "",
        "* DC resistance of the line, half at each end",
        f"Rdcctrl  ctrl  port  {number(dc_resistance() / 2)}",
        f"Rdcdram  far   dram  {number(dc_resistance() / 2)}",
        "",
        "* port terminations",
        f"Rctrl  port  0  {number(Z_REF_OHM)}",
        f"Rmid   mid   0  {number(Z_REF_OHM)}",
        f"Gctrl  0  port  outa  0  {number(1.0 / Z_REF_OHM)}",
        f"Gmid   0  mid   outb  0  {number(1.0 / Z_REF_OHM)}",
        "",
        "* incident waves",
        f"Rwavea  wavea  0  {number(SUM_OHM)}",
        f"Gwavea  0  wavea  port  0  {number(2.0 / SUM_OHM)}",
        f"Gwaveao  0  wavea  outa  0  {number(-1.0 / SUM_OHM)}",
        f"Rwaveb  waveb  0  {number(SUM_OHM)}",
        f"Gwaveb  0  waveb  mid  0  {number(2.0 / SUM_OHM)}",
        f"Gwavebo  0  waveb  outb  0  {number(-1.0 / SUM_OHM)}",
        "",
        "* controller to DRAM",
        f"Routb  outb  0  {number(SUM_OHM)}",
        *state_lines("f", "wavea", "outb", poles, residues),
        "",
        "* DRAM to controller",
        f"Routa  outa  0  {number(SUM_OHM)}",
        *state_lines("r", "waveb", "outa", poles, residues),
        "",
        "* delay",
        f"Tdelay  mid  0  far  0  Z0={number(Z_REF_OHM)}  TD={DELAY_S * 1e12:g}p  rel=10",
        "",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reference ladder
# ------------------------------------------------------------------------------
# The same line in 24 ps pi segments, half a shunt at each end of a section.
# The skin term is a series R-L Foster network with one corner a decade, and
# the dielectric five series R-C Debye branches beside the high-frequency
# capacitance, spread evenly in log frequency. Each branch has its capacitor
# on the line and its resistor to ground: the other way round, source stepping
# failed in the lane's read deck.

SEGMENT_S      = 24e-12
SKIN_CORNERS   = (30e6, 300e6, 3e9)
SKIN_BAND      = (20e6, 20e9)
DEBYE_BRANCHES = 5


def skin_foster():
    """Resistances of the R-L pairs that follow 1 ohm of skin resistance at
    SKIN_REFERENCE_HZ above the DC part, least squares in relative error over
    SKIN_BAND."""
    frequency = np.logspace(np.log10(SKIN_BAND[0]), np.log10(SKIN_BAND[1]), 200)
    target = skin_rise(frequency, 1.0)
    columns = [(1j * frequency / corner) / (1 + 1j * frequency / corner) for corner in SKIN_CORNERS]
    matrix = np.array(columns).T / np.abs(target)[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    goal = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    resistances, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
    if np.any(resistances <= 0):
        raise ValueError("skin network needs a negative resistor")
    return resistances


def debye_corners():
    edges = np.logspace(np.log10(DEBYE_LOW_HZ), np.log10(DEBYE_HIGH_HZ), DEBYE_BRANCHES + 1)
    return np.sqrt(edges[:-1] * edges[1:])


def segment_values(name, delay, r_dc, r_skin):
    foster = skin_foster()
    count = max(1, int(round(delay / SEGMENT_S)))
    inductance, capacitance = section_values(delay / count)
    high, step = debye_split(capacitance)
    return count, {
        "cell": "channel_trace" if name == "board trace" else "channel_package",
        "l": inductance,
        "r_dc": r_dc / count,
        "skin_r": foster * r_skin / count,
        "skin_l": foster * r_skin / count / (2 * np.pi * np.array(SKIN_CORNERS)),
        "c": high,
        "debye_c": np.full(DEBYE_BRANCHES, step / DEBYE_BRANCHES),
        "debye_r": 1.0 / (2 * np.pi * debye_corners() * step / DEBYE_BRANCHES),
    }


def ladder_parts():
    """The ladder as (kind, values) from ctrl to dram, kind series, shunt or half."""
    parts = []
    for row in SECTIONS:
        count, values = segment_values(*row)
        parts.append(("half", values))
        for index in range(count):
            parts.append(("series", values))
            parts.append(("shunt" if index < count - 1 else "half", values))
    return parts


def part_abcd(frequency, kind, values):
    s = 2j * np.pi * frequency
    one, zero = np.ones_like(s), np.zeros_like(s)
    if kind == "series":
        series = values["r_dc"] + s * values["l"]
        for resistance, inductance in zip(values["skin_r"], values["skin_l"]):
            series = series + resistance * s * inductance / (resistance + s * inductance)
        return np.array([[one, series], [zero, one]])
    shunt = s * values["c"]
    for resistance, capacitance in zip(values["debye_r"], values["debye_c"]):
        shunt = shunt + s * capacitance / (1 + s * resistance * capacitance)
    if kind == "half":
        shunt = shunt / 2
    return np.array([[one, zero], [shunt, one]])


def ladder_s(frequency):
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1e-3)
    return s_from_abcd(cascade([part_abcd(frequency, kind, values) for kind, values in ladder_parts()]))


def ladder_cells(values):
    name = values["cell"]
    last = len(values["skin_r"])
    lines = [f".subckt {name}_series a b",
             f"Lline   a   s0  {number(values['l'])}",
             f"Rdc     s0  s1  {number(values['r_dc'])}"]
    for pair, (resistance, inductance) in enumerate(zip(values["skin_r"], values["skin_l"]), start=1):
        right = "b" if pair == last else f"s{pair + 1}"
        lines += [f"Rskin{pair}  s{pair}  {right}  {number(resistance)}",
                  f"Lskin{pair}  s{pair}  {right}  {number(inductance)}"]
    lines += [f".ends {name}_series", ""]
    for kind, share in (("shunt", 1.0), ("half", 0.5)):
        lines += [f".subckt {name}_{kind} a",
                  f"Cline   a   0   {number(values['c'] * share)}"]
        for branch, (resistance, capacitance) in enumerate(zip(values["debye_r"], values["debye_c"]), start=1):
            lines += [f"Cdebye{branch}  a   d{branch}  {number(capacitance * share)}",
                      f"Rdebye{branch}  d{branch}  0   {number(resistance / share)}"]
        lines += [f".ends {name}_{kind}", ""]
    return lines


def ladder_netlist():
    rule = "* " + "=" * 78
    thin = "* " + "-" * 78
    lines = [
        rule,
        "* channel_ladder.spice: reference RLGC ladder of the 40 ohm channel",
        rule,
        "",
        "* Generated by benches/channel_fit.py (make channel-fit), do not edit.",
        "* The same line as benches/channel.spice, for comparison only; no bench uses it.",
        "",
    ]
    written = set()
    for row in SECTIONS:
        count, values = segment_values(*row)
        if values["cell"] in written:
            continue
        written.add(values["cell"])
        lines += [thin, f"* {row[0]}, segments of {row[1] / count * 1e12:g} ps", thin, ""]
        lines += ladder_cells(values)

    lines += [thin, "* Channel", thin, "", ".subckt channel ctrl dram"]
    parts = ladder_parts()
    series_total = sum(1 for kind, _ in parts if kind == "series")
    node, series_index, shunt_index = "ctrl", 0, 0
    for kind, values in parts:
        if kind == "series":
            series_index += 1
            right = "dram" if series_index == series_total else f"n{series_index}"
            lines.append(f"Xseries{series_index}  {node}  {right}  {values['cell']}_series")
            node = right
        else:
            shunt_index += 1
            lines.append(f"Xshunt{shunt_index}  {node}  {values['cell']}_{kind}")
    lines += [".ends channel"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures of a two-port
# ------------------------------------------------------------------------------

def summary(name, s_function):
    """Loss at 1 GHz without pads, |Z0| at the marks and the largest S11."""
    band = channel_check.BAND_HZ[0] + channel_check.BAND_STEP_HZ * np.arange(channel_check.band_points())
    s = s_function(band)
    figures = channel_check.impedance_figures(band, *s)
    loss = -20 * np.log10(abs(channel_check.s21_at(band, s[1], 1e9)))
    z0 = ", ".join(f"{figures['z0_ohm_' + mark]:.1f}" for mark in channel_check.Z0_NAMES)
    return (f"{name}: {loss:.3f} dB at 1 GHz, |Z0| {z0} ohm at 0.1, 0.5, 1, 2 GHz, "
            f"S11 {figures['s11_db_max']:.2f} dB at most")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    root = Path(__file__).resolve().parents[1]
    poles, residues, figures = fit_loss()
    problems = fit_problems(poles, residues, figures)
    print(summary("line", line_s))
    print(summary("ladder", ladder_s))
    print(f"fit: {len(poles)} poles, error largest {figures['fit_error_max']:.2e}, "
          f"rms {figures['fit_error_rms']:.2e}, largest |S21| {figures['fit_peak']:.4f}")
    if problems:
        print("channel_fit: " + "; ".join(problems), file=sys.stderr)
        return 1
    (root / "benches" / "channel.spice").write_text(fitted_netlist(poles, residues, figures))
    (root / "benches" / "reference" / "channel_ladder.spice").write_text(ladder_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
