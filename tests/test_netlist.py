import pytest

from shovek import netlist
from shovek.netlist import NetlistError

GOOD = "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1"


# One subcircuit, as the layout builder reads it

@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt l=4", "no w="),
    ("XM1 d g s sky130_fd_pr__nfet_01v8_lvt w=1 l=4", "needs drain gate source bulk model"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4", "only .* can be drawn"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=abc l=4", "w=abc is not a length"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1.5", "nf=1.5"),
    ("R1 a b 1k", "only lvt transistors"),
])
def test_garbled_line_fails_clearly(tmp_path, line, message):
    spice = tmp_path / "bad.spice"
    spice.write_text(f"* test\n.subckt bad d g s b\n{GOOD}\n{line}\n.ends\n")
    with pytest.raises(NetlistError, match=message) as caught:
        netlist.read(spice)
    assert "bad.spice:4" in str(caught.value)


def test_missing_file_subcircuit_or_ends_fails_clearly(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "absent.spice")
    spice = tmp_path / "open.spice"
    spice.write_text(f".subckt open d g s b\n{GOOD}\n")
    with pytest.raises(NetlistError, match="has no .ends"):
        netlist.read(spice)
    spice.write_text(f".subckt one d g s b\n{GOOD}\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt two"):
        netlist.read(spice, "two")


def test_reader_refuses_a_line_outside_any_subcircuit_and_a_device_named_twice(tmp_path):
    spice = tmp_path / "loose.spice"
    spice.write_text(f".subckt one d g s b\n{GOOD}\n.ends\n{GOOD}\n")
    with pytest.raises(NetlistError, match="loose.spice:4: .* lies outside any .subckt"):
        netlist.read(spice)
    spice.write_text(f".subckt one d g s b\n{GOOD}\n{GOOD}\n.ends\n")
    with pytest.raises(NetlistError, match="names a device twice"):
        netlist.read(spice)


def test_lengths_take_their_units():
    assert netlist.length("2", "w", "here") == 2
    assert netlist.length("500n", "w", "here") == pytest.approx(0.5)
    assert netlist.length("0.5u", "w", "here") == pytest.approx(0.5)
    assert netlist.length("5e-7", "w", "here") == pytest.approx(0.5)
    with pytest.raises(NetlistError, match="not positive"):
        netlist.length("0", "w", "here")


def test_continuation_lines_join_and_comments_drop():
    text = "* title\n.subckt one d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8_lvt ; a note\n+ w=1 l=4\n.ends\n"
    (device,) = netlist.read("one.spice", text=text).devices
    assert (device.w, device.l, device.line) == (1, 4, 3)
    with pytest.raises(NetlistError, match="line 1: a continuation"):
        netlist.read("one.spice", text="+ w=1\n")


# Flattened hierarchy

HIERARCHY = """\
.subckt pair a b c
XM1 a b s c sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=2
.ends pair
.subckt top in out
XP out in inner pair
XM2 inner in out out sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 mult=3
XM3 inner in out out sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=1
.ends top
"""

# a pair of pairs inside a stage inside the top cell
TWO_LEVELS = """\
.subckt unit d g s
XMU d g s s sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMV d g mid s sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends unit
.subckt stage out in vss
XA out in vss unit
XB tail in vss unit
.ends stage
.subckt amp vdd vss in out
XS out in vss stage
XM9 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends amp
"""


def flat(text, top="top"):
    ports, devices = netlist.flatten("hierarchy.spice", top, text)
    return ports, {device.name: device for device in devices}


def test_flatten_names_devices_and_inner_nets_from_the_top():
    ports, devices = flat(HIERARCHY)

    assert ports == ["in", "out"]
    assert list(devices) == ["XP.XM1", "XM2", "XM3"]
    pair = devices["XP.XM1"]
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("out", "in", "xp.s", "inner")
    assert (pair.w, pair.nf, pair.copies) == (1, 2, 1)


def test_flatten_two_levels_by_instance_path():
    ports, devices = flat(TWO_LEVELS, "amp")

    assert ports == ["vdd", "vss", "in", "out"]
    assert list(devices) == ["XS.XA.XMU", "XS.XA.XMV", "XS.XB.XMU", "XS.XB.XMV", "XM9"]
    nets = {name: (device.drain, device.gate, device.source, device.bulk) for name, device in devices.items()}
    assert nets["XS.XA.XMU"] == ("out", "in", "vss", "vss")
    assert nets["XS.XA.XMV"] == ("out", "in", "xs.xa.mid", "vss")
    assert nets["XS.XB.XMU"] == ("xs.tail", "in", "vss", "vss")
    assert nets["XS.XB.XMV"] == ("xs.tail", "in", "xs.xb.mid", "vss")
    assert nets["XM9"] == ("out", "out", "vdd", "vdd")


def test_flatten_finds_the_one_top_cell():
    assert netlist.flatten("hierarchy.spice", text=TWO_LEVELS)[0] == ["vdd", "vss", "in", "out"]
    assert netlist.top_cell("hierarchy.spice", text=TWO_LEVELS).name == "amp"
    two_tops = TWO_LEVELS + ".subckt spare a\nXM1 a a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends spare\n"
    with pytest.raises(NetlistError, match="top cells amp, spare; name one"):
        netlist.flatten("hierarchy.spice", text=two_tops)
    assert netlist.flatten("hierarchy.spice", "spare", two_tops)[0] == ["a"]


def test_flatten_counts_m_and_mult_copies():
    devices = flat(HIERARCHY)[1]

    # w and nf already hold the copies, so only the count tells six devices from one of six fingers
    assert (devices["XM2"].w, devices["XM2"].nf, devices["XM2"].copies) == (6, 6, 6)
    assert (devices["XM3"].w, devices["XM3"].nf, devices["XM3"].copies) == (1, 1, 1)
    swapped = HIERARCHY.replace("m=2 mult=3", "m=3 mult=2")
    assert flat(swapped)[1]["XM2"].copies == 6
    assert flat(HIERARCHY.replace("m=2 mult=3", "mult=4"))[1]["XM2"].copies == 4


@pytest.mark.parametrize("multiplier", ["m=0", "m=1.5", "mult=x", "m="])
def test_flatten_refuses_a_garbled_multiplier(multiplier):
    with pytest.raises(NetlistError):
        flat(HIERARCHY.replace("m=2 mult=3", multiplier))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.flatten(tmp_path / "vga.spice", "vga")


@pytest.mark.parametrize("text, message", [
    (HIERARCHY + "XM4 out in out out sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "outside any .subckt"),
    (".ends pair\n" + HIERARCHY, "outside any .subckt"),
    (HIERARCHY.replace(".ends top\n", ""), "top has no .ends"),
    (HIERARCHY.replace(".subckt top in out", ".subckt top"), "needs a name and ports"),
    (HIERARCHY.replace(".ends pair\n", ""), "needs a name and ports"),
    (HIERARCHY.replace(".subckt top", ".subckt amp"), "no .subckt top"),
    (HIERARCHY.replace("XP out in inner pair", "XP out in pair"), "2 nets for the 3 ports of pair"),
    (HIERARCHY.replace("XP out in inner pair", "XP out in inner out pair"), "4 nets for the 3 ports of pair"),
    (HIERARCHY.replace("XP out in inner pair", "XP out in inner pair m=2"), "passes parameters to pair"),
    (HIERARCHY.replace("XP out in inner pair", "XP out in inner triple"), "XP instantiates triple, which is neither"),
    (HIERARCHY.replace("XM3 inner", "R3 inner"), "only lvt transistors and subcircuit instances"),
    (HIERARCHY.replace("XM3 inner in out out", "XM3 inner in out"), "XM3 needs drain gate source bulk model"),
    (HIERARCHY + ".subckt pair x\n.ends pair\n", "a second .subckt pair"),
    (HIERARCHY.replace("XM1 a b s c", "XQ a b c pair\nXM1 a b s c"), "pair instantiates itself"),
])
def test_garbled_hierarchy_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        flat(text)


def test_garbled_line_names_its_file_and_line():
    with pytest.raises(NetlistError, match=r"hierarchy.spice:2: XM1 has no w="):
        flat(HIERARCHY.replace("w=1 l=2 nf=2", "l=2 nf=2"))


def test_empty_top_cell_fails():
    with pytest.raises(NetlistError, match="holds no transistor"):
        flat(".subckt top in out\n.ends top\n")
