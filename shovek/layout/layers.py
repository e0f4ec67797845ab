"""SKY130 layer map and the design rules that the layout generators draw to.

Layer numbers come from the kit's klayout/tech/sky130A.lyp and sky130A.map. Rule values come from the kit's
KLayout deck (klayout/drc/sky130A_mr.drc) and from the drc and cifoutput sections of magic/sky130A.tech; the
rule name after each value is the one that those files print. All lengths are in um.
"""

from shovek.netlist import MODELS

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# Label and pin purposes of each routing layer. Magic's GDS read makes a port of a text on the pin purpose
# (LIPIN, MET1PIN, MET2PIN in sky130A.tech) and a plain label of a text on the label purpose.
LABEL_OF = {"li1": LI1_LABEL, "met1": MET1_LABEL, "met2": MET2_LABEL}
PIN_OF = {"li1": LI1_PIN, "met1": MET1_PIN, "met2": MET2_PIN}
DRAWN_OF = {"li1": LI1, "met1": MET1, "met2": MET2}

# Manufacturing grid (cifinput gridlimit 5)
GRID = 0.005

# Diffusion and tap
DIFF_WIDTH = 0.15                  # difftap.1
DIFF_SPACE = 0.27                  # difftap.3
GATE_WIDTH_MIN = 0.42              # diff/tap.2
DIFF_EXTENSION = 0.25              # poly.7, diffusion past the gate

# Poly
POLY_WIDTH = 0.15                  # poly.1a
POLY_SPACE = 0.21                  # poly.2
POLY_OVERHANG = 0.13               # poly.8, poly past the diffusion
POLY_DIFF_SPACE = 0.075            # poly.4
POLY_TAP_SPACE = 0.055             # poly.5
PFET_LVT_LENGTH_MIN = 0.35         # poly.1b

# Local interconnect contact (licon1) and nitride poly cut
LICON_SIZE = 0.17                  # licon.1
LICON_SPACE = 0.17                 # licon.2
DIFF_LICON_ENCLOSURE = 0.04        # licon.5a
DIFF_LICON_ENCLOSURE_ONE_WAY = 0.06  # licon.5c
TAP_LICON_ENCLOSURE_ONE_WAY = 0.12   # licon.7
POLY_LICON_ENCLOSURE = 0.05        # licon.8
POLY_LICON_ENCLOSURE_ONE_WAY = 0.08  # licon.8a
LICON_GATE_SPACE = 0.055           # licon.11
POLY_LICON_DIFF_SPACE = 0.19       # licon.14
POLY_LICON_PDIFF_SPACE = 0.235     # licon.9 + psdm.5a
NPC_LICON_ENCLOSURE = 0.10         # cifoutput NPC: poly contacts grown by 100 nm
NPC_DIFF_LICON_SPACE = 0.09        # licon.4
NPC_WIDTH = 0.27                   # npc.1
NPC_SPACE = 0.27                   # npc.2

# Local interconnect (li1)
LI_WIDTH = 0.17                    # li.1
LI_SPACE = 0.17                    # li.3
LI_LICON_ENCLOSURE_ONE_WAY = 0.08  # li.5
LI_AREA = 0.0561                   # li.6

# mcon and met1
MCON_SIZE = 0.17                   # ct.1
MCON_SPACE = 0.19                  # ct.2
M1_MCON_ENCLOSURE = 0.03           # m1.4
M1_MCON_ENCLOSURE_ONE_WAY = 0.06   # m1.5
M1_WIDTH = 0.14                    # m1.1
M1_SPACE = 0.14                    # m1.2
M1_AREA = 0.083                    # m1.6

# via1 and met2
VIA_SIZE = 0.15                    # via.1a
VIA_SPACE = 0.17                   # via.2
M1_VIA_ENCLOSURE = 0.055           # via.4a
M1_VIA_ENCLOSURE_ONE_WAY = 0.085   # via.5a
M2_VIA_ENCLOSURE = 0.055           # m2.4
M2_VIA_ENCLOSURE_ONE_WAY = 0.085   # m2.5
M2_WIDTH = 0.14                    # m2.1
M2_SPACE = 0.14                    # m2.2
M2_AREA = 0.0676                   # m2.6

# Wells
NWELL_SPACE = 1.27                 # nwell.2a
NWELL_PDIFF_ENCLOSURE = 0.18       # difftap.8
NWELL_NDIFF_SPACE = 0.34           # difftap.9
NWELL_NTAP_ENCLOSURE = 0.18        # difftap.10
NWELL_PTAP_SPACE = 0.13            # difftap.11

# Implants and threshold adjust
IMPLANT_ENCLOSURE = 0.125          # cifoutput NSDM and PSDM: diffusion grown by 125 nm
IMPLANT_WIDTH = 0.38               # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38               # nsdm.1, psdm.1
LVTN_ENCLOSURE = 0.18              # cifoutput LVTN: lvt gates grown by 180 nm
LVTN_WIDTH = 0.38                  # lvtn.1a
LVTN_SPACE = 0.38                  # lvtn.2

# Latch-up: every diffusion within this distance of a tap contact of the other kind (LU.2, LU.3)
TAP_REACH = 15.0
