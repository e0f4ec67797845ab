import math
from pathlib import Path

import numpy as np
import pytest

from shovek import ekv, fit, size, spice
from shovek.netlist import Device

CASES = Path(__file__).resolve().parent / "cases"
FITS = CASES / "size_fits"
KIT = CASES / "size_kit"
GARBLED_KIT = CASES / "size_kit_garbled"
PORTS = ["vdd", "vss", "a", "b"]
OXIDE = {"nfet": 8e-15, "pfet": 8e-15}


def nfet(name, d, g, s, w=2.0, l=4.0, nf=1):
    return Device(name, d, g, s, "vss", "nfet", w, l, nf, 0)


def pfet(name, d, g, s, w=2.0, l=4.0, nf=1):
    return Device(name, d, g, s, "vdd", "pfet", w, l, nf, 0)


def hand_table(corner="tt_27"):
    return ekv.load(corner, FITS)


def hand_is0(corners, l, w):
    """IS0 from the four fitted corners {(L, W): IS0} around (l, w), bilinear in log IS0, 1/L and 1/W."""
    (l_low, l_high), (w_low, w_high) = sorted({key[0] for key in corners}), sorted({key[1] for key in corners})
    l_share = (1 / l_low - 1 / l) / (1 / l_low - 1 / l_high)
    w_share = (1 / w_low - 1 / w) / (1 / w_low - 1 / w_high)
    weights = {(l_low, w_low): (1 - l_share) * (1 - w_share), (l_low, w_high): (1 - l_share) * w_share,
               (l_high, w_low): l_share * (1 - w_share), (l_high, w_high): l_share * w_share}
    return math.exp(sum(weight * math.log(corners[key]) for key, weight in weights.items()))


# Width and length

def test_width_at_a_fitted_point_follows_the_specific_current():
    params = hand_table().params("nfet", 4, 2)
    sizing = size.size_for_ic("nfet", 0.1 * 6.4e-7 * 2 / 4, 0.1, 4, "tt_27", FITS)
    assert (sizing.w, sizing.fingers, sizing.total_w) == (pytest.approx(2, rel=1e-9), 1, pytest.approx(2, rel=1e-9))
    assert sizing.gm_over_id == pytest.approx(float(ekv.gm_over_id(0.1, params.n, hand_table().ut)))


@pytest.mark.parametrize("device, current, corners", [
    ("nfet", 20e-9, {(1, 0.42): 6.0e-7, (1, 2): 8.0e-7, (4, 0.42): 5.6e-7, (4, 2): 6.4e-7}),
    ("pfet", 5e-9, {(1, 0.42): 1.6e-7, (1, 2): 2.0e-7, (4, 0.42): 1.1e-7, (4, 2): 1.25e-7}),
])
def test_solved_width_carries_the_current_at_an_interpolated_width(device, current, corners):
    sizing = size.size_for_ic(device, current, 0.1, 2, "tt_27", FITS)
    assert 0.42 < sizing.w < 2 and sizing.fingers == 1
    is0 = hand_is0(corners, 2, sizing.w)
    assert hand_table().params(device, 2, sizing.w).is0 == pytest.approx(is0, rel=1e-9)
    assert sizing.w * is0 / 2 == pytest.approx(current / 0.1, rel=1e-9)


def test_gm_over_id_gives_the_same_width_as_its_ic():
    by_ic = size.size_for_ic("nfet", 20e-9, 0.1, 2, "tt_27", FITS)
    by_gmid = size.size_for_gm_over_id("nfet", 20e-9, by_ic.gm_over_id, 2, "tt_27", FITS)
    assert by_gmid.ic == pytest.approx(0.1, rel=1e-6)
    assert by_gmid.w == pytest.approx(by_ic.w, rel=1e-6)
    assert by_gmid.gm_over_id == pytest.approx(by_ic.gm_over_id, rel=1e-9)


def test_width_past_the_widest_fit_splits_into_fingers():
    widest = 5 * 5.2e-7 / 4
    current = 0.1 * 2.2 * widest
    sizing = size.size_for_ic("nfet", current, 0.1, 4, "tt_27", FITS)
    assert sizing.fingers == 3
    assert 0.42 <= sizing.w <= 5
    assert sizing.total_w == pytest.approx(3 * sizing.w)
    assert 3 * sizing.w * hand_table().params("nfet", 4, sizing.w).is0 / 4 == pytest.approx(current / 0.1, rel=1e-9)


def test_widest_fit_is_one_finger_and_a_little_more_is_two():
    widest = 5 * 5.2e-7 / 4
    one = size.size_for_ic("nfet", 0.1 * widest, 0.1, 4, "tt_27", FITS)
    assert (one.fingers, one.w) == (1, pytest.approx(5, rel=1e-9))
    two = size.size_for_ic("nfet", 0.1 * widest * 1.001, 0.1, 4, "tt_27", FITS)
    assert two.fingers == 2 and two.w < 5


def test_nfet_width_just_under_the_minimum_is_refused():
    table = hand_table()
    accepted = size.size_for_ic("nfet", 0.421 * 0.1 * table.params("nfet", 4, 0.421).is0 / 4, 0.1, 4, "tt_27", FITS)
    assert accepted.w == pytest.approx(0.421)
    with pytest.raises(size.SizingError, match="kit minimum of 0.42"):
        size.size_for_ic("nfet", 0.419 * 0.1 * table.params("nfet", 4, 0.42).is0 / 4, 0.1, 4, "tt_27", FITS)


def test_pfet_length_just_under_the_minimum_is_refused():
    assert size.size_for_ic("pfet", 50e-9, 0.1, 0.35, "tt_27", FITS).l == 0.35
    with pytest.raises(size.SizingError, match="kit minimum of 0.35"):
        size.size_for_ic("pfet", 50e-9, 0.1, 0.349, "tt_27", FITS)
    with pytest.raises(size.SizingError, match="kit minimum of 0.35"):
        size.size_for_gm_over_id("pfet", 50e-9, 15, 0.349, "tt_27", FITS)


def test_length_outside_the_fitted_range_is_refused():
    with pytest.raises(ekv.ModelError, match="outside the fitted nfet L"):
        size.size_for_ic("nfet", 50e-9, 0.1, 10.5, "tt_27", FITS)


def test_unknown_device_and_corner_are_refused():
    with pytest.raises(size.SizingError, match="unknown device"):
        size.size_for_ic("qfet", 5e-9, 0.1, 4, "tt_27", FITS)
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        size.size_for_ic("nfet", 5e-9, 0.1, 4, "xx_27", FITS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ekv.ModelError, match="no fitted table"):
        size.size_for_ic("nfet", 5e-9, 0.1, 4, "tt_27", tmp_path)


def test_garbled_table_fails():
    with pytest.raises(ekv.ModelError, match="garbled"):
        size.size_for_ic("nfet", 5e-9, 0.1, 4, "tt_27", CASES / "size_garbled_fits")


def test_table_at_another_temperature_fails(tmp_path):
    (tmp_path / "tt_m20.txt").write_text((FITS / "tt_27.txt").read_text().replace("tt_27, temp 27", "tt_m20, temp 27"))
    with pytest.raises(size.SizingError, match="fitted at 27 C"):
        size.size_for_ic("nfet", 5e-9, 0.1, 4, "tt_m20", tmp_path)


# Kit files

def test_threshold_sigma_and_oxide_come_from_the_cards():
    assert size.threshold_sigma("nfet", KIT) == 4.0e-3
    assert size.threshold_sigma("pfet", KIT) == 9.0e-3
    assert size.oxide_capacitance("nfet", KIT) == pytest.approx(3.9 * size.EPSILON_0 / 4.0e-9 * 1e-12)
    assert size.oxide_capacitance("pfet", KIT) == pytest.approx(3.9 * size.EPSILON_0 / 5.0e-9 * 1e-12)


def test_pair_sigma_is_root_two_of_one_device():
    sigma = size.pair_current_sigma("nfet", 2, 8, 25, KIT)
    assert sigma == pytest.approx(25 * math.sqrt(2) * 4.0e-3 / 4)
    area = size.area_for_pair_sigma("pfet", 0.01, 25, KIT)
    assert size.pair_current_sigma("pfet", area / 10, 10, 25, KIT) == pytest.approx(0.01)


def test_the_kit_on_this_machine_is_read():
    assert 0 < size.threshold_sigma("nfet") < size.threshold_sigma("pfet")
    assert 5e-15 < size.oxide_capacitance("pfet") < size.oxide_capacitance("nfet") < 12e-15


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(size.SizingError, match="kit file not found"):
        size.threshold_sigma("nfet", tmp_path)
    with pytest.raises(size.SizingError, match="kit file not found"):
        size.oxide_capacitance("nfet", tmp_path)


def test_wrong_kit_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        size.models_folder(pdk="nokit")


def test_garbled_or_missing_parameter_fails():
    with pytest.raises(size.SizingError, match="models_global.spice:3: garbled"):
        size.threshold_sigma("nfet", GARBLED_KIT)
    with pytest.raises(size.SizingError, match="gives no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"):
        size.threshold_sigma("pfet", GARBLED_KIT)
    with pytest.raises(size.SizingError, match="models_fet.spice:4: garbled toxe"):
        size.oxide_capacitance("nfet", GARBLED_KIT)
    with pytest.raises(size.SizingError, match="more than one value"):
        size.oxide_capacitance("pfet", GARBLED_KIT)


# Cell tables

def test_vsg_just_under_four_ut_at_ff_85_is_flagged():
    table = hand_table("ff_85")
    four_ut = 4 * table.ut
    devices = [pfet("XP", "b", "a", "vdd")]

    def flagged(vsg):
        rows = size.device_rows(PORTS, devices, {"vdd": 1.0, "a": 1.0 - vsg, "b": 0.3}, {"xp": 5e-9}, table)
        return rows[0]["bias_pfet_low"], rows[0]["drive_margin_ut"]

    under, over = flagged(four_ut - 0.5e-3), flagged(four_ut + 0.5e-3)
    assert under[0] and under[1] < 0
    assert not over[0] and over[1] > 0


def test_device_rows_carry_ic_from_the_fitted_specific_current():
    table = hand_table()
    voltages = {"vdd": 1.0, "vss": 0.0, "a": 0.3, "b": 0.5}
    devices = [nfet("XW", "b", "a", "vss", w=4, l=4), nfet("XF", "b", "a", "vss", w=4, l=4, nf=2)]
    rows = size.device_rows(PORTS, devices, voltages, {"xw": 12.8e-9, "xf": 12.8e-9}, table)
    is0 = hand_is0({(4, 2): 6.4e-7, (4, 5): 5.2e-7, (10, 2): 6.0e-7, (10, 5): 5.0e-7}, 4, 4)
    assert rows[0]["ic"] == pytest.approx(12.8e-9 / (is0 * 4 / 4))
    assert rows[1]["ic"] == pytest.approx(12.8e-9 / (6.4e-7 * 4 / 4))


def test_finger_width_outside_the_fitted_widths_fails():
    table = hand_table()
    voltages = {"vdd": 1.0, "vss": 0.0, "a": 0.3, "b": 0.5}
    with pytest.raises(ekv.ModelError, match="W = 12 um is outside the fitted nfet W"):
        size.device_rows(PORTS, [nfet("XN", "b", "a", "vss", w=12)], voltages, {"xn": 5e-9}, table)
    rows = size.device_rows(PORTS, [nfet("XN", "b", "a", "vss", w=12, nf=3)], voltages, {"xn": 5e-9}, table)
    assert rows[0]["ic"] > 0


def test_finger_just_past_the_widest_fit_takes_the_edge():
    table = hand_table()
    voltages = {"vdd": 1.0, "vss": 0.0, "a": 0.3, "b": 0.5}
    inside, edge = nfet("XN", "b", "a", "vss", w=5.24), nfet("XE", "b", "a", "vss", w=5.0)
    assert size.at_edge(inside, table).w == 5.0
    assert size.edges([inside, edge], table) == [("nfet", 5.24, 5.0)]
    rows = size.device_rows(PORTS, [inside, edge], voltages, {"xn": 5e-9, "xe": 5e-9}, table)
    assert rows[0]["ic"] == pytest.approx(rows[1]["ic"])

    past = nfet("XP", "b", "a", "vss", w=5.26)
    assert size.at_edge(past, table) is past and size.edges([past], table) == []
    with pytest.raises(ekv.ModelError, match="W = 5.26 um is outside"):
        size.device_rows(PORTS, [past], voltages, {"xp": 5e-9}, table)


def test_finger_outside_the_fits_takes_the_simulated_gm_over_id_where_given():
    table = hand_table()
    voltages = {"vdd": 1.0, "vss": 0.0, "a": 0.3, "b": 0.5}
    wide = [nfet("XW", "b", "a", "vss", w=12)]
    (row,) = size.device_rows(PORTS, wide, voltages, {"xw": 5e-9}, table, gms={"xw": 1.25e-7})
    assert row["ic"] is None and row["gm_over_id"] == pytest.approx(25.0)
    assert row["n"] == pytest.approx(1 / (25.0 * table.ut))
    (off,) = size.device_rows(PORTS, wide, voltages, {"xw": 0.0}, table, gms={"xw": 0.0})
    assert off["ic"] is None and off["gm_over_id"] is None
    chain = [nfet("X1", "b", "a", "m", w=12), nfet("X2", "m", "a", "vss", w=12)]
    with pytest.raises(size.SizingError, match="a chain with a finger outside"):
        size.device_rows(PORTS, chain, voltages, {"x1": 5e-9, "x2": 5e-9}, table, gms={"x1": 1e-7, "x2": 1e-7})


def test_device_without_current_takes_the_weak_inversion_limit():
    table = hand_table()
    voltages = {"vdd": 1.0, "vss": 0.0, "a": 0.0, "b": 0.5}
    (row,) = size.device_rows(PORTS, [nfet("XO", "b", "a", "vss")], voltages, {"xo": 0.0}, table)
    assert row["ic"] == 0 and row["gm_over_id"] == pytest.approx(1 / (row["n"] * table.ut))


def test_chain_adds_its_squares():
    table = hand_table()
    chain = [nfet("X1", "b", "a", "m", w=2, l=1), nfet("X2", "m", "a", "vss", w=2, l=4)]
    specific, n = size.chain_params(chain, table)
    one, other = 8.0e-7 * 2 / 1, 6.4e-7 * 2 / 4
    assert specific == pytest.approx(1 / (1 / one + 1 / other))
    assert 1.30 < n < 1.40


def test_smallest_margin_in_both_orders():
    low, high = {"device": "low", "margin_ut": 0.5}, {"device": "high", "margin_ut": 3.0}
    assert size.smallest([low, high], "margin_ut")["device"] == "low"
    assert size.smallest([high, low], "margin_ut")["device"] == "low"
    with pytest.raises(size.SizingError):
        size.smallest([], "margin_ut")


def test_slowest_bias_node_in_both_orders():
    slow, fast = {"node": "slow", "time_constant_s": 30e-6}, {"node": "fast", "time_constant_s": 3e-6}
    undriven = {"node": "undriven", "time_constant_s": None}
    assert size.slowest([slow, fast, undriven])["node"] == "slow"
    assert size.slowest([undriven, fast, slow])["node"] == "slow"
    with pytest.raises(size.SizingError):
        size.slowest([undriven])


def test_nodes_split_at_the_threshold():
    quiet = {"a": 0.5, "b": 0.5, "c": 0.5}
    moved = {"a": 0.5 + 1.01 * size.SIGNAL_THRESHOLD, "b": 0.5 - 0.99 * size.SIGNAL_THRESHOLD, "c": 0.5}
    assert size.classify(["a", "b", "c"], quiet, moved) == (["a"], ["b", "c"])
    with pytest.raises(size.SizingError, match="lacks c"):
        size.classify(["a", "c"], quiet, {"a": 0.5})


def test_held_ports_and_chain_inner_nodes_are_left_out():
    ports = ["vdd", "vss", "inp", "outp", "bias"]
    devices = [nfet("X1", "bias", "bias", "m", l=1), nfet("X2", "m", "bias", "vss"), pfet("XP", "outp", "inp", "vdd")]
    assert size.cell_nodes(ports, devices, ("vdd", "vss", "inp", "inn", "outp", "outn")) == ["bias"]


def test_node_capacitance_conductance_and_time_constant():
    table = hand_table()
    ut = table.ut
    devices = [nfet("XD", "a", "a", "vss"), nfet("XC", "b", "a", "vss", w=4), pfet("XS", "vss", "b", "s", w=2, l=4)]
    currents = {"xd": 5e-9, "xc": 10e-9, "xs": 5e-9}
    rows = size.signal_rows(["a", "s"], {"a": 0.3, "s": 0.8}, {"a": 0.301, "s": 0.799}, PORTS, devices, currents,
                            table, OXIDE)

    nfet_params, pfet_params = table.params("nfet", 4, 2), table.params("pfet", 4, 2)
    diode_gm = 5e-9 * float(ekv.gm_over_id(5e-9 / (nfet_params.is0 * 2 / 4), nfet_params.n, ut))
    source_gm = 5e-9 * float(ekv.gm_over_id(5e-9 / (pfet_params.is0 * 2 / 4), pfet_params.n, ut))
    assert rows[0]["capacitance_f"] == pytest.approx((8 + 16) * 8e-15)
    assert rows[0]["conductance_s"] == pytest.approx(diode_gm)
    assert rows[0]["pole_hz"] == pytest.approx(diode_gm / (2 * math.pi * 24 * 8e-15))
    assert rows[1]["conductance_s"] == pytest.approx(pfet_params.n * source_gm)
    assert rows[1]["pole_hz"] is None

    bias = size.bias_rows(["a", "b"], PORTS, devices, currents, table, OXIDE)
    assert bias[0]["time_constant_s"] == pytest.approx(24 * 8e-15 * nfet_params.n * ut / 5e-9)
    assert bias[1]["node"] == "b" and bias[1]["time_constant_s"] is None


# Command line

def test_command_prints_a_sizing(capsys):
    status = size.main(["--fits", str(FITS), "ic", "--device", "nfet", "--current", "32n", "--ic", "0.1",
                        "--l", "4", "--corner", "tt_27"])
    assert status == 0
    assert "W = 2.000 um, L = 4 um" in capsys.readouterr().out


def test_command_prints_fingers(capsys):
    status = size.main(["--fits", str(FITS), "ic", "--device", "nfet", "--current", "143n", "--ic", "0.1",
                        "--l", "4", "--corner", "tt_27"])
    assert status == 0
    assert "3 fingers of W = " in capsys.readouterr().out


def test_command_prints_an_area(capsys):
    assert size.main(["area", "--device", "nfet", "--sigma-pct", "1", "--gmid", "25"]) == 0
    assert "um2" in capsys.readouterr().out


@pytest.mark.parametrize("argv, status", [
    (["ic", "--device", "qfet", "--current", "5n", "--ic", "0.1", "--l", "4", "--corner", "tt_27"], 1),
    (["gmid", "--device", "nfet", "--current", "5n", "--gmid", "60", "--l", "4", "--corner", "tt_27"], 1),
    (["ic", "--device", "nfet", "--current", "5x", "--ic", "0.1", "--l", "4", "--corner", "tt_27"], 2),
    (["ic", "--device", "nfet", "--current", "5n", "--l", "4", "--corner", "tt_27"], 2),
    ([], 2),
])
def test_command_errors_are_one_line_and_nonzero(capsys, argv, status):
    assert size.main(["--fits", str(FITS)] + argv) == status
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


# Command-line inputs

def sized(capsys, *words, corner="tt_27"):
    status = size.main(["--fits", str(FITS), *words, "--corner", corner])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("ic, accepted", [(0.0099, False), (0.01, True), (1.0, True), (1.01, False)])
def test_ic_outside_the_judged_band_is_refused(capsys, ic, accepted):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "2u", "--ic", str(ic), "--l", "1")
    if accepted:
        assert (status, err) == (0, "")
        assert f"IC = {ic:.4g}," in out
    else:
        assert (status, out) == (1, "")
        assert f"IC {ic:g} is outside 0.01 to 1, the band over which the fit was judged; give --force" in err


@pytest.mark.parametrize("ic", [0.0099, 1.01])
def test_ic_outside_the_band_is_sized_with_a_warning_when_forced(capsys, ic):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "2u", "--ic", str(ic), "--l", "1",
                             "--force")
    assert status == 0
    assert f"IC = {ic:.4g}," in out
    assert err == f"shovek size: warning: IC {ic:g} is outside 0.01 to 1, the band over which the fit was judged\n"


def test_gm_over_id_that_lands_outside_the_band_is_refused(capsys):
    words = ["gmid", "--device", "nfet", "--current", "2u", "--l", "1", "--gmid"]
    status, out, err = sized(capsys, *words, "15")
    assert (status, out) == (1, "")
    assert "IC 1.92 is outside 0.01 to 1, the band over which the fit was judged" in err
    status, out, err = sized(capsys, *words, "15", "--force")
    assert status == 0 and "gm/ID = 15.00 per V" in out and "warning: IC 1.92" in err
    status, out, err = sized(capsys, *words, "18")
    assert (status, err) == (0, "") and "IC = 0.8919" in out


@pytest.mark.parametrize("text, accepted", [("0.99p", False), ("1.01p", True), ("9.99u", True), ("10.01u", False),
                                            ("5", False)])
def test_current_outside_one_picoamp_to_ten_microamps_is_refused(text, accepted):
    value = size.current(text)
    if accepted:
        assert size.check_current(value) == []
    else:
        with pytest.raises(size.SizingError, match="outside 1 pA to 10 uA \\(a current without a suffix is in A"):
            size.check_current(value)


def test_current_just_past_the_range_through_the_command(capsys):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "10.01u", "--ic", "0.5", "--l", "0.15")
    assert (status, out) == (1, "")
    assert "the current of 10.01 uA is outside 1 pA to 10 uA" in err and "--force" in err
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "9.99u", "--ic", "0.5", "--l", "0.15")
    assert (status, err) == (0, "") and "ID = 9990 nA" in out
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "0.99p", "--ic", "0.1", "--l", "4")
    assert (status, out) == (1, "") and "the current of 0.99 pA is outside 1 pA to 10 uA" in err


def test_current_just_inside_the_bottom_is_refused_only_for_its_width(capsys):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "1.01p", "--ic", "0.1", "--l", "4")
    assert (status, out) == (1, "")
    assert "outside 1 pA" not in err and "under the kit minimum of 0.42 um" in err


def test_forced_current_is_sized_with_a_warning(capsys):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", "10.01u", "--ic", "0.5", "--l", "0.15",
                             "--force")
    assert status == 0 and "ID = 1.001e+04 nA" in out
    assert err.startswith("shovek size: warning: the current of 10.01 uA is outside 1 pA to 10 uA")


@pytest.mark.parametrize("text", ["-5n", "0", "-5e-9", "-0.1u"])
def test_current_that_is_not_positive_is_refused(capsys, text):
    status, out, err = sized(capsys, "ic", "--device", "nfet", "--current", text, "--ic", "0.1", "--l", "4")
    assert (status, out) == (1, "")
    assert "must be positive" in err and "expected one argument" not in err


@pytest.mark.parametrize("value", ["0", "-5", "28.9"])
def test_gm_over_id_past_its_limits_names_both(capsys, value):
    table = hand_table()
    limit = min(1 / (table.params("nfet", 4, w).n * table.ut) for w in (0.42, 2, 5))
    assert 28.8 < limit < 28.9
    status, out, err = sized(capsys, "gmid", "--device", "nfet", "--current", "5n", "--gmid", value, "--l", "4")
    assert (status, out) == (1, "")
    assert (f"gm/ID ({float(value):g} per V) must be positive and below the weak-inversion limit 1/(n UT), "
            f"which is {limit:.2f} per V for the nfet at L = 4 um at tt_27") in err


def test_gm_over_id_just_under_the_limit_is_accepted(capsys):
    limit = size.weak_limit(hand_table(), "nfet", 4)
    status, out, err = sized(capsys, "gmid", "--device", "nfet", "--current", "5n", "--gmid", f"{limit - 0.01:.4f}",
                             "--l", "4", "--force")
    assert status == 0 and "warning: IC" in err


@pytest.mark.parametrize("words", [
    ["ic", "--device", "nfet", "--current", "5n", "--ic", "x0.1", "--l", "4"],
    ["ic", "--device", "nfet", "--current", "5nn", "--ic", "0.1", "--l", "4"],
    ["ic", "--device", "nfet", "--current", "--ic", "0.1", "--l", "4"],
    ["gmid", "--device", "nfet", "--current", "5n", "--l", "4"],
    ["gmid", "--device", "nfet", "--current", "5n", "--gmid", "2O", "--l", "4"],
])
def test_garbled_or_missing_inputs_are_usage_errors(capsys, words):
    status, out, err = sized(capsys, *words)
    assert (status, out) == (2, "")
    assert len(err.strip().splitlines()) == 1


def test_output_states_the_drain_voltage_of_the_fit(capsys):
    for device, drain in (("nfet", "VDS"), ("pfet", "VSD")):
        status, out, _ = sized(capsys, "ic", "--device", device, "--current", "100n", "--ic", "0.1", "--l", "1")
        assert status == 0
        assert f"it was made at {drain} = {fit.VDS_SATURATED:g} V" in out
    assert f"{fit.VDS_SATURATED:g}" == "0.5"


# Simulations

def measured(deck, names):
    return spice.figures(spice.run(deck), names)


def test_sized_devices_carry_their_current_in_ngspice():
    nmos = size.size_for_ic("nfet", 5e-9, 0.1, 6, "tt_27")
    pmos = size.size_for_ic("pfet", 5e-9, 0.1, 2, "tt_27")
    body = f"""vs s 0 {{vdd}}
vd d 0 {{vdd/2}}
vgn gn 0 {nmos.gate_voltage:.6f}
vgp gp 0 {{vdd - {pmos.gate_voltage:.6f}}}
xn d gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={nmos.w:.4f} l={nmos.l:g} m={nmos.fingers}
xp d gp s s sky130_fd_pr__pfet_01v8_lvt w={pmos.w:.4f} l={pmos.l:g} m={pmos.fingers}
.control
op
let nfet_na = abs(@m.xn.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
let pfet_na = abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "nfet_na = $&nfet_na"
echo "pfet_na = $&pfet_na"
.endc
"""
    figures = measured(spice.compose("sized nfet and pfet at IC 0.1", body, "tt_27"), ["nfet_na", "pfet_na"])
    errors = {name: value / 5.0 - 1 for name, value in figures.items()}
    assert all(abs(error) < 0.05 for error in errors.values()), figures


def pair_spread(device, w, l, ic, samples=40):
    """Sigma of ln(I1/I2) over fixed-seed tt_mm samples of a pair at one gate voltage, and the sizer's prediction."""
    process, temp, vdd = spice.corners()["tt_27"]
    table = size.load_table("tt_27")
    params = table.params(device, l, w)
    vgs = float(params.gate_voltage(ic, table.ut))
    model = f"sky130_fd_pr__{device}_01v8_lvt"
    if device == "nfet":
        pair = [f"vg g 0 {vgs:.6f}"] + [f"x{k} d g 0 0 {model} w={w:g} l={l:g}" for k in (1, 2)]
    else:
        pair = [f"vg g 0 {vdd - vgs:.6f}"] + [f"x{k} d g s s {model} w={w:g} l={l:g}" for k in (1, 2)]
    deck = "\n".join([f"* {device} pair mismatch, {samples} fixed seeds", f".lib {spice.kit_library()} {process}_mm",
                      f".temp {temp}", f"vs s 0 {vdd}", f"vd d 0 {vdd / 2}", *pair, ".control", "let run = 0",
                      f"dowhile run < {samples}", "let seed = run + 1", "setseed $&seed", "reset", "op",
                      f"let ratio = ln(abs(@m.x1.m{model}[id]) / abs(@m.x2.m{model}[id]))",
                      'echo "ratio_$&run = $&ratio"', "let run = run + 1", "end", ".endc", ".end"]) + "\n"
    names = [f"ratio_{k}" for k in range(samples)]
    figures = measured(deck, names)
    ratios = np.array([figures[name] for name in names])
    predicted = size.pair_current_sigma(device, w, l, float(ekv.gm_over_id(ic, params.n, table.ut)))
    return float(np.std(ratios, ddof=1)), predicted


def test_nfet_pair_sigma_against_monte_carlo():
    simulated, predicted = pair_spread("nfet", 2, 4, 0.05)
    assert simulated == pytest.approx(predicted, rel=0.15)


def test_pfet_pair_sigma_against_monte_carlo():
    simulated, predicted = pair_spread("pfet", 2, 4, 0.05)
    assert simulated == pytest.approx(predicted, rel=0.15)


# Cell tables of the VGA and of a netlist given by path

MIRROR = CASES / "size_mirror.spice"
MIRROR_HOLDS = ["--hold", "vss=0", "--hold", "sub=0", "--hold", "out=500m", "--bias", "in=2n", "--signal", "in"]
QUICK = ["--corner", "tt_27"]
VGA_DEVICE = "xx.xmra_0"


def cell_command(capsys, argv):
    status = size.main(["cell", *argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table_row(text, device):
    """The cells of a device's row in the device table."""
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {device} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


def mirror_copy(folder, holds):
    netlist = folder / "mirror.spice"
    netlist.write_text(MIRROR.read_text())
    netlist.with_suffix(".hold.toml").write_text(holds.read_text())
    return netlist


def test_mirror_held_from_the_options_and_from_its_hold_file_alike(capsys, tmp_path):
    status, options, progress = cell_command(capsys, ["--netlist", str(MIRROR), *MIRROR_HOLDS, *QUICK])
    assert status == 0, progress
    assert progress.splitlines() == ["shovek size: operating point 1 of 2: nmirror at tt_27, quiet",
                                     "shovek size: operating point 2 of 2: nmirror at tt_27, with the input stepped"]

    # the diode carries the 2 nA fed into in and the copy twice as much, less what its higher VDS adds
    diode, copy = table_row(options, "MD"), table_row(options, "MO")
    assert float(diode[3]) == pytest.approx(2.0, rel=0.01)
    assert 4.0 < float(copy[3]) < 5.2
    assert float(copy[8]) == pytest.approx(0.5, abs=1e-3)
    assert "| in | +" in options
    assert "2 nA into in, out at 0.5 V, vss at 0 V, sub at 0 V, in stepped by 0.2 nA" in options

    status, side, _ = cell_command(capsys, ["--netlist", str(mirror_copy(tmp_path, CASES / "size_mirror_holds.toml")),
                                            *QUICK])
    assert status == 0
    assert side.replace("mirror.spice", "size_mirror.spice") == options

    status, named, _ = cell_command(capsys, ["--netlist", str(MIRROR), "--hold-file",
                                             str(CASES / "size_mirror_holds.toml"), *QUICK])
    assert status == 0 and named == options


@pytest.mark.parametrize("argv, message", [
    (MIRROR_HOLDS[2:], "port vss of nmirror is neither held at a voltage nor fed a current"),
    (MIRROR_HOLDS[:4] + MIRROR_HOLDS[6:], "port out of nmirror is neither held"),
    (MIRROR_HOLDS[:-2], "no signal port of nmirror"),
    (MIRROR_HOLDS + ["--hold", "vdd=1"], "nmirror has no port vdd"),
    (MIRROR_HOLDS[:6] + ["--bias", "in=0", "--signal", "in"], "the signal port in of nmirror carries no current"),
    (MIRROR_HOLDS + ["--code", "3"], "--code"),
    (MIRROR_HOLDS + ["--top", "mirror"], "no .subckt mirror"),
])
def test_mirror_not_fully_held_fails_in_one_line(capsys, argv, message):
    status, out, err = cell_command(capsys, ["--netlist", str(MIRROR), *argv, *QUICK])
    assert status == 1 and out == ""
    assert len(err.strip().splitlines()) == 1 and message in err


@pytest.mark.parametrize("argv", [["--hold", "out"], ["--bias", "=2n"], ["--hold", "out=half"], []])
def test_garbled_hold_option_fails_in_one_line(capsys, argv):
    full = ["--netlist", str(MIRROR), *MIRROR_HOLDS, *argv, *QUICK] if argv else ["--corner", "tt_27"]
    status, out, err = cell_command(capsys, full)
    assert status in (1, 2) and out == ""
    assert len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("text, message", [
    (None, "size_mirror_garbled_holds.toml: out: 'half' is not a voltage"),
    ('signal = "in"\n[hold\nvss = 0\n', "size_garbled.hold.toml"),
    ('signal = "in"\nvss = 0\n', "unknown key vss"),
    ('signal = 3\n[hold]\nvss = 0\n', "signal must name a port"),
    ('hold = 0.5\n', "[hold] must be a table"),
    ('step = "1m"\n[hold]\nvss = 0\n', "a step needs a signal port"),
    ('signal = "in"\n[hold]\nin = 0.5\n[bias]\nin = "2n"\n', "port in is both held and fed"),
])
def test_garbled_hold_file_fails_in_one_line(capsys, tmp_path, text, message):
    holds = CASES / "size_mirror_garbled_holds.toml"
    if text is not None:
        holds = tmp_path / "size_garbled.hold.toml"
        holds.write_text(text)
    status, out, err = cell_command(capsys, ["--netlist", str(MIRROR), "--hold-file", str(holds), *QUICK])
    assert status == 1 and out == ""
    assert len(err.strip().splitlines()) == 1 and message in err


def test_missing_hold_file_fails(capsys, tmp_path):
    status, _, err = cell_command(capsys, ["--netlist", str(MIRROR), "--hold-file", str(tmp_path / "none.toml")])
    assert status == 1 and "no hold file" in err


def test_hierarchy_that_cannot_be_flattened_fails_in_one_line(capsys):
    argv = ["--netlist", str(CASES / "size_unflattened.spice"), "--hold", "in=0.3", "--hold", "out=0.5",
            "--hold", "vss=0", "--signal", "in", *QUICK]
    status, out, err = cell_command(capsys, argv)
    assert status == 1 and out == ""
    assert len(err.strip().splitlines()) == 1
    assert "size_unflattened.spice:4: XI instantiates inner, which is neither" in err


def independent_point(device, corner="tt_27", code=4):
    """id and gm of one VGA device from an op deck of its own, the VGA biased as its unity bench biases it."""
    bits = "\n".join(f"vg{bit} g{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(4))
    model = "msky130_fd_pr__pfet_01v8_lvt"
    body = f"""vdd vdd 0 {{vdd}}
iref vdd iref 4n
{bits}
iin 0 in dc 0
vout out 0 {{vdd/2}}
x1 vdd 0 iref g0 g1 g2 g3 in out vga
.control
op
let id_a = abs(@m.x1.{device}.{model}[id])
let gm_s = abs(@m.x1.{device}.{model}[gm])
echo "id_a = $&id_a"
echo "gm_s = $&gm_s"
.endc
"""
    deck = spice.compose(f"operating point of {device} in the vga", body, corner,
                         includes=[CASES.parent.parent / "cells" / "vga.spice"])
    found = measured(deck, ["id_a", "gm_s"])
    return found["id_a"], found["gm_s"]


def quad_unit_size():
    """W and L of the x converter's reference unit, read from its line of the committed netlist."""
    text = (CASES.parent.parent / "cells" / "vga.spice").read_text()
    block = text[text.index(".subckt vga_x "):text.index(".ends vga_x")]
    line = next(line for line in block.splitlines() if line.startswith("XMRa_0 "))
    values = dict(word.split("=") for word in line.split() if "=" in word)
    return float(values["w"]), float(values["l"])


def test_vga_table_against_an_operating_point_of_its_own(capsys):
    status, text, progress = cell_command(capsys, ["vga", *QUICK])
    assert status == 0, progress
    assert len(progress.splitlines()) == 2 and "vga at tt_27" in progress

    # every level is flattened: the decoder's, the converters' and the top's own devices are there
    for device in ("xd.xmn0", "xy.xmrb_0", "xo2.xmoa_0", "xmf_0_1 to xmf_0_2", VGA_DEVICE):
        assert table_row(text, device)

    row = table_row(text, VGA_DEVICE)
    current, gm = independent_point(VGA_DEVICE)
    w, l = quad_unit_size()
    table = ekv.load("tt_27")
    ic = current / table.params("pfet", l, w).specific_current(w, l)

    # the same netlist and bias give the same current, and the EKV law's gm/ID at tt_27 stays within 10% of
    # the simulator's gm/id
    assert float(row[3]) == pytest.approx(current * 1e9, rel=0.01)
    assert float(row[4]) == pytest.approx(ic, rel=0.02)
    assert float(row[5]) == pytest.approx(gm / current, rel=0.1)
