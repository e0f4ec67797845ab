import copy
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from shovek import ekv, spice, variance
from shovek.cells import CELLS
from shovek.netlist import Device

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "tests" / "cases" / "size_fits"
UT_27 = ekv.thermal_voltage(27.0)

_spec = importlib.util.spec_from_file_location("vga_mismatch", ROOT / "benches" / "probes" / "vga_mismatch.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)


def nfet(name, d, g, s, w=2.0, l=4.0):
    return Device(name, d, g, s, "vss", "nfet", w, l, 1, 0)


# Weight model

def y2_in_h(iy):
    # Ya Yb = (2 IBY)^2 times the 4:2 output ratio = 4 h^2 and Yb - Ya = Iy, so Ya = (sqrt(Iy^2 + 16) - Iy)/2
    return (math.sqrt(iy ** 2 + 16) - iy) / 2


# Iy in units of h: 9 at code 4, and at code 0 one unit raised four times
CODE_IY = [(4, 9), (0, 4)]


@pytest.mark.parametrize("code, iy", CODE_IY)
def test_y2_copy_at_yr_weighs_y2_over_iy(code, iy):
    # Y1 = Iy + the copy of Y2 at yr and the Y2 cell takes Y2 off again, half through each sink, so the copy
    # weighs Y2/Iy and each sink -Y2/(2 Iy); the gy2 diode scales all three and the y loop's copy alike
    y2 = y2_in_h(iy)
    assert variance.weight(code, ["MY2R"]) == pytest.approx(y2 / iy, rel=1e-6)
    assert variance.weight(code, ["MY2A"]) == pytest.approx(-y2 / (2 * iy), rel=1e-6)
    assert variance.weight(code, ["MY2B"]) == pytest.approx(-y2 / (2 * iy), rel=1e-6)
    assert variance.weight(code, ["MY2"]) == pytest.approx(0, abs=1e-9)


def test_y2_path_weighs_little_at_the_unity_code():
    # code 4: Y2 = (sqrt(97) - 9)/2 = 0.4244 h against Iy = 9 h; code 0: Y2 = 2 sqrt(2) - 2 = 0.8284 h against 4 h
    assert variance.weight(4, ["MY2R"]) == pytest.approx(0.0472, abs=5e-5)
    assert variance.weight(0, ["MY2R"]) == pytest.approx(0.2071, abs=5e-5)


def test_y1_quads_weigh_half_of_y1_over_iy():
    # each Y1 half carries Y1/2 = (Iy + Y2)/2 of the gain's Y1 - Y2 = Iy; 9.4244/18 = 0.5236 at code 4
    y1 = 9 + y2_in_h(9)
    assert variance.weight(4, ["XO1.MRa"]) == pytest.approx(-y1 / 18, rel=1e-6)
    assert variance.weight(4, ["XO1.MOb"]) == pytest.approx(y1 / 18, rel=1e-6)
    assert variance.weight(4, ["XO1.MRa"]) == pytest.approx(-0.5236, abs=5e-5)


@pytest.mark.parametrize("code", [0, 4, 15])
def test_y1_sinks_and_y_loop_weigh_nothing(code):
    # Kirchhoff's law at yr fixes the Y1 sum, so the sinks only split it; and whatever moves Ya moves the
    # copy of Y2 at yr and the Y2 cell's references by the same current
    keys = ["MY1A", "MY1B", "XY.MRa", "XY.MOa", "XY.MRb", "XY.MOb", "XY.MObc", "MYA", "MYB", "MY2C"]
    keys += list(variance.iy_units(code, CELLS["vga"], "L"))
    for key in keys:
        assert variance.weight(code, [key]) == pytest.approx(0, abs=1e-9), key


@pytest.mark.parametrize("code, iy", CODE_IY)
def test_cross_weight_of_the_y2_copies(code, iy):
    # with only these two moved, the gain is (Iy + Y2 fR - Y2 (fA + fB)/2)/IB2, so the mixed derivative of its
    # log at fR = fA = 1 is -(Y2)(-Y2/2)/Iy^2 = (Y2/Iy)^2/2
    y2 = y2_in_h(iy)
    assert variance.cross_weight(code, "MY2R", "MY2A") == pytest.approx((y2 / iy) ** 2 / 2, rel=1e-4)


@pytest.mark.parametrize("code", [0, 4, 15])
def test_dac_groups_weigh_plus_and_minus_one(code):
    sizes = CELLS["vga"]
    ib2 = [key for half in "ab" for key in variance.ib2_units(code, sizes, half)]
    assert variance.weight(code, list(variance.iy_units(code, sizes))) == pytest.approx(1, abs=1e-6)
    assert variance.weight(code, ib2) == pytest.approx(-1, abs=1e-6)
    assert variance.weight(code, variance.dac_keys(sizes)) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("code", [0, 4, 15])
def test_push_pull_copy_weighs_one_half(code):
    # Iout = (O1a + O2b) - k (O1b + O2a): the direct pair gives 2 (Y1 - Y2) dv and the mirrored pair
    # -2 (Y1 - Y2) dv, so the copy factor k carries half of the 4 Iy dv and weighs +1/2, the diode -1/2
    assert variance.weight(code, ["MPC"]) == pytest.approx(0.5, abs=1e-6)
    assert variance.weight(code, ["MPP"]) == pytest.approx(-0.5, abs=1e-6)


def test_gain_is_iy_over_ib2():
    assert variance.gain(4) == pytest.approx(1)
    assert variance.gain(15) == pytest.approx(31 / 9)
    assert variance.gain(0) == pytest.approx(1 / 9)


# Limits

def test_unity_sigma_just_past_its_limit():
    assert variance.unity_passes(0.0319)
    assert not variance.unity_passes(0.0321)


def test_range_just_past_its_limit():
    limit = (29.83 - 24) / 3 / variance.DB_PER_NEPER
    assert variance.range_passes(limit * 0.995, 29.83)
    assert not variance.range_passes(limit * 1.005, 29.83)


def test_node_rule_just_past_its_limit():
    assert not variance.over_rule(13.99e-6, 0.5)[1]
    assert variance.over_rule(14.01e-6, 0.5)[1]
    assert not variance.over_rule(6.99e-6, -2.0)[1]
    assert variance.over_rule(7.01e-6, -2.0)[1]


def test_worst_nodes_in_both_orders():
    fast, slow, slower = ({"node": name, "judged_s": value} for name, value in
                          (("fast", 1e-6), ("slow", 20e-6), ("slower", 50e-6)))
    assert [row["node"] for row in variance.worst([fast, slow, slower], 2)] == ["slower", "slow"]
    assert [row["node"] for row in variance.worst([slower, slow, fast], 2)] == ["slower", "slow"]


def test_empty_node_table_fails():
    with pytest.raises(variance.VarianceError):
        variance.worst([])


# Current sigma

def test_chain_sigma_weights_each_device_by_its_share_of_squares():
    table = ekv.load("tt_27", FITS)
    avt = {"nfet": 5e-3, "pfet": 10e-3}
    equal, n = variance.current_sigma([[nfet("X1", "d", "g", "m"), nfet("X2", "m", "g", "vss")]], table, avt)
    assert n == pytest.approx(1.30)
    assert equal == pytest.approx(5e-3 / math.sqrt(2 * 4 * 2) / (1.30 * UT_27))

    # IS of 2/1 is 1.6 uA and of 2/4 is 0.32 uA, so the short device holds 1/6 of the squares
    chain = [nfet("X1", "d", "g", "m", l=1.0), nfet("X2", "m", "g", "vss", l=4.0)]
    sigma, n = variance.current_sigma([chain], table, avt)
    assert n == pytest.approx(1.40 / 6 + 1.30 * 5 / 6)
    threshold = math.sqrt((5e-3 / 6) ** 2 / 2 + (5e-3 * 5 / 6) ** 2 / 8)
    assert sigma == pytest.approx(threshold / (n * UT_27))


def test_finger_just_past_the_edge_tolerance_fails():
    table = ekv.load("tt_27", FITS)
    assert variance.fitted(nfet("X", "d", "g", "vss", w=5.24), table).w == 5
    with pytest.raises(variance.VarianceError):
        variance.fitted(nfet("X", "d", "g", "vss", w=5.26), table)


# Inputs

@pytest.mark.parametrize("change", [("fold_units",), ("y1_sink_units",), ("y1_line_units",), ("y", "split")])
def test_netlist_agrees_with_the_sizes_and_a_change_fails(change):
    _, groups = variance.read_netlist()
    variance.check_counts(groups, CELLS["vga"])
    sizes = copy.deepcopy(CELLS["vga"])
    *path, key = change
    place = sizes[path[0]] if path else sizes
    place[key] += 1
    with pytest.raises(variance.VarianceError):
        variance.check_counts(groups, sizes)


def test_node_table_holds_yr_and_the_y1_sink_lines():
    specs = {spec.node: spec for spec in variance.node_specs()}
    assert {"yr", "gy1", "gy1m"} <= set(specs)
    # yr carries Y1 = Iy + Y2 = 4 + 0.828 h at code 0, so it weighs Y1/Iy = 1.207
    assert variance.weight(0, specs["yr"].weight_keys) == pytest.approx((4 + y2_in_h(4)) / 4, rel=1e-6)
    assert variance.weight(0, specs["gy1"].weight_keys) == pytest.approx(0, abs=1e-9)
    assert variance.weight(0, specs["ny"].weight_keys) == pytest.approx(0, abs=1e-9)


def test_slope_factor_of_a_finger_past_the_fitted_widths_comes_from_the_operating_point():
    table = ekv.load("tt_27", FITS)
    # the table's n of the 2/4 nfet is 1.30; its gm does not enter
    inside = [nfet("X", "d", "g", "vss", w=2.0, l=4.0)]
    assert variance.slope_factor(inside, 1e-9, 1.0, table) == pytest.approx(1.30)
    # I/(gm UT): 1 nA at a gm of 1 nA over 1.5 UT gives n = 1.5
    wide = [nfet("X", "d", "g", "vss", w=10.0, l=4.0)]
    assert variance.slope_factor(wide, 1e-9, 1e-9 / (1.5 * UT_27), table) == pytest.approx(1.5)
    with pytest.raises(variance.VarianceError, match="no gm"):
        variance.slope_factor(wide, 1e-9, 0.0, table)
    with pytest.raises(variance.VarianceError, match="chain"):
        variance.slope_factor(wide + inside, 1e-9, 1e-8, table)


def test_garbled_or_short_operating_point_fails():
    devices = [nfet("XA", "d", "g", "vss"), nfet("XB", "d", "g", "vss")]
    good = ["@m.x1.xa.msky130_fd_pr__nfet_01v8_lvt[id] = 1.5e-09", "@m.x1.xb.msky130_fd_pr__nfet_01v8_lvt[id] = -2e-09"]
    assert variance.parse_currents("\n".join(good), devices) == {"xa": 1.5e-09, "xb": 2e-09}
    with pytest.raises(spice.SpiceError, match="garbled"):
        variance.parse_currents("\n".join([good[0], "@m.x1.xb.msky130_fd_pr__nfet_01v8_lvt[id] = 2e-09x"]), devices)
    with pytest.raises(spice.SpiceError, match="lacks"):
        variance.parse_currents(good[0], devices)

    gm = ["@m.x1.xa.msky130_fd_pr__nfet_01v8_lvt[gm] = 4e-08", "@m.x1.xb.msky130_fd_pr__nfet_01v8_lvt[gm] = 5e-08"]
    assert variance.parse_currents("\n".join(good + gm), devices, "gm") == {"xa": 4e-08, "xb": 5e-08}
    with pytest.raises(spice.SpiceError, match="lacks the gm"):
        variance.parse_currents("\n".join(good + gm[:1]), devices, "gm")


# Mismatch probe

def test_probe_deck_draws_each_seed_at_the_mismatch_corner():
    deck = probe.deck(4, samples=40)
    assert " tt_mm\n" in deck and ".temp -20\n" in deck
    assert "dowhile run < 40" in deck and "setseed $&seed" in deck and "reset" in deck
    assert "vg2 g2 0 1\n" in deck and "vg0 g0 0 0\n" in deck


@pytest.mark.parametrize("mean", [0.1, -0.1])
def test_probe_unity_just_past_its_limit_either_side(mean):
    assert probe.unity_passes(mean, 0.2997)
    assert not probe.unity_passes(mean, 0.3003)


def test_probe_needs_two_samples_for_a_sigma():
    with pytest.raises(SystemExit):
        probe.main(["--samples", "1"])


def test_probe_range_just_past_its_limit():
    assert probe.range_passes(25.5, 0.4997)
    assert not probe.range_passes(25.5, 0.5003)


def test_probe_reads_every_sample_and_fails_on_a_missing_garbled_or_negative_one():
    good = ["gain_0 = 0.95", "gxm_0 = 0.35", "gain_1 = 1.02", "gxm_1 = 0.36"]
    gains, lines = probe.samples("\n".join(good), 2)
    assert list(gains) == [0.95, 1.02] and list(lines) == [0.35, 0.36]
    with pytest.raises(spice.SpiceError, match="missing"):
        probe.samples("\n".join(good[:3]), 2)
    with pytest.raises(spice.SpiceError, match="garbled"):
        probe.samples("\n".join(good[:2] + ["gain_1 = 1.02x"] + good[3:]), 2)
    with pytest.raises(probe.ProbeError, match="samples 1 "):
        probe.samples("\n".join(good[:2] + ["gain_1 = -0.02"] + good[3:]), 2)


@pytest.mark.parametrize("moved", [0, 2])
def test_probe_decks_that_drew_other_samples_fail(moved):
    line = np.array([0.35, 0.36, 0.37])
    assert probe.same_samples({4: line, 0: line + 0.99e-4, 15: line + 0.5e-4}) == pytest.approx(0.99e-4)
    assert probe.same_samples({4: line, 0: line + 0.5e-4, 15: line + 0.99e-4}) == pytest.approx(0.99e-4)
    lines = {4: line, 0: line.copy(), 15: line.copy()}
    lines[15][moved] += 1.01e-4
    with pytest.raises(probe.ProbeError, match="code 15"):
        probe.same_samples(lines)


def test_probe_report_judges_both_limits():
    # a 1% spread at code 4 passes, 5% (3 sigma 1.3 dB) fails; a range of 16 over 1 (24.08 dB) with a 1%
    # spread at code 0 fails
    rng = np.random.default_rng(1)
    line = np.full(40, 0.35)
    prediction = {4: 0.03, 0: 0.07, 15: 0.03, "ratio": 0.06}

    def results(unity_sigma, top, low_sigma):
        return {4: (np.exp(rng.normal(0, unity_sigma, 40)), line), 0: (np.exp(rng.normal(0, low_sigma, 40)) / 9, line),
                15: (np.full(40, top / 9), line)}

    text, passed = probe.report(results(0.01, 31, 0.0), prediction, 1.0)
    assert passed and "| gain, code 4 |" in text
    assert not probe.report(results(0.05, 31, 0.0), prediction, 1.0)[1]
    assert not probe.report(results(0.01, 16, 0.01), prediction, 1.0)[1]
