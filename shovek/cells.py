"""Sizes of the transconductor proof cells.

Both cells take a pin current of IB2/4 and share one bias scheme. The pair units, their replica and the
nfet mirror units are sized by the sizer from the fitted model at tt_27, each for its current at an
inversion coefficient, and rounded to 10 nm. The long bias pfets (the vcm stack, the class-A tail and the
feedback devices) follow the pfet rule instead: small W/L, so that VSG stays above 4 UT at ff_85.
"""

from shovek.size import size_for_ic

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
