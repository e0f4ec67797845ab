"""Multi-finger lvt MOS transistors with every contact on one side.

The diffusion runs along x with the gates across it, each finger w/nf wide. Each source and drain strip has licons,
li1, mcons and a met1 strip down to the terminal line below the diffusion, and each gate has its poly contact and a
met1 pad on the same line. Dummy gates, where asked for, sit at both ends and are tied by a met1 bar to the strip
that they share, so that each is a shorted device that LVS drops.
"""

import dataclasses

import gdstk

from . import layers as lay
from .primitives import LayoutError, cut_positions, centred, rect, snap, snap_up

STUB = max(lay.VIA_SIZE + 2 * lay.M1_VIA_ENCLOSURE, lay.MCON_SIZE + 2 * lay.M1_MCON_ENCLOSURE)
# Strips are widened so that a 0.5 um gate, the shortest in the cells, keeps its met1 pad a met1 space from the strips.
SHORT_GATE = 0.5
STRIP = snap_up(max(2 * lay.LICON_GATE_SPACE + lay.LICON_SIZE,
                    lay.LICON_GATE_SPACE + lay.LICON_SIZE + lay.DIFF_LICON_ENCLOSURE_ONE_WAY, lay.DIFF_EXTENSION,
                    2 * (STUB + lay.M1_SPACE) - SHORT_GATE))
HEAD_Y = -(max(lay.POLY_LICON_PDIFF_SPACE, lay.POLY_LICON_DIFF_SPACE) + lay.LICON_SIZE / 2)
HEAD_PAD = lay.MCON_SIZE + 2 * lay.M1_MCON_ENCLOSURE_ONE_WAY
TERMINAL_Y = HEAD_Y - HEAD_PAD / 2
POLY_BOTTOM = HEAD_Y - lay.LICON_SIZE / 2 - lay.POLY_LICON_ENCLOSURE
LI_PAD = lay.LICON_SIZE + 2 * lay.LI_LICON_ENCLOSURE_ONE_WAY
# A gate's met1 stub must clear the met1 of the strips beside it.
LENGTH_MIN = snap_up(2 * (STUB + lay.M1_SPACE - STRIP / 2))


@dataclasses.dataclass
class Terminal:
    """Where a router meets a device: role g, s or d, and the centre of the met1 end on the terminal line."""

    role: str
    x: float
    y: float
    width: float = STUB


class Mos:
    """One transistor of nf fingers, drawn into its own gdstk.Cell with the diffusion's lower left corner at (0, 0)."""

    def __init__(self, kind, w, l, nf=1, dummies=False, name=None):
        if kind not in lay.MODELS:
            raise LayoutError(f"kind is nfet or pfet, not {kind!r}")
        if int(nf) != nf or nf < 1:
            raise LayoutError(f"nf must be a whole number of at least 1, not {nf}")
        self.kind, self.nf, self.dummies = kind, int(nf), bool(dummies)
        self.finger = snap(w / self.nf)
        self.l = snap(l)
        if abs(self.finger * self.nf - w) > 0.005 * w:
            raise LayoutError(f"w={w} over nf={nf} is off the grid by more than 0.5%")
        if abs(self.l - l) > 0.005 * l:
            raise LayoutError(f"l={l} is off the grid by more than 0.5%")
        if self.finger < lay.GATE_WIDTH_MIN - 1e-9:
            raise LayoutError(f"a finger of w={w} over nf={nf} is {self.finger:g} um, under {lay.GATE_WIDTH_MIN} um")
        if self.l < LENGTH_MIN - 1e-9:
            raise LayoutError(f"l={l} um is under the {LENGTH_MIN:g} um that these contacted gates need")
        self.name = name or f"{kind}_w{w:g}_l{l:g}_nf{self.nf}{'_dummies' if dummies else ''}".replace(".", "p")
        self.cell = gdstk.Cell(self.name)
        self.terminals = []
        self.gate_contacts = []
        self.strips = []
        self._draw()

    @property
    def gates(self):
        return self.nf + 2 * self.dummies

    @property
    def width(self):
        return self.gates * (self.l + STRIP) + STRIP

    def _draw(self):
        cell, finger, pitch = self.cell, self.finger, self.l + STRIP
        rect(cell, lay.DIFF, 0, 0, self.width, finger)

        # Source and drain strips
        licon_ys = cut_positions(0, finger, lay.LICON_SIZE, lay.LICON_SPACE, lay.DIFF_LICON_ENCLOSURE_ONE_WAY)
        li_bottom = licon_ys[0] - lay.LICON_SIZE / 2 - lay.LI_LICON_ENCLOSURE_ONE_WAY
        li_top = licon_ys[-1] + lay.LICON_SIZE / 2 + lay.LI_LICON_ENCLOSURE_ONE_WAY
        shortfall = snap_up(max(0.0, lay.LI_AREA / lay.LI_WIDTH + 0.01 - (li_top - li_bottom)) / 2)
        li_bottom, li_top = li_bottom - shortfall, li_top + shortfall
        mcon_ys = cut_positions(li_bottom, li_top, lay.MCON_SIZE, lay.MCON_SPACE, 0)
        m1_top = mcon_ys[-1] + lay.MCON_SIZE / 2 + lay.M1_MCON_ENCLOSURE_ONE_WAY
        for index in range(self.gates + 1):
            x = snap(index * pitch + STRIP / 2)
            for y in licon_ys:
                centred(cell, lay.LICON1, x, y, lay.LICON_SIZE, lay.LICON_SIZE)
            rect(cell, lay.LI1, x - lay.LI_WIDTH / 2, li_bottom, x + lay.LI_WIDTH / 2, li_top)
            for y in mcon_ys:
                centred(cell, lay.MCON, x, y, lay.MCON_SIZE, lay.MCON_SIZE)
            rect(cell, lay.MET1, x - STUB / 2, TERMINAL_Y, x + STUB / 2, m1_top)
            self.strips.append(x)

        # Gates and their contacts
        for index in range(self.gates):
            x0 = snap(STRIP + index * pitch)
            x = snap(x0 + self.l / 2)
            rect(cell, lay.POLY, x0, POLY_BOTTOM, x0 + self.l, finger + lay.POLY_OVERHANG)
            centred(cell, lay.LICON1, x, HEAD_Y, lay.LICON_SIZE, lay.LICON_SIZE)
            centred(cell, lay.NPC, x, HEAD_Y, lay.LICON_SIZE + 2 * lay.NPC_LICON_ENCLOSURE, lay.LICON_SIZE + 2 * lay.NPC_LICON_ENCLOSURE)
            centred(cell, lay.LI1, x, HEAD_Y, LI_PAD, LI_PAD)
            centred(cell, lay.MCON, x, HEAD_Y, lay.MCON_SIZE, lay.MCON_SIZE)
            centred(cell, lay.MET1, x, HEAD_Y, STUB, HEAD_PAD)
            self.gate_contacts.append((x, HEAD_Y))

        # Dummies tied to the strip that they share
        if self.dummies:
            for outer, shared in ((0, 1), (self.gates, self.gates - 1)):
                left, right = sorted((self.strips[outer], self.strips[shared]))
                rect(cell, lay.MET1, left - STUB / 2, HEAD_Y - HEAD_PAD / 2, right + STUB / 2, HEAD_Y + HEAD_PAD / 2)

        # Terminals of the real fingers
        first = 1 if self.dummies else 0
        for index in range(self.nf + 1):
            self.terminals.append(Terminal("s" if index % 2 == 0 else "d", self.strips[first + index], TERMINAL_Y))
        for index in range(self.nf):
            self.terminals.append(Terminal("g", self.gate_contacts[first + index][0], TERMINAL_Y))

        # Implant, threshold adjust and well
        grow = lay.IMPLANT_ENCLOSURE
        rect(cell, lay.NSDM if self.kind == "nfet" else lay.PSDM, -grow, -grow, self.width + grow, finger + grow)
        grow = lay.LVTN_ENCLOSURE
        rect(cell, lay.LVTN, -grow, -grow, self.width + grow, finger + grow)
        if self.kind == "pfet":
            grow = lay.NWELL_PDIFF_ENCLOSURE
            rect(cell, lay.NWELL, -grow, -grow, self.width + grow, finger + grow)

    def place(self, top, x, y, mirror=False):
        """Reference the device in top with its origin at (x, y); mirror flips it about y, putting the terminals above.

        Returns the terminals in top's coordinates.
        """
        top.add(gdstk.Reference(self.cell, (x, y), x_reflection=mirror))
        sign = -1 if mirror else 1
        return [Terminal(one.role, snap(x + one.x), snap(y + sign * one.y), one.width) for one in self.terminals]
