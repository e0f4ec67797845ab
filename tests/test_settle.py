import numpy as np
import pytest

from shovek import spice
from shovek.settle import SettleError, gain_trace, largest_drift, read_wrdata, settle_time

TAU = 1e-7
EDGE = 1e-6


def exponential_step():
    time = np.linspace(0, EDGE + 20 * TAU, 20001)
    value = np.where(time >= EDGE, 1 - np.exp(-(time - EDGE) / TAU), 0.0)
    return time, value


# settling time

def test_exponential_settles_at_the_one_percent_crossing():
    time, value = exponential_step()
    expected = -TAU * np.log(0.01 * value[-1] + np.exp(-20))
    assert settle_time(time, value, EDGE) == pytest.approx(expected, abs=time[1] - time[0])


def test_error_just_inside_the_band_in_the_hold_window_passes():
    time, value = exponential_step()
    value[(time > EDGE + 17 * TAU) & (time < EDGE + 18 * TAU)] += 0.0098
    expected = -TAU * np.log(0.01 * value[-1] + np.exp(-20))
    assert settle_time(time, value, EDGE) == pytest.approx(expected, abs=time[1] - time[0])


def test_error_just_outside_the_band_in_the_hold_window_fails():
    time, value = exponential_step()
    value[(time > EDGE + 17 * TAU) & (time < EDGE + 18 * TAU)] += 0.0102
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, value, EDGE)


def test_ramp_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, 1 + 1e5 * time, 0.0)


def test_sustained_ringing_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, 1 + 0.05 * np.sin(2 * np.pi * time / 7e-8), 0.0)


def test_undershoot_returns_the_later_crossing():
    time = np.linspace(0, 10, 1001)
    value = np.interp(time, [0, 1, 2, 3, 4, 10], [0, 1, 1, 0.97, 1, 1])
    assert settle_time(time, value, 0.0) == pytest.approx(3 + 2 / 3, abs=1e-9)


def test_given_final_value_moves_the_crossing():
    time, value = exponential_step()
    # 1% of a final value of 1.005 is crossed where 1 - exp(-t/TAU) = 0.99495
    expected = -TAU * np.log(1 - 0.99 * 1.005 + np.exp(-20))
    assert settle_time(time, value, EDGE, final=1.005) == pytest.approx(expected, abs=time[1] - time[0])


def test_record_ending_outside_the_band_of_a_given_final_value_fails():
    time, value = exponential_step()
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, value, EDGE, final=1.0102)
    assert settle_time(time, value, EDGE, final=1.0098) > 0


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_unusable_given_final_value_fails(final):
    time, value = exponential_step()
    with pytest.raises(SettleError, match="final value"):
        settle_time(time, value, EDGE, final=final)


def test_zero_final_value_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(SettleError, match="zero"):
        settle_time(time, np.exp(-time / 0.01) - np.exp(-100), 0.0)


# gain of a pair of runs

def test_gain_on_different_grids():
    time_plus = np.linspace(0, 1e-6, 101)
    time_minus = np.linspace(0, 1e-6, 77)
    out_plus = 0.5 + 1e5 * time_plus + 2.5 * 0.01
    out_minus = 0.5 + 1e5 * time_minus - 2.5 * 0.01

    grid, gain = gain_trace(time_plus, out_plus, time_minus, out_minus, 0.01)
    assert np.array_equal(grid, np.union1d(time_plus, time_minus))
    assert np.allclose(gain, 2.5)

    _, swapped = gain_trace(time_minus, out_minus, time_plus, out_plus, 0.01)
    assert np.allclose(swapped, -2.5)


def test_zero_amplitude_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SettleError, match="amplitude"):
        gain_trace(time, time, time, time, 0.0)


def test_runs_over_different_intervals_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SettleError, match="cover"):
        gain_trace(time, time, time * 2, time, 0.01)


# wrdata files

def test_wrdata_from_ngspice(tmp_path):
    deck = ("* divider\n"
            "v1 a 0 pulse(0 1 1u 1u 1u 5u 20u)\n"
            "r1 a b 1k\n"
            "r2 b 0 1k\n"
            ".control\n"
            "tran 0.1u 10u\n"
            "wrdata out.txt v(a) v(b)\n"
            ".endc\n"
            ".end\n")
    spice.run(deck, keep=tmp_path)

    time, waveforms = read_wrdata(tmp_path / "out.txt", ["a", "b"])
    assert time[0] == 0 and time[-1] == pytest.approx(10e-6)
    assert waveforms["a"].max() == pytest.approx(1.0)
    assert np.allclose(waveforms["b"], waveforms["a"] / 2, atol=1e-9)

    with pytest.raises(SettleError, match="columns"):
        read_wrdata(tmp_path / "out.txt", ["a"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SettleError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_empty_wrdata_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(SettleError, match="empty"):
        read_wrdata(path, ["a"])


def test_repeated_time_point_keeps_the_later_row(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" 0.0e+00  0.0e+00  0.0e+00  0.0e+00 \n"
                    " 1.0e-09  0.5e+00  1.0e-09  0.25e+00 \n"
                    " 1.0e-09  0.7e+00  1.0e-09  0.35e+00 \n"
                    " 2.0e-09  0.9e+00  2.0e-09  0.45e+00 \n")
    time, waves = read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(waves["a"]) == [0.0, 0.7, 0.9]


@pytest.mark.parametrize("row, message", [
    (" 2.0e-09  0.5e+00  2.0e-09  x.25e+00 \n", "not a number"),
    (" 2.0e-09  0.5e+00  2.0e-09 \n", "columns"),
    (" 0.5e-09  0.5e+00  0.5e-09  0.25e+00 \n", "does not increase"),
])
def test_garbled_wrdata_fails(tmp_path, row, message):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0e+00  0.0e+00  0.0e+00  0.0e+00 \n"
                    " 1.0e-09  0.5e+00  1.0e-09  0.25e+00 \n" + row)
    with pytest.raises(SettleError, match=message):
        read_wrdata(path, ["a", "b"])


# bias drift

def test_largest_drift_in_either_order():
    time = np.linspace(0, 1e-3, 11)
    small = 0.4 + 3e-3 * time / 1e-3
    large = 0.6 + 7e-3 * time / 1e-3

    name, drift, drifts = largest_drift(time, {"a": small, "b": large}, 0.0, 1e-3)
    assert name == "b" and drift == pytest.approx(7e-3)
    assert drifts["a"] == pytest.approx(3e-3)

    name, drift, _ = largest_drift(time, {"a": large, "b": small}, 0.0, 1e-3)
    assert name == "a" and drift == pytest.approx(7e-3)


def test_falling_node_counts_by_magnitude():
    time = np.linspace(0, 1e-3, 11)
    nodes = {"a": 0.4 - 9e-3 * time / 1e-3, "b": 0.6 + 7e-3 * time / 1e-3}
    name, drift, _ = largest_drift(time, nodes, 0.0, 1e-3)
    assert name == "a" and drift == pytest.approx(9e-3)


def test_no_nodes_fails():
    with pytest.raises(SettleError, match="no nodes"):
        largest_drift(np.linspace(0, 1, 11), {}, 0.0, 1.0)
