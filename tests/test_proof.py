import math
from pathlib import Path

import numpy as np
import pytest

from shovek import ekv, proof

ROOT = Path(__file__).resolve().parent.parent
ROWS = {("pfet", 8.0, 2.0): {"is0_a": 1.2e-7, "n": 1.7, "vt0_v": 0.45, "worst_sat_pct": 1, "worst_small_vds_pct": 5,
                             "ic_low": 0.01, "ic_high": 1}}
TABLE = ekv.parse_table(ekv.format_table("tt_27", 27, ROWS))
SINH = proof.Pair(2.0, 8.0, 1, 2)
TANH = proof.Pair(2.0, 8.0, 4, 4)
UT = ekv.thermal_voltage(27)


def test_sinh_prediction_against_a_hand_calculation():
    # unit IS = 1.2e-7 * 2/8 = 30 nA, so IB2 = 30 pA puts the reference at IC 0.001, deep in weak inversion,
    # where the cell gives 2 IB2 sinh(Vid/(n UT)); at Vid = +n UT that is 60 pA sinh(1) = 70.5 pA
    vid = 1.7 * UT
    assert proof.sinh_iod(vid, 30e-12, TABLE, SINH) == pytest.approx(60e-12 * math.sinh(1), rel=0.03)
    assert proof.sinh_iod(-vid, 30e-12, TABLE, SINH) == pytest.approx(-60e-12 * math.sinh(1), rel=0.03)


def test_tanh_prediction_against_a_hand_calculation():
    # four units a side, IS = 120 nA each, IB1 = 240 pA (IC 0.001 at rest):
    # (IB1/2) tanh(Vid/(2 n UT)) = 120 pA tanh(1) at Vid = 2 n UT
    vid = 2 * 1.7 * UT
    assert proof.tanh_iod(vid, 240e-12, TABLE, TANH) == pytest.approx(120e-12 * math.tanh(1), rel=0.03)
    assert proof.tanh_iod(-vid, 240e-12, TABLE, TANH) == pytest.approx(-120e-12 * math.tanh(1), rel=0.03)


def test_moderate_inversion_compresses_the_sinh():
    # at IC 0.3 the same Vid gives less than the weak-inversion sinh
    vid = 1.7 * UT
    assert proof.sinh_iod(vid, 9e-9, TABLE, SINH) < 0.9 * 18e-9 * math.sinh(1)


def test_equal_densities_keep_the_bias_ratio_at_eight():
    assert proof.bias_ratio(0.1, 0.1) == pytest.approx(8)
    assert proof.bias_ratio(0.1, 0.5) > 8 > proof.bias_ratio(0.5, 0.1)


def test_sinh_range_ends_at_unity_ic():
    limit = proof.sinh_range(3e-9, TABLE, SINH)
    unit = 30e-9
    at_limit = unit * 2 * ekv.interpolation(ekv.inverse_interpolation(3e-9 / unit) + limit / (1.7 * UT))
    assert at_limit == pytest.approx(2 * unit, rel=1e-9)


def sweep(errors_at):
    """A sweep that departs from the prediction by a given error at given Vid."""
    vid = np.linspace(-0.1, 0.1, 201)
    predicted = 2e-9 * np.sinh(vid / 0.04)
    simulated = predicted.copy()
    for value, error in errors_at.items():
        simulated[np.argmin(abs(vid - value))] *= 1 + error
    return vid, simulated, predicted


def test_error_just_past_ten_percent():
    vid, simulated, predicted = sweep({0.05: 0.1005})
    error, at = proof.error_pct(vid, simulated, predicted, 1e-9)
    assert error == pytest.approx(10.05, rel=1e-6) and error > 10
    assert at == pytest.approx(0.05)
    vid, simulated, predicted = sweep({0.05: 0.0995})
    assert proof.error_pct(vid, simulated, predicted, 1e-9)[0] < 10


def test_worst_error_in_both_orders():
    for errors in ({-0.05: 0.03, 0.05: -0.07}, {-0.05: -0.07, 0.05: 0.03}):
        vid, simulated, predicted = sweep(errors)
        error, at = proof.error_pct(vid, simulated, predicted, 1e-9)
        assert error == pytest.approx(7, rel=1e-6)
        assert errors[round(at, 3)] == -0.07


def test_points_under_a_tenth_of_the_bias_are_not_judged():
    vid, simulated, predicted = sweep({0.0: 5.0, 0.001: 5.0})
    assert proof.error_pct(vid, simulated, predicted, 1e-9)[0] == pytest.approx(0)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(ValueError, match="wrote no"):
        proof.read_sweep(tmp_path / "iod.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep iod_s iod_t\n-1.5e-01 -4.7e-08 x1.8e-08\n")
    with pytest.raises(ValueError, match="garbled"):
        proof.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep iod_s\n-1.5e-01 -4.7e-08\n-1.4e-01 -4.6e-08\n0 0\n")
    with pytest.raises(ValueError, match="columns"):
        proof.read_sweep(short)
    vid, simulated, predicted = sweep({})
    simulated[3] = np.nan
    with pytest.raises(ValueError, match="non-number"):
        proof.error_pct(vid, simulated, predicted, 1e-9)


def test_post_script_fails_without_its_sweep(tmp_path, capsys):
    assert proof.main(["compare", str(tmp_path / "iod.txt"), "--corner", "tt_27"]) == 1
    assert "wrote no" in capsys.readouterr().err
