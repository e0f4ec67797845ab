"""Sizes of the cells that the renderer writes: the two transconductor proof cells and the VGA's signal path.

The proof cells take a pin current of IB2/4 and share one bias scheme. The pair units, their replica and the
nfet mirror units are sized by the sizer from the fitted model at tt_27, each for its current at an
inversion coefficient, and rounded to 10 nm. The long bias pfets (the vcm stack, the class-A tail and the
feedback devices) follow the pfet rule instead: small W/L, so that VSG stays above 4 UT at ff_85.
"""

from shovek.size import area_for_pair_sigma, oxide_capacitance, size_for_ic

IB2_NA = 5.0
IB1_NA = 8 * IB2_NA
IBIAS_NA = IB2_NA / 4

SIZING_CORNER = "tt_27"
PAIR_IC = 0.1
MIRROR_IC = 0.01


def sized_width(device, current_na, ic, l):
    sizing = size_for_ic(device, current_na * 1e-9, ic, l, SIZING_CORNER)
    if sizing.fingers != 1:
        raise ValueError(f"the {device} at {current_na} nA and IC {ic} needs {sizing.fingers} fingers")
    return round(sizing.w, 2)


# nfet mirror unit: one pin current per unit, with a short device of the same width on top
NUNIT = {"w": sized_width("nfet", IBIAS_NA, MIRROR_IC, 8), "l": 8, "l_top": 0.5}

# pfet pair unit at IB2, and the replica of its density at the pin current
UNIT = {"w": sized_width("pfet", IB2_NA, PAIR_IC, 8), "l": 8}
REPLICA = {"w": sized_width("pfet", IBIAS_NA, PAIR_IC, 8), "l": 8}

# long pfet stack of the vcm generator and of the class-A tail
STACK_SEGMENT = {"w": 0.42, "l": 20}

SINH_GM = {
    "ib2_na": IB2_NA,
    "ibias_na": IBIAS_NA,
    "nunit": NUNIT,
    "unit": UNIT,
    "replica": REPLICA,
    "replica_units": 1,
    "stack": dict(STACK_SEGMENT, count=6),
    "output_units": 2,
    "sink_units": 4,
    # wider than the rule's 0.42 because it carries the reference and output currents of its half, which
    # reach about 20 IB2 where the output device reaches IC = 1
    "feedback": {"w": 0.7, "l": 10},
}

TANH_GM = {
    "ib1_na": IB1_NA,
    "ibias_na": IBIAS_NA,
    "nunit": NUNIT,
    "unit": UNIT,
    "replica": REPLICA,
    "replica_units": 2,
    "stack": dict(STACK_SEGMENT, count=3),
    "tail_chains": 16,
    "pair_units": 4,
    "load_units": 16,
}

CELLS = {"sinh_gm": SINH_GM, "tanh_gm": TANH_GM}


# VGA signal path
#
# Every bias comes from iref through a diode of nine DAC units, so one unit carries h = IB2/9. The nfet
# unit's area is the sizer's for a 4% pair sigma at the unit's density at -20 C, and the pfet quad unit
# is 175 um2 at the longest fitted length.
VGA_IB2_NA = 4.0
VGA_H_NA = VGA_IB2_NA / 9
VGA_IBY_NA = VGA_H_NA
VGA_UNIT_SIGMA = 0.04
VGA_MATCH_CORNER = "tt_m20"
QUAD_UNIT_AREA = 175.0
QUAD_L = 20


def vga_nfet_unit():
    density = size_for_ic("nfet", VGA_H_NA * 1e-9, 0.003, 8, VGA_MATCH_CORNER)
    area = area_for_pair_sigma("nfet", VGA_UNIT_SIGMA, density.gm_over_id)
    w = round(area / 8, 2)
    # The short top device of the chain sets most of the unit's mismatch in the kit's models, far more than
    # its share of the squares. With a 0.5 um top the unity gain's sigma was 0.357 dB at ss_m20 and with a
    # 2 um top 0.229 dB (benches/probes/unit_top_length.py, 40 samples each), so the top is 2 um long.
    return {"w": w, "l": 8, "l_top": 2}


def vga_sizes():
    nunit = vga_nfet_unit()
    small = {"w": round(nunit["w"] / 4, 2), "l": 8, "l_top": nunit["l_top"]}
    # a quad unit is two fingers, so the fitted widths cover it
    quad = {"w": round(QUAD_UNIT_AREA / QUAD_L / 2, 3), "l": QUAD_L, "fingers": 2}
    y_unit = {"w": 0.42, "l": 20, "fingers": 1}
    supply = {"w": 0.42, "l": 10}
    shift = {"w": 0.42, "l": 2}
    shift_bias = {"w": 0.42, "l": 20}

    def cell(unit, reference, output, compensation_ff, split=0, shifted=False, supply=supply, boost_supply=0,
             bit_supply=()):
        side = round((compensation_ff / 1e3 / size_oxide()) ** 0.5, 2)
        return {"unit": unit, "reference": reference, "output": output, "split": split,
                "supply": supply, "boost_supply": boost_supply, "bit_supply": list(bit_supply),
                "shift": shift if shifted else None,
                "shift_bias": shift_bias,
                "cap": {"w": max(side, 0.42), "l": max(side, 0.42)}}

    return {
        "ib2_na": VGA_IB2_NA,
        "h_na": VGA_H_NA,
        "nunit": nunit,
        "small": small,
        "switch": {"w": 0.42, "l": 4},
        "logic": {"n": {"w": 0.42, "l": 4}, "p": {"w": 0.42, "l": 4}},
        "iref_units": 9,
        "ib2_units": 9,
        "iby_units": 1,
        # IBY is four times larger at codes 8 to 15, so that Y2 stays above 1.5 h there (with IBY = h it fell
        # to 0.13 h at code 15, and the Y2 cell's local loops lost their gain at ff_85). The Y2 cell's supply
        # then keeps its reference out of triode without more gate on the reference's drain. IBY does not
        # change below code 8, because a step of IBY between codes 4 and 0 re-settles the y converter at h:
        # with IBY raised by g1 and g2 as well, the step from code 4 to 0 took 125 us at ss_m20.
        "iby_bits": [0, 0, 0, 3],
        # IB2 and Iy are both raised four times at code 0, which keeps the gain and speeds the code-0
        # nodes; the start-up study compares this with doubling
        "code0_ib2_units": 27,
        "code0_y_units": 3,
        "bits": [2, 4, 8, 16],
        # one stack segment leaves each supply pfet about 0.1 V, the most the references can spare at ff_85
        "generator": {"units": 9, "replica": quad, "replica_units": 1, "stack": {"w": 0.42, "l": 20, "count": 1}},
        "shift_line_units": 2,
        "fold_units": 4,
        "push_pull_units": 4,
        "y1_line_units": 1,
        # The Y1 line unit stands over a weak device on its own gate (twelve 0.42/10 in series, inside the
        # fitted lengths), a self-cascode that holds gy1m, and with it the Y1 sinks' sum node yr, near
        # UT ln(1 + S_unit/S_hold), 134 to 235 mV over the corners and codes. The two-diode stack it replaced
        # held yr up to 300 mV at ss_m20, which left the Y1 sinks no room there for the larger supply VSG that
        # the hot corners need.
        "y1_hold": {"w": 0.42, "l": 10, "count": 12},
        "y1_sink_units": 2,
        "y2_line_units": 2,
        # Cascodes hold the IB2 and Y2 sinks' unit drains at rc, a replica of the self-cascode voltage under
        # the Y1 line, so that they copy the DAC line at the drain voltage of the DAC's own units at yr. With
        # the IB2 units' drains at the x references' drains (0.3 to 0.67 V) the 2-over-8 unit chain copied
        # about 4% more there than at yr at ff_85. The cascode and its replica carry one unit each, and the
        # replica's hold is the Y1 line's.
        "cascode": {"device": {"w": 1.0, "l": 0.5}, "feed_units": 1, "mirror": {"w": 0.42, "l": 20},
                    "hold": {"w": 0.42, "l": 10, "count": 12}, "y2_devices": 1},
        # a MOS capacitor on ny slows the y loop below the y converter's local loop b, which shares its node
        "ny_cap": {"w": 16, "l": 16},
        # compensation at 50 fF per nA of the reference current at the unity code. At code 0, where IB2
        # is four times larger, three more supply pfets are switched in beside each one, so that the
        # references' drains (the IB2 sinks' headroom) sit where they do at the other codes; with one
        # supply pfet the sinks fell into triode at ss_m20 and the code-0 THD read 5.9%
        "x": cell(quad, 2, 4, 50 * VGA_IB2_NA, boost_supply=3),
        # The y converter's output b is split 4 to 1 between its loop's sense and the Y1 sinks' gate line.
        # Half a carries IBY and Y2, which falls to 0.06 nA at code 15, so its supply is eight segments in
        # series for a VSG that keeps its reference out of triode at the hot corners. Half b carries Y1, up to
        # 15 nA at code 15, so it has one segment and a 0.84/10 beside it switched in by g3, without which its
        # IBY sink fell to 10 mV at ss_m20.
        "y": cell(y_unit, 2, 4, 50 * VGA_IBY_NA, split=1, supply={"w": 0.42, "l": 20, "count": {"a": 8, "b": 1}},
                  bit_supply=[{"bit": 3, "w": 0.84, "l": 10, "halves": "b", "switch": {"w": 0.42, "l": 16}}]),
        # The Y1 supply carries 2.5 Y1 per half, from 4.5 nA at code 1 to 35 nA at code 15, so it grows with
        # the code: 0.42/15, with 0.42/20, 0.42/15 and 1.12/10 switched in by g1, g2 and g3, which keeps its
        # current density within about two to one over the codes and its VSG high enough at ff_85. The
        # switches are 0.42/16, and 0.84/16 for g3, whose supply carries most of 35 nA at code 15: a 0.42/4
        # leaked 0.18 nA at ff_85 with its gate at vdd, two 0.42/4 in series leaked more than one 0.42/16
        # and put a node on the local loop that the loop bench read as a second crossing near 300 MHz, and
        # a 0.42/16 for g3 dropped enough at the THD peak to lift code 15's THD to 1.84% at ss_m20.
        "y1": cell(quad, 1, 4, 50 * 2.1, supply={"w": 0.42, "l": 15},
                   bit_supply=[{"bit": bit, "w": w, "l": l, "switch": {"w": switch, "l": 16}}
                               for bit, w, l, switch in ((1, 0.42, 20, 0.42), (2, 0.42, 15, 0.42), (3, 1.12, 10, 0.84))]),
        # The Y2 cell runs at a higher density than the quads' units, which lifts its source node. Its supply
        # is two segments in series. More segments raise its reference's VSD at the hot corners but put
        # their gates on the reference's drain, which only Y2/2 drives, and code 0 then settled slowly.
        "y2": cell({"w": 0.42, "l": QUAD_L, "fingers": 1}, 1, 4, 50 * 0.3, supply={"w": 0.42, "l": 20, "count": 2}),
    }


def size_oxide():
    return oxide_capacitance("pfet") * 1e12


CELLS["vga"] = vga_sizes()
