import importlib.util
import math
from pathlib import Path

import pytest

from shovek import headroom, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "headroom_cell.spice"
COMMITTED = ROOT / "cells" / "vga.spice"
CASE_CELLS = ("vga_x", "vga_y1")
UT = 0.025
VDD = 1.0


def probe(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "probes" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(path=CASE):
    ports, devices, owners = headroom.read(path)
    refs = headroom.references(devices, owners, CASE_CELLS)
    return ports, devices, refs, headroom.sinks(refs, headroom.chains(devices, ports))


def labels(found):
    return [(sink.label, sink.feeds) for sink in found]


# Finding references and sinks

def test_references_are_the_mr_devices_of_each_half():
    _, _, refs, _ = case()
    assert [(ref.label, ref.source, [device.name for device in ref.devices]) for ref in refs] == [
        ("XX xda", "xx.sa", ["XX.XMRa_0", "XX.XMRa_1"]), ("XX xdb", "xx.sb", ["XX.XMRb_0"]),
        ("XO1 y1da", "xo1.sa", ["XO1.XMRa_0"]), ("XO1 y1db", "xo1.sb", ["XO1.XMRb_0"])]


def test_a_cell_without_references_fails():
    _, devices, owners = headroom.read(CASE)
    with pytest.raises(headroom.ProbeError, match="no MR device in vga_y2"):
        headroom.references(devices, owners, CASE_CELLS + ("vga_y2",))


def test_sinks_follow_units_cascodes_switches_and_the_hold_down_to_vss():
    _, _, _, found = case()
    shared = ["y1da", "y1db"]
    assert labels(found) == [
        ("XMXa_0_1 to XMXa_1_2", ["xda"]),
        ("XMKb", ["xdb"]), ("XMXb_0_1 to XMXb_0_2", ["xdb"]),
        ("XMY1A_0_1 to XMY1A_0_2", ["y1da"]),
        ("XMY_0_1 to XMY_0_2", shared), ("XMSG0T", shared), ("XMH_1 to XMH_3", shared),
        ("XMG0_0_1 to XMG0_1_2", shared),
        ("XMY1B_0_1 to XMY1B_0_2", ["y1db"])]

    # the cascode's source touches only the unit below it, so both are one stack cut at the gate
    cascode, unit = found[1].group, found[2].group
    assert (cascode.stack_drain, cascode.stack_source) == (unit.stack_drain, unit.stack_source) == ("xdb", "vss")
    assert [chain.drain for chain in unit.chains] == ["kb"]


def test_committed_netlist_has_every_reference_and_a_sink_path_from_each():
    ports, devices, owners = headroom.read(COMMITTED)
    refs = headroom.references(devices, owners)
    assert {ref.cell for ref in refs} == set(headroom.REFERENCE_CELLS)
    assert len(refs) == 8
    found = headroom.sinks(refs, headroom.chains(devices, ports))
    assert {drain for sink in found for drain in sink.feeds} == {ref.drain for ref in refs}


def test_sinks_that_reach_no_vss_fail():
    with pytest.raises(headroom.ProbeError, match="no nfet path from xda to vss"):
        case(CASES / "headroom_open.spice")


@pytest.mark.parametrize("path, message", [
    (CASES / "headroom_garbled.spice", "only lvt transistors and subcircuit instances"),
    (CASES / "absent.spice", "no such netlist"),
])
def test_garbled_or_missing_netlist_fails(path, message):
    with pytest.raises(netlist.NetlistError, match=message):
        headroom.read(path)


# The operating point

def volts(g0):
    """A plausible operating point of the case, with g0 high (the two steered units feed yr) or low."""
    values = {"vdd": VDD, "vss": 0.0, "iref": 0.4, "gk": 0.5, "gy1": 0.45, "g0": VDD * g0, "g0b": VDD * (1 - g0),
              "xda": 0.6, "xx.sa": 0.9, "xdb": 0.55, "xx.sb": 0.92, "y1da": 0.7, "xo1.sa": 0.75,
              "y1db": 0.68, "xo1.sb": 0.74, "mxa_0_1": 0.04, "mxa_1_1": 0.041, "kb": 0.3, "mxb_0_1": 0.042,
              "my1a_0_1": 0.16, "my1b_0_1": 0.16, "yr": 0.12, "my_0_1": 0.035, "mh_1": 0.08, "mh_2": 0.04,
              "mg0_0_1": 0.036, "mg0_1_1": 0.037, "mi_0_1": 0.038, "mi_1_1": 0.038}
    values["dg0"] = 0.1199 if g0 else 0.6
    return values


def test_steered_units_feed_yr_only_while_their_switch_conducts():
    _, _, refs, found = case()
    names = [sink.label for sink in found]
    on = headroom.evaluate(refs, found, volts(1), VDD, -19.0, 0)
    off = headroom.evaluate(refs, found, volts(0), VDD, -19.0, 0)

    assert on["sinks"][names.index("XMSG0T")] == "switch"
    assert on["sinks"][names.index("XMG0_0_1 to XMG0_1_2")] == pytest.approx(0.1199)
    assert off["sinks"][names.index("XMSG0T")] is None
    assert off["sinks"][names.index("XMG0_0_1 to XMG0_1_2")] is None
    assert on["sinks"][names.index("XMKb")] == pytest.approx(0.25)
    assert on["sinks"][names.index("XMXb_0_1 to XMXb_0_2")] == pytest.approx(0.3)
    assert on["devices"][names.index("XMXa_0_1 to XMXa_1_2"), 0] == pytest.approx(0.559)
    assert on["devices"][names.index("XMXa_0_1 to XMXa_1_2"), 1] == pytest.approx(0.04)
    assert on["vsd"]["XX xda"] == pytest.approx(0.3)
    assert on["gain_error"] == pytest.approx(-19.0 - 20 * math.log10(1 / 9))


def test_thermal_voltage_at_room_temperature():
    assert headroom.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("count, value, flagged", [
    (headroom.REFERENCE_FLAG_UT, 0.0499, True), (headroom.REFERENCE_FLAG_UT, 0.0501, False),
    (headroom.SINK_FLAG_UT, 0.0999, True), (headroom.SINK_FLAG_UT, 0.1001, False),
])
def test_flag_just_under_and_just_over(count, value, flagged):
    assert headroom.under(value, UT, count) is flagged
    assert headroom.millivolts(value, UT, count).startswith("**") is flagged


def results_with(ref_vsd, sink_vds):
    _, _, refs, found = case()
    entry = headroom.evaluate(refs, found, volts(1), VDD, -19.0, 0)
    entry["vsd"]["XO1 y1da"] = ref_vsd
    entry["sinks"][1] = sink_vds
    return refs, found, entry


@pytest.mark.parametrize("ref_vsd, sink_vds, expected", [
    (0.0499, 0.0999, ["reference XO1.XMRa_0 VSD 49.9 mV, under 2 UT (50.0 mV)",
                      "sink XMKb VDS 99.9 mV, under 4 UT (100.0 mV)"]),
    (0.0501, 0.1001, []),
])
def test_flags_name_the_reference_and_the_sink(ref_vsd, sink_vds, expected):
    refs, found, entry = results_with(ref_vsd, sink_vds)
    assert headroom.flags("tt_27", UT, {0: entry}, refs, found) == [f"tt_27 code 0: {line}" for line in expected]


def test_an_on_switch_and_an_unfed_sink_are_never_flagged():
    _, _, refs, found = case()
    entry = headroom.evaluate(refs, found, volts(1), VDD, -19.0, 0)
    low = headroom.evaluate(refs, found, volts(0), VDD, -19.0, 0)
    names = [sink.label for sink in found]
    assert not any("XMSG0T" in line or "XMG0" in line for line in headroom.flags("tt_27", UT, {0: entry, 1: low},
                                                                                  refs, found))
    assert headroom.millivolts(entry["sinks"][names.index("XMSG0T")], UT, 4) == "switch"
    assert headroom.millivolts(low["sinks"][names.index("XMSG0T")], UT, 4) == "off"


@pytest.mark.parametrize("items, expected", [
    ([("code 0", 0.03), ("code 1", 0.02)], ("code 1", 0.02)),
    ([("code 1", 0.02), ("code 0", 0.03)], ("code 1", 0.02)),
])
def test_least_in_either_order(items, expected):
    assert headroom.least(items) == expected
    assert headroom.greatest(items) == next(item for item in items if item != expected)


def test_least_or_greatest_of_nothing_fails():
    with pytest.raises(headroom.ProbeError):
        headroom.least([])
    with pytest.raises(headroom.ProbeError):
        headroom.greatest([])


@pytest.mark.parametrize("low_code", [0, 1])
def test_summary_names_the_least_reference_in_either_code(low_code):
    refs, found, entry = results_with(0.08, 0.2)
    other = dict(entry, vsd=dict(entry["vsd"]))
    other["vsd"]["XO1 y1da"] = 0.055
    results = {0: other, 1: entry} if low_code == 0 else {0: entry, 1: other}
    line = headroom.summary({"tt_27": (UT, results)}, refs, found)
    assert f"least reference VSD 55.0 mV (XO1 y1da at code {low_code})" in line


def test_tables_bold_the_flags_and_mark_what_is_off():
    refs, found, entry = results_with(0.0499, 0.0999)
    low = headroom.evaluate(refs, found, volts(0), VDD, -19.0, 0)
    tables = {"tt_27": (UT, {0: entry, 1: low})}
    references = headroom.reference_table(tables, refs).splitlines()
    assert references[0] == "| Corner | Code | XX xda | XX xdb | XO1 y1da | XO1 y1db | Gain error (dB) |"
    assert references[2] == "| tt_27 | 0 | 300.0 | 370.0 | **49.9** | 60.0 | +0.08 |"
    sinks = headroom.sink_table(tables, found).splitlines()
    assert "| tt_27 | XMKb | xdb | **99.9** | 250.0 |" in sinks
    assert "| tt_27 | XMSG0T | y1da, y1db | switch | off |" in sinks
    devices = headroom.device_table(tables, found).splitlines()
    assert "| tt_27 | XMXa_0_2 to XMXa_1_2 | 40.0 | 40.0 |" in devices


# DAC groups

def test_dac_groups_by_the_top_drain_with_the_diode_first():
    ports, devices, _ = headroom.read(CASE)
    line = headroom.dac_line(devices)
    assert line == "iref"
    found = headroom.dac_groups(devices, ports, line)
    assert [(headroom.group_label(group), len(group.chains)) for group in found] == [
        ("iref (XMI_0_1 to XMI_1_2)", 2), ("xda (XMXa_0_1 to XMXa_1_2)", 2), ("xdb (XMXb_0_1 to XMXb_0_2)", 1),
        ("yr (XMY_0_1 to XMY_0_2)", 1), ("dg0 (XMG0_0_1 to XMG0_1_2)", 2)]


@pytest.mark.parametrize("line, message", [("g0", "no diode chain on g0"), ("gy1", "differs from the diode")])
def test_a_line_without_a_diode_or_with_unlike_units_fails(line, message):
    ports, devices, _ = headroom.read(CASE)
    with pytest.raises(headroom.ProbeError, match=message):
        headroom.dac_groups(devices, ports, line)


def test_copy_ratio_takes_each_group_per_unit():
    ports, devices, _ = headroom.read(CASE)
    found = headroom.dac_groups(devices, ports, "iref")
    currents = {device.name: 1e-9 for device in headroom.dac_devices(found)}
    currents["XMXa_0_2"] = currents["XMXa_1_2"] = 1.05e-9
    currents["XMXb_0_2"] = 0.98e-9
    rows = headroom.dac_copy(found, volts(1), currents)
    assert [row["units"] for row in rows] == [2, 2, 1, 1, 2]
    assert [row["ratio"] for row in rows] == pytest.approx([1.0, 1.05, 0.98, 1.0, 1.0])
    assert rows[2]["drain"] == pytest.approx(0.3)
    assert rows[2]["bottom"] == pytest.approx(0.042)


def test_copy_ratio_without_diode_current_fails():
    with pytest.raises(headroom.ProbeError, match="no copy ratio"):
        headroom.copy_ratio(1e-9, 1, 0.0, 9)


@pytest.mark.parametrize("order", [(1.02, 0.97), (0.97, 1.02)])
def test_dac_summary_in_either_order(order):
    ports, devices, _ = headroom.read(CASE)
    found = headroom.dac_groups(devices, ports, "iref")
    rows = [{"ratio": 1.0}] + [{"ratio": 1.0}] * (len(found) - 1)
    first, second = list(rows), list(rows)
    first[1] = {"ratio": order[0]}
    second[1] = {"ratio": order[1]}
    line = headroom.dac_summary({"tt_27": {0: first, 4: second}}, found)
    low_code, high_code = (4, 0) if order[0] > order[1] else (0, 4)
    assert line == f"tt_27: copy ratio 0.9700 (xda at code {low_code}) to 1.0200 (xda at code {high_code})"


# Decks and their figures

def test_deck_refuses_a_port_that_the_bench_does_not_drive():
    with pytest.raises(headroom.ProbeError, match="en"):
        headroom.deck_body(["vdd", "vss", "iref", "g0", "g1", "g2", "g3", "in", "out", "en"], VDD, [0])


def test_figures_map_back_to_nets_and_devices_and_a_missing_one_fails():
    ports, devices, _ = headroom.read(CASE)
    found = headroom.dac_groups(devices, ports, "iref")
    nets, bottoms = headroom.dac_nets(found)[:2], headroom.dac_devices(found)[:1]
    names = headroom.figure_names([4], nets, bottoms, gain=False)
    assert names == ["v0_c4", "v1_c4", "i0_c4"]
    values = spice.figures("v0_c4 = 0.136\nv1_c4 = 0.04\ni0_c4 = 4.4e-10\n", names)
    points = headroom.operating_points(values, [4], nets, bottoms)
    assert points[4] == ({nets[0]: 0.136, nets[1]: 0.04, "vss": 0.0}, {bottoms[0].name: 4.4e-10})
    with pytest.raises(spice.SpiceError, match="i0_c4"):
        spice.figures("v0_c4 = 0.136\nv1_c4 = 0.04\n", names)


def test_dac_diode_carries_the_reference_current():
    # At tt_27 the nine diode units of the committed netlist must carry the 4 nA of the bench's reference
    # source, read as @m[id] of their bottom devices, and the x converter's nine units under their cascodes nearly as much.
    corner, code = "tt_27", 4
    ports, devices = netlist.flatten(COMMITTED, "vga")
    found = headroom.dac_groups(devices, ports, headroom.dac_line(devices))
    nets, bottoms = headroom.dac_nets(found), headroom.dac_devices(found)
    body = headroom.deck_body(ports, VDD, [code], nets, bottoms, gain=False)
    output = spice.run(spice.compose("dac diode", body, corner, [COMMITTED]))
    points = headroom.operating_points(spice.figures(output, headroom.figure_names([code], nets, bottoms, False)),
                                       [code], nets, bottoms)
    _, currents = points[code]
    assert sum(currents[chain.devices[-1].name] for chain in found[0].chains) == pytest.approx(4e-9, rel=1e-3)
    rows = headroom.dac_copy(found, *points[code])
    xda = next(row for group, row in zip(found, rows) if group.stack_drain == "xca")
    assert xda["ratio"] == pytest.approx(1.0, abs=0.05)


# The probes' commands

@pytest.mark.parametrize("name", ["vga_headroom", "vga_dac_copy"])
def test_probe_refuses_a_code_outside_0_to_15(name):
    with pytest.raises(SystemExit):
        probe(name).main(["--codes", "16"])


@pytest.mark.parametrize("name", ["vga_headroom", "vga_dac_copy"])
def test_probe_on_a_missing_netlist_fails(name, tmp_path, capsys):
    assert probe(name).main(["--netlist", str(tmp_path / "absent.spice"), "--corners", "tt_27"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_parser_without_codes_refuses_them():
    parser = headroom.probe_parser("probe", "cell.spice", codes=False)
    found = vars(parser.parse_args(["--corners", "tt_27"]))
    assert found == {"netlist": "cell.spice", "corners": ["tt_27"], "workers": 2}
    with pytest.raises(SystemExit):
        parser.parse_args(["--codes", "4"])
