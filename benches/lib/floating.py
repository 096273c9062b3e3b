# ==============================================================================
# floating.py: nets of a deck with no DC path to ground
# ==============================================================================

import ast
import math
import os
import re
from pathlib import Path

import spice

# A resistor at or above this value is no DC path (Magic ties an otherwise
# isolated net to ground with 1e15 ohm).
OPEN_OHMS = 1e15

GROUND = {"0", "gnd"}

# OSDI models by type: terminals joined by DC paths, and the rest. A PSP gate
# is oxide only. The r3_cmc control terminal (the rsil body) couples through
# the body capacitance alone, and its thermal node is tied to ambient inside
# the model.
OSDI = {
    "psp103va":    {"joined": (0, 2, 3), "grounded": ()},
    "pspnqs103va": {"joined": (0, 2, 3), "grounded": ()},
    "psp103tva":   {"joined": (0, 2, 3), "grounded": (4,)},
    "r3_cmc":      {"joined": (0, 2), "grounded": (3,)},
    "mosvar":      {"joined": (1, 2), "grounded": ()},
}
BIPOLAR = {"npn", "pnp"}

# Analysis and output cards carry no net
IGNORED = {
    ".option", ".options", ".opt", ".tran", ".ac", ".dc", ".op", ".noise", ".save", ".probe", ".print",
    ".plot", ".temp", ".ic", ".nodeset", ".meas", ".measure", ".four", ".width", ".title", ".csparam",
    ".func", ".osdi", ".sens", ".tf", ".pz", ".disto", ".sp",
}


class FloatingError(spice.SpiceError):
    pass


# Logical lines of each file read, by path and stamp, for this process only
FILES = {}


# ------------------------------------------------------------------------------
# Reading files
# ------------------------------------------------------------------------------

def kit_search():
    """Folders where ngspice looks for a relative include, as the kit's
    .spiceinit sets its sourcepath."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return []
    kit = Path(root) / "ihp-sg13g2"
    return [kit / "libs.tech/ngspice/models", kit / "libs.ref/sg13g2_stdcell/spice", kit / "libs.ref/sg13g2_io/spice"]


def split(text):
    """Whitespace-separated tokens, keeping brackets and quotes whole and
    closing up spaces around '='."""
    text = re.sub(r"\s*=\s*", "=", text)
    if not any(mark in text for mark in "'\"({"):
        return text.split()
    tokens, current, depth, quote = [], [], 0, None
    for char in text:
        if quote:
            current.append(char)
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char.isspace() and depth <= 0:
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(char)
    if quote or depth:
        raise FloatingError(f"unbalanced brackets or quotes: {text[:80]}")
    if current:
        tokens.append("".join(current))
    return tokens


def logical_lines(text, origin, title):
    """(line, origin) pairs with comments dropped and continuations joined."""
    lines = []
    raw = text.splitlines()
    for number, line in enumerate(raw[1:] if title else raw, start=2 if title else 1):
        line = re.sub(r"(;|\s\$\s|//).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FloatingError(f"{origin}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + line[1:], lines[-1][1])
            continue
        lines.append((line, f"{origin}:{number}"))
    return lines


class Reader:
    """Every card of a deck, its includes and library sections expanded."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def resolve(self, name, within):
        name = name.strip("'\"")
        path = Path(os.path.expandvars(name))
        if path.is_absolute():
            candidates = [path]
        else:
            candidates = [within / path, self.folder / path] + [base / path for base in kit_search()]
        for candidate in candidates:
            if candidate.is_file():
                return candidate.resolve()
        raise FloatingError(f"include {name} not found")

    def file_lines(self, path):
        stamp = path.stat()
        key = (path, stamp.st_mtime_ns, stamp.st_size)
        if key not in FILES:
            FILES[key] = logical_lines(path.read_text(errors="replace"), str(path), False)
        return FILES[key]

    def cards(self, lines, within, section=None, source="the deck"):
        """Cards of lines, taking only library section if given. A library
        definition met outside the section asked for is skipped."""
        found, inside, met, skipping, control = [], section is None, False, None, False
        for line, origin in lines:
            parts = line.split()
            word = parts[0].lower()
            if control:
                control = word != ".endc"
                continue
            if word == ".control":
                control = True
                continue
            if word == ".lib" and len(parts) == 2:
                if section is not None and parts[1].lower() == section and not met:
                    inside = met = True
                elif inside or section is None:
                    skipping = parts[1].lower()
                continue
            if word == ".endl":
                if skipping:
                    skipping = None
                elif section is not None:
                    inside = False
                continue
            if not inside or skipping:
                continue
            if word in (".include", ".inc"):
                if len(parts) < 2:
                    raise FloatingError(f"{origin}: include names no file")
                path = self.resolve(line.split(None, 1)[1].strip(), within)
                found += self.cards(self.file_lines(path), path.parent)
            elif word == ".lib":
                if len(parts) != 3:
                    raise FloatingError(f"{origin}: unread .lib line")
                path = self.resolve(parts[1], within)
                found += self.cards(self.file_lines(path), path.parent, parts[2].lower(), path)
            elif word == ".end":
                break
            else:
                found.append((line, origin))
        if section is not None and not met:
            raise FloatingError(f"no section {section} in {source}")
        if section is not None and inside:
            raise FloatingError(f"section {section} of {source} has no .endl")
        return found


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10,
             "floor": math.floor, "ceil": math.ceil, "abs": abs, "min": min, "max": max, "pow": math.pow,
             "pwr": lambda x, y: math.copysign(abs(x) ** y, x), "int": int, "sin": math.sin, "cos": math.cos}


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def python_expression(text):
    text = text.strip().strip("{}'\"").strip().lower()
    text = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)),
                      text)
    return text.replace("^", "**").replace("&&", " and ").replace("||", " or ")


class Scope:
    """Parameters of one instance: its own values, evaluated where the instance
    is written, over its subcircuit's defaults, over the global ones."""

    def __init__(self, outer, given, defaults, names):
        self.outer, self.given, self.defaults, self.names, self.busy = outer, given, defaults, names, set()

    def __getitem__(self, name):
        if name in FUNCTIONS:
            return FUNCTIONS[name]
        if name in self.busy:
            raise FloatingError(f"parameter {name} refers to itself")
        self.busy.add(name)
        try:
            if name in self.given:
                return self.outer.evaluate(self.given[name])
            if name in self.defaults:
                return self.evaluate(self.defaults[name])
            if self.names is not None and name in self.names.given:
                return self.names[name]
            raise FloatingError(f"parameter {name} is not defined")
        finally:
            self.busy.discard(name)

    def evaluate(self, text):
        value = number(text.strip("{}'\""))
        if value is not None:
            return value
        expression = python_expression(text)
        try:
            tree = ast.parse(expression, mode="eval")
            return eval(compile(tree, "<param>", "eval"), {"__builtins__": {}}, self)  # noqa: S307
        except FloatingError:
            raise
        except Exception as failure:
            raise FloatingError(f"cannot evaluate {text!r}: {failure}") from None


def assignments(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            name, value = token.split("=", 1)
            found[name.lower()] = value
    return found


# ------------------------------------------------------------------------------
# Deck structure
# ------------------------------------------------------------------------------

def linear(tokens):
    """True for a controlled source written with its two control nodes and a
    gain, rather than a value, poly or table form."""
    form = tokens[3].lower() if len(tokens) > 3 else ""
    return len(tokens) >= 6 and "=" not in form and not form.startswith(("value", "vol", "cur", "poly", "table"))


class Subcircuit:
    def __init__(self, name, ports, defaults, body, origin):
        self.name, self.ports, self.defaults, self.body, self.origin = name, ports, defaults, body, origin


class Deck:
    """Subcircuits, model types, global parameters and the top level of a
    deck, with every .if block resolved."""

    def __init__(self, cards):
        self.subcircuits, self.models, self.nodes = {}, {}, set(GROUND)
        self.params = Scope(None, {}, {}, None)
        self.params.outer = self.params
        for line, origin in cards:
            tokens = line.split()[:3]
            if tokens[0].lower() == ".model":
                if len(tokens) < 3:
                    raise FloatingError(f"{origin}: unread .model line")
                self.models[tokens[1].lower()] = tokens[2].split("(")[0].lower()
        body, _ = self.structure(cards, iter(range(len(cards))), None)
        self.top = self.resolve(body, "the top level")
        for subcircuit in self.subcircuits.values():
            subcircuit.body = self.resolve(subcircuit.body, f"subcircuit {subcircuit.name}")

    def structure(self, cards, positions, ending):
        """Body items up to ending: cards, and ("if", [branch, ...]) blocks."""
        body = []
        for position in positions:
            line, origin = cards[position]
            word = line.split(None, 1)[0].lower()
            if word == ".model":
                continue
            tokens = split(line)
            if word == ".params":
                tokens[0], word = ".param", ".param"
            if word == ending or (ending == ".endif" and word in (".elseif", ".else")):
                return body, word
            if word == ".subckt":
                self.define(tokens, origin, cards, positions)
            elif word == ".if":
                branches = []
                while True:
                    branch, closed = self.structure(cards, positions, ".endif")
                    branches.append(branch)
                    if closed == ".endif":
                        break
                body.append(("if", branches, origin))
            elif word in (".elseif", ".else", ".endif", ".ends"):
                raise FloatingError(f"{origin}: {word} out of place")
            else:
                body.append((tokens, origin))
        if ending is not None:
            raise FloatingError(f"no {ending} before the end of the deck")
        return body, None

    def define(self, tokens, origin, cards, positions):
        if len(tokens) < 2:
            raise FloatingError(f"{origin}: .subckt with no name")
        name = tokens[1].lower()
        heading = [token for token in tokens[2:] if token.lower() != "params:"]
        ports = [token.lower() for token in heading if "=" not in token]
        defaults = assignments(heading)
        body, _ = self.structure(cards, positions, ".ends")
        # ngspice keeps the first definition of a name and ignores the others.
        if name not in self.subcircuits:
            self.subcircuits[name] = Subcircuit(name, ports, defaults, body, origin)

    def resolve(self, body, where):
        """Body with each .if block replaced by its first branch, which every
        branch must equal in nets and DC paths."""
        flat = []
        for item in body:
            if item[0] == "if":
                branches = [self.resolve(branch, where) for branch in item[1]]
                shapes = [self.shape(branch) for branch in branches]
                if any(shape != shapes[0] for shape in shapes[1:]):
                    raise FloatingError(f"{item[2]}: the .if branches of {where} differ in nets or DC paths")
                flat += branches[0]
                continue
            tokens, origin = item
            word = tokens[0].lower()
            if word == ".model":
                continue
            if word == ".param" and where == "the top level":
                self.params.given.update(assignments(tokens[1:]))
            elif word == ".global":
                self.nodes.update(token.lower() for token in tokens[1:])
            elif word.startswith(".") and word not in IGNORED and word != ".param":
                raise FloatingError(f"{origin}: unread card {word}")
            else:
                flat.append(item)
        return flat

    def shape(self, body):
        """What a body joins and touches, with every resistor taken as a path."""
        found = set()
        for tokens, origin in body:
            word = tokens[0].lower()
            if word.startswith("."):
                found.add(tuple(token.lower() for token in tokens) if word != ".param" else (word,))
            elif word[0] == "x":
                found.add(("x",) + tuple(token.lower() for token in tokens[1:] if "=" not in token))
            else:
                groups, touched = self.element(tokens, origin, None)
                found.add((frozenset(frozenset(group) for group in groups), frozenset(touched)))
        return found

    # --------------------------------------------------------------------------
    # One element
    # --------------------------------------------------------------------------

    def nodes_before_model(self, tokens, origin, kinds):
        for index, token in enumerate(tokens[1:], start=1):
            if token.lower() in self.models and self.models[token.lower()] in kinds:
                return [node.lower() for node in tokens[1:index]], self.models[token.lower()]
        raise FloatingError(f"{origin}: {tokens[0]} has no model of a known type")

    def element(self, tokens, origin, scope):
        """Groups of local nodes joined by DC paths, and every node touched.
        With no scope a resistor counts as a path whatever its value."""
        name = tokens[0].lower()
        kind = name[0]

        def nodes(count):
            if len(tokens) < count + 1:
                raise FloatingError(f"{origin}: {tokens[0]} needs {count} nodes")
            return [node.lower() for node in tokens[1:count + 1]]

        if kind == "r":
            ends = nodes(2)
            if scope is None or self.resistance(tokens, origin, scope) < OPEN_OHMS:
                return [ends], ends
            return [], ends
        if kind in "lvd":
            ends = nodes(2)
            return [ends], ends
        if kind == "c":
            ends = nodes(2)
            return [], ends
        if kind == "i":
            ends = nodes(2)
            return [], ends
        if kind in "eh":
            ends = nodes(2)
            control = nodes(4)[2:] if kind == "e" and linear(tokens) else []
            return [ends], ends + control
        if kind == "g":
            ends = nodes(2)
            control = nodes(4)[2:] if linear(tokens) else []
            # A VCCS sensing its own terminals is a conductance.
            if control and sorted(control) == sorted(ends):
                return [ends], ends
            return [], ends + control
        if kind == "f":
            ends = nodes(2)
            return [], ends
        if kind == "b":
            ends = nodes(2)
            quantity = tokens[3].split("=", 1)[0].lower() if len(tokens) > 3 else ""
            if quantity == "v":
                return [ends], ends
            if quantity == "i":
                return [], ends
            raise FloatingError(f"{origin}: {tokens[0]} is neither V= nor I=")
        if kind in "to":
            ends = nodes(4)
            return [[ends[0], ends[2]], [ends[1], ends[3]]], ends
        if kind == "m":
            terminals = nodes(4)
            return [[terminals[0], terminals[2], terminals[3]]], terminals
        if kind == "q":
            terminals, _ = self.nodes_before_model(tokens, origin, BIPOLAR)
            return [terminals], terminals
        if kind in "jz":
            terminals = nodes(3)
            return [terminals], terminals
        if kind == "s":
            terminals = nodes(4)
            return [terminals[:2]], terminals
        if kind == "w":
            terminals = nodes(2)
            return [terminals], terminals
        if kind == "n":
            terminals, model = self.nodes_before_model(tokens, origin, OSDI)
            rule = OSDI[model]
            if len(terminals) <= max(rule["joined"]):
                raise FloatingError(f"{origin}: {tokens[0]} has {len(terminals)} terminals for {model}")
            joined = [terminals[index] for index in rule["joined"] if index < len(terminals)]
            grounded = [[terminals[index], "0"] for index in rule["grounded"] if index < len(terminals)]
            return [joined] + grounded, terminals
        if kind == "k":
            return [], []
        raise FloatingError(f"{origin}: element {tokens[0]} is of a kind this check does not read")

    def resistance(self, tokens, origin, scope):
        given = assignments(tokens[3:])
        for key in ("r", "resistance"):
            if key in given:
                return abs(scope.evaluate(given[key]))
        values = [token for token in tokens[3:] if "=" not in token]
        if not values or values[0].lower() in self.models:
            raise FloatingError(f"{origin}: {tokens[0]} has no value this check can read")
        return abs(scope.evaluate(values[0]))


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

class Nets:
    """Union-find over the flattened nets, with what touches each."""

    def __init__(self):
        self.parent, self.touches = {}, {}

    def find(self, net):
        self.parent.setdefault(net, net)
        root = net
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[net] != root:
            self.parent[net], net = root, self.parent[net]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            if second == "0":
                first, second = second, first
            self.parent[second] = first

    def touch(self, net, what):
        self.find(net)
        self.touches.setdefault(net, []).append(what)


def flatten(deck, body, mapping, prefix, scope, nets, depth=0):
    if depth > 50:
        raise FloatingError(f"subcircuits nested past 50 levels at {prefix}")

    def net(node):
        if node in deck.nodes:
            return "0" if node in GROUND else node
        if node in mapping:
            return mapping[node]
        return prefix + node

    local_params = {}
    for tokens, origin in body:
        if tokens[0].lower() == ".param":
            local_params.update(assignments(tokens[1:]))
    if local_params:
        scope = Scope(scope.outer, scope.given, {**scope.defaults, **local_params}, scope.names)

    for tokens, origin in body:
        name = tokens[0].lower()
        if name.startswith("."):
            continue
        if name[0] == "x":
            words = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
            if not words:
                raise FloatingError(f"{origin}: {tokens[0]} names no subcircuit")
            child = deck.subcircuits.get(words[-1].lower())
            if child is None:
                raise FloatingError(f"{origin}: unknown subcircuit {words[-1]}")
            connected = [net(node.lower()) for node in words[:-1]]
            if len(connected) != len(child.ports):
                raise FloatingError(f"{origin}: {tokens[0]} gives {len(connected)} nodes to {child.name}"
                                    f" of {len(child.ports)} ports")
            inner = Scope(scope, assignments(tokens[1:]), child.defaults, deck.params)
            flatten(deck, child.body, dict(zip(child.ports, connected)), f"{prefix}{name}.", inner, nets,
                    depth + 1)
            continue
        groups, touched = deck.element(tokens, origin, scope)
        label = f"{prefix}{name}"
        for node in touched:
            nets.touch(net(node), label)
        for group in groups:
            for other in group[1:]:
                nets.join(net(group[0]), net(other))


def floating_nets(text, folder):
    """Groups of nets with no DC path to ground in the deck text, run from
    folder, each as a list of (net, [element, ...])."""
    reader = Reader(folder)
    cards = reader.cards(logical_lines(text, "deck", True), Path(folder))
    deck = Deck(cards)
    nets = Nets()
    flatten(deck, deck.top, {}, "", Scope(deck.params, {}, {}, deck.params), nets)
    if "0" not in nets.parent:
        raise FloatingError("no element of the deck reaches ground")
    groups = {}
    for name in nets.touches:
        root = nets.find(name)
        if root != nets.find("0"):
            groups.setdefault(root, []).append(name)
    return [[(name, sorted(set(nets.touches[name]))) for name in sorted(members)]
            for members in sorted(groups.values(), key=sorted)]


def check(text, folder, name):
    """Raise FloatingError naming every net of the deck that has no DC path
    to ground."""
    groups = floating_nets(text, folder)
    if not groups:
        return
    described = []
    for group in groups:
        for net, elements in group[:4]:
            shown = ", ".join(elements[:8]) + (f" and {len(elements) - 8} more" if len(elements) > 8 else "")
            described.append(f"{net} (on {shown})")
        if len(group) > 4:
            described.append(f"{len(group) - 4} more nets joined to {group[0][0]}")
    raise FloatingError(f"{name}: no DC path to ground from " + "; ".join(described))
