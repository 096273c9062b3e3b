#!/usr/bin/env python3
# ==============================================================================
# vref_taps.py: reduced Vref ladder against the full ladder at DC
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import spice       # noqa: E402

CODES = (0, 9, 18, 27, 36, 45, 54, 63)
TRIMS = (0, 2, 4, 6, 9, 11, 13, 15)
TAP_LIMIT = 0.1e-3             # a tenth of the lane's eye-height comparison


def cases():
    """DQ codes and DQS trims from end to end of each selector, in pairs. One
    deck of all 64 full ladders found no operating point in 5 minutes."""
    return list(zip(CODES, TRIMS))


def code_nets(code, trim):
    return (["high" if (code >> bit) & 1 else "low" for bit in range(6)]
            + ["high" if (trim >> bit) & 1 else "low" for bit in range(4)])


def check_deck(corner, pairs):
    lines = spice.opening(corner, "* vref_taps against vref_ladder at DC", ["cells/vref_taps.spice"])
    lines += [
        "* supplies and code levels",
        f"Vvddq vddq 0 {corner['vddq']}",
        f"Ven en 0 {corner['vdd']}",
        "Vlow low 0 0",
        f"Vhigh high 0 {corner['vdd']}",
        "",
        "* ladders",
    ]
    for index, (code, trim) in enumerate(pairs):
        nets = " ".join(code_nets(code, trim))
        lines += [f"Xfull{index} {nets} en full{index} full_dqs{index} vddq 0 vref_ladder",
                  f"Xtaps{index} {nets} en taps{index} taps_dqs{index} vddq 0 vref_taps"
                  f" code={code} trim={trim} temp={corner['temp']:g}"]
    probes = [f"v({kind}{index})" for index in range(len(pairs))
              for kind in ("full", "taps", "full_dqs", "taps_dqs")]
    lines += [
        "",
        ".option " + "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
        ".control",
        "op",
        "print " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tap_errors(found, pairs):
    """Reduced less full tap voltage of each pair, DQ and DQS, in volts."""
    errors = []
    for index, (code, trim) in enumerate(pairs):
        try:
            dq = found[f"v(taps{index})"] - found[f"v(full{index})"]
            dqs = found[f"v(taps_dqs{index})"] - found[f"v(full_dqs{index})"]
        except KeyError as missing:
            raise spice.SpiceError(f"no {missing} in the operating point") from None
        errors.append((code, trim, dq, dqs))
    return errors


def printed_voltages(log):
    """Node voltages that a print line of the operating point gives."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().startswith("v("):
            try:
                found[name.strip().lower()] = float(value)
            except ValueError:
                raise spice.SpiceError(f"garbled voltage {line!r}") from None
    return found


def worst_taps(errors):
    """The pairs with the largest DQ and the largest DQS error, signs kept."""
    if not errors:
        raise spice.SpiceError("no tap pairs to compare")
    if not all(math.isfinite(entry[2]) and math.isfinite(entry[3]) for entry in errors):
        raise spice.SpiceError("a tap voltage is not a number")
    return max(errors, key=lambda entry: abs(entry[2])), max(errors, key=lambda entry: abs(entry[3]))


def main():
    corner = spice.corner()
    pairs = cases()
    log = spice.run(check_deck(corner, pairs), corner["dir"] / "vref_taps", "vref_taps")
    dq, dqs = worst_taps(tap_errors(printed_voltages(log), pairs))
    print(f"vref_error_max_mv = {1e3 * dq[2]:.6g}")
    print(f"vref_error_code = {dq[0]}")
    print(f"vref_dqs_error_max_mv = {1e3 * dqs[3]:.6g}")
    print(f"vref_dqs_error_trim = {dqs[1]}")
    if max(abs(dq[2]), abs(dqs[3])) > TAP_LIMIT:
        print(f"vref_taps: a tap is more than {1e3 * TAP_LIMIT:g} mV from vref_ladder's", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as failure:
        print(f"vref_taps failed: {failure}", file=sys.stderr)
        sys.exit(1)
