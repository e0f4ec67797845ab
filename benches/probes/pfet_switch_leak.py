"""Probe: off current of the VGA's pfet supply switches and the gain error that each causes, at codes 0 and 4.

A supply switch is a pfet from vdd, gated by a line of the gain-code decoder, whose drain feeds the sources of
switched supply pfets, and its state at a code is read from its gate voltage in an operating point. The gain
error is the gain of the committed netlist minus that of a copy in which the off switch is replaced by a 0 V
tie from its drain to the drain of the supply pfets it feeds, so that those carry nothing. A floating drain
would instead settle where junction leakage and ngspice's gmin balance, which at tt_27 are of the order of the
off current itself.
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
    name: str
    gate: str
    drain: str
    cell: str
    local: str
    supply_drain: str

    @property
    def key(self):
        return re.sub(r"\W", "_", self.name.lower())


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


def switches(netlist, top="vga"):
    """Every pfet supply switch of the netlist, in netlist order."""
    cells = subcircuits(netlist)
    _, devices = netlists.flatten(netlist, top)
    instance, lines = decoder(cells, top)
    sources = {device.source for device in devices if device.kind == "pfet"}
    found = []
    for device in devices:
        if device.kind != "pfet" or device.gate not in lines or device.source != "vdd":
            continue
        if device.name.lower().startswith(instance + "."):
            continue
        if device.drain not in sources:
            raise ProbeError(f"{device.name} is gated by the code line {device.gate} but feeds no pfet source")
        cell, local = instance_path(cells, device.name, top)
        found.append(Switch(device.name, device.gate, device.drain, cell, local,
                            local_supply_drain(cells, cell, local)))
    if not found:
        raise ProbeError(f"{netlist} has no pfet supply switch")
    return found


def copy_netlist(cells, removed, suffix):
    """Every cell renamed with a suffix, with the removed switches tied out."""
    ties = {(switch.cell, switch.local.lower()): switch for switch in removed}
    lines = []
    for cell, (ports, body) in cells.items():
        lines.append(f".subckt {cell}{suffix} {' '.join(ports)}")
        for _, words in body:
            switch = ties.pop((cell, words[0].lower()), None)
            if switch:
                lines.append(f"V{words[0]} {words[1]} {switch.supply_drain} 0")
            elif words[0][0] in "xX" and words[-1].lower() in cells:
                lines.append(" ".join(words[:-1] + [words[-1].lower() + suffix]))
            else:
                lines.append(" ".join(words))
        lines.append(f".ends {cell}{suffix}")
    if ties:
        raise ProbeError("no line for " + ", ".join(switch.name for switch in ties.values()))
    return "\n".join(lines) + "\n"


# Decks

def probe_name(switch):
    return f"@m.x1.{switch.name.lower()}.{MODEL}[id]"


def deck(corner, code, netlist, cell="vga", found=(), gain=True, reltol=None):
    """The unity bench's circuit at a code: the switches' gate and drain voltages and drain currents in an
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
        lines += [f"print {kind}_{switch.key}" for kind in ("gate", "drain", "id")]
    if gain:
        lines += ["ac lin 1 100 100", "let gain = -20 * log10(1 / real(vout#branch))", "print gain"]
    lines.append(".endc")
    return spice.compose(f"vga pfet supply switches at {corner}, code {code}", "\n".join(lines), corner,
                         [netlist], vdd)


# Measurement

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
    names = [f"{kind}_{switch.key}" for switch in found for kind in ("gate", "drain", "id")] + ["gain"]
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
