"""Capacitance of one net in a SPICE subcircuit, from its capacitor lines."""

import math
import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(word):
    """A SPICE value such as 6f, 1.2e-15 or 0.1pF, in farads."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"cannot read the capacitance {word!r}")
    number, unit = float(match.group(1)), match.group(2).lower()
    scale = 1.0
    if unit:
        if unit.startswith("meg") or unit[0] not in SUFFIXES:
            raise ValueError(f"cannot read the capacitance {word!r}")
        scale = SUFFIXES[unit[0]]
    value = number * scale
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"capacitance {word!r} is not a finite non-negative value")
    return value


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise ValueError(f"subcircuit {name} is defined twice")
            inside = found = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"continuation line before any element in {name}")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines


def net_capacitance(text, subckt, net, skip=()):
    """Sum of the capacitors from net to any other net of subckt but those in skip, in farads."""
    total = 0.0
    for line in subcircuit_lines(text, subckt):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line {line!r} has no value")
        nodes = words[1:3]
        if net not in nodes:
            continue
        other = nodes[1] if nodes[0] == net else nodes[0]
        if other in skip or other == net:
            continue
        total += farads(words[3])
    return total
