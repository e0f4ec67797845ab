"""Hand sizes of the transconductor proof cells.

Both cells take a pin current of IB2/4 and share one bias scheme. The
weak-inversion equations behind each number are in doc/transconductor_cells.md.
"""

IB2_NA = 5.0
IB1_NA = 8 * IB2_NA
IBIAS_NA = IB2_NA / 4

# nfet mirror unit: one pin current per unit
NUNIT = {"w": 2, "l": 8, "l_top": 0.5}

# pfet pair unit at IB2, and the replica of its density at the pin current
UNIT = {"w": 2, "l": 8}
REPLICA = {"w": 0.5, "l": 8}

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
    "feedback": {"w": 0.42, "l": 10},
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
