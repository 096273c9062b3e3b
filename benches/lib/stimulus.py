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


# A V or I source's PWL or PULSE sets a breakpoint at every corner, and
# ngspice cuts the step tenfold and drops to first order after each one. In
# the lane that cost about a quarter of the time steps, so timed waveforms are
# written as pwl() of a B source, which sets none.

HOLD_UNTIL = 1.0


def pwl_value(points, argument="time", quantity="V"):
    """Value text of a B source holding a piecewise-linear waveform, wrapped
    on continuation lines. pwl() carries its last slope on past the last
    point, so the last value is repeated at HOLD_UNTIL to keep it flat."""
    _check_times(points)
    if points[-1][0] >= HOLD_UNTIL:
        raise ValueError(f"waveform runs past {HOLD_UNTIL} s")
    points = list(points) + [(HOLD_UNTIL, points[-1][1])]
    pairs = [f"{time:.9e}, {value:.7g}" for time, value in points]
    rows = [", ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return f"{quantity}=pwl({argument},\n+ " + ",\n+ ".join(rows) + ")"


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
    kind = "B" if source.startswith("V=") else "V"
    return [
        f"{kind}{name} {raw} {ground} {source}",
        f"X{name}a {middle} {raw} {supply} {ground} {first}",
        f"X{name}b {node} {middle} {supply} {ground} {second}",
    ]


def clock(name, node, period, delay, supply_value, first="sg13g2_inv_4", second="sg13g2_inv_4"):
    """A square clock whose first rising ramp starts at delay. One period is
    written once and repeated by taking time modulo the period."""
    high = period / 2 - EDGE
    if not 0 <= delay <= period / 2 - EDGE:
        raise ValueError(f"clock delay {delay:g} s must lie within the low half period")
    points = [(0.0, 0.0), (delay, 0.0), (delay + EDGE, supply_value),
              (delay + EDGE + high, supply_value), (delay + 2 * EDGE + high, 0.0), (period, 0.0)]
    points = [point for k, point in enumerate(points) if k == 0 or point[0] > points[k - 1][0]]
    source = pwl_value(points, f"time - {period:.6e} * floor(time / {period:.6e})")
    return buffered(name, node, source, first=first, second=second)


def held(name, node, volts, resistance=1e3):
    """A static level behind a source resistance."""
    if not resistance > 0:
        raise ValueError(f"source resistance {resistance!r} must be positive")
    return [
        f"V{name} {name}_s 0 DC {volts:.6g}",
        f"R{name} {name}_s {node} {resistance:g}",
    ]


def static(name, node, level, supply_value, resistance=1e3):
    """A held logic level behind a source resistance (no edges to shape)."""
    if level not in (0, 1):
        raise ValueError(f"logic level {level!r}")
    return held(name, node, supply_value * level, resistance)


def logic(name, node, changes, initial, supply_value):
    points = levels_pwl(changes, initial, supply_value)
    source = pwl_value(points) if len(points) > 1 else f"DC {points[0][1]:.6g}"
    return buffered(name, node, source)
