"""Probe: off current of the VGA's pfet supply switches and the gain error that each causes, at codes 0 and 4.

A supply switch is a pfet from vdd, or a series stack of pfets on one gate, gated by a line of the gain-code
decoder, whose drain feeds the sources of switched supply pfets. Its state at a code is read from its gate
voltage in an operating point, and its off current from the stack's device whose drain feeds the supply pfets.
The gain error is the gain of the committed netlist minus that of a copy in which the off switch is replaced
by a 0 V tie from its drain to the drain of the supply pfets it feeds, so that those carry nothing. A floating
drain would instead settle where junction leakage and ngspice's gmin balance, which at tt_27 are of the order
of the off current itself.
"""

import argparse
import dataclasses
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shovek import netlist as netlists, spice
from shovek.paths import CELL_DIR

CORNERS = ("ff_85", "tt_27")
CODES = (0, 4)
IREF_NA = 4
WORKERS = 2
TIMEOUT_S = 1800
# A code line more than this fraction of vdd away from both rails is at no logic level.
LEVEL_FRACTION = 0.1
MODEL = "msky130_fd_pr__pfet_01v8_lvt"


class ProbeError(RuntimeError):
    pass


@dataclasses.dataclass
class Switch:
    """One switch, named by its device or, for a stack, by the stem of its devices' names. devices runs from
    the drain that feeds the supply pfets down to vdd, and inner holds the nets between them."""
    name: str
    gate: str
    drain: str
    cell: str
    devices: tuple
    supply_drain: str
    inner: tuple = ()

    @property
    def key(self):
        return re.sub(r"\W", "_", self.name.lower())

    @property
    def local(self):
        return self.name.split(".")[-1]

    @property
    def measured(self):
        """The flattened name of the device whose drain current is read."""
        return self.name.rpartition(".")[0] + "." + self.devices[0] if "." in self.name else self.devices[0]


# Netlist

def subcircuits(path):
    """Ports and (line number, words) of the body of every .subckt, by name."""
    return {name: (cell.ports, cell.body) for name, cell in netlists.subcircuits(path).items()}


def decoder(cells, top="vga"):
    """The top cell's decoder instance, the one wired to every gain bit, and its code lines (its other nets)."""
    ports = cells[top][0]
    bits = {port for port in ports if re.fullmatch(r"g\d+", port)}
    if not bits:
        raise ProbeError(f"the top cell {top} has no gain-bit port")
    found = []
    for _, words in cells[top][1]:
        if words[0][0] in "xX" and words[-1].lower() in cells:
            nets = {word.lower() for word in words[1:-1]}
            if bits <= nets:
                found.append((words[0].lower(), nets - bits - {"vdd", "vss"}))
    if len(found) != 1:
        raise ProbeError(f"{len(found)} instances of {top} take every gain bit, where one decoder was expected")
    return found[0]


def instance_path(cells, name, top="vga"):
    """The cell that holds a flattened device and the device's own name there; each cell on the way used once."""
    *instances, local = name.split(".")
    cell = top
    for instance in instances:
        lines = [words for _, words in cells[cell][1] if words[0].lower() == instance.lower()]
        if len(lines) != 1:
            raise ProbeError(f"{cell} has {len(lines)} instances named {instance}")
        cell = lines[0][-1].lower()
        uses = sum(1 for body in cells.values() for _, words in body[1]
                   if words[0][0] in "xX" and words[-1].lower() == cell)
        if uses != 1:
            raise ProbeError(f"{cell} is used {uses} times, so a copy cannot drop a switch from one instance")
    return cell, local


def local_supply_drain(cells, cell, local):
    """The one drain of the pfets whose source is the switch's drain, inside the switch's own cell."""
    lines = {words[0].lower(): words for _, words in cells[cell][1]}
    drain = lines[local.lower()][1].lower()
    fed = [words for words in lines.values()
           if words[0][0] in "xX" and words[0].lower() != local.lower() and len(words) > 5
           and words[3].lower() == drain and "pfet" in words[5].lower()]
    drains = {words[1].lower() for words in fed}
    if len(drains) != 1:
        raise ProbeError(f"{cell}.{local} feeds pfets with {len(drains)} drains, where one was expected")
    return drains.pop()


def stem(stack):
    """The name of a series stack: its device's name, or the stem that every device's name shares before _n."""
    if len(stack) == 1:
        return stack[0].name
    parts = [re.fullmatch(r"(.+)_(\d+)", device.name) for device in stack]
    names = ", ".join(device.name for device in stack)
    if not all(parts) or len({part[1] for part in parts}) != 1 or len({part[2] for part in parts}) != len(stack):
        raise ProbeError(f"the series stack {names} shares no stem with a numbered suffix to name it by")
    return parts[0][1]


def stack_from(device, by_source, terminals):
    """The series stack that starts at a switch device on vdd, listed from vdd up: each further device takes the
    same gate on a node that joins nothing else, and the stack ends where its drain feeds other pfets."""
    stack = [device]
    while True:
        node = stack[-1].drain
        fed = [other for other in by_source.get(node, []) if other not in stack]
        if not fed:
            raise ProbeError(f"{stack[-1].name} is gated by the code line {device.gate} but feeds no pfet source")
        same = [other for other in fed if other.gate == device.gate]
        if not same:
            return stack
        if len(fed) != 1 or terminals[node] != 2:
            raise ProbeError(f"{stack[-1].name} drives {node}, which joins a pfet on its own gate {device.gate} "
                             "and other terminals, so it is neither a series stack nor a supply switch")
        stack.append(same[0])


def switches(netlist, top="vga"):
    """Every pfet supply switch of the netlist, single or stacked, in netlist order."""
    cells = subcircuits(netlist)
    _, devices = netlists.flatten(netlist, top)
    instance, lines = decoder(cells, top)
    by_source, terminals = {}, {}
    for device in devices:
        if device.kind == "pfet":
            by_source.setdefault(device.source, []).append(device)
        for node in (device.drain, device.gate, device.source):
            terminals[node] = terminals.get(node, 0) + 1

    found = []
    for device in devices:
        if device.kind != "pfet" or device.gate not in lines or device.source != "vdd":
            continue
        if device.name.lower().startswith(instance + "."):
            continue
        stack = stack_from(device, by_source, terminals)[::-1]
        places = [instance_path(cells, member.name, top) for member in stack]
        if len({cell for cell, _ in places}) != 1:
            raise ProbeError(f"the series stack {', '.join(member.name for member in stack)} spans more than one "
                             "cell, so a copy cannot tie it out")
        cell = places[0][0]
        found.append(Switch(stem(stack), device.gate, stack[0].drain, cell, tuple(local for _, local in places),
                            local_supply_drain(cells, cell, places[0][1]),
                            tuple(member.source for member in stack[:-1])))
    if not found:
        raise ProbeError(f"{netlist} has no pfet supply switch")
    return found


def copy_netlist(cells, removed, suffix):
    """Every cell renamed with a suffix, with the removed switches tied out, each stack by one tie in place of its
    device at the drain."""
    ties = {(switch.cell, local.lower()): (switch, position)
            for switch in removed for position, local in enumerate(switch.devices)}
    lines = []
    for cell, (ports, body) in cells.items():
        lines.append(f".subckt {cell}{suffix} {' '.join(ports)}")
        for _, words in body:
            switch, position = ties.pop((cell, words[0].lower()), (None, None))
            if switch and position == 0:
                lines.append(f"V{switch.local} {words[1]} {switch.supply_drain} 0")
            elif switch:
                continue
            elif words[0][0] in "xX" and words[-1].lower() in cells:
                lines.append(" ".join(words[:-1] + [words[-1].lower() + suffix]))
            else:
                lines.append(" ".join(words))
        lines.append(f".ends {cell}{suffix}")
    if ties:
        raise ProbeError("no line for " + ", ".join(sorted({switch.name for switch, _ in ties.values()})))
    return "\n".join(lines) + "\n"


# Decks

def probe_name(switch):
    return f"@m.x1.{switch.measured.lower()}.{MODEL}[id]"


def deck(corner, code, netlist, cell="vga", found=(), gain=True, reltol=None):
    """The unity bench's circuit at a code: the switches' gate, drain and inner voltages and drain currents in an
    operating point, then the gain at 100 Hz printed to 15 digits, since the errors are far below the 6 of echo."""
    _, _, vdd = spice.corners()[corner]
    lines = [f"vdd vdd 0 {vdd:g}", f"iref vdd iref {IREF_NA:g}n",
             *[f"vg{bit} g{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(4)],
             "iin 0 in dc 0 ac 1", f"vout out 0 {vdd / 2:g}", f"x1 vdd 0 iref g0 g1 g2 g3 in out {cell}"]
    if reltol:
        lines.append(f".options reltol={reltol:g}")
    lines += [".control", "set numdgt=15"]
    if found:
        lines.append("op")
    for switch in found:
        lines += [f"let gate_{switch.key} = v(x1.{switch.gate})", f"let drain_{switch.key} = v(x1.{switch.drain})",
                  f"let id_{switch.key} = {probe_name(switch)}"]
        lines += [f"let inner_{switch.key}_{i} = v(x1.{net})" for i, net in enumerate(switch.inner)]
        lines += [f"print {name}" for name in figure_names(switch)]
    if gain:
        lines += ["ac lin 1 100 100", "let gain = -20 * log10(1 / real(vout#branch))", "print gain"]
    lines.append(".endc")
    return spice.compose(f"vga pfet supply switches at {corner}, code {code}", "\n".join(lines), corner,
                         [netlist], vdd)


# Measurement

def figure_names(switch):
    return [f"{kind}_{switch.key}" for kind in ("gate", "drain", "id")] + [
        f"inner_{switch.key}_{i}" for i in range(len(switch.inner))]


def read(output, names):
    """The named figures of a run; a missing, garbled or non-finite one fails."""
    return spice.figures(output, names)


def states(values, found, vdd):
    """Each switch's state from its gate voltage: off with the gate near vdd, on near vss."""
    result = {}
    for switch in found:
        gate = values[f"gate_{switch.key}"]
        if gate >= (1 - LEVEL_FRACTION) * vdd:
            result[switch.name] = "off"
        elif gate <= LEVEL_FRACTION * vdd:
            result[switch.name] = "on"
        else:
            raise ProbeError(f"the gate of {switch.name} ({switch.gate}) sits at {gate:.3f} V, at no logic level")
    return result


def worst(items):
    """The (label, value) of greatest magnitude; the first of equals."""
    items = list(items)
    if not items:
        raise ProbeError("nothing to pick a worst from")
    best = items[0]
    for item in items[1:]:
        if abs(item[1]) > abs(best[1]):
            best = item
    return best


def operating_point(corner, code, netlist, found, reltol=None):
    """States, off currents and the gain of the committed netlist at one code and corner."""
    _, _, vdd = spice.corners()[corner]
    names = [name for switch in found for name in figure_names(switch)] + ["gain"]
    values = read(spice.run(deck(corner, code, netlist, found=found, reltol=reltol), TIMEOUT_S), names)
    state = states(values, found, vdd)
    if "off" not in state.values():
        raise ProbeError(f"no switch is off at code {code}, {corner}")
    return {"state": state, "gain": values["gain"],
            "current": {switch.name: values[f"id_{switch.key}"] for switch in found if state[switch.name] == "off"},
            "drain": {switch.name: values[f"drain_{switch.key}"] for switch in found},
            "gate": {switch.name: values[f"gate_{switch.key}"] for switch in found}}


def copy_gain(corner, code, netlist, removed, path, reltol=None):
    """The gain of a copy of the netlist without the removed switches."""
    path.write_text(copy_netlist(subcircuits(netlist), removed, "_copy"))
    return read(spice.run(deck(corner, code, path, "vga_copy", reltol=reltol), TIMEOUT_S), ["gain"])["gain"]


def measure(corners, netlist, found, folder, codes=CODES, reltol=None, workers=WORKERS):
    """Every corner and code: the committed netlist's operating point and gain, then one copy per off switch
    and one without every off switch."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(corner, code): pool.submit(operating_point, corner, code, netlist, found, reltol)
                for corner in corners for code in codes}
        results = {job: future.result() for job, future in jobs.items()}

        copies = {}
        for (corner, code), entry in results.items():
            off = [switch for switch in found if entry["state"][switch.name] == "off"]
            for label, removed in [(switch.name, [switch]) for switch in off] + [("all", off)]:
                path = Path(folder) / f"copy_{corner}_{code}_{len(copies)}.spice"
                copies[corner, code, label] = pool.submit(copy_gain, corner, code, netlist, removed, path, reltol)
        for (corner, code, label), future in copies.items():
            results[corner, code].setdefault("error", {})[label] = results[corner, code]["gain"] - future.result()
    return {corner: {code: results[corner, code] for code in codes} for corner in corners}


def table(results, found):
    codes = list(next(iter(results.values())))
    lines = ["| Corner | Switch | Gate | " + " | ".join(
                 f"Code {code} | Drain (V) | Off current (pA) | Gain error (dB)" for code in codes) + " |",
             "|---|---|---|" + "---|---|---|---|" * len(codes)]
    for corner, entries in results.items():
        for switch in found:
            cells = []
            for code in codes:
                entry = entries[code]
                cells += [entry["state"][switch.name], f"{entry['drain'][switch.name]:.3f}"]
                if entry["state"][switch.name] == "off":
                    cells += [f"{entry['current'][switch.name] * 1e12:.3g}", f"{entry['error'][switch.name]:+.2e}"]
                else:
                    cells += ["", ""]
            lines.append(f"| {corner} | {switch.name} | {switch.gate} | " + " | ".join(cells) + " |")
        together = []
        for code in codes:
            entry = entries[code]
            together += [f"{len(entry['current'])} off", "", f"{sum(entry['current'].values()) * 1e12:.3g}",
                         f"{entry['error']['all']:+.2e}"]
        lines.append(f"| {corner} | every off switch | | " + " | ".join(together) + " |")
    return "\n".join(lines)


def summary(results):
    lines = []
    for corner, entries in results.items():
        current = worst((f"{name} at code {code}", value) for code, entry in entries.items()
                        for name, value in entry["current"].items())
        error = worst((f"code {code}", entry["error"]["all"]) for code, entry in entries.items())
        gains = ", ".join(f"{entry['gain']:+.3f} dB at code {code}" for code, entry in entries.items())
        lines.append(f"{corner}: greatest off current {current[1] * 1e12:.3g} pA ({current[0]}), greatest gain "
                     f"error {error[1]:+.2e} dB ({error[0]}, every off switch), committed gain {gains}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="off current and gain error of the VGA's pfet supply switches")
    parser.add_argument("--netlist", default=str(CELL_DIR / "vga.spice"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--codes", nargs="*", type=int, default=list(CODES))
    parser.add_argument("--reltol", type=float, default=None, help="ngspice's reltol, for a check of the errors' floor")
    arguments = parser.parse_args(argv)
    if not arguments.corners or not arguments.codes:
        parser.error("at least one corner and one code are needed")
    if any(code not in range(16) for code in arguments.codes):
        parser.error("a code is 0 to 15")

    folder = Path(tempfile.mkdtemp(prefix="pfet_switch_leak_"))
    try:
        found = switches(arguments.netlist)
        results = measure(arguments.corners, arguments.netlist, found, folder, arguments.codes,
                          arguments.reltol)
        print(f"pfet supply switches of {Path(arguments.netlist).name}: off current (@m[id], from vdd into the "
              "switched supply) and the gain at 100 Hz of the committed netlist minus that of a copy without "
              "the off switch\n")
        print(table(results, found))
        print()
        print(summary(results))
    except (OSError, spice.SpiceError, netlists.NetlistError, ProbeError) as error:
        print(f"pfet switch leak: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
