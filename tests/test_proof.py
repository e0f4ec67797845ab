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


def test_corner_without_a_table_names_the_corners_with_one(tmp_path, capsys):
    (tmp_path / "ff_85.txt").write_text((ROOT / "data" / "fits" / "ff_85.txt").read_text())
    proof.check_tables(["ff_85"], tmp_path)
    with pytest.raises(ekv.ModelError, match=f"no fitted table for corner 'tt_27' in {tmp_path}; the corners with "
                                             "one are ff_85$"):
        proof.check_tables(["ff_85", "tt_27"], tmp_path)
    with pytest.raises(ekv.ModelError, match="the corners with one are none$"):
        proof.check_tables(["tt_27"], tmp_path / "absent")
    assert proof.main(["bias", "--corner", "nokit_27"]) == 1
    assert capsys.readouterr().err.startswith("shovek proof: no fitted table for corner 'nokit_27'")


def flat_sweep(corner, workdir):
    vid = np.linspace(-0.15, 0.15, 61)
    return vid, np.zeros_like(vid), np.zeros_like(vid)


def test_plot_prints_a_line_per_corner(tmp_path, monkeypatch, capsys):
    # the worker processes are forked, so they take the patched sweep
    monkeypatch.setattr(proof, "simulate_sweep", flat_sweep)
    out = tmp_path / "plot" / "proof.png"
    sweeps = proof.plot(["tt_27", "ss_m20", "ff_85"], out, workers=2)
    assert list(sweeps) == ["tt_27", "ss_m20", "ff_85"]
    lines = capsys.readouterr().err.splitlines()
    assert sorted(line.split()[2] for line in lines) == ["ff_85", "ss_m20", "tt_27"]
    assert [line.split("(")[1].split(",")[0] for line in lines] == ["1 of 3", "2 of 3", "3 of 3"]
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_plot_takes_a_worker_count(monkeypatch):
    asked = []
    monkeypatch.setattr(proof, "plot", lambda corners, out, workers=None: asked.append(workers))
    assert proof.main(["plot", "--workers", "3", "--out", "unused.png"]) == 0
    assert asked == [3]
