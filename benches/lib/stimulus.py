# ==============================================================================
# stimulus.py: bench sources behind kit inverters
# ==============================================================================

EDGE = 30e-12


def _check_times(points):
    times = [time for time, _ in points]
    if not points:
        raise ValueError("a waveform needs at least one point")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("waveform times must rise strictly")
    if times[0] < 0:
        raise ValueError("waveform starts before zero")


def pwl_text(points):
    _check_times(points)
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def levels_pwl(changes, initial, high, edge=EDGE):
    """Points of a logic waveform: changes is a list of (time, level 0/1)."""
    points = [(0.0, high * initial)]
    state = initial
    for time, level in changes:
        if level not in (0, 1):
            raise ValueError(f"logic level {level!r}")
        if level == state:
            continue
        if time <= points[-1][0]:
            raise ValueError("logic changes overlap")
        points.append((time, high * state))
        points.append((time + edge, high * level))
        state = level
    return points


def buffered(name, node, source, supply="vdd", ground="0", first="sg13g2_inv_1", second="sg13g2_inv_4"):
    """A bench source behind two kit inverters, so node sees real edges and a
    real source impedance. The source carries the logic value of node."""
    middle = f"{name}_m"
    raw = f"{name}_s"
    return [
        f"V{name} {raw} {ground} {source}",
        f"X{name}a {middle} {raw} {supply} {ground} {first}",
        f"X{name}b {node} {middle} {supply} {ground} {second}",
    ]


def clock(name, node, period, delay, supply_value, first="sg13g2_inv_4", second="sg13g2_inv_4"):
    high = period / 2 - EDGE
    source = f"PULSE(0 {supply_value} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})"
    return buffered(name, node, source, first=first, second=second)


def static(name, node, level, supply_value, resistance=1e3):
    """A held logic level behind a source resistance (no edges to shape)."""
    if level not in (0, 1):
        raise ValueError(f"logic level {level!r}")
    return [
        f"V{name} {name}_s 0 DC {supply_value * level}",
        f"R{name} {name}_s {node} {resistance:g}",
    ]


def logic(name, node, changes, initial, supply_value):
    return buffered(name, node, pwl_text(levels_pwl(changes, initial, supply_value)))
