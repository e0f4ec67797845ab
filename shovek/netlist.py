"""SPICE netlists of lvt transistors: device lines, subcircuits and the hierarchy flattened from a top cell.

Every line of a file must lie inside a .subckt. A cell is read either on its own, as the layout builder
draws it (transistors only), or flattened, where each instance of another subcircuit is replaced by that
subcircuit's devices, named by their instance path (XX.XMRa_1) on nets of the top level (xx.sa inside XX).
"""

import dataclasses
import re
from pathlib import Path

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
KINDS = {model: kind for kind, model in MODELS.items()}
SCALES = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}
PARAMETERS = ("w", "l", "nf", "m", "mult")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    """One transistor line; w and nf already count its m and mult copies, and copies keeps their number."""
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
    copies: int = 1

    @property
    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    body: list
    path: Path
    devices: list = dataclasses.field(default_factory=list)


def length(text, key, where):
    """A length in um: a plain number is in um, a u or n suffix is read as such, and a plain value under 1e-3 is in metres."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(um|u|nm|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: {key}={text} is not a length")
    value = float(match[1]) * SCALES[match[2] or ""]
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


def device(words, where, number):
    """The transistor of one line's words: name, drain, gate, source, bulk, model and w, l, nf, m, mult."""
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
        raise NetlistError(f"{where}: {words[0]} uses {nodes[4]}; only {' and '.join(MODELS.values())} can be drawn")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {words[0]} has no {key}=")
    unknown = set(values) - set(PARAMETERS)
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

    # m copies are drawn as more fingers of the same width
    return Device(words[0], drain, gate, source, bulk, KINDS[model], length(values["w"], "w", where) * copies,
                  length(values["l"], "l", where), counts["nf"] * copies, number, copies)


def subcircuits(path, text=None):
    """Every .subckt of a file, or of text that path only names, by its name in lower case."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        text = path.read_text()
    found, current = {}, None
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 3:
                raise NetlistError(f"{where}: a .subckt needs a name and ports, outside any other")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: a .subckt line needs a name and ports, without parameters")
            if words[1].lower() in found:
                raise NetlistError(f"{where}: a second .subckt {words[1]}")
            current = Subcircuit(words[1], [word.lower() for word in words[2:]], [], path)
            found[words[1].lower()] = current
        elif current is None:
            raise NetlistError(f"{where}: '{line[:60]}' lies outside any .subckt")
        elif head == ".ends":
            current = None
        else:
            current.body.append((number, words))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no .subckt")
    return found


def instances(cell, cells):
    """The subcircuits that a cell's body instantiates, by name."""
    return [words[-1].lower() for _, words in cell.body if words[0][:1] in "xX" and words[-1].lower() in cells]


def choose(path, cells, name=None):
    """The subcircuit called name, or when name is None the one top cell of the file."""
    if name is not None:
        if name.lower() not in cells:
            raise NetlistError(f"{path}: no .subckt {name}; it holds {', '.join(cell.name for cell in cells.values())}")
        return cells[name.lower()]
    used = {inner for cell in cells.values() for inner in instances(cell, cells)}
    tops = [cell for key, cell in cells.items() if key not in used]
    if len(tops) != 1:
        raise NetlistError(f"{path} holds the top cells {', '.join(cell.name for cell in tops)}; name one")
    return tops[0]


def top_cell(path, name=None, text=None):
    """The subcircuit called name, or the one top cell of the file."""
    return choose(path, subcircuits(path, text), name)


def read(path, name=None, text=None):
    """One subcircuit of transistors, as the layout builder draws it: the one called name, or the first."""
    cells = subcircuits(path, text)
    chosen = choose(path, cells, name) if name else next(iter(cells.values()))
    for number, words in chosen.body:
        where = f"{chosen.path}:{number}"
        if words[0][0].lower() not in "xm":
            raise NetlistError(f"{where}: only lvt transistors can be drawn, not '{' '.join(words)[:60]}'")
        chosen.devices.append(device(words, where, number))
    if not chosen.devices:
        raise NetlistError(f"{path}: .subckt {chosen.name} holds no transistor")
    names = [one.name.lower() for one in chosen.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: .subckt {chosen.name} names a device twice")
    return chosen


def flatten(path, top=None, text=None):
    """Ports and transistors of the top cell, with its instances' devices and inner nets named from the top.

    The top cell is the one called top, or when top is None the one cell of the file that no other instantiates.
    """
    cells = subcircuits(path, text)
    cell = choose(path, cells, top)
    devices = expand(path, cells, cell.name.lower(), "", "", {}, ())
    if not devices:
        raise NetlistError(f"{path}: .subckt {cell.name} holds no transistor")
    names = [one.name.lower() for one in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: .subckt {cell.name} names a device twice")
    return cell.ports, devices


def expand(path, cells, name, prefix, node_prefix, wiring, above):
    def net(node):
        return wiring.get(node, node_prefix + node)

    if name in above:
        raise NetlistError(f"{path}: .subckt {name} instantiates itself through {' and '.join(above)}")
    devices = []
    for number, words in cells[name].body:
        where = f"{path}:{number}"
        positional = [word for word in words if "=" not in word]
        inner = positional[-1].lower()
        if words[0][:1] in "xX" and inner in cells:
            if len(positional) < len(words):
                raise NetlistError(f"{where}: {words[0]} passes parameters to {inner}, which can't be flattened")
            ports, nets = cells[inner].ports, [net(word.lower()) for word in positional[1:-1]]
            if len(nets) != len(ports):
                raise NetlistError(f"{where}: {words[0]} has {len(nets)} nets for the {len(ports)} ports of {inner}")
            devices += expand(path, cells, inner, f"{prefix}{words[0]}.", f"{node_prefix}{words[0].lower()}.",
                              dict(zip(ports, nets)), above + (name,))
            continue
        if words[0][0].lower() not in "xm":
            raise NetlistError(f"{where}: only lvt transistors and subcircuit instances can be flattened, "
                               f"not '{' '.join(words)[:60]}'")
        if words[0][:1] in "xX" and inner not in KINDS and len(positional) > 1:
            raise NetlistError(f"{where}: {words[0]} instantiates {positional[-1]}, which is neither a .subckt of "
                               "the file nor an lvt transistor")
        found = device(words, where, number)
        devices.append(dataclasses.replace(found, name=prefix + found.name, drain=net(found.drain),
                                           gate=net(found.gate), source=net(found.source), bulk=net(found.bulk)))
    return devices
