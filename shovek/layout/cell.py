"""Draws an analog cell from its SPICE subcircuit: placed lvt transistors, routed nets, taps, guard ring and pins.

Devices stand in rows, nfet rows below with p tap strips and pfet rows above in one nwell with n tap strips, each
row with a routing channel on its contact side. Every source, drain and gate contact runs as a met1 stub into the
channel, where each net has a met2 track (nets whose spans don't overlap share a level) and a via1 joins a stub only
to its own net's track; nets in several channels are joined by met1 columns to the right of the rows. The
substrate's tracks and the p tap strips run left into a p tap guard ring around the cell.
"""

import dataclasses
import datetime
import re
from pathlib import Path

import gdstk

from shovek import netlist

from . import layers as lay
from .mos import Mos, STRIP, STUB, TERMINAL_Y
from .primitives import LayoutError, TAP_METAL_INSET, TAP_WIDTH, VIA_PAD_WIDE, guard_ring, pin, rect, snap, snap_up, tap, via1

DEVICE_GAP = 0.5
TAP_GAP = 0.4
CHANNEL_CLEAR = 0.5
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
TRACK_GAP = 0.3
COLUMN_PITCH = 0.6
COLUMN_CLEAR = 0.6
RING_CLEAR = 0.6
LEFT_MARGIN = 1.0
ROW_HEIGHT_GUESS = 8.0
STUB_OVERLAP = 0.1
PIN_INSET = 0.25
# Fixed, so that the same netlist always gives the same file.
TIMESTAMP = datetime.datetime(1970, 1, 1)
SUBSTRATE_NAMES = re.compile(r"vss|gnd|vnb|vsub", re.I)


@dataclasses.dataclass
class Placed:
    device: netlist.Device
    mos: Mos
    x: float


@dataclasses.dataclass
class Row:
    kind: str
    placed: list
    levels: dict = dataclasses.field(default_factory=dict)   # net: [level, x0, x1]
    count: int = 0
    base: float = 0.0

    @property
    def direction(self):
        return 1 if self.kind == "nfet" else -1

    @property
    def end(self):
        last = self.placed[-1]
        return last.x + last.mos.width

    @property
    def finger_max(self):
        return max(item.mos.finger for item in self.placed)

    def stubs(self):
        """(net, x) of every terminal of the row."""
        return [(item.device.nets[one.role], snap(item.x + one.x)) for item in self.placed for one in item.mos.terminals]

    @property
    def height(self):
        return TAP_WIDTH + TAP_GAP + self.finger_max - TERMINAL_Y + CHANNEL_CLEAR + self.count * TRACK_PITCH

    def level_y(self, level):
        near = self.base + self.direction * (TAP_WIDTH + TAP_GAP + self.finger_max - TERMINAL_Y + CHANNEL_CLEAR)
        return snap(near + self.direction * level * TRACK_PITCH)


def supplies(circuit):
    """(well net, substrate net): the one bulk of the pfets and the one bulk of the nfets."""
    bulks = {kind: sorted({device.bulk for device in circuit.devices if device.kind == kind}) for kind in lay.MODELS}
    for kind, found in bulks.items():
        if len(found) > 1:
            raise LayoutError(f"{circuit.name}: the {kind}s have bulks {', '.join(found)}; the builder ties all to one net")
    well = bulks["pfet"][0] if bulks["pfet"] else None
    substrate = bulks["nfet"][0] if bulks["nfet"] else next(
        (port.lower() for port in circuit.ports if SUBSTRATE_NAMES.fullmatch(port)), None)
    if substrate is None:
        raise LayoutError(f"{circuit.name}: no nfet bulk and no port named vss or gnd for the guard ring")
    if well == substrate:
        raise LayoutError(f"{circuit.name}: the well and the substrate are both on {well}")
    return well, substrate


def rows_of(circuit, dummies, row_length):
    """Devices in rows of about row_length um, in netlist order; pfet rows and nfet rows apart.

    A device longer than a row is drawn as several devices of fewer fingers side by side, which LVS merges.
    """
    whole = {}
    for device in circuit.devices:
        try:
            whole[device.name] = Mos(device.kind, device.w, device.l, device.nf, dummies)
        except LayoutError as error:
            raise LayoutError(f"{circuit.path}:{device.line}: {device.name}: {error}") from None
    if row_length is None:
        total = sum(one.width + DEVICE_GAP for one in whole.values())
        narrowest = max(Mos(one.kind, one.finger, one.l, 1, dummies).width for one in whole.values())
        row_length = max(narrowest, (total * ROW_HEIGHT_GUESS) ** 0.5)
    rows = {"nfet": [], "pfet": []}
    for device in circuit.devices:
        kind_rows = rows[device.kind]
        for mos in _parts(whole[device.name], row_length, dummies):
            if not kind_rows or kind_rows[-1].end + DEVICE_GAP + mos.width > row_length:
                kind_rows.append(Row(device.kind, [Placed(device, mos, 0.0)]))
            else:
                kind_rows[-1].placed.append(Placed(device, mos, snap(kind_rows[-1].end + DEVICE_GAP)))
    return rows["nfet"], rows["pfet"]


def _parts(mos, row_length, dummies):
    if mos.width <= row_length or mos.nf == 1:
        return [mos]
    pitch = mos.l + STRIP
    fits = max(1, int((row_length - STRIP - 2 * dummies * pitch) // pitch))
    count = -(-mos.nf // fits)
    sizes = [mos.nf // count + (index < mos.nf % count) for index in range(count)]
    return [Mos(mos.kind, mos.finger * size, mos.l, size, dummies) for size in sizes]


def assign_levels(row, columns, ring_via_x, substrate):
    """Give each net of the row a track level by the left-edge rule: intervals that don't overlap share a level."""
    spans = {}
    half = VIA_PAD_WIDE / 2
    for net, x in row.stubs():
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    intervals = []
    for net, (low, high) in spans.items():
        if net in columns:
            high = max(high, columns[net])
        if net == substrate:
            low = ring_via_x
        intervals.append((snap(low - half), snap(high + half), net))
    ends = []
    for low, high, net in sorted(intervals):
        level = next((index for index, end in enumerate(ends) if end + TRACK_GAP <= low), len(ends))
        if level == len(ends):
            ends.append(high)
        ends[level] = high
        row.levels[net] = [level, low, high]
    row.count = len(ends)


def build(circuit, dummies=False, row_length=None):
    """The top cell of circuit, flat."""
    well, substrate = supplies(circuit)
    nfet_rows, pfet_rows = rows_of(circuit, dummies, row_length)
    rows = nfet_rows + pfet_rows
    right = max(row.end for row in rows)

    # Columns to the right of the rows
    present = {}
    for index, row in enumerate(rows):
        for net, _ in row.stubs():
            present.setdefault(net, set()).add(index)
    joined = sorted(net for net, where in present.items() if len(where) > 1 and net != substrate)
    if pfet_rows:
        joined = [well] + [net for net in joined if net != well]
    column_zone = snap_up(right + COLUMN_CLEAR + STUB / 2)
    columns = {net: snap(column_zone + index * COLUMN_PITCH) for index, net in enumerate(joined)}

    # The ring's left side is fixed first, so that the substrate's tracks can run to it
    ring_inner_left = -LEFT_MARGIN
    ring_via_x = ring_inner_left - TAP_WIDTH / 2
    for row in rows:
        assign_levels(row, columns, ring_via_x, substrate)

    # Rows stacked from the bottom: nfet rows upward, then pfet rows downward from their tap strips
    y = 0.0
    for row in nfet_rows:
        row.base = y
        y = snap(y + row.height)
    for row in pfet_rows:
        y = snap(y + row.height)
        row.base = y

    top = gdstk.Cell(circuit.name)
    track_ys = {}
    for row in rows:
        _draw_row(top, row, track_ys)

    # n tap strips and the nwell over all pfet rows
    if pfet_rows:
        tap_right = snap_up(columns[well] + STUB / 2 + TAP_METAL_INSET)
        for row in pfet_rows:
            tap(top, (0.0, row.base - TAP_WIDTH, tap_right, row.base), "n")
            track_ys.setdefault(well, []).append(snap(row.base - TAP_WIDTH / 2))
        lowest = min(row.base - TAP_WIDTH - TAP_GAP - row.finger_max for row in pfet_rows)
        enclosure = lay.NWELL_PDIFF_ENCLOSURE
        rect(top, lay.NWELL, -enclosure, lowest - enclosure, tap_right + lay.NWELL_NTAP_ENCLOSURE,
             pfet_rows[-1].base + lay.NWELL_NTAP_ENCLOSURE)

    # Columns
    for net, x in columns.items():
        ys = sorted(track_ys.get(net, []))
        if len(ys) > 1:
            rect(top, lay.MET1, x - STUB / 2, ys[0], x + STUB / 2, ys[-1])
        for row in rows:
            if net in row.levels:
                via1(top, x, row.level_y(row.levels[net][0]))

    # p tap strips that run left into the ring, then the ring around everything
    ring_outer_left = ring_inner_left - TAP_WIDTH
    for row in nfet_rows:
        contacts = (ring_inner_left + snap_up(lay.MCON_SPACE + lay.MCON_SIZE / 2), row.end)
        tap(top, (ring_outer_left, row.base, row.end, row.base + TAP_WIDTH), "p", span=contacts)
    (_, bottom), (right_edge, top_edge) = top.bounding_box()
    inner = (ring_inner_left, snap(bottom - RING_CLEAR), snap_up(right_edge + RING_CLEAR), snap_up(top_edge + RING_CLEAR))
    outer = guard_ring(top, inner, "p")
    for row in rows:
        if substrate in row.levels:
            via1(top, ring_via_x, row.level_y(row.levels[substrate][0]))

    _pins(top, circuit, rows, columns, well, substrate, outer)
    return top


def _draw_row(top, row, track_ys):
    direction = row.direction
    edge = row.base + direction * (TAP_WIDTH + TAP_GAP)
    terminals = []
    for item in row.placed:
        finger = item.mos.finger
        if direction > 0:
            placed = item.mos.place(top, item.x, snap(edge + finger), mirror=True)
        else:
            placed = item.mos.place(top, item.x, snap(edge - finger), mirror=False)
        terminals += [(item.device.nets[one.role], one) for one in placed]

    # Implant and LVTN over the whole row, which merges those of the devices across the gaps
    near, far = edge, edge + direction * row.finger_max
    for layer, grow in ((lay.NSDM if row.kind == "nfet" else lay.PSDM, lay.IMPLANT_ENCLOSURE), (lay.LVTN, lay.LVTN_ENCLOSURE)):
        rect(top, layer, -grow, min(near, far) - grow, row.end + grow, max(near, far) + grow)

    # Stubs, vias and tracks
    for net, one in terminals:
        level_y = row.level_y(row.levels[net][0])
        start = one.y - direction * STUB_OVERLAP
        rect(top, lay.MET1, one.x - STUB / 2, min(start, level_y), one.x + STUB / 2, max(start, level_y))
        via1(top, one.x, level_y)
    for net, (level, low, high) in row.levels.items():
        level_y = row.level_y(level)
        rect(top, lay.MET2, low, level_y - TRACK_WIDTH / 2, high, level_y + TRACK_WIDTH / 2)
        track_ys.setdefault(net, []).append(level_y)


def _pins(top, circuit, rows, columns, well, substrate, outer):
    """A pin for each port: on its first met2 track, else on the well's column or the ring."""
    for port in circuit.ports:
        net = port.lower()
        row = next((row for row in rows if net in row.levels), None)
        if row is not None:
            level, low, high = row.levels[net]
            pin(top, "met2", snap(low + PIN_INSET), row.level_y(level), port)
        elif net == well and net in columns:
            ys = [one.base - TAP_WIDTH / 2 for one in rows if one.kind == "pfet"]
            pin(top, "met1", columns[net], snap(ys[0]), port)
        elif net == substrate:
            pin(top, "met1", snap(outer[0] + TAP_WIDTH / 2), snap((outer[1] + outer[3]) / 2), port)
        else:
            raise LayoutError(f"{circuit.name}: the port {port} connects to no device")


def build_cell(spice_path, out_gds, name=None, dummies=False, row_length=None):
    """Draw the subcircuit name (the first one when None) of spice_path into out_gds; returns the top cell."""
    circuit = netlist.read(spice_path, name)
    top = build(circuit, dummies, row_length)
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_gds), timestamp=TIMESTAMP)
    return top
