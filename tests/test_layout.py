"""Layout generators: layer map, MOS sizes, guard ring, pins and netlist errors. No sign-off tools needed."""

from pathlib import Path

import gdstk
import pytest

from shovek import netlist
from shovek.layout import layers as lay
from shovek.layout.cell import build_cell
from shovek.layout.mos import Mos
from shovek.layout.primitives import LayoutError, TAP_WIDTH, guard_ring, nanometres, ring_encloses, stack, wire

DEMO = Path(__file__).parent / "cases" / "layout_demo.spice"


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def boxes(polygons):
    return [(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)) for (x0, y0), (x1, y1) in (p.bounding_box() for p in polygons)]


@pytest.fixture(scope="module")
def demo(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "layout_demo.gds"
    build_cell(DEMO, out)
    return gdstk.read_gds(str(out))


# Layer map

def test_layer_map_holds_the_kits_numbers():
    assert (lay.DIFF, lay.TAP, lay.POLY, lay.LICON1, lay.LI1, lay.MCON) == ((65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44))
    assert (lay.MET1, lay.VIA, lay.MET2, lay.NWELL) == ((68, 20), (68, 44), (69, 20), (64, 20))
    assert (lay.NSDM, lay.PSDM, lay.NPC, lay.LVTN) == ((93, 44), (94, 20), (95, 20), (125, 44))
    assert lay.PIN_OF == {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
    assert lay.LABEL_OF == {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
    assert (lay.LICON_SIZE, lay.MCON_SIZE, lay.VIA_SIZE) == (0.17, 0.17, 0.15)
    assert TAP_WIDTH == pytest.approx(lay.LICON_SIZE + 2 * lay.TAP_LICON_ENCLOSURE_ONE_WAY)


def test_drawn_layers_and_cuts_come_from_the_map(demo):
    top = demo.top_level()[0]
    known = {value for name, value in vars(lay).items() if name.isupper() and isinstance(value, tuple) and len(value) == 2}
    assert {(p.layer, p.datatype) for p in top.polygons} <= known
    for layer, size in ((lay.LICON1, lay.LICON_SIZE), (lay.MCON, lay.MCON_SIZE), (lay.VIA, lay.VIA_SIZE)):
        cuts = boxes(shapes(top, layer))
        assert cuts and all(round(x1 - x0, 3) == size and round(y1 - y0, 3) == size for x0, y0, x1, y1 in cuts)
    for polygon in top.polygons:
        for x, y in polygon.points:
            nanometres(x), nanometres(y)


# MOS

def gate_boxes(cell):
    return boxes(gdstk.boolean(shapes(cell, lay.POLY), shapes(cell, lay.DIFF), "and"))


@pytest.mark.parametrize("dummies", [False, True])
def test_mos_has_the_size_of_its_netlist_line(tmp_path, dummies):
    spice = tmp_path / "one.spice"
    spice.write_text(".subckt one d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=4\n.ends\n")
    device = netlist.read(spice).devices[0]
    mos = Mos(device.kind, device.w, device.l, device.nf, dummies=dummies)
    gates = gate_boxes(mos.cell)
    assert len(gates) == device.nf + 2 * dummies
    assert all(round(x1 - x0, 3) == device.l for x0, _, x1, _ in gates)
    assert all(round(y1 - y0, 3) == device.w / device.nf for _, y0, _, y1 in gates)
    assert [one.role for one in mos.terminals].count("g") == device.nf
    assert [one.role for one in mos.terminals if one.role != "g"] == ["s", "d", "s", "d", "s"]
    assert shapes(mos.cell, lay.LVTN) and shapes(mos.cell, lay.NSDM) and not shapes(mos.cell, lay.NWELL)


def test_pfet_sits_in_nwell_with_psdm():
    mos = Mos("pfet", 0.42, 20, 1)
    (well,) = boxes(shapes(mos.cell, lay.NWELL))
    (diff,) = boxes(shapes(mos.cell, lay.DIFF))
    grow = lay.NWELL_PDIFF_ENCLOSURE
    assert well == tuple(round(value, 3) for value in (diff[0] - grow, diff[1] - grow, diff[2] + grow, diff[3] + grow))
    assert shapes(mos.cell, lay.PSDM) and not shapes(mos.cell, lay.NSDM)


def test_cell_draws_every_finger_of_the_netlist(demo):
    top = demo.top_level()[0]
    devices = netlist.read(DEMO).devices
    gates = gate_boxes(top)
    assert len(gates) == sum(device.nf for device in devices)
    drawn = sorted((round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in gates)
    wanted = sorted((device.l, round(device.w / device.nf, 3)) for device in devices for _ in range(device.nf))
    assert drawn == wanted


def test_device_longer_than_a_row_is_split_into_parallel_parts(tmp_path):
    spice = tmp_path / "long.spice"
    spice.write_text(".subckt long d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=8 l=10 nf=8\n.ends\n")
    top = build_cell(spice, tmp_path / "long.gds", row_length=40)
    gates = gate_boxes(top)
    assert len(gates) == 8 and len(shapes(top, lay.DIFF)) > 1
    assert all(round(x1 - x0, 3) == 10 and round(y1 - y0, 3) == 1 for x0, y0, x1, y1 in gates)


def test_too_short_a_finger_is_refused():
    with pytest.raises(ValueError, match="under 0.42"):
        Mos("nfet", 0.8, 4, 2)


# Guard ring

def ring_cell(inner):
    cell = gdstk.Cell("ring")
    guard_ring(cell, inner)
    return cell


def test_guard_ring_is_closed():
    inner = (0.0, 0.0, 10.0, 6.0)
    region = [gdstk.rectangle(inner[:2], inner[2:])]
    assert ring_encloses(shapes(ring_cell(inner), lay.TAP), region)


def test_guard_ring_with_a_piece_removed_is_open():
    inner = (0.0, 0.0, 10.0, 6.0)
    region = [gdstk.rectangle(inner[:2], inner[2:])]
    taps = shapes(ring_cell(inner), lay.TAP)
    gap = gdstk.rectangle((4.0, -1.0), (4.5, 0.5))
    assert not ring_encloses(gdstk.boolean(taps, gap, "not"), region)
    assert not ring_encloses(taps[:-1], region)


def test_cell_is_inside_its_guard_ring(demo):
    top = demo.top_level()[0]
    assert ring_encloses(shapes(top, lay.TAP), shapes(top, lay.DIFF))


# Pins

def test_every_port_is_labelled_on_metal_in_the_top_cell(demo):
    (top,) = demo.top_level()
    assert not top.references
    ports = netlist.read(DEMO).ports
    found = {}
    for label in top.labels:
        for metal, purpose in lay.LABEL_OF.items():
            if (label.layer, label.texttype) == purpose:
                under = shapes(top, lay.DRAWN_OF[metal])
                if any(polygon.contain(label.origin) for polygon in under):
                    found[label.text] = metal
    assert sorted(found) == sorted(ports)


# Netlist errors

GOOD = "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1"


def test_port_with_no_device_is_refused(tmp_path):
    spice = tmp_path / "loose.spice"
    spice.write_text(f".subckt loose d g s spare\n{GOOD.replace(' b ', ' s ')}\n.ends\n")
    with pytest.raises(ValueError, match="spare connects to no device"):
        build_cell(spice, tmp_path / "loose.gds")


# Wires and vias

def test_wire_covers_its_path_with_filled_corner():
    cell = gdstk.Cell("wire")
    wire(cell, lay.MET1, [(0, 0), (2, 0), (2, 3)], 0.14)
    merged = gdstk.boolean(shapes(cell, lay.MET1), [], "or")
    assert len(merged) == 1
    assert boxes(merged) == [(-0.07, -0.07, 2.07, 3.07)]
    assert sum(p.area() for p in merged) == pytest.approx(2.14 * 0.14 + 3.0 * 0.14)


def test_wire_refuses_a_slanted_segment_and_a_single_point():
    with pytest.raises(LayoutError, match="orthogonal"):
        wire(gdstk.Cell("slant"), lay.MET1, [(0, 0), (1, 1)], 0.14)
    with pytest.raises(LayoutError, match="two points"):
        wire(gdstk.Cell("point"), lay.MET1, [(0, 0)], 0.14)


def test_stack_from_li1_to_met2_has_one_cut_of_each_kind_with_pads():
    cell = gdstk.Cell("stack")
    stack(cell, 1.0, 1.0)
    for layer, size in ((lay.MCON, lay.MCON_SIZE), (lay.VIA, lay.VIA_SIZE)):
        assert boxes(shapes(cell, layer)) == [(round(1 - size / 2, 3), round(1 - size / 2, 3),
                                               round(1 + size / 2, 3), round(1 + size / 2, 3))]
    for layer in (lay.LI1, lay.MET1, lay.MET2):
        assert shapes(cell, layer)
        (x0, y0), (x1, y1) = gdstk.boolean(shapes(cell, layer), [], "or")[0].bounding_box()
        assert x0 < 1 - lay.VIA_SIZE / 2 and x1 > 1 + lay.VIA_SIZE / 2 and y0 < 1 - lay.VIA_SIZE / 2 and y1 > 1 + lay.VIA_SIZE / 2


def test_stack_in_the_wrong_order_fails():
    with pytest.raises(LayoutError):
        stack(gdstk.Cell("down"), 0, 0, bottom="met2", top="li1")
