"""Operating-point headroom of the VGA, found from its flattened netlist.

The translinear references are the MR devices of the cells that hold them. Below each reference's drain,
nfets in series form stacks down to vss, joined by nets that touch nothing else, and each stack is cut into
chains where its gate changes (a unit's two devices are one chain, a cascode over it another). The sinks are
the chains of every stack met going down from a drain, and the DAC groups are the chains on the DAC gate line,
gathered by the drain at the top of their stacks.
"""

import argparse
import dataclasses
import math
import re

from shovek import netlist as netlists

REFERENCE_CELLS = ("vga_x", "vga_y", "vga_y1", "vga_y2")
REFERENCE_NAME = re.compile(r"x?mr", re.IGNORECASE)
BOLTZMANN_OVER_Q = 8.617333262e-5
REFERENCE_FLAG_UT = 2
SINK_FLAG_UT = 4
GROUND = "vss"
SWITCH_FRACTION = 0.1
STEP_NA = 0.4
BENCH_PORTS = ("vdd", "vss", "iref", "g0", "g1", "g2", "g3", "in", "out")


class ProbeError(RuntimeError):
    pass


@dataclasses.dataclass
class Reference:
    cell: str
    instance: str
    drain: str
    source: str
    devices: list

    @property
    def label(self):
        return f"{self.instance} {self.drain}"


@dataclasses.dataclass
class Chain:
    """Devices on one gate in series, top first, as one run of a stack; the stack is every device in series
    from stack_drain to stack_source, whatever its gates."""
    devices: list
    stack_drain: str
    stack_source: str
    stack_shape: tuple
    position: int

    @property
    def drain(self):
        return self.devices[0].drain

    @property
    def source(self):
        return self.devices[-1].source

    @property
    def gate(self):
        return self.devices[0].gate

    @property
    def shape(self):
        return tuple((device.gate, device.w, device.l) for device in self.devices)

    @property
    def stack(self):
        return (self.stack_drain, self.stack_source, self.stack_shape)


@dataclasses.dataclass
class Group:
    """Chains at the same place of stacks of one shape between the same two nets."""
    chains: list

    @property
    def stack(self):
        return self.chains[0].stack

    @property
    def stack_drain(self):
        return self.chains[0].stack_drain

    @property
    def stack_source(self):
        return self.chains[0].stack_source

    @property
    def devices(self):
        return [device for chain in self.chains for device in chain.devices]

    def level(self, position):
        return [chain.devices[position] for chain in self.chains]

    @property
    def label(self):
        return span([self.chains[0].devices[0].name, self.chains[-1].devices[-1].name])


def span(names):
    """The first and last of a list of names, or the one name."""
    return names[0] if names[0] == names[-1] else f"{names[0]} to {names[-1]}"


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# Netlist

def read(path, top="vga"):
    """Ports, devices and the cell that holds each device, by the device's flattened name."""
    cells = netlists.subcircuits(path)
    ports, devices = netlists.flatten(path, top)
    owners = {}
    walk(cells, netlists.choose(path, cells, top).name.lower(), "", owners)
    return ports, devices, owners


def walk(cells, name, prefix, owners):
    for _, words in cells[name].body:
        inner = words[-1].lower()
        if words[0][:1] in "xX" and inner in cells:
            walk(cells, inner, f"{prefix}{words[0]}.", owners)
        else:
            owners[prefix + words[0]] = name


def references(devices, owners, cells=REFERENCE_CELLS):
    """Each reference half of the named cells: its MR devices with one drain and one source, in netlist order."""
    found = {}
    for device in devices:
        instance, _, local = device.name.rpartition(".")
        if owners.get(device.name) not in cells or not REFERENCE_NAME.match(local):
            continue
        if device.kind != "pfet":
            raise ProbeError(f"{device.name} is a reference of {owners[device.name]} but an {device.kind}")
        key = (instance, device.drain, device.source)
        if key not in found:
            found[key] = Reference(owners[device.name], instance, device.drain, device.source, [])
        found[key].devices.append(device)
    missing = [cell for cell in cells if not any(ref.cell == cell for ref in found.values())]
    if missing:
        raise ProbeError(f"no MR device in {', '.join(missing)}")
    return list(found.values())


def joining_nets(devices, ports):
    """Nets that join one device's source to another's drain, both of one kind, and touch nothing else."""
    touches = {}
    for device in devices:
        for terminal, net in device.nets.items():
            touches.setdefault(net, []).append((terminal, device))
    joins = set()
    for net, ends in touches.items():
        if net in ports or len(ends) != 2 or {terminal for terminal, _ in ends} != {"d", "s"}:
            continue
        if ends[0][1].kind == ends[1][1].kind:
            joins.add(net)
    return joins


def chains(devices, ports, kind="nfet"):
    """Every run of one kind of device, each a stack cut where the gate changes, in netlist order."""
    joins = joining_nets(devices, ports)
    own = [device for device in devices if device.kind == kind]
    by_drain = {device.drain: device for device in own if device.drain in joins}
    found = []
    for device in own:
        if device.drain in joins:
            continue
        stack = [device]
        while stack[-1].source in joins:
            stack.append(by_drain[stack[-1].source])
        shape = tuple((one.gate, one.w, one.l) for one in stack)
        runs = [[stack[0]]]
        for one in stack[1:]:
            if one.gate == runs[-1][-1].gate:
                runs[-1].append(one)
            else:
                runs.append([one])
        found += [Chain(run, stack[0].drain, stack[-1].source, shape, position) for position, run in enumerate(runs)]
    return found


def groups(found):
    """Chains gathered by their stack and their place in it, in the order of their first chain."""
    gathered = {}
    for chain in found:
        gathered.setdefault((chain.stack, chain.position), []).append(chain)
    return [Group(members) for members in gathered.values()]


def sink_groups(found, drain):
    """The groups of every stack met going down from a net to vss; none reaching vss fails."""
    below = groups(found)
    met, nets, seen = [], [drain], {drain}
    while nets:
        net = nets.pop(0)
        for group in below:
            if group.stack_drain == net and not any(group is other for other in met):
                met.append(group)
                if group.stack_source not in seen and group.stack_source != GROUND:
                    seen.add(group.stack_source)
                    nets.append(group.stack_source)
    if not any(group.stack_source == GROUND for group in met):
        raise ProbeError(f"no nfet path from {drain} to {GROUND}")
    return met


# Operating point

def is_on(device, volts):
    """An nfet conducts when its gate sits above the lower end of its channel."""
    return volts[device.gate] > min(volts[device.drain], volts[device.source])


def live_groups(met, drain, volts):
    """The groups that carry the drain's current at this operating point: reached from drain through stacks
    whose every device conducts."""
    stacks = {}
    for group in met:
        stacks.setdefault(group.stack, []).append(group)
    live, nets, seen = [], [drain], {drain}
    while nets:
        net = nets.pop(0)
        for (stack_drain, stack_source, _), members in stacks.items():
            if stack_drain != net or not all(is_on(device, volts) for group in members for device in group.devices):
                continue
            live += [group for group in members if not any(group is other for other in live)]
            if stack_source not in seen and stack_source != GROUND:
                seen.add(stack_source)
                nets.append(stack_source)
    return live


def vds(device, volts):
    return volts[device.drain] - volts[device.source]


def vsd(reference, volts):
    return volts[reference.source] - volts[reference.drain]


def under(value, ut, count):
    return value < count * ut


def least(items):
    """The (label, value) of least value; the first of equals."""
    items = list(items)
    if not items:
        raise ProbeError("nothing to pick a least from")
    found = items[0]
    for item in items[1:]:
        if item[1] < found[1]:
            found = item
    return found


# DAC groups

def dac_line(devices):
    """The net that gates the most nfets."""
    counts = {}
    for device in devices:
        if device.kind == "nfet":
            counts[device.gate] = counts.get(device.gate, 0) + 1
    if not counts:
        raise ProbeError("no nfet in the netlist")
    return max(counts, key=counts.get)


def dac_groups(devices, ports, line):
    """The chains on the line, gathered by the top drain of their stacks, the diode group (on the line) first.

    Every chain must have the diode's sizes, so that a group's units are its chains."""
    gathered = {}
    for chain in chains(devices, ports):
        if chain.gate == line:
            gathered.setdefault(chain.stack_drain, []).append(chain)
    if line not in gathered:
        raise ProbeError(f"no diode chain on {line}")
    diode = gathered.pop(line)
    found = [Group(diode)] + [Group(members) for members in gathered.values()]
    sizes = [(device.w, device.l) for device in diode[0].devices]
    for group in found:
        for chain in group.chains:
            if any(device.copies != 1 for device in chain.devices):
                raise ProbeError(f"{chain.devices[0].name} has m copies, which the unit count does not take")
            if [(device.w, device.l) for device in chain.devices] != sizes:
                raise ProbeError(f"{chain.devices[0].name}'s chain differs from the diode's units on {line}")
    return found


def copy_ratio(current, units, diode_current, diode_units):
    """A group's current per unit over the diode's; a diode without current fails."""
    if diode_current <= 0 or diode_units < 1 or units < 1:
        raise ProbeError(f"no copy ratio from {current:g} A in {units} units over {diode_current:g} A in "
                         f"{diode_units} units")
    return (current / units) / (diode_current / diode_units)


# Decks

def node(net):
    """A flattened net of the cell as the deck names it, through the instance x1."""
    if net == GROUND:
        return "0"
    return net if net in BENCH_PORTS else f"x1.{net}"


def current_name(device):
    return f"@m.x1.{device.name.lower()}.m{netlists.MODELS[device.kind]}[id]"


def law_db(code):
    return 20 * math.log10((2 * code + 1) / 9)


def deck_body(ports, vdd, codes, nets=(), devices=(), gain=True, cell="vga"):
    """The bench around the cell: at each code an operating point that prints each net's voltage as
    v<i>_c<code> and each device's drain current as i<i>_c<code>, then the gain of a DC step at in."""
    unknown = [port for port in ports if port not in BENCH_PORTS]
    if unknown:
        raise ProbeError(f"the cell has ports that the bench does not drive: {', '.join(unknown)}")
    lines = [f"vdd vdd 0 {vdd:g}", "iref vdd iref 4n", *[f"vg{bit} g{bit} 0 0" for bit in range(4)],
             "iin 0 in dc 0", f"vout out 0 {vdd / 2:g}", f"x1 {' '.join(node(port) for port in ports)} {cell}",
             ".control"]
    for code in codes:
        lines += [f"alter vg{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(4)]
        lines.append("op")
        for index, net in enumerate(nets):
            lines += [f"let v{index}_c{code} = v({node(net)})", f'echo "v{index}_c{code} = $&v{index}_c{code}"']
        for index, device in enumerate(devices):
            lines += [f"let i{index}_c{code} = {current_name(device)}", f'echo "i{index}_c{code} = $&i{index}_c{code}"']
        if gain:
            lines += [f"dc iin {-STEP_NA:g}n {STEP_NA:g}n {2 * STEP_NA:g}n",
                      f"let gain_db_c{code} = -20 * log10({2 * STEP_NA:g}n / (vout#branch[1] - vout#branch[0]))",
                      f'echo "gain_db_c{code} = $&gain_db_c{code}"']
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def figure_names(codes, nets=(), devices=(), gain=True):
    names = []
    for code in codes:
        names += [f"v{index}_c{code}" for index in range(len(nets))]
        names += [f"i{index}_c{code}" for index in range(len(devices))]
        if gain:
            names.append(f"gain_db_c{code}")
    return names


def operating_points(values, codes, nets=(), devices=()):
    """Each code's net voltages (vss at 0) and device currents, by net and by device name."""
    found = {}
    for code in codes:
        volts = {net: values[f"v{index}_c{code}"] for index, net in enumerate(nets)}
        volts[GROUND] = 0.0
        currents = {device.name: values[f"i{index}_c{code}"] for index, device in enumerate(devices)}
        found[code] = (volts, currents)
    return found


# Headroom figures and tables

@dataclasses.dataclass
class Sink:
    """A group of stacks below the references' drains, and the drains it feeds."""
    group: Group
    feeds: list

    @property
    def label(self):
        return self.group.label

    @property
    def levels(self):
        return range(len(self.group.chains[0].devices))


def sinks(refs, found):
    """Every group met below the references' drains, once, with the drains it feeds."""
    listed = {}
    for ref in refs:
        for group in sink_groups(found, ref.drain):
            key = id(group.chains[0])
            if key not in listed:
                listed[key] = Sink(group, [])
            listed[key].feeds.append(ref.drain)
    return list(listed.values())


def nets_of(refs, found):
    """The nets whose voltages the figures need, in a fixed order, without vss."""
    nets = []
    for ref in refs:
        nets += [ref.drain, ref.source]
    for sink in found:
        for chain in sink.group.chains:
            for device in chain.devices:
                nets += [device.drain, device.gate, device.source]
    return [net for net in dict.fromkeys(nets) if net != GROUND]


def is_switch(group, volts, vdd):
    """A stack whose gate is driven within a tenth of vdd from vdd works as a switch, not as a sink."""
    return any(volts[device.gate] >= (1 - SWITCH_FRACTION) * vdd for device in group.chains[0].devices)


def evaluate(refs, found, volts, vdd, gain_db, code):
    """One code's figures: each reference's VSD by label; each sink's VDS from its drain to its source, None
    where no feeding drain reaches it through conducting stacks and "switch" for an on switch; each sink
    level's least device VDS (None where unfed); and the gain's error against the law."""
    live = set()
    for drain in dict.fromkeys(drain for sink in found for drain in sink.feeds):
        met = [sink.group for sink in found if drain in sink.feeds]
        live |= {id(group) for group in live_groups(met, drain, volts)}
    stacks, devices = {}, {}
    for index, sink in enumerate(found):
        group = sink.group
        if id(group) not in live:
            stacks[index] = None
            devices.update({(index, level): None for level in sink.levels})
            continue
        if is_switch(group, volts, vdd):
            stacks[index] = "switch"
        else:
            stacks[index] = least((chain.devices[0].name, volts[chain.drain] - volts[chain.source])
                                  for chain in group.chains)[1]
        for level in sink.levels:
            devices[index, level] = least((device.name, vds(device, volts)) for device in group.level(level))[1]
    return {"vsd": {ref.label: vsd(ref, volts) for ref in refs}, "sinks": stacks, "devices": devices,
            "gain_error": gain_db - law_db(code)}


def flags(corner, ut, results, refs, found):
    """Every reference under 2 UT and every conducting sink under 4 UT, as lines."""
    lines = []
    for code, entry in results.items():
        for ref in refs:
            value = entry["vsd"][ref.label]
            if under(value, ut, REFERENCE_FLAG_UT):
                lines.append(f"{corner} code {code}: reference {span([d.name for d in ref.devices])} VSD "
                             f"{value * 1e3:.1f} mV, under {REFERENCE_FLAG_UT} UT ({REFERENCE_FLAG_UT * ut * 1e3:.1f} mV)")
        for index, sink in enumerate(found):
            value = entry["sinks"][index]
            if isinstance(value, float) and under(value, ut, SINK_FLAG_UT):
                lines.append(f"{corner} code {code}: sink {sink.label} VDS {value * 1e3:.1f} mV, under "
                             f"{SINK_FLAG_UT} UT ({SINK_FLAG_UT * ut * 1e3:.1f} mV)")
    return lines


def millivolts(value, ut=None, count=None):
    """A cell of a table: off for nothing fed, the word for a switch, and bold where a flag applies."""
    if value is None:
        return "off"
    if isinstance(value, str):
        return value
    text = f"{value * 1e3:.1f}"
    return f"**{text}**" if count is not None and under(value, ut, count) else text


def reference_table(tables, refs):
    """Reference VSD (mV) of every corner and code, flagged in bold, and the gain error."""
    lines = ["| Corner | Code | " + " | ".join(ref.label for ref in refs) + " | Gain error (dB) |",
             "|---|---|" + "---|" * len(refs) + "---|"]
    for corner, (ut, results) in tables.items():
        for code, entry in results.items():
            cells = [millivolts(entry["vsd"][ref.label], ut, REFERENCE_FLAG_UT) for ref in refs]
            lines.append(f"| {corner} | {code} | " + " | ".join(cells) + f" | {entry['gain_error']:+.2f} |")
    return "\n".join(lines)


def sink_table(tables, found):
    """Each sink's VDS (mV) at every corner and code, flagged in bold."""
    codes = list(next(iter(tables.values()))[1])
    lines = ["| Corner | Sink | Feeds | " + " | ".join(f"c{code}" for code in codes) + " |",
             "|---|---|---|" + "---|" * len(codes)]
    for corner, (ut, results) in tables.items():
        for index, sink in enumerate(found):
            cells = [millivolts(results[code]["sinks"][index], ut, SINK_FLAG_UT) for code in codes]
            lines.append(f"| {corner} | {sink.label} | {', '.join(sink.feeds)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def device_table(tables, found):
    """Each sink level's least device VDS (mV) at every corner and code."""
    codes = list(next(iter(tables.values()))[1])
    lines = ["| Corner | Devices | " + " | ".join(f"c{code}" for code in codes) + " |",
             "|---|---|" + "---|" * len(codes)]
    for corner, (_, results) in tables.items():
        for index, sink in enumerate(found):
            for level in sink.levels:
                label = span([device.name for device in sink.group.level(level)])
                cells = [millivolts(results[code]["devices"][index, level]) for code in codes]
                lines.append(f"| {corner} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(tables, refs, found):
    """For each corner the least reference VSD and the least conducting sink VDS, with where they are."""
    lines = []
    for corner, (ut, results) in tables.items():
        ref = least((f"{ref.label} at code {code}", entry["vsd"][ref.label])
                    for code, entry in results.items() for ref in refs)
        sink = least((f"{sink.label} at code {code}", entry["sinks"][index]) for code, entry in results.items()
                     for index, sink in enumerate(found) if isinstance(entry["sinks"][index], float))
        lines.append(f"{corner} (UT {ut * 1e3:.2f} mV): least reference VSD {ref[1] * 1e3:.1f} mV ({ref[0]}), "
                     f"least sink VDS {sink[1] * 1e3:.1f} mV ({sink[0]})")
    return "\n".join(lines)


# DAC copy figures and tables

def group_label(group):
    return f"{group.stack_drain} ({group.label})"


def dac_nets(found):
    nets = [net for group in found for chain in group.chains for net in (chain.drain, chain.devices[-1].drain)]
    return list(dict.fromkeys(nets))


def dac_devices(found):
    """The bottom device of every chain, whose current the copy ratio takes."""
    return [chain.devices[-1] for group in found for chain in group.chains]


def dac_copy(found, volts, currents):
    """Each group's units, its chains' least drain voltage, their bottom devices' least drain voltage and
    its copy ratio against the first group, the diode."""
    totals = [sum(currents[chain.devices[-1].name] for chain in group.chains) for group in found]
    rows = []
    for group, total in zip(found, totals):
        drain = least((chain.devices[0].name, volts[chain.drain]) for chain in group.chains)[1]
        bottom = least((chain.devices[-1].name, volts[chain.devices[-1].drain]) for chain in group.chains)[1]
        rows.append({"units": len(group.chains), "drain": drain, "bottom": bottom,
                     "ratio": copy_ratio(total, len(group.chains), totals[0], len(found[0].chains))})
    return rows


def dac_table(tables, found, key, form):
    """One figure of every group at every corner and code."""
    codes = list(next(iter(tables.values())))
    lines = ["| Corner | Group (drain) | Units | " + " | ".join(f"c{code}" for code in codes) + " |",
             "|---|---|---|" + "---|" * len(codes)]
    for corner, results in tables.items():
        for index, group in enumerate(found):
            cells = [form(results[code][index][key]) for code in codes]
            lines.append(f"| {corner} | {group_label(group)} | {len(group.chains)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def greatest(items):
    """The (label, value) of greatest value; the first of equals."""
    items = list(items)
    if not items:
        raise ProbeError("nothing to pick a greatest from")
    found = items[0]
    for item in items[1:]:
        if item[1] > found[1]:
            found = item
    return found


def dac_summary(tables, found):
    """For each corner the least and greatest copy ratio of the groups other than the diode, with where."""
    lines = []
    for corner, results in tables.items():
        items = [(f"{found[index].stack_drain} at code {code}", rows[index]["ratio"])
                 for code, rows in results.items() for index in range(1, len(found))]
        low, high = least(items), greatest(items)
        lines.append(f"{corner}: copy ratio {low[1]:.4f} ({low[0]}) to {high[1]:.4f} ({high[0]})")
    return "\n".join(lines)


# The probes' command lines

PROBE_CODES = tuple(range(16))


def probe_parser(description, netlist_path, workers=2, codes=True):
    """The arguments that the VGA's probes take: the netlist, the corners, the codes (where codes is set) and
    the worker count."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", default=str(netlist_path))
    parser.add_argument("--corners", nargs="*", default=None)
    if codes:
        parser.add_argument("--codes", nargs="*", type=int, default=list(PROBE_CODES))
    parser.add_argument("--workers", type=int, default=workers)
    return parser


def probe_arguments(parser, argv):
    arguments = parser.parse_args(argv)
    if not arguments.codes or any(code not in PROBE_CODES for code in arguments.codes):
        parser.error("the codes are 0 to 15, at least one")
    return arguments

