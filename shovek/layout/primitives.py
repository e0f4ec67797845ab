"""Shapes drawn with gdstk: rectangles on the grid, contacts, taps, guard rings, wires, vias and pins."""

import math

import gdstk

from . import layers as lay


class LayoutError(ValueError):
    pass


def nanometres(value):
    """A length in um as an integer number of nm, which must lie on the manufacturing grid."""
    exact = value * 1000
    whole = round(exact)
    if abs(exact - whole) > 1e-6 or whole % round(lay.GRID * 1000):
        raise LayoutError(f"{value:.6f} um is off the {lay.GRID * 1000:g} nm grid")
    return whole


def snap_down(value):
    step = round(lay.GRID * 1000)
    return math.floor(round(value * 1000, 6) / step) * step / 1000


def snap_up(value):
    step = round(lay.GRID * 1000)
    return math.ceil(round(value * 1000, 6) / step) * step / 1000


def snap(value):
    step = round(lay.GRID * 1000)
    return round(round(value * 1000, 6) / step) * step / 1000


def rect(cell, layer, x0, y0, x1, y1):
    """An axis-aligned rectangle on (layer, datatype), corners in um on the grid."""
    left, right = sorted((nanometres(x0), nanometres(x1)))
    bottom, top = sorted((nanometres(y0), nanometres(y1)))
    if left == right or bottom == top:
        raise LayoutError(f"empty rectangle on {layer} at ({x0}, {y0})")
    shape = gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def centred(cell, layer, x, y, width, height):
    return rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut_positions(start, end, size, space, margin):
    """Centres of as many square cuts as fit between start and end, keeping margin to both ends."""
    room = end - start - 2 * margin
    count = math.floor(round((room + space) / (size + space), 6))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + snap_down((end - start - span) / 2) + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def cuts(cell, layer, size, space, box, margin_x, margin_y):
    """Fill box with a grid of square cuts, margin_x and margin_y from its sides; returns their centres."""
    x0, y0, x1, y1 = box
    xs = cut_positions(x0, x1, size, space, margin_x)
    ys = cut_positions(y0, y1, size, space, margin_y)
    for x in xs:
        for y in ys:
            centred(cell, layer, x, y, size, size)
    return [(x, y) for x in xs for y in ys]


# Contacts and vias

def licon(cell, x, y):
    centred(cell, lay.LICON1, x, y, lay.LICON_SIZE, lay.LICON_SIZE)


def mcon(cell, x, y, m1_along="y"):
    """mcon with its li1 landing and a met1 pad, longer along m1_along, that meets the met1 area rule alone."""
    size = lay.MCON_SIZE
    centred(cell, lay.MCON, x, y, size, size)
    centred(cell, lay.LI1, x, y, size + 2 * lay.LI_LICON_ENCLOSURE_ONE_WAY, size + 2 * lay.LI_LICON_ENCLOSURE_ONE_WAY)
    narrow = size + 2 * lay.M1_MCON_ENCLOSURE
    wide = max(size + 2 * lay.M1_MCON_ENCLOSURE_ONE_WAY, 2 * snap_up(lay.M1_AREA / narrow / 2))
    centred(cell, lay.MET1, x, y, *((narrow, wide) if m1_along == "y" else (wide, narrow)))


VIA_PAD_NARROW = lay.VIA_SIZE + 2 * lay.M1_VIA_ENCLOSURE
VIA_PAD_WIDE = lay.VIA_SIZE + 2 * lay.M1_VIA_ENCLOSURE_ONE_WAY


def via1(cell, x, y, m1_along="y", m2_along="x"):
    """via1 with met1 and met2 pads, each with its wider enclosure along the direction given."""
    centred(cell, lay.VIA, x, y, lay.VIA_SIZE, lay.VIA_SIZE)
    for layer, along in ((lay.MET1, m1_along), (lay.MET2, m2_along)):
        centred(cell, layer, x, y, *((VIA_PAD_NARROW, VIA_PAD_WIDE) if along == "y" else (VIA_PAD_WIDE, VIA_PAD_NARROW)))


def stack(cell, x, y, bottom="li1", top="met2"):
    """Contacts from one routing layer up to another at one point: li1, met1, met2."""
    order = ["li1", "met1", "met2"]
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise LayoutError(f"no stack from {bottom} to {top}")
    if bottom == "li1":
        mcon(cell, x, y)
    if top == "met2":
        via1(cell, x, y)


# Wires

def wire(cell, layer, points, width):
    """An orthogonal path of rectangles; each segment runs half a width past its ends, so corners are filled."""
    half = width / 2
    if len(points) < 2:
        raise LayoutError("a wire needs two points")
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise LayoutError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not orthogonal")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pin(cell, metal, x, y, text, width=0.26, height=0.26):
    """A port: a pin shape on the metal's pin purpose, with the text on both its pin and label purposes.

    The caller puts it on drawn metal of the net; the pin shape alone connects nothing.
    """
    centred(cell, lay.PIN_OF[metal], x, y, width, height)
    for purpose in (lay.PIN_OF[metal], lay.LABEL_OF[metal]):
        cell.add(gdstk.Label(text, (x, y), layer=purpose[0], texttype=purpose[1]))


# Taps

TAP_WIDTH = lay.LICON_SIZE + 2 * lay.TAP_LICON_ENCLOSURE_ONE_WAY
TAP_METAL_INSET = lay.TAP_LICON_ENCLOSURE_ONE_WAY - lay.M1_MCON_ENCLOSURE_ONE_WAY


def tap(cell, box, kind, metal=True, span=None):
    """A tap strip: tap diffusion in its implant, licons along it, li1 over them and, with metal, mcons and met1.

    kind "p" is a substrate tap (psdm), "n" a well tap (nsdm). span limits the contacts along the long side to
    (start, end), so that crossing strips of a ring keep their contacts apart.
    """
    x0, y0, x1, y1 = box
    if min(x1 - x0, y1 - y0) < TAP_WIDTH - 1e-9:
        raise LayoutError(f"a tap is at least {TAP_WIDTH:g} um wide")
    rect(cell, lay.TAP, x0, y0, x1, y1)
    grow = lay.IMPLANT_ENCLOSURE
    rect(cell, lay.PSDM if kind == "p" else lay.NSDM, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    across_x = (x1 - x0) <= (y1 - y0)
    inner = list(box)
    if span is not None:
        if across_x:
            inner[1], inner[3] = span
        else:
            inner[0], inner[2] = span
    end = lay.TAP_LICON_ENCLOSURE_ONE_WAY
    found = cuts(cell, lay.LICON1, lay.LICON_SIZE, lay.LICON_SPACE, inner, end, end)
    if not found:
        raise LayoutError(f"no room for a contact in the tap at {box}")
    li_in = lay.TAP_LICON_ENCLOSURE_ONE_WAY - lay.LI_LICON_ENCLOSURE_ONE_WAY
    rect(cell, lay.LI1, x0 + li_in, y0 + li_in, x1 - li_in, y1 - li_in)
    if metal:
        margin = lay.TAP_LICON_ENCLOSURE_ONE_WAY
        if not cuts(cell, lay.MCON, lay.MCON_SIZE, lay.MCON_SPACE, inner, margin, margin):
            raise LayoutError(f"no room for an mcon in the tap at {box}")
        inset = TAP_METAL_INSET
        rect(cell, lay.MET1, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return found


def guard_ring(cell, inner, kind="p", width=TAP_WIDTH, metal=True):
    """A closed tap ring around the box inner (x0, y0, x1, y1): four strips that overlap at the corners.

    Returns the outer box. The side strips keep their contacts a contact space clear of those of the top and bottom.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    tap(cell, (outer[0], outer[1], outer[2], y0), kind, metal)
    tap(cell, (outer[0], y1, outer[2], outer[3]), kind, metal)
    clear = lay.MCON_SPACE + lay.MCON_SIZE / 2 - lay.TAP_LICON_ENCLOSURE_ONE_WAY
    span = (y0 + snap_up(clear), y1 - snap_up(clear))
    tap(cell, (outer[0], outer[1], x0, outer[3]), kind, metal, span)
    tap(cell, (x1, outer[1], outer[2], outer[3]), kind, metal, span)
    return outer


# Checks on drawn shapes

def ring_encloses(ring, region):
    """Whether the polygons of ring form a closed ring around every point of the polygons of region.

    The parts of the ring's bounding box that the ring leaves uncovered are found; the region must lie in parts
    that touch no side of that box, so a gap anywhere in the ring lets the inside reach the box and fails.
    """
    if not ring or not region:
        return False
    merged = gdstk.boolean(ring, [], "or")
    (left, bottom), (right, top) = _bounds(merged)
    box = gdstk.rectangle((left, bottom), (right, top))
    holes = gdstk.boolean(box, merged, "not")
    inside = []
    for hole in holes:
        (hx0, hy0), (hx1, hy1) = hole.bounding_box()
        if min(hx0 - left, hy0 - bottom, right - hx1, top - hy1) > 1e-6:
            inside.append(hole)
    if not inside:
        return False
    outside = gdstk.boolean(region, inside, "not")
    return not any(polygon.area() > 1e-9 for polygon in outside)


def _bounds(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return ((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)),
            (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))
