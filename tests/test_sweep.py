"""The sweep bench against a hand calculation at tt_27, and against the whole sweep of the predict bench."""

from pathlib import Path

import pytest

from shovek import spice
from shovek.cells import IB1_NA, IB2_NA, IBIAS_NA

ROOT = Path(__file__).resolve().parent.parent

# pfet slope factor of the kit's diode-connected 2/8 pfet at tt_27, from benches/probes/pfet_unit_vsg.sp
# (make probes): VSG rises 70 mV from 1.25 nA to 5 nA, so n = 0.070 / (UT ln 4) = 1.96
SLOPE = 2.0
UT = 0.02585


FIGURES = ["gm_sinh_ns", "gm_tanh_ns", "static_sinh_na", "static_tanh_na", "gm_ratio", "static_ratio"]


def run_deck(name):
    body = (ROOT / "benches" / name).read_text().split("\n", 1)[1]
    cells = [ROOT / "cells" / "sinh_gm.spice", ROOT / "cells" / "tanh_gm.spice"]
    output = spice.run(spice.compose(f"{name} at tt_27", body, "tt_27", includes=cells))
    return spice.figures(output, FIGURES)


@pytest.fixture(scope="module")
def sweep():
    return run_deck("sweep_gm.sp")


def test_gm_against_hand_calculation(sweep):
    gm_sinh = 2 * IB2_NA / (SLOPE * UT)
    gm_tanh = IB1_NA / (4 * SLOPE * UT)
    assert sweep["gm_sinh_ns"] == pytest.approx(gm_sinh, rel=0.15)
    assert sweep["gm_tanh_ns"] == pytest.approx(gm_tanh, rel=0.15)


def test_static_current_against_hand_calculation(sweep):
    # class AB: 6 IB2 in the pairs, the pin current and one replica branch
    # class A: the tail, the pin current and a replica branch of twice the pin current
    static_sinh = 6 * IB2_NA + 2 * IBIAS_NA
    static_tanh = IB1_NA + 3 * IBIAS_NA
    assert sweep["static_sinh_na"] == pytest.approx(static_sinh, rel=0.10)
    assert sweep["static_tanh_na"] == pytest.approx(static_tanh, rel=0.10)


def test_ratios_are_the_quotients(sweep):
    assert sweep["gm_ratio"] == pytest.approx(sweep["gm_sinh_ns"] / sweep["gm_tanh_ns"], rel=1e-3)
    assert sweep["static_ratio"] == pytest.approx(sweep["static_sinh_na"] / sweep["static_tanh_na"], rel=1e-3)


def test_predicted_static_ratio_against_the_sweep(sweep):
    from shovek import proof

    predicted = proof.bias_condition(["tt_27"])[0]
    assert predicted["ratio"] == pytest.approx(8.0, rel=1e-6)
    assert predicted["drawn_static_ratio"] == pytest.approx(sweep["static_ratio"], rel=0.03)


def test_sweep_bench_agrees_with_the_whole_sweep(sweep):
    # Both decks read gm between -1 mV and +1 mV; the whole sweep reaches those points from its neighbours,
    # so only the solver's tolerance may part them.
    whole = run_deck("sweep.sp")
    for name in FIGURES:
        assert sweep[name] == pytest.approx(whole[name], rel=1e-3), name
