import dataclasses
import re
from collections import Counter
from pathlib import Path

import pytest

from shovek import render
from shovek.netlist import NetlistError, subcircuits as read_cells

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "cells" / "vga.spice"
PORTS = ["vdd", "vss", "iref", "g0", "g1", "g2", "g3", "in", "out"]
KIT = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
RAILS = {"vdd": 1, "vss": 0}
CODES = range(16)
IREF_UNITS = 9
IB2_UNITS = 9
CODE0_FACTOR = 4
SUM = "yr"
CASCODE_LINE = "gc"


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: tuple

    def param(self, key):
        return dict(self.params).get(key)


# netlist reading

def element(tokens, number):
    if tokens[0][0].upper() != "X":
        raise NetlistError(f"line {number}: '{tokens[0]}' is not a subcircuit or kit device")
    params = tuple(tuple(token.split("=", 1)) for token in tokens if "=" in token)
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3:
        raise NetlistError(f"line {number}: too few fields in {' '.join(tokens)}")
    return Element(positional[0], tuple(positional[1:-1]), positional[-1], params)


def subcircuits(text):
    """Each subcircuit: name to (ports, elements)."""
    cells = {name: (cell.ports, [element(words, number) for number, words in cell.body])
             for name, cell in read_cells(COMMITTED.name, text).items()}
    if "vga" not in cells:
        raise NetlistError("no subcircuit vga")
    return cells


def kit_devices(elements):
    return [item for item in elements if item.model in KIT]


def instance(cells, model):
    found = [item for item in cells["vga"][1] if item.model == model]
    if len(found) != 1:
        raise NetlistError(f"vga holds {len(found)} instances of {model}")
    return found[0]


def pin(cells, model, port):
    if model not in cells:
        raise NetlistError(f"no subcircuit {model}")
    ports = cells[model][0]
    item = instance(cells, model)
    if len(item.nodes) != len(ports):
        raise NetlistError(f"{item.name} has {len(item.nodes)} pins, {model} has {len(ports)} ports")
    return item.nodes[ports.index(port)]


# switch-level logic

def conducting(device, values):
    gate = values.get(device.nodes[1])
    return gate == (1 if KIT[device.model] == "n" else 0)


def reach(node, devices, values, stop=()):
    """The nodes joined to a node through the devices that conduct, not passing a stop node."""
    found, frontier = {node}, [node]
    while frontier:
        here = frontier.pop()
        if here in stop:
            continue
        for device in devices:
            if not conducting(device, values):
                continue
            drain, source = device.nodes[0], device.nodes[2]
            for near, far in ((drain, source), (source, drain)):
                if near == here and far not in found:
                    found.add(far)
                    frontier.append(far)
    return found


def evaluate(devices, inputs):
    """Static CMOS values: a node is high when conducting devices tie it to vdd, low when to vss."""
    values = dict(inputs, **RAILS)
    nodes = {node for device in devices for node in (device.nodes[0], device.nodes[2])} - set(values)
    for _ in range(len(nodes) + 1):
        settled = dict(values)
        for node in nodes:
            joined = reach(node, devices, values, stop=RAILS) & set(RAILS)
            if len(joined) > 1:
                raise NetlistError(f"{node} is tied to both rails")
            settled[node] = RAILS[joined.pop()] if joined else None
        if settled == values:
            return values
        values = settled
    raise NetlistError("the decoder's logic does not settle")


def code_values(cells, code):
    """Logic values of the top-level nets at a gain code, from the decoder's own devices."""
    decoder = instance(cells, "vga_decode")
    ports, elements = cells["vga_decode"]
    rename = dict(zip(ports, decoder.nodes))
    local = [dataclasses.replace(device, nodes=tuple(rename.get(node, f"xd.{node}") for node in device.nodes))
             for device in kit_devices(elements)]
    inputs = {f"g{bit}": code >> bit & 1 for bit in range(4)}
    return {net: value for net, value in evaluate(local, inputs).items() if not net.startswith("xd.")}


# DAC units and sinks

@dataclasses.dataclass(frozen=True)
class Chain:
    top: str
    bottom: str
    devices: tuple


def chains(cells, gate):
    """Each nfet chain on a gate line of vga, with its devices from the bottom up."""
    devices = [device for device in kit_devices(cells["vga"][1])
               if KIT[device.model] == "n" and device.nodes[1] == gate]
    drains = {device.nodes[0] for device in devices}
    above = {}
    for device in devices:
        above.setdefault(device.nodes[2], []).append(device)
    found = []
    for bottom in (device for device in devices if device.nodes[2] not in drains):
        chain = [bottom]
        while len(above.get(chain[-1].nodes[0], [])) == 1:
            chain.append(above[chain[-1].nodes[0]][0])
        found.append(Chain(chain[-1].nodes[0], bottom.nodes[2], tuple(chain)))
    return found


def units(cells):
    """Each nfet unit on the DAC line: its top drain and its devices' sizes, from vss upwards."""
    return [(chain.top, tuple((device.param("w"), device.param("l")) for device in chain.devices))
            for chain in chains(cells, "iref") if chain.bottom == "vss"]


def delivered(cells, code, targets):
    """How many DAC units send their current into each target at a code, through the cascodes' line too."""
    values = dict(code_values(cells, code), **{CASCODE_LINE: 1})
    switches = [device for device in kit_devices(cells["vga"][1]) if values.get(device.nodes[1]) is not None]
    counts = Counter()
    for top, _ in units(cells):
        joined = reach(top, switches, values, stop=set(targets) | set(RAILS))
        hit = joined & set(targets)
        if len(hit) > 1 or (hit and "vdd" in joined):
            raise NetlistError(f"at code {code} the unit on {top} reaches {', '.join(sorted(joined))}")
        counts.update(hit)
    return counts


def check_dac(text):
    """Both DACs give 2c + 1 units into their nodes and the x references IB2, all raised alike at code 0."""
    cells = subcircuits(text)
    loop = pin(cells, "vga_y", "gp")
    references = [pin(cells, "vga_x", port) for port in ("da", "db")]
    wrong = []
    for code in CODES:
        counts = delivered(cells, code, [SUM, loop] + references)
        factor = CODE0_FACTOR if code == 0 else 1
        iy, ib2 = (2 * code + 1) * factor, IB2_UNITS * factor
        wrong += [f"code {code}: {counts[node]} units into {node}, not {iy}"
                  for node in (SUM, loop) if counts[node] != iy]
        wrong += [f"code {code}: {counts[node]} units into {node}, not {ib2}"
                  for node in references if counts[node] != ib2]
    if wrong:
        raise NetlistError("; ".join(wrong))


def check_sum(text):
    """The Y1 references' sinks return to the sum node, which only the main DAC and a Y2 copy drain."""
    cells = subcircuits(text)
    sinks = chains(cells, pin(cells, "vga_y", "oc"))
    copies = [chain for chain in chains(cells, pin(cells, "vga_y", "oa")) if chain.bottom == "vss"]
    dac = [chain for chain in chains(cells, "iref") if chain.bottom == "vss"]
    wrong, counts, returns = [], [], []
    for node in (pin(cells, "vga_y1", port) for port in ("da", "db")):
        under = [chain for chain in sinks if chain.top == node]
        wrong += [f"a sink under {node} returns to {chain.bottom}, not {SUM}"
                  for chain in under if chain.bottom != SUM]
        counts.append(len(under))
        returns += [chain.devices[0].name for chain in under]
    if 0 in counts or len(set(counts)) > 1:
        wrong.append(f"the Y1 references have {' and '.join(map(str, counts))} sink units")
    if not any(chain.top == SUM for chain in copies):
        wrong.append(f"no Y2 copy sinks from {SUM}")

    # anything else on the sum node must be a DAC unit or its steering switch
    known = set(returns) | {chain.devices[-1].name for chain in copies + dac if chain.top == SUM}
    tops = {chain.top for chain in dac}
    for item in cells["vga"][1]:
        if item.name in known or SUM not in item.nodes:
            continue
        ends = {item.nodes[0], item.nodes[2]} - {SUM}
        if not (item.model in KIT and item.nodes[1] not in RAILS and ends <= tops):
            wrong.append(f"{item.name} ({item.model}) is on {SUM}")
    if wrong:
        raise NetlistError("; ".join(wrong))


def check_units(text):
    cells = subcircuits(text)
    found = units(cells)
    diode = [size for top, size in found if top == "iref"]
    if len(diode) != IREF_UNITS:
        raise NetlistError(f"the reference diode has {len(diode)} units, not {IREF_UNITS}")
    odd = sorted({size for _, size in found} - {diode[0]})
    if odd:
        raise NetlistError(f"DAC units unlike the diode's: {odd}")


# device rules

def check_ports(text):
    ports = subcircuits(text)["vga"][0]
    if ports != PORTS:
        raise NetlistError(f"vga ports {' '.join(ports)}")


def check_devices(text):
    cells = subcircuits(text)
    for name, (_, elements) in cells.items():
        for item in elements:
            if item.model not in KIT and item.model not in cells:
                raise NetlistError(f"{name}: {item.name} is a {item.model}")
            if item.model in cells and item.param("m") is not None:
                raise NetlistError(f"{name}: {item.name} has m= on our own {item.model}")


def check_sizes(text):
    for name, (_, elements) in subcircuits(text).items():
        for device in kit_devices(elements):
            w, l = device.param("w"), device.param("l")
            if w is None or l is None or len(device.nodes) != 4:
                raise NetlistError(f"{name}: {device.name} lacks a size or a pin")
            if float(w) < 0.42 or (KIT[device.model] == "p" and float(l) < 0.35):
                raise NetlistError(f"{name}: {device.name} at w={w} l={l}")


# copies with a fault

def without(text, pattern):
    """The text without the lines that match, which must be some."""
    kept = [line for line in text.splitlines() if not re.match(pattern, line)]
    assert len(kept) < len(text.splitlines()), pattern
    return "\n".join(kept) + "\n"


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.fixture(scope="module")
def rendered():
    return render.render("vga")


@pytest.fixture(scope="module", params=["rendered", "committed"])
def netlist(request, rendered):
    return rendered if request.param == "rendered" else COMMITTED.read_text()


def test_committed_netlist_is_the_rendered_one(rendered):
    assert COMMITTED.read_text() == rendered


def test_top_ports(netlist):
    check_ports(netlist)


def test_dac_units_per_code(netlist):
    check_dac(netlist)


def test_y1_sinks_return_to_the_sum_node(netlist):
    check_sum(netlist)


def test_reference_diode_and_equal_units(netlist):
    check_units(netlist)


def test_only_lvt_devices_and_no_multiplier_on_our_cells(netlist):
    check_devices(netlist)


def test_kit_devices_legal_sizes(netlist):
    check_sizes(netlist)


def test_decoder_logic(rendered):
    cells = subcircuits(rendered)
    for code in CODES:
        values = code_values(cells, code)
        for bit in range(4):
            assert values[f"g{bit}b"] == 1 - (code >> bit & 1)
        assert values["z0"] == (code == 0) and values["z0b"] == (code != 0)


@pytest.mark.parametrize("dac, node", [("", "yr"), ("L", "ny")])
def test_missing_iy_unit_fails(rendered, dac, node):
    with pytest.raises(NetlistError, match=rf"code 4: 8 units into {node}, not 9"):
        check_dac(without(rendered, rf"XMG{dac}2_3_[12] "))


def test_missing_ib2_unit_fails(rendered):
    with pytest.raises(NetlistError, match=f"code 0: {IB2_UNITS * CODE0_FACTOR - 1} units into xda"):
        check_dac(without(rendered, r"XMXZa_0_[12] "))


@pytest.mark.parametrize("dac, node", [("", "yr"), ("L", "ny")])
def test_swapped_steering_gate_fails(rendered, dac, node):
    with pytest.raises(NetlistError, match=f"at code 0 the unit on dg{dac}0 reaches"):
        check_dac(replaced(rendered, f"XMSG{dac}0T {node} g0 dg{dac}0", f"XMSG{dac}0T {node} g0b dg{dac}0"))


def test_main_dac_bit_into_the_loop_node_fails(rendered):
    with pytest.raises(NetlistError, match=r"code 15: 15 units into yr, not 31; code 15: 47 units into ny"):
        check_dac(replaced(rendered, "XMSG3T yr g3 dg3", "XMSG3T ny g3 dg3"))


def test_y1_sink_to_ground_fails(rendered):
    with pytest.raises(NetlistError, match="a sink under y1da returns to vss, not yr"):
        check_sum(replaced(rendered, "XMY1A_1_2 my1a_1_1 gy1 yr", "XMY1A_1_2 my1a_1_1 gy1 vss"))


def test_missing_y1_sink_unit_fails(rendered):
    with pytest.raises(NetlistError, match="the Y1 references have 2 and 1 sink units"):
        check_sum(without(rendered, r"XMY1B_1_[12] "))
    with pytest.raises(NetlistError, match="the Y1 references have 0 and 2 sink units"):
        check_sum(without(rendered, r"XMY1A_\d+_[12] "))


def test_missing_y2_copy_on_the_sum_node_fails(rendered):
    with pytest.raises(NetlistError, match="no Y2 copy sinks from yr"):
        check_sum(without(rendered, r"XMY2R_\d+_[12] "))


def test_stray_current_on_the_sum_node_fails(rendered):
    with pytest.raises(NetlistError, match=r"XY \(vga_y\) is on yr"):
        check_sum(replaced(rendered, "XY vdd vss ny gxm yda ydb gy2 ny gy1",
                           "XY vdd vss ny gxm yda ydb gy2 yr gy1"))
    with pytest.raises(NetlistError, match=r"XMLEAK \(sky130_fd_pr__nfet_01v8_lvt\) is on yr"):
        check_sum(replaced(rendered, ".ends vga\n",
                           "XMLEAK yr vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4\n.ends vga\n"))


def test_missing_diode_unit_fails(rendered):
    with pytest.raises(NetlistError, match="8 units"):
        check_units(without(rendered, r"XMI_8_[12] "))


def test_odd_dac_unit_fails(rendered):
    first = next(line for line in rendered.splitlines() if line.startswith("XMG1_0_2 "))
    with pytest.raises(NetlistError, match="unlike"):
        check_units(replaced(rendered, first, re.sub(r"w=\S+", "w=0.84", first)))


def test_wrong_ports_fail(rendered):
    with pytest.raises(NetlistError, match="ports"):
        check_ports(replaced(rendered, ".subckt vga vdd vss iref g0 g1 g2 g3 in out",
                             ".subckt vga vdd vss iref g0 g1 g2 g3 out in"))


def test_multiplier_on_our_cell_fails(rendered):
    with pytest.raises(NetlistError, match="m="):
        check_devices(replaced(rendered, "pp out pb vga_y2", "pp out pb vga_y2 m=2"))


def test_other_device_fails(rendered):
    with pytest.raises(NetlistError, match="is a sky130_fd_pr__nfet_01v8$"):
        check_devices(replaced(rendered, "XMSG0F vdd g0b dg0 vss sky130_fd_pr__nfet_01v8_lvt",
                               "XMSG0F vdd g0b dg0 vss sky130_fd_pr__nfet_01v8 "))
    with pytest.raises(NetlistError, match="not a subcircuit"):
        check_devices(replaced(rendered, ".ends vga\n", "R1 out vss 1e6\n.ends vga\n"))


def test_narrow_device_fails(rendered):
    with pytest.raises(NetlistError, match="w=0.41"):
        check_sizes(replaced(rendered, "XMSG0F vdd g0b dg0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42",
                             "XMSG0F vdd g0b dg0 vss sky130_fd_pr__nfet_01v8_lvt w=0.41"))


def test_short_pfet_fails(rendered):
    line = next(line for line in rendered.splitlines() if line.startswith("XMZBP "))
    with pytest.raises(NetlistError, match="l=0.34"):
        check_sizes(replaced(rendered, line, re.sub(r"l=\S+", "l=0.34", line)))


def test_garbled_netlist_fails(rendered):
    with pytest.raises(NetlistError, match="no subcircuit vga"):
        subcircuits(rendered.replace(".subckt vga ", ".subckt vgax "))
    with pytest.raises(NetlistError, match="outside any .subckt"):
        subcircuits(rendered + "XA a b c\n")
    with pytest.raises(NetlistError, match="no subcircuit vga_y1"):
        check_sum(rendered.replace(".subckt vga_y1 ", ".subckt vga_y1x "))
    with pytest.raises(NetlistError, match="XY has 10 pins, vga_y has 11 ports"):
        check_dac(replaced(rendered, "gy2 ny gy1 pb g3b vga_y", "gy2 ny pb g3b vga_y"))
