# ==============================================================================
# dram.py: DRAM read bursts and ODT as PWL sources
# ==============================================================================

import math
import numbers

import stimulus

EDGE_S       = 100e-12   # 0-100 % ramp, 60 ps 20-80 %
PREAMBLE_UI  = 4         # one clock low, then one full toggle
POSTAMBLE_UI = 2         # one full toggle, then released
ODT          = 1         # src at VDDQ
RESOLUTION_S = 1e-15     # corners closer than 1 fs are one

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_timing(t0, ui):
    if not _real(t0):
        raise ValueError(f"start time {t0!r} is not a finite number")
    if not (_real(ui) and ui > 0):
        raise ValueError(f"UI {ui!r} must be a positive number")
    if ui < EDGE_S:
        raise ValueError(f"UI {ui * 1e12:g} ps is shorter than one edge")


def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("empty bit list")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
    return bits


# ------------------------------------------------------------------------------
# Levels against time
# ------------------------------------------------------------------------------
# A step list holds (time, level) pairs, level 1 for VDDQ and 0 for 0 V. Every
# level change is a linear ramp centred on its time, and src sits in ODT before
# the first step.


def read_dq_steps(bits, t0, ui):
    """DQ of a read burst whose first bit starts at t0, released to ODT at the
    end of its last bit."""
    bits = _check_bits(bits)
    _check_timing(t0, ui)
    steps = [(t0 + k * ui, bit) for k, bit in enumerate(bits)]
    steps.append((t0 + len(bits) * ui, ODT))
    return steps


def read_dqs_steps(count, t0, ui):
    """Edge-aligned read DQS for count bits, with preamble and postamble.

    DQS is driven low for one clock, toggles once, then rises with the first
    bit and changes level at every following bit. After the last bit it rises
    and falls once more, one UI apart, and is released to ODT one UI after
    that fall.

    count must be even. An odd burst ends with DQS high, and no postamble
    toggle that ends low can follow it.
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"bit count {count!r} must be a positive integer")
    if count % 2:
        raise ValueError(f"bit count {count} is odd, so the burst would end with DQS high")
    _check_timing(t0, ui)
    steps = [(t0 - PREAMBLE_UI * ui, 0), (t0 - 2 * ui, 1), (t0 - ui, 0)]
    steps += [(t0 + k * ui, 1 - k % 2) for k in range(count + POSTAMBLE_UI)]
    steps.append((t0 + (count + POSTAMBLE_UI) * ui, ODT))
    return steps


def burst_end(count, t0, ui):
    """Time at which both DQ and DQS are back in ODT at the DRAM."""
    return t0 + (count + POSTAMBLE_UI) * ui + EDGE_S / 2


# ------------------------------------------------------------------------------
# PWL points and source lines
# ------------------------------------------------------------------------------


def waveform(steps, vddq):
    """PWL corners (time, volts) for a step list."""
    if not (_real(vddq) and vddq > 0):
        raise ValueError(f"VDDQ {vddq!r} must be positive")
    level = ODT
    points = [(0.0, level * vddq)]
    last = None
    for time, new in steps:
        if new not in (0, 1):
            raise ValueError(f"level {new!r} is not 0 or 1")
        if not _real(time) or (last is not None and time <= last):
            raise ValueError("step times must be finite and increasing")
        last = time
        if new == level:
            continue
        begin = time - EDGE_S / 2
        if begin < -RESOLUTION_S:
            raise ValueError(f"edge at {time * 1e12:g} ps starts before time 0")
        if begin < points[-1][0] - RESOLUTION_S:
            raise ValueError(f"edge at {time * 1e12:g} ps overlaps the one before")
        if begin > points[-1][0] + RESOLUTION_S:
            points.append((begin, level * vddq))
        points.append((time + EDGE_S / 2, new * vddq))
        level = new
    return points


def pwl_source(name, node, steps, vddq):
    """An ngspice voltage source line from node to ground."""
    return f"B{name} {node} 0 " + stimulus.pwl_value(waveform(steps, vddq))


def odt_source(name, node, vddq):
    """src held in ODT for the whole run."""
    if not (_real(vddq) and vddq > 0):
        raise ValueError(f"VDDQ {vddq!r} must be positive")
    return f"V{name} {node} 0 dc {vddq:.6g}"


def read_sources(bits, t0, ui, vddq, dq_node, dqs_node):
    """DQ and DQS source lines for one read burst between ODT segments."""
    dq = pwl_source("dram_dq", dq_node, read_dq_steps(bits, t0, ui), vddq)
    dqs = pwl_source("dram_dqs", dqs_node, read_dqs_steps(len(bits), t0, ui), vddq)
    return dq + "\n" + dqs
