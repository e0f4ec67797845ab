import math

import pytest

from shovek import ekv

UT = 0.025
DEVICE = ekv.Params(is0=100e-9, n=1.3, vt0=0.40)


def test_weak_inversion_is_the_exponential():
    # v = (VP - VS)/UT = -10, where ln^2(1 + e^(v/2)) is e^v within 1%
    vg = 0.40 + 1.3 * (-10 * UT)
    current = DEVICE.forward(vg, 0.0, UT, w=2.0, l=1.0)
    assert current == pytest.approx(200e-9 * math.exp(-10), rel=0.01)


def test_strong_inversion_is_the_square_law():
    # v = 40: IS (v/2)^2 = 200 nA * 400 = 80 uA
    vg = 0.40 + 1.3 * (40 * UT)
    assert DEVICE.forward(vg, 0.0, UT, w=2.0, l=1.0) == pytest.approx(80e-6, rel=1e-6)


def test_small_drain_voltage_takes_off_the_reverse_current():
    vg = 0.40 + 1.3 * (-10 * UT)
    saturated = DEVICE.drain_current(vg, 0.0, 1.0, UT, 1.0, 1.0)
    small = DEVICE.drain_current(vg, 0.0, 2 * UT, UT, 1.0, 1.0)
    assert small / saturated == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_unity_inversion_coefficient():
    assert float(ekv.inverse_interpolation(1.0)) == pytest.approx(2 * math.log(math.e - 1))
    vg = DEVICE.gate_voltage(1.0, UT)
    assert DEVICE.forward(vg, 0.0, UT, 1.0, 1.0) == pytest.approx(100e-9)


def test_gm_over_id_limits_and_inverse():
    assert ekv.gm_over_id(1e-6, 1.3, UT) == pytest.approx(1 / (1.3 * UT), rel=1e-3)
    assert ekv.gm_over_id(1.0, 1.3, UT) == pytest.approx((1 - math.exp(-1)) / (1.3 * UT))
    assert ekv.ic_for_gm_over_id(ekv.gm_over_id(0.1, 1.3, UT), 1.3, UT) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(ekv.ModelError):
        ekv.ic_for_gm_over_id(1.01 / (1.3 * UT), 1.3, UT)


def row(is0, n, vt0):
    return {"is0_a": is0, "n": n, "vt0_v": vt0, "worst_sat_pct": 1, "worst_small_vds_pct": 5, "ic_low": 0.01, "ic_high": 1}


ROWS = {
    ("nfet", 1.0, 1.0): row(4e-7, 1.3, 0.50),
    ("nfet", 4.0, 1.0): row(1e-7, 1.5, 0.40),
    ("nfet", 1.0, 4.0): row(16e-7, 1.3, 0.50),
    ("nfet", 4.0, 4.0): row(4e-7, 1.5, 0.40),
}


def test_table_round_trip_and_reciprocal_interpolation():
    table = ekv.parse_table(ekv.format_table("tt_27", 27, ROWS))
    assert table.corner == "tt_27" and table.temp == 27
    exact = table.params("nfet", 1.0, 1.0)
    assert (exact.is0, exact.n, exact.vt0) == pytest.approx((4e-7, 1.3, 0.50))
    # L = 2 is two thirds of the way from L = 1 to L = 4 in 1/L
    middle = table.params("nfet", 2.0, 1.0)
    assert middle.is0 == pytest.approx(1e-7 * 4 ** (1 / 3))
    assert middle.n == pytest.approx(1.3 + 0.2 * 2 / 3)
    assert middle.vt0 == pytest.approx(0.5 - 0.1 * 2 / 3)
    assert table.params("nfet", 1.0, 2.0).is0 == pytest.approx(4e-7 * 4 ** (2 / 3))
    assert table.params("nfet", 2.0, 2.0).is0 == pytest.approx(1e-7 * 4 ** (1 / 3) * 4 ** (2 / 3))


def test_table_refuses_lengths_and_devices_it_does_not_hold():
    table = ekv.parse_table(ekv.format_table("tt_27", 27, ROWS))
    with pytest.raises(ekv.ModelError, match="outside"):
        table.params("nfet", 4.01, 1.0)
    with pytest.raises(ekv.ModelError, match="outside"):
        table.params("nfet", 4.0, 0.99)
    with pytest.raises(ekv.ModelError, match="no pfet"):
        table.params("pfet", 1.0, 1.0)
    with pytest.raises(ekv.ModelError, match="unknown device"):
        table.params("nokit", 1.0, 1.0)
    holed = dict(ROWS)
    del holed[("nfet", 4.0, 4.0)]
    with pytest.raises(ekv.ModelError, match="lacks"):
        ekv.parse_table(ekv.format_table("tt_27", 27, holed)).params("nfet", 1.0, 1.0)


def test_garbled_and_missing_tables_fail(tmp_path):
    text = ekv.format_table("tt_27", 27, ROWS)
    with pytest.raises(ekv.ModelError, match="garbled number"):
        ekv.parse_table(text.replace("4.000000e-07", "4.0e-0x7"))
    with pytest.raises(ekv.ModelError, match="columns"):
        ekv.parse_table(text.replace(" 0.01 1\n", "\n", 1))
    with pytest.raises(ekv.ModelError, match="no corner"):
        ekv.parse_table("\n".join(line for line in text.splitlines() if "corner" not in line))
    with pytest.raises(ekv.ModelError, match="no fitted device"):
        ekv.parse_table("# corner tt_27, temp 27\n")
    with pytest.raises(ekv.ModelError, match="no fitted table"):
        ekv.load("tt_27", tmp_path)
