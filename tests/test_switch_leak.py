import copy
import importlib.util
from pathlib import Path

import pytest

from shovek import netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "cells" / "vga.spice"

_spec = importlib.util.spec_from_file_location("pfet_switch_leak",
                                               ROOT / "benches" / "probes" / "pfet_switch_leak.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)


@pytest.fixture(scope="module")
def stacked_core(tmp_path_factory):
    """The VGA with the bit switches of the Y1 cell and the y converter drawn as two 0.42/4 in series."""
    from shovek import render
    from shovek.cells import CELLS

    sizes = copy.deepcopy(CELLS["vga"])
    for cell in ("y", "y1"):
        for supply in sizes[cell]["bit_supply"]:
            supply["switch"] = {"w": 0.42, "l": 4, "count": 2}
    path = tmp_path_factory.mktemp("stacked") / "vga.spice"
    path.write_text(render.render("vga", sizes))
    return path


# Finding the switches

def test_switch_found_and_decoder_logic_left_out():
    found = probe.switches(CASES / "switch_leak_cell.spice")
    assert [(switch.name, switch.gate, switch.drain, switch.cell, switch.devices, switch.supply_drain, switch.inner)
            for switch in found] == [("XC.XMZ", "z0b", "xc.z", "sw_cell", ("XMZ",), "s", ())]
    assert found[0].measured == "XC.XMZ"


def test_stack_found_as_one_switch_beside_a_single_one():
    found = probe.switches(CASES / "switch_leak_stack.spice")
    assert [(switch.name, switch.gate, switch.drain, switch.cell, switch.devices, switch.supply_drain, switch.inner)
            for switch in found] == [
        ("XC.XMZ", "z0b", "xc.z", "sw_cell", ("XMZ",), "s", ()),
        ("XC.XMW1", "g1b", "xc.w1", "sw_cell", ("XMW1_1", "XMW1_2", "XMW1_3"), "s", ("xc.mw1_1", "xc.mw1_2"))]
    assert [switch.measured for switch in found] == ["XC.XMZ", "XC.XMW1_1"]


def test_committed_core_has_nine_single_switches():
    found = {switch.name: switch for switch in probe.switches(COMMITTED)}
    assert sorted(found) == sorted(["XX.XMZa", "XX.XMZb", "XY.XMWb3"] + [
        f"XO1.XMW{half}{bit}" for half in "ab" for bit in (1, 2, 3)])
    assert all(switch.devices == (switch.local,) and not switch.inner for switch in found.values())
    assert found["XY.XMWb3"].supply_drain == "sb"


def test_stacked_core_has_its_stacks_and_single_switches(stacked_core):
    found = {switch.name: switch for switch in probe.switches(stacked_core)}
    assert sorted(found) == sorted(["XX.XMZa", "XX.XMZb", "XY.XMWb3"] + [
        f"XO1.XMW{half}{bit}" for half in "ab" for bit in (1, 2, 3)])
    assert found["XO1.XMWa1"].devices == ("XMWa1_1", "XMWa1_2")
    assert found["XO1.XMWa1"].inner == ("xo1.mwa1_1",)
    assert found["XO1.XMWa1"].drain == "xo1.wa1"
    assert found["XY.XMWb3"].devices == ("XMWb3_1", "XMWb3_2")
    assert found["XX.XMZa"].devices == ("XMZa",)


@pytest.mark.parametrize("case, message", [
    ("switch_leak_twice.spice", "used 2 times"),
    ("switch_leak_dangling.spice", "feeds no pfet source"),
    ("switch_leak_split.spice", "with 2 drains"),
    ("switch_leak_tapped.spice", "neither a series stack"),
    ("switch_leak_unnamed.spice", "shares no stem"),
    ("switch_leak_spanning.spice", "spans more than one cell"),
])
def test_switch_that_cannot_be_dropped_fails(case, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.switches(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        probe.switches(tmp_path / "absent.spice")


def test_copy_ties_the_switch_out_and_renames_every_cell():
    path = CASES / "switch_leak_cell.spice"
    text = probe.copy_netlist(probe.subcircuits(path), probe.switches(path), "_copy")
    lines = text.splitlines()
    assert "VXMZ z s 0" in lines
    assert not any(line.startswith("XMZ ") for line in lines)
    assert "XC vdd vss d s z0b sw_cell_copy" in lines
    assert "XD vdd vss g0 g1 g2 g3 z0 z0b sw_decode_copy" in lines
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt sw_cell_copy vdd vss d s z0b", ".subckt sw_decode_copy vdd vss g0 g1 g2 g3 z0 z0b",
        ".subckt vga_copy vdd vss iref g0 g1 g2 g3 in out"]


def test_copy_ties_a_whole_stack_out_and_keeps_the_other_switch():
    path = CASES / "switch_leak_stack.spice"
    stack = [switch for switch in probe.switches(path) if switch.name == "XC.XMW1"]
    lines = probe.copy_netlist(probe.subcircuits(path), stack, "_copy").splitlines()
    assert "VXMW1 w1 s 0" in lines
    assert not any(line.startswith("XMW1_") for line in lines)
    assert "XMZ z z0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4" in lines
    assert "XMSG1 s d w1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10" in lines


def test_copy_of_a_switch_with_no_line_fails():
    path = CASES / "switch_leak_stack.spice"
    stack = next(switch for switch in probe.switches(path) if switch.name == "XC.XMW1")
    stack.devices = ("XMW1_1", "XMW1_2", "XMW1_4")
    with pytest.raises(probe.ProbeError, match="no line for XC.XMW1"):
        probe.copy_netlist(probe.subcircuits(path), [stack], "_copy")


def test_deck_reads_the_stack_at_its_drain_device_and_every_inner_node():
    path = CASES / "switch_leak_stack.spice"
    lines = probe.deck("tt_27", 0, path, found=probe.switches(path), gain=False).splitlines()
    assert f"let id_xc_xmw1 = @m.x1.xc.xmw1_1.{probe.MODEL}[id]" in lines
    assert f"let id_xc_xmz = @m.x1.xc.xmz.{probe.MODEL}[id]" in lines
    assert "let drain_xc_xmw1 = v(x1.xc.w1)" in lines
    assert "let inner_xc_xmw1_0 = v(x1.xc.mw1_1)" in lines
    assert "let inner_xc_xmw1_1 = v(x1.xc.mw1_2)" in lines
    assert "print inner_xc_xmw1_1" in lines


# Reading the run

def test_read_takes_every_named_figure():
    assert probe.read("gain = -1.77078810181863e+01\nid_x = 4.4e-13\n", ["gain", "id_x"]) == {
        "gain": -17.7078810181863, "id_x": 4.4e-13}


@pytest.mark.parametrize("output", [
    "gain = -1.77e+01\n",
    "gain = -1.77e+01\nid_x = 4.4e-1x3\n",
    "gain = -1.77e+01\nid_x = nan\n",
    "gain = -1.77e+01\nid_x = \n",
], ids=["missing", "garbled", "nan", "empty"])
def test_read_fails_on_a_missing_garbled_or_nan_figure(output):
    with pytest.raises(spice.SpiceError):
        probe.read(output, ["gain", "id_x"])


def test_state_from_the_gate_voltage_just_inside_and_past_each_level():
    switch = probe.switches(CASES / "switch_leak_cell.spice")[0]
    assert probe.states({f"gate_{switch.key}": 0.9}, [switch], 1.0) == {switch.name: "off"}
    assert probe.states({f"gate_{switch.key}": 0.1}, [switch], 1.0) == {switch.name: "on"}
    for gate in (0.899, 0.101):
        with pytest.raises(probe.ProbeError, match="no logic level"):
            probe.states({f"gate_{switch.key}": gate}, [switch], 1.0)


@pytest.mark.parametrize("items, expected", [
    ([("a", 1e-12), ("b", 3e-12)], ("b", 3e-12)),
    ([("b", 3e-12), ("a", 1e-12)], ("b", 3e-12)),
    ([("code 0", -2e-5), ("code 4", 1e-5)], ("code 0", -2e-5)),
    ([("code 4", 1e-5), ("code 0", -2e-5)], ("code 0", -2e-5)),
])
def test_worst_is_the_greatest_magnitude_in_either_order(items, expected):
    assert probe.worst(items) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(probe.ProbeError):
        probe.worst([])


# One run against a deck of the switch alone

def switch_alone(switch, sizes, values, corner):
    """The switch's devices in series on their own, at the gate and drain voltages of the run, with vdd at the
    source: the current into the drain's voltage source and each inner node's voltage."""
    _, _, vdd = spice.corners()[corner]
    nodes = ["d"] + [f"m{i}" for i in range(len(switch.inner))] + ["s"]
    prefix = switch.name.rpartition(".")[0]
    lines = [f"vs s 0 {vdd:g}", f"vg g 0 {values[f'gate_{switch.key}']:.9g}",
             f"vd d 0 {values[f'drain_{switch.key}']:.9g}"]
    for i, local in enumerate(switch.devices):
        w, l = sizes[f"{prefix}.{local}"]
        lines.append(f"xm{i} {nodes[i]} g {nodes[i + 1]} s sky130_fd_pr__pfet_01v8_lvt w={w:g} l={l:g}")
    names = ["off"] + [f"inner{i}" for i in range(len(switch.inner))]
    # ngspice's default gmin across the drain junction would add 1 pA per volt, more than the off current at tt_27
    lines += [".options gmin=1e-15", ".control", "op", "let off = i(vd)",
              *[f"let inner{i} = v(m{i})" for i in range(len(switch.inner))],
              *[f'echo "{name} = $&{name}"' for name in names], ".endc"]
    return spice.figures(spice.run(spice.compose("pfet switch off on its own", "\n".join(lines), corner)), names)


TT_27_SINGLE = ("at tt_27 the 0.42/16 switch's channel passes 0.090 pA, which is what the probe reads (@m[id]), and "
                "the current into the drain's source in the deck alone adds the drain junction's own 0.010 pA "
                "(ibd), 11% more; the probe leaves the junction's share of the off current out")
TT_27_STACK = ("at tt_27 the stack passes 0.24 pA, under ngspice's abstol of 1 pA, and the probe's @m[id] of XMWa1_1 "
               "takes in the default gmin across both junctions of the inner node, which sits 17 mV below vdd; the "
               "deck of the two devices alone, without that gmin, reads 0.224 pA, 5.6% under the probe")


@pytest.mark.parametrize("core, corner", [
    ("committed", "ff_85"),
    pytest.param("committed", "tt_27", marks=pytest.mark.xfail(strict=True, reason=TT_27_SINGLE)),
    ("stacked", "ff_85"),
    pytest.param("stacked", "tt_27", marks=pytest.mark.xfail(strict=True, reason=TT_27_STACK)),
])
def test_off_current_against_a_deck_of_the_switch_alone(core, corner, request):
    # XO1.XMWa1 is off at code 0 (g1b at vdd); its devices alone, with the same sizes and terminal voltages,
    # must pass the same current, read here as the current into the drain's voltage source
    path = COMMITTED if core == "committed" else request.getfixturevalue("stacked_core")
    _, _, vdd = spice.corners()[corner]
    switch = next(switch for switch in probe.switches(path) if switch.name == "XO1.XMWa1")
    assert len(switch.devices) == (1 if core == "committed" else 2)
    values = probe.read(spice.run(probe.deck(corner, 0, path, found=[switch], gain=False)),
                        probe.figure_names(switch))
    assert probe.states(values, [switch], vdd) == {switch.name: "off"}

    _, devices = netlist.flatten(path)
    alone = switch_alone(switch, {device.name: (device.w, device.l) for device in devices}, values, corner)
    assert alone["off"] > 0
    assert values[f"id_{switch.key}"] == pytest.approx(alone["off"], rel=0.05, abs=0)
    for i in range(len(switch.inner)):
        assert values[f"inner_{switch.key}_{i}"] == pytest.approx(alone[f"inner{i}"], abs=1e-3)
