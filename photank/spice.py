"""SPICE netlist reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")

# A ';' anywhere, or a '$' standing alone between blanks, starts an inline comment
INLINE_COMMENT = re.compile(r";|(?<!\S)\$(?!\S)")
EQUALS = re.compile(r"\s*=\s*")


class SpiceError(ValueError):
    pass


@dataclass
class Instance:
    label: str
    nodes: list
    cell: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    line: int = 0


@dataclass
class Netlist:
    path: Path | None = None
    title: str = ""
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    includes: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def split_number(text):
    """Mantissa, scale suffix and trailing unit letters of a SPICE number, or None where the text is none."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        return None
    return float(match.group(1)), match.group(2) or "", match.group(3)


def parse_number(text):
    """Value of a SPICE number; letters after the scale suffix are a unit, which SPICE ignores."""
    parts = split_number(text)
    if parts is None:
        raise SpiceError(f"'{text}' is not a number")
    mantissa, suffix, _ = parts
    return mantissa * SCALE.get(suffix, 1.0)


def logical_lines(text, title=False):
    """Cards as (first line number, text), with comments, continuations and .control blocks resolved."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        # Drop the title line, which a deck always has
        if title and number == 1:
            continue
        line = INLINE_COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue

        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue

        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return [(number, EQUALS.sub("=", line)) for number, line in lines]


def instance_card(number, line):
    """Read an instance card: nodes and cell lowercase, then parameters with their values as written."""
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        elif params:
            raise SpiceError(f"line {number}: instance {tokens[0]} has '{token}' after its parameters")
        elif token.lower() != "params:":
            positional.append(token.lower())
    if not positional:
        raise SpiceError(f"line {number}: instance {tokens[0]} names no subcircuit")
    return Instance(tokens[0], positional[:-1], positional[-1], params, number)


def read(text, title=False):
    """Subcircuits, top-level instances, other element cards, includes and globals of a netlist."""
    netlist = Netlist(title=text.splitlines()[0].strip() if title and text.strip() else "")
    current = None
    for number, line in logical_lines(text, title):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise SpiceError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise SpiceError(f"line {number}: .subckt without a name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1].lower(), ports, line=number)
            netlist.subcircuits[current.name] = current
        elif word == ".ends":
            if current is None:
                raise SpiceError(f"line {number}: .ends without .subckt")
            current = None
        elif word in (".include", ".inc"):
            netlist.includes.append(" ".join(tokens[1:]).strip("\"'"))
        elif word == ".global":
            netlist.globals.update(token.lower() for token in tokens[1:])
        elif word.startswith("."):
            continue
        elif word.startswith("x"):
            (current.instances if current else netlist.top).append(instance_card(number, line))
        else:
            (current.elements if current else netlist.elements).append((number, tokens[0]))
    if current is not None:
        raise SpiceError(f".subckt {current.name} has no .ends")
    return netlist
