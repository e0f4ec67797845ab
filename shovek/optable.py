"""Operating points of a cell in its harness, and the operating-point tables of the proof cells.

A harness holds every port of a cell at a voltage, feeds it a current or ties it to another port. The proof
cells are biased as in the sweep bench (pin current IB2/4, inputs on the cell's own vcm line, outputs at half
the supply) and the VGA as in its benches, and any other cell takes its holds from its caller. Every device's
current, gate drive and drain-source voltage is read back. A series chain (one strip with several gates on one
net) is judged as one device across its ends, because its inner nodes sit inside the composite channel by design.
"""

import dataclasses
import re
from pathlib import Path

from shovek import spice
from shovek.netlist import MODELS, flatten
from shovek.paths import BUILD, CELL_DIR, TEMPLATES

BOLTZMANN_OVER_Q = 8.617333e-5
INSTANCE = "xdut"
PROOF_CELLS = ("sinh_gm", "tanh_gm")
PROOF_PORTS = ["vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "vcm"]
VGA_PORTS = ["vdd", "vss", "iref", "g0", "g1", "g2", "g3", "in", "out"]
# the VGA's benches feed iref from 4 nA and run at the unity code unless told otherwise
VGA_IREF_NA = 4
VGA_CODE = 4
VGA_STEP_NA = 0.4
SMALL_VOLTAGE = 4e-3
CURRENT_STEP = 0.1
HOLD_SUFFIX = ".hold.toml"


class HarnessError(ValueError):
    pass


@dataclasses.dataclass
class Point:
    """The bench node of each port and the sources around the cell, for one operating point."""
    nodes: dict
    sources: list


@dataclasses.dataclass
class Harness:
    cell: str
    quiet: Point
    moved: Point
    held: tuple
    description: str


def proof_harness(cell, vid=SMALL_VOLTAGE):
    """The sweep bench's harness; the moved point splits the inputs about vcm by vid."""
    nodes = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "inp": "vcm", "inn": "vcm",
             "outp": "outp", "outn": "outn", "vcm": "vcm"}
    sources = ["vdd vdd 0 {vdd}", "ibias vdd ibias 1.25n", "voutp outp 0 {vdd/2}", "voutn outn 0 {vdd/2}"]
    moved = Point(dict(nodes, inp="inp", inn="inn"),
                  sources + [f"vinp inp vcm {vid / 2:.6g}", f"vinn inn vcm {-vid / 2:.6g}"])
    return Harness(cell, Point(nodes, sources), moved, ("vdd", "vss", "inp", "inn", "outp", "outn"),
                   "pin current 1.25 nA, inputs on vcm, outputs at half the supply")


def vga_harness(code=VGA_CODE, cell="vga"):
    """The benches' harness of the VGA at a gain code; the moved point pushes a small current into in."""
    if not 0 <= code <= 15:
        raise HarnessError(f"code {code} is outside 0 to 15")
    nodes = {port: port for port in VGA_PORTS} | {"vss": "0"}
    bits = [f"vg{bit} g{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(4)]
    sources = ["vdd vdd 0 {vdd}", f"iiref vdd iref {VGA_IREF_NA:g}n", *bits, "vout out 0 {vdd/2}"]
    return Harness(cell, Point(nodes, sources + ["iin 0 in dc 0"]),
                   Point(nodes, sources + [f"iin 0 in dc {VGA_STEP_NA:g}n"]),
                   ("vdd", "vss", "g0", "g1", "g2", "g3", "out"),
                   f"{VGA_IREF_NA:g} nA into iref, code {code}, no current into in and {VGA_STEP_NA:g} nA for the "
                   "signal split, out at half the supply")


def held_harness(cell, ports, holds):
    """A harness from a voltage or a current (A, into the port) for every port, with a step on the signal port.

    The step is in volts on a held port (4 mV when not given) and in amperes on a fed one (a tenth of its
    current when not given).
    """
    voltages, currents, signal, step = holds.voltages, holds.currents, holds.signal, holds.step
    for port in list(voltages) + list(currents):
        if port not in ports:
            raise HarnessError(f"{cell} has no port {port}; its ports are {' '.join(ports)}")
    both = sorted(set(voltages) & set(currents))
    if both:
        raise HarnessError(f"port {both[0]} of {cell} is both held and fed")
    for port in ports:
        if port not in voltages and port not in currents:
            raise HarnessError(f"port {port} of {cell} is neither held at a voltage nor fed a current")
    if signal is None:
        raise HarnessError(f"no signal port of {cell} is named for the signal and bias split")
    if signal not in ports:
        raise HarnessError(f"{cell} has no port {signal} for the signal; its ports are {' '.join(ports)}")

    def lines(port_step):
        found = []
        for port in ports:
            extra = port_step if port == signal else 0.0
            if port in voltages:
                found.append(f"vh_{port} {port} 0 {voltages[port] + extra:.9g}")
            else:
                found.append(f"ih_{port} 0 {port} {currents[port] + extra:.9g}")
        return found

    if step is None:
        step = SMALL_VOLTAGE if signal in voltages else CURRENT_STEP * currents[signal]
    if not step:
        raise HarnessError(f"the signal port {signal} of {cell} carries no current, so its step must be given")
    nodes = {port: port for port in ports}
    held = tuple(port for port in ports if port in voltages)
    text = [f"{port} at {voltages[port]:g} V" if port in voltages else f"{currents[port] * 1e9:g} nA into {port}"
            for port in ports]
    stepped = f"{step * 1e3:g} mV" if signal in voltages else f"{step * 1e9:g} nA"
    return Harness(cell, Point(nodes, lines(0.0)), Point(nodes, lines(step)), held,
                   ", ".join(text) + f", {signal} stepped by {stepped}")


def builtin_harness(cell, code=None):
    """The harness of a cell that carries its own: the proof cells and the VGA."""
    if cell in PROOF_CELLS:
        if code is not None:
            raise HarnessError(f"{cell} has no gain code")
        return proof_harness(cell)
    if cell == "vga":
        return vga_harness(VGA_CODE if code is None else code)
    return None


def quantity(value, unit, port):
    """A port's voltage (unit v) or current (unit a) from a number or a text with a SPICE suffix (500m, 2n, 2e-9)."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    found = None if isinstance(value, bool) else spice.suffixed(value, unit)
    if found is None:
        name = "voltage" if unit == "v" else "current"
        raise HarnessError(f"{port}: '{value}' is not a {name} (for example {'0.5 or 500m' if unit == 'v' else '2n or 2e-9'})")
    return found


@dataclasses.dataclass
class Holds:
    """What the caller gives a cell's ports: voltages, currents into them, and the port stepped for the split."""
    voltages: dict = dataclasses.field(default_factory=dict)
    currents: dict = dataclasses.field(default_factory=dict)
    signal: str = None
    step: float = None

    def __bool__(self):
        return bool(self.voltages or self.currents or self.signal)

    def hold(self, port, value):
        self.currents.pop(port, None)
        self.voltages[port] = quantity(value, "v", port)

    def feed(self, port, value):
        self.voltages.pop(port, None)
        self.currents[port] = quantity(value, "a", port)

    def stepped(self, port, value=None):
        self.signal = port
        self.step = None if value is None else quantity(value, "v" if port in self.voltages else "a", port)


def read_holds(path):
    """The holds of a hold file: signal = PORT, an optional step, and the tables hold (volts) and bias (amperes)."""
    path = Path(path)
    table = spice.read_toml(path, HarnessError, "hold file")
    unknown = sorted(set(table) - {"signal", "step", "hold", "bias"})
    if unknown:
        raise HarnessError(f"{path}: unknown key {unknown[0]}; a hold file has signal, step, [hold] and [bias]")
    holds = Holds()
    try:
        for key, action in (("hold", holds.hold), ("bias", holds.feed)):
            entries = table.get(key, {})
            if not isinstance(entries, dict):
                raise HarnessError(f"[{key}] must be a table of port = value")
            for port, value in entries.items():
                if port.lower() in holds.voltages or port.lower() in holds.currents:
                    raise HarnessError(f"port {port} is both held and fed")
                action(port.lower(), value)
        if "signal" in table:
            if not isinstance(table["signal"], str):
                raise HarnessError("signal must name a port")
            holds.stepped(table["signal"].lower(), table.get("step"))
        elif "step" in table:
            raise HarnessError("a step needs a signal port")
    except HarnessError as error:
        raise HarnessError(f"{path}: {error}") from error
    return holds


def side_file(netlist):
    """The hold file that sits next to a netlist (mirror.hold.toml for mirror.spice)."""
    return Path(netlist).with_suffix(HOLD_SUFFIX)


def parse(path, top=None):
    """Ports and devices of the top cell of a netlist file, flattened."""
    return flatten(path, top)


def chains(devices, ports):
    """Group devices into series chains joined by private inner nodes."""
    terminals = {}
    for device in devices:
        for node in (device.drain, device.source):
            terminals.setdefault(node, []).append(device)

    def inner(node):
        if node in ports or len(terminals[node]) != 2:
            return False
        upper, lower = terminals[node]
        same = (upper.gate, upper.w, upper.nf, upper.kind) == (lower.gate, lower.w, lower.nf, lower.kind)
        return same and not any(node in (d.gate, d.bulk) for d in devices)

    groups, seen = [], set()
    for device in devices:
        if device.name in seen or inner(device.drain):
            continue
        group = [device]
        while inner(group[-1].source):
            following = [d for d in terminals[group[-1].source] if d is not group[-1]][0]
            group.append(following)
        seen.update(d.name for d in group)
        groups.append(group)
    return groups


def bench(harness, ports, moved=False):
    point = harness.moved if moved else harness.quiet
    missing = [port for port in ports if port not in point.nodes]
    if missing:
        raise HarnessError(f"the harness of {harness.cell} holds no port {missing[0]}")
    extra = sorted(set(point.nodes) - set(ports))
    if extra:
        raise HarnessError(f"{harness.cell} has no port {extra[0]}, which its harness holds")
    instance = f"{INSTANCE} {' '.join(point.nodes[port] for port in ports)} {harness.cell}"
    return "\n".join(point.sources + [instance]) + "\n"


def probe(device, quantity="id"):
    return f"@m.{INSTANCE}.{device.name.lower()}.m{MODELS[device.kind]}[{quantity}]"


def deck(harness, corner_name, netlist, ports, devices, moved=False):
    point = harness.moved if moved else harness.quiet
    outside = sorted({node for node in point.nodes.values() if node != "0"})
    inside = sorted({n for d in devices for n in (d.drain, d.gate, d.source)} - set(ports))
    lines = [bench(harness, ports, moved), ".control", "op"]
    lines += [f"print v({node})" for node in outside]
    lines += [f"print v({INSTANCE}.{node})" for node in inside]
    lines += [f"print {probe(device, quantity)}" for quantity in ("id", "gm") for device in devices]
    lines += [".endc", ".end"]
    return spice.compose(f"operating point of {harness.cell} at {corner_name}", "\n".join(lines), corner_name,
                         includes=[netlist])


def read_point(output, harness, ports, devices, moved=False):
    """Node voltages by port or inner net, and device currents and gm in magnitude, from a printed operating point."""
    point = harness.moved if moved else harness.quiet
    voltages = {"0": 0.0}
    currents, gms = {}, {}
    for line in output.splitlines():
        text = line.strip()
        match = re.match(rf"^v\((?:{INSTANCE}\.)?([\w.]+)\)\s*=\s*(\S+)", text)
        if match:
            voltages[match.group(1)] = float(match.group(2))
            continue
        match = re.match(rf"^@m\.{INSTANCE}\.([\w.]+)\.msky130\S*\[(id|gm)\]\s*=\s*(\S+)", text)
        if match:
            (currents if match.group(2) == "id" else gms)[match.group(1)] = abs(float(match.group(3)))

    outside = {port: voltages.get(point.nodes[port]) for port in ports}
    voltages.update({port: value for port, value in outside.items() if value is not None})
    missing = [d.name for d in devices if d.name.lower() not in currents or d.name.lower() not in gms]
    missing += [n for d in devices for n in (d.drain, d.gate, d.source) if n not in voltages]
    if missing:
        raise spice.SpiceError("operating point lacks " + ", ".join(sorted(set(missing))))
    return voltages, currents, gms


def operating_point(harness, corner_name, netlist, moved=False):
    """Ports, devices, voltages, currents and gm of the cell in its harness at a corner."""
    netlist = Path(netlist)
    ports, devices = parse(netlist, harness.cell)
    output = spice.run(deck(harness, corner_name, netlist, ports, devices, moved))
    return (ports, devices, *read_point(output, harness, ports, devices, moved))


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def label(group, paths=False):
    """A device's or chain's name in the tables: by instance path in lower case in a hierarchy (xx.xmra_1),
    else without the subcircuit call's X."""
    if paths:
        names = [device.name.lower() for device in (group[0], group[-1])]
    else:
        names = [device.name[1:] if device.name[:1] in "xX" else device.name for device in (group[0], group[-1])]
    return names[0] if len(group) == 1 else f"{names[0]} to {names[1]}"


def hierarchical(devices):
    return any("." in device.name for device in devices)


def judge(ports, devices, voltages, currents, temp):
    """One row for each device or chain, with its drive, span and margin over 4 UT."""
    ut = thermal_voltage(temp)
    paths = hierarchical(devices)
    table = []
    for group in chains(devices, ports):
        first, last = group[0], group[-1]
        sign = 1 if first.kind == "nfet" else -1
        drive = sign * (voltages[first.gate] - voltages[last.source])
        span = sign * (voltages[first.drain] - voltages[last.source])
        name = label(group, paths)
        size = " + ".join(f"{d.w / d.nf:g}/{d.l:g}" for d in group) + (f" x{first.nf}" if first.nf > 1 else "")
        table.append({
            "device": name,
            "kind": first.kind,
            "size": size,
            "id_na": currents[first.name.lower()] * 1e9,
            "drive_v": drive,
            "span_v": span,
            "margin_ut": span / ut - 4,
            "bias_pfet_low": first.kind == "pfet" and drive < 4 * ut,
        })
    return table


def smallest_margin(table):
    if not table:
        raise ValueError("empty operating-point table")
    return min(table, key=lambda row: row["margin_ut"])


def rows(cell, corner_name, netlist=None):
    netlist = netlist or CELL_DIR / f"{cell}.spice"
    ports, devices, voltages, currents, _ = operating_point(proof_harness(cell), corner_name, netlist)
    _, temp = spice.corner(corner_name)
    return judge(ports, devices, voltages, currents, temp), 4 * thermal_voltage(temp)


def markdown(cell, corners=("ss_m20", "ff_85"), netlist=None):
    lines = [f"<!-- Generated by 'python3 -m shovek.optable' from cells/{cell}.spice; do not edit -->",
             f"# Operating points of {cell}", "",
             "Each cell is biased as in the sweep bench: pin current 1.25 nA, both inputs on the cell's "
             "own vcm line, both outputs held at half the supply. VGS and VDS are given as magnitudes "
             "(VSG and VSD for a pfet). A chain is listed once, from the drain of its first device to the "
             "source of its last. The margin is VDS in units of UT above 4 UT.", ""]
    for corner_name in corners:
        table, four_ut = rows(cell, corner_name, netlist)
        lines += [f"## {corner_name} (4 UT = {four_ut * 1e3:.1f} mV)", "",
                  "| Device | Type | W/L (um) | ID (nA) | VGS (V) | VDS (V) | VDS margin (UT) |",
                  "|---|---|---|---|---|---|---|"]
        for row in table:
            flag = " (VSG under 4 UT)" if row["bias_pfet_low"] else ""
            lines.append(f"| {row['device']} | {row['kind']} | {row['size']} | {row['id_na']:.2f} | "
                         f"{row['drive_v']:.3f}{flag} | {row['span_v']:.3f} | {row['margin_ut']:.1f} |")
        lowest = smallest_margin(table)
        lines += ["", f"Smallest VDS margin at {corner_name}: {lowest['device']}, "
                      f"{lowest['margin_ut']:.1f} UT above 4 UT.", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys

    cells = list(PROOF_CELLS)
    parser = argparse.ArgumentParser(prog="shovek optable", description="write operating-point tables")
    parser.add_argument("cells", nargs="*", default=cells, metavar="CELL",
                        help=f"a proof cell ({' or '.join(cells)}; default both)")
    parser.add_argument("--out", default=str(BUILD / "doc"),
                        help="folder for op_CELL.md (default build/doc; make optable writes doc/)")
    args = parser.parse_args(argv)

    # the cells are the templates, so this module needs no sizes
    known = sorted(path.name.removesuffix(".spice.j2") for path in TEMPLATES.glob("*.spice.j2"))
    for cell in args.cells:
        if cell not in known:
            print(f"shovek optable: unknown cell {cell}; the cells are {', '.join(known)}", file=sys.stderr)
            return 1
        if cell not in cells:
            print(f"shovek optable: {cell} has no operating-point table; the harness takes the proof cells "
                  f"{' and '.join(cells)}", file=sys.stderr)
            return 1
    for cell in args.cells:
        path = Path(args.out) / f"op_{cell}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(markdown(cell))
        print(path)
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
