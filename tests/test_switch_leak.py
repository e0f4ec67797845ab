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


# Finding the switches

def test_switch_found_and_decoder_logic_left_out():
    found = probe.switches(CASES / "switch_leak_cell.spice")
    assert [(switch.name, switch.gate, switch.drain, switch.cell, switch.local, switch.supply_drain)
            for switch in found] == [("XC.XMZ", "z0b", "xc.z", "sw_cell", "XMZ", "s")]


@pytest.mark.parametrize("case, message", [
    ("switch_leak_twice.spice", "used 2 times"),
    ("switch_leak_dangling.spice", "feeds no pfet source"),
    ("switch_leak_split.spice", "with 2 drains"),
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


# One run against a single device

def test_off_current_against_a_single_device_deck():
    # XO1.XMWa1 is off at code 0 (g1b at vdd); a lone pfet with the same size and terminal voltages must pass
    # the same current, read here as the current into its drain's voltage source
    corner, code = "tt_27", 0
    _, _, vdd = spice.corners()[corner]
    switch = next(switch for switch in probe.switches(COMMITTED) if switch.name == "XO1.XMWa1")
    names = [f"{kind}_{switch.key}" for kind in ("gate", "drain", "id")]
    values = probe.read(spice.run(probe.deck(corner, code, COMMITTED, found=[switch], gain=False)), names)
    assert probe.states(values, [switch], vdd) == {switch.name: "off"}

    _, devices = netlist.flatten(COMMITTED)
    device = next(device for device in devices if device.name == switch.name)
    body = "\n".join([f"vs s 0 {vdd:g}", f"vg g 0 {values[f'gate_{switch.key}']:.9g}",
                      f"vd d 0 {values[f'drain_{switch.key}']:.9g}",
                      f"xm d g s s sky130_fd_pr__pfet_01v8_lvt w={device.w:g} l={device.l:g}",
                      # ngspice's default gmin across the drain junction would add 1 pA per volt, of the order of
                      # the off current at tt_27
                      ".options gmin=1e-15", ".control", "op", "let off = i(vd)", 'echo "off = $&off"', ".endc"])
    single = spice.figures(spice.run(spice.compose("one pfet switch off", body, corner)), ["off"])["off"]
    assert single > 0
    assert values[f"id_{switch.key}"] == pytest.approx(single, rel=0.05, abs=0)
