"""Operating-point tables of the proof cells at the corners that bound the margins.

Each cell is biased as in the sweep bench (pin current IB2/4, inputs on the
cell's own vcm line, outputs at half the supply) and every device's current,
gate drive and drain-source voltage is read back. A series chain (one strip
with several gates on one net) is judged as one device across its ends,
because its inner nodes sit inside the composite channel by design.
"""

import re
from pathlib import Path

from shovek import spice
from shovek.layout.spice_reader import read as read_subcircuit
from shovek.render import CELL_DIR

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5
HARNESS = """\
vdd vdd 0 {vdd}
ibias vdd ibias 1.25n
xdut vdd 0 ibias vcm vcm outp outn vcm CELL
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
"""
PORT_NODES = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "inp": "vcm", "inn": "vcm",
              "outp": "outp", "outn": "outn", "vcm": "vcm"}
# ports that the harness drives from a source, so no table judges them as nodes of the cell
HELD_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn")


def parse(path):
    """Ports and devices of the one subcircuit in a netlist file."""
    subcircuit = read_subcircuit(path)
    return subcircuit.ports, subcircuit.devices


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


def harness(cell, vid=0.0):
    """The bench around a cell and the bench node of each port; a nonzero vid splits the inputs about vcm."""
    if not vid:
        return HARNESS.replace("CELL", cell), PORT_NODES
    text = HARNESS.replace("ibias vcm vcm outp", "ibias inp inn outp").replace("CELL", cell)
    text += f"vinp inp vcm {vid / 2:.6g}\nvinn inn vcm {-vid / 2:.6g}\n"
    return text, dict(PORT_NODES, inp="inp", inn="inn")


def deck(cell, corner_name, netlist, vid=0.0):
    _, devices = parse(netlist)
    probes = " ".join(f"@m.xdut.{d.name.lower()}.msky130_fd_pr__{d.kind}_01v8_lvt[id]" for d in devices)
    nodes = sorted({n for d in devices for n in (d.drain, d.gate, d.source)} - set(PORT_NODES))
    bench, _ = harness(cell, vid)
    lines = [bench, ".control", "op"]
    lines += [f"print v({node})" for node in ("ibias", "vcm", "outp", "outn") + (("inp", "inn") if vid else ())]
    lines += [f"print v(xdut.{node})" for node in nodes]
    lines += [f"print {probe}" for probe in probes.split()]
    lines += [".endc", ".end"]
    return spice.compose(f"operating point of {cell} at {corner_name}", "\n".join(lines), corner_name,
                         includes=[netlist])


def operating_point(cell, corner_name, netlist=None, vid=0.0):
    netlist = Path(netlist or CELL_DIR / f"{cell}.spice")
    ports, devices = parse(netlist)
    output = spice.run(deck(cell, corner_name, netlist, vid))
    _, port_nodes = harness(cell, vid)

    voltages = {"vdd": 1.0, "0": 0.0}
    currents = {}
    for line in output.splitlines():
        match = re.match(r"^v\((?:xdut\.)?([\w.]+)\)\s*=\s*(\S+)", line.strip())
        if match:
            voltages[match.group(1)] = float(match.group(2))
            continue
        match = re.match(r"^@m\.xdut\.(\w+)\.msky130\S*\[id\]\s*=\s*(\S+)", line.strip())
        if match:
            currents[match.group(1)] = abs(float(match.group(2)))

    for port in ports:
        if port_nodes.get(port) in voltages:
            voltages[port] = voltages[port_nodes[port]]

    missing = [d.name for d in devices if d.name.lower() not in currents]
    missing += [n for d in devices for n in (d.drain, d.gate, d.source) if n not in voltages]
    if missing:
        raise spice.SpiceError("operating point lacks " + ", ".join(sorted(set(missing))))
    return ports, devices, voltages, currents


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def judge(ports, devices, voltages, currents, temp):
    """One row for each device or chain, with its drive, span and margin over 4 UT."""
    ut = thermal_voltage(temp)
    table = []
    for group in chains(devices, ports):
        first, last = group[0], group[-1]
        sign = 1 if first.kind == "nfet" else -1
        drive = sign * (voltages[first.gate] - voltages[last.source])
        span = sign * (voltages[first.drain] - voltages[last.source])
        names = [d.name[1:] if d.name[:1] in "xX" else d.name for d in (first, last)]
        name = names[0] if len(group) == 1 else f"{names[0]} to {names[1]}"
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
    ports, devices, voltages, currents = operating_point(cell, corner_name, netlist)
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

    cells = ["sinh_gm", "tanh_gm"]
    parser = argparse.ArgumentParser(prog="shovek optable", description="write operating-point tables")
    parser.add_argument("cells", nargs="*", default=cells, metavar="CELL",
                        help=f"a proof cell ({' or '.join(cells)}; default both)")
    parser.add_argument("--out", default=str(ROOT / "build" / "doc"),
                        help="folder for op_CELL.md (default build/doc; make optable writes doc/)")
    args = parser.parse_args(argv)

    from shovek.cells import CELLS

    for cell in args.cells:
        if cell not in CELLS:
            print(f"shovek optable: unknown cell {cell}; the cells are {', '.join(sorted(CELLS))}", file=sys.stderr)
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
