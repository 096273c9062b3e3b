# ==============================================================================
# params.py: model parameter sets as plain text
# ==============================================================================
# One entry a line: a name, then one or more numbers in SI units. A '#' starts
# a comment. The C++ model reads the same format, so keep it this plain.

import math
import re
from pathlib import Path

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ParamsError(ValueError):
    pass


def _values(name, value):
    values = list(value) if isinstance(value, (list, tuple)) or hasattr(value, "tolist") else [value]
    if not values:
        raise ParamsError(f"{name}: no values")
    numbers = []
    for item in values:
        number = float(item)
        if not math.isfinite(number):
            raise ParamsError(f"{name}: {item} is not a finite number")
        numbers.append(number)
    return numbers


def write(path, entries, notes=()):
    """Write (name, value or sequence) pairs in order, with leading notes."""
    seen = set()
    lines = [f"# {note}" for note in notes]
    for name, value in entries:
        if not NAME.match(name):
            raise ParamsError(f"bad parameter name {name!r}")
        if name in seen:
            raise ParamsError(f"{name} given twice")
        seen.add(name)
        numbers = _values(name, value)
        lines.append(f"{name:<24s} " + " ".join(f"{number:.6g}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Name to list of floats. A garbled, repeated or empty entry is an error."""
    entries = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, *fields = line.split()
        if not NAME.match(name):
            raise ParamsError(f"{path}:{number}: bad parameter name {name!r}")
        if name in entries:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        if not fields:
            raise ParamsError(f"{path}:{number}: {name} has no values")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ParamsError(f"{path}:{number}: {name} has a value that is not finite")
        entries[name] = values
    if not entries:
        raise ParamsError(f"{path}: no parameters")
    return entries


def scalar(entries, name):
    """One named value; missing or a list is an error."""
    if name not in entries:
        raise ParamsError(f"parameter {name} missing")
    if len(entries[name]) != 1:
        raise ParamsError(f"parameter {name} has {len(entries[name])} values, not one")
    return entries[name][0]
