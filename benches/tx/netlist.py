#!/usr/bin/env python3
# ==============================================================================
# netlist.py: Yosys gate netlist to a kit-cell SPICE subcircuit
# ==============================================================================

import json
import os
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_pins(path):
    """Pin order of every subcircuit in the kit's standard-cell SPICE file."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        fields = line.split()
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            fields += lines[following][1:].split()
            following += 1
        pins[fields[1]] = fields[2:]
    return pins


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(design, top, kit):
    module = design["modules"][top]

    # scalar port names, in declaration order
    names = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            scalar = port if len(bits) == 1 else f"{port}_{index}"
            if isinstance(bit, str):
                raise ValueError(f"port {scalar} is tied to constant {bit}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {scalar} share one net")
            names[bit] = scalar
            ports.append(scalar)

    def net(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit} left in the netlist; map it to a tie cell")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            raise ValueError(f"{instance}: {kind} has no subcircuit in the kit SPICE")
        pins = kit[kind]
        signal = {pin: bits for pin, bits in cell["connections"].items()}
        missing = set(signal) - set(pins)
        if missing:
            raise ValueError(f"{instance}: pins {sorted(missing)} not on {kind}")
        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in signal:
                nodes.append(net(signal[pin][0]))
            else:
                raise ValueError(f"{instance}: pin {pin} of {kind} is unconnected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: netlist.py DESIGN.json TOP OUT.spice")
    source, top, target = sys.argv[1:]
    kit = kit_pins(Path(os.environ["PDK_ROOT"])
                   / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    design = json.loads(Path(source).read_text())
    try:
        text = convert(design, top, kit)
    except ValueError as error:
        sys.exit(f"netlist.py: {error}")
    banner = "* " + "=" * 78
    header = f"{banner}\n* {Path(target).name}: {top} on sg13g2 cells, generated\n{banner}\n\n"
    Path(target).write_text(header + text)


if __name__ == "__main__":
    main()
