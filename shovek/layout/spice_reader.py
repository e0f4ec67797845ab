"""Reads one .subckt of lvt transistors from a SPICE file, for the cell builder."""

import dataclasses
import re
from pathlib import Path

from . import layers as lay

KINDS = {model: kind for kind, model in lay.MODELS.items()}
_SCALES = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float
    nf: int
    line: int

    @property
    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    path: Path


def length(text, key, where):
    """A length in um: a plain number is in um, a u or n suffix is read as such, and a plain value under 1e-3 is in metres."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(um|u|nm|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: {key}={text} is not a length")
    value = float(match[1]) * _SCALES[match[2] or ""]
    if value <= 0:
        raise NetlistError(f"{where}: {key}={text} is not positive")
    return value * 1e6 if value < 1e-3 and not match[2] else value


def logical_lines(text):
    """(line number, text) with continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = re.sub(r"\s\$\s.*$|;.*$", "", raw).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read(path, name=None):
    """The subcircuit called name (the first one when name is None) of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found, current = {}, None
    for number, text in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 3 or any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: a .subckt line needs a name and ports, without parameters")
            current = Subcircuit(words[1], words[2:], [], path)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            found.setdefault(current.name.lower(), current)
            current = None
        elif current is None:
            continue
        elif head[0] in "xm":
            current.devices.append(_device(words, where, number))
        else:
            raise NetlistError(f"{where}: only lvt transistors can be drawn, not '{text[:60]}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no .subckt")
    chosen = found.get(name.lower()) if name else next(iter(found.values()))
    if chosen is None:
        raise NetlistError(f"{path}: no .subckt {name}; it holds {', '.join(one.name for one in found.values())}")
    if not chosen.devices:
        raise NetlistError(f"{path}: .subckt {chosen.name} holds no transistor")
    names = [device.name.lower() for device in chosen.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: .subckt {chosen.name} names a device twice")
    return chosen


def _device(words, where, number):
    nodes = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: '{word}' is no key=value")
            values[key.lower()] = value
    if len(nodes) != 5:
        raise NetlistError(f"{where}: {words[0]} needs drain gate source bulk model, found {' '.join(nodes) or 'nothing'}")
    model = nodes[4].lower()
    if model not in KINDS:
        raise NetlistError(f"{where}: {words[0]} uses {nodes[4]}; only {' and '.join(lay.MODELS.values())} can be drawn")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {words[0]} has no {key}=")
    unknown = set(values) - {"w", "l", "nf", "m", "mult"}
    if unknown:
        raise NetlistError(f"{where}: {words[0]} has parameters that the builder can't draw: {', '.join(sorted(unknown))}")
    counts = {}
    for key in ("nf", "m", "mult"):
        text = values.get(key, "1")
        if not re.fullmatch(r"\d+(\.0*)?", text) or float(text) < 1:
            raise NetlistError(f"{where}: {words[0]} has {key}={text}, which is no whole number of at least 1")
        counts[key] = int(float(text))
    copies = counts["m"] * counts["mult"]
    drain, gate, source, bulk = (node.lower() for node in nodes[:4])
    # m copies are drawn as more fingers of the same width.
    return Device(words[0], drain, gate, source, bulk, KINDS[model], length(values["w"], "w", where) * copies,
                  length(values["l"], "l", where), counts["nf"] * copies, number)
