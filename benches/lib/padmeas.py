# ==============================================================================
# padmeas.py: driver resistance, return loss and ZQ decisions
# ==============================================================================

import math
import re

import numpy as np

SIDES           = ("up", "down")
SWAP_STATES     = (0, 1)
NEIGHBOURS      = (-1, 0, 1)

# q band read as unresolved, fraction of VDD
UNRESOLVED_LOW  = 0.30
UNRESOLVED_HIGH = 0.70

MODEL_LINE = re.compile(r"^(pu_code|pd_code|zq_fail|zq_cycles)\s*=\s*(\S+)\s*$", re.MULTILINE)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


# ------------------------------------------------------------------------------
# Resistance from a DC operating point
# ------------------------------------------------------------------------------

def driver_ohm(side, rail_v, pad_v, current_a):
    """Resistance of a pull-up or pull-down held at pad_v.

    current_a is the current that leaves the pad into the forcing source, so
    a pull-up gives a positive current and a pull-down a negative one. rail_v
    is VDDQ for a pull-up and VSSQ for a pull-down, both on the die.
    """
    if side not in SIDES:
        raise ValueError(f"side must be one of {SIDES}, not {side!r}")
    rail = _finite(rail_v, "rail voltage")
    pad = _finite(pad_v, "pad voltage")
    current = _finite(current_a, "current")
    if side == "up":
        drop, flow = rail - pad, current
    else:
        drop, flow = pad - rail, -current
    if drop <= 0:
        raise ValueError(f"pull-{side}: pad at {pad:.4g} V is not inside its rail at {rail:.4g} V")
    if flow <= 0:
        raise ValueError(f"pull-{side}: current {current:.4g} A flows the wrong way")
    return drop / flow


# ------------------------------------------------------------------------------
# Return loss from an impedance
# ------------------------------------------------------------------------------

def return_loss_db(frequency_hz, impedance, reference_ohm, limit_hz):
    """Worst return loss up to limit_hz and the frequency where it falls.

    impedance is complex, one value a frequency. The sweep must reach
    limit_hz, and points above it are left out.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    reference = _finite(reference_ohm, "reference impedance")
    limit = _finite(limit_hz, "frequency limit")
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size == 0:
        raise ValueError("frequency and impedance must be non-empty and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("frequency or impedance holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise strictly")
    if reference <= 0:
        raise ValueError("reference impedance must be positive")
    if frequency[-1] < limit * (1 - 1e-9):
        raise ValueError(f"sweep ends at {frequency[-1]:.4g} Hz, below {limit:.4g} Hz")

    inside = frequency <= limit * (1 + 1e-9)
    reflection = np.abs((impedance[inside] - reference) / (impedance[inside] + reference))
    worst = int(np.argmax(reflection))
    if reflection[worst] == 0:
        return math.inf, frequency[inside][worst]
    return -20 * math.log10(reflection[worst]), frequency[inside][worst]


def impedance_table(log, label):
    """Frequency and complex impedance from 'impedance LABEL F RE IM' lines."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "impedance" or words[1] != label:
            continue
        if len(words) != 5:
            raise ValueError(f"garbled impedance line: {line!r}")
        rows.append([_finite(word, "impedance field") for word in words[2:]])
    if len(rows) < 2:
        raise ValueError(f"fewer than two impedance points for {label}")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ------------------------------------------------------------------------------
# ZQ decisions about a code
# ------------------------------------------------------------------------------

def needs_more(q_v, swap, vdd):
    """hs_zq's reading of the comparator: q xor swap."""
    level = _finite(q_v, "q")
    supply = _finite(vdd, "vdd")
    if supply <= 0:
        raise ValueError("vdd must be positive")
    if swap not in SWAP_STATES:
        raise ValueError(f"swap must be 0 or 1, not {swap!r}")
    if UNRESOLVED_LOW * supply < level < UNRESOLVED_HIGH * supply:
        raise ValueError(f"q at {level:.3g} V is unresolved")
    return int(level > supply / 2) ^ swap


def brackets(decisions, vdd):
    """1 when, in both swap states, the code below needs more conductance and
    the code above does not. decisions maps (swap, step) to q in volts, step
    being -1, 0 or 1 about the code."""
    missing = [(swap, step) for swap in SWAP_STATES for step in NEIGHBOURS if (swap, step) not in decisions]
    if missing:
        raise ValueError(f"no decision for (swap, step) {missing}")
    for swap in SWAP_STATES:
        below = needs_more(decisions[(swap, -1)], swap, vdd)
        above = needs_more(decisions[(swap, 1)], swap, vdd)
        needs_more(decisions[(swap, 0)], swap, vdd)
        if not (below == 1 and above == 0):
            return 0
    return 1


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def model_codes(text):
    """pu_code, pd_code and zq_fail from the model's zq run."""
    found = {}
    for match in MODEL_LINE.finditer(text):
        name = match.group(1)
        if name in found:
            raise ValueError(f"model printed {name} twice")
        try:
            found[name] = int(match.group(2))
        except ValueError:
            raise ValueError(f"model printed {name} = {match.group(2)!r}") from None
    for name in ("pu_code", "pd_code", "zq_fail"):
        if name not in found:
            raise ValueError(f"model printed no {name}")
    for name in ("pu_code", "pd_code"):
        if not 0 <= found[name] <= 63:
            raise ValueError(f"{name} = {found[name]} outside 0 to 63")
    if found["zq_fail"] not in (0, 1):
        raise ValueError(f"zq_fail = {found['zq_fail']}")
    return found
