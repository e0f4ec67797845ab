"""The VGA's sign-off decks run on a stand-in of ideal elements, whose figures are known by hand."""

import math
from pathlib import Path

import jinja2
import pytest

import decks
from shovek import spice

CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                              undefined=jinja2.StrictUndefined).get_template("vga_standin.spice.j2")
CODES = range(16)
LAW = [(2 * code + 1) / 9 for code in CODES]
UNITY_CODE = 4
THD_CODES = range(16)
BOLTZMANN = 1.380649e-23
ROOM = 300.15
NOISE_BAND = (1.0, 10e3)
FAR_POLE = 1e6
RESISTANCE = 1e6

AC = [f"gain_db_c{code}" for code in CODES] + ["gain_range_db", "min_step_db", "bw_khz"]
THD = [f"{name}_c{code}" for code in THD_CODES for name in ("thd_pct", "thd_in_pct", "gain", "gain_db")] + [
    "thd_pct", "thd_code"]
UNITY = ["gain_db", "gain_db_c0", "gain_db_c15", "gain_range_db"]
NOISE = ["input_pa_rms", "output_pa_rms"]


def db(gain):
    return 20 * math.log10(gain)


def from_db(gains_db):
    return [10 ** (value / 20) for value in gains_db]


def thd_peak(code):
    return 32e-9 if code == 0 else 8e-9


def cubic(thd_pct, peak):
    """The coefficient c3 of gain * (x - c3 x^3) whose THD at a peak P is thd_pct. The x^3 term puts
    c3 P^3/4 on the third harmonic and takes 3 c3 P^3/4 off the fundamental, so with a = c3 P^2/4
    the THD is a / (1 - 3a)."""
    ratio = thd_pct / 100
    return 4 * ratio / (1 + 3 * ratio) / peak ** 2


def fundamental_gain(gain, thd_pct):
    ratio = thd_pct / 100
    return gain * (1 - 3 * ratio / (1 + 3 * ratio))


def standin(tmp_path, gains, cubics=None, pole_hz=FAR_POLE, resistance=RESISTANCE):
    path = tmp_path / "vga_standin.spice"
    path.write_text(TEMPLATE.render(gains=gains, cubics=cubics or [0.0] * 16, resistance=resistance,
                                    capacitance=1 / (2 * math.pi * resistance * pole_hz)))
    return path


# gain law and steps

def test_plan_law_reads_back(tmp_path):
    found = decks.run("ac", standin(tmp_path, LAW), AC)
    for code in CODES:
        assert found[f"gain_db_c{code}"] == pytest.approx(db(LAW[code]), abs=0.01), code
    assert found["gain_range_db"] == pytest.approx(db(31), abs=0.01)
    assert found["min_step_db"] == pytest.approx(db(31 / 29), abs=0.01)
    assert found["bw_khz"] == pytest.approx(FAR_POLE / 1e3, rel=0.01)


@pytest.mark.parametrize("place", [0, 14])
def test_least_step_found_in_either_place(tmp_path, place):
    steps = [1.7] * 15
    steps[place] = 0.009
    gains_db = [-12 + sum(steps[:code]) for code in CODES]
    found = decks.run("ac", standin(tmp_path, from_db(gains_db)), AC)
    assert found["min_step_db"] == pytest.approx(0.009, abs=1e-4)
    assert found["min_step_db"] < 0.01


def test_range_just_short(tmp_path):
    gains_db = [-12 + 23.95 * code / 15 for code in CODES]
    found = decks.run("ac", standin(tmp_path, from_db(gains_db)), AC)
    assert found["gain_range_db"] == pytest.approx(23.95, abs=1e-3)
    assert found["gain_range_db"] < 24
    assert found["min_step_db"] == pytest.approx(23.95 / 15, abs=1e-3)


# bandwidth

def test_bandwidth_just_short(tmp_path):
    pole_hz = 9.9e3
    found = decks.run("ac", standin(tmp_path, LAW, pole_hz=pole_hz), AC)
    assert found["bw_khz"] == pytest.approx(pole_hz / 1e3, rel=0.01)
    assert found["bw_khz"] < 10


# distortion

def thd_levels(worst):
    """THD in percent at every code, rising from code 0 to 15 between 0.5% and 1.8%, with the worst codes' own."""
    levels = {code: 0.5 + 1.3 * code / 15 for code in THD_CODES}
    levels.update(worst)
    return levels


def thd_standin(tmp_path, levels, gains=LAW):
    cubics = [cubic(levels[code], thd_peak(code)) for code in THD_CODES]
    return standin(tmp_path, gains, cubics)


@pytest.mark.parametrize("worst", [{1: 2.05}, {14: 2.05}, {1: 2.05, 14: 2.04}, {1: 2.04, 14: 2.05}],
                         ids=["code 1", "code 14", "code 1 over 14", "code 14 over 1"])
def test_worst_distortion_in_either_place(tmp_path, worst):
    thd_pct = thd_levels(worst)
    found = decks.run("thd", thd_standin(tmp_path, thd_pct), THD)

    # A peak taken as an RMS value would read about twice the THD and 1.41 times the gain.
    for code, value in thd_pct.items():
        assert found[f"thd_pct_c{code}"] == pytest.approx(value, rel=0.01), code
        assert found[f"gain_c{code}"] == pytest.approx(fundamental_gain(LAW[code], value), rel=1e-3), code
        assert found[f"thd_in_pct_c{code}"] < 1e-3, code
    worst_code = max(worst, key=worst.get)
    assert found["thd_code"] == worst_code
    assert found["thd_pct"] == pytest.approx(2.05, rel=0.01)
    assert found["thd_pct"] == found[f"thd_pct_c{worst_code}"]
    assert found["thd_pct"] > 2


# unity deck: the unity code, and the range over the same sample

@pytest.mark.parametrize("unity_db", [1.02, -1.02])
def test_unity_just_outside(tmp_path, unity_db):
    gains = list(LAW)
    gains[UNITY_CODE] = 10 ** (unity_db / 20)
    found = decks.run("unity", standin(tmp_path, gains), UNITY)
    assert found["gain_db"] == pytest.approx(unity_db, abs=1e-3)
    assert abs(found["gain_db"]) > 1
    assert found["gain_range_db"] == pytest.approx(db(31), abs=1e-3)


@pytest.mark.parametrize("range_db", [db(31), 23.95])
def test_unity_deck_reads_the_set_range(tmp_path, range_db):
    gains_db = [-12 + range_db * code / 15 for code in CODES]
    found = decks.run("unity", standin(tmp_path, from_db(gains_db)), UNITY)
    assert found["gain_db"] == pytest.approx(-12 + range_db * UNITY_CODE / 15, abs=1e-3)
    assert found["gain_db_c0"] == pytest.approx(-12, abs=1e-3)
    assert found["gain_db_c15"] == pytest.approx(-12 + range_db, abs=1e-3)
    assert found["gain_range_db"] == pytest.approx(range_db, abs=1e-3)


# noise

def test_input_resistor_noise(tmp_path):
    found = decks.run("noise", standin(tmp_path, LAW), NOISE)

    # rin's thermal current adds at the input, so the input-referred density is flat
    density = 4 * BOLTZMANN * ROOM / RESISTANCE
    low, high = NOISE_BAND
    input_rms = math.sqrt(density * (high - low))
    output_rms = LAW[15] * math.sqrt(density * FAR_POLE * (math.atan(high / FAR_POLE) - math.atan(low / FAR_POLE)))
    assert found["input_pa_rms"] == pytest.approx(input_rms * 1e12, rel=0.02)
    assert found["output_pa_rms"] == pytest.approx(output_rms * 1e12, rel=0.02)


# missing and garbled figures

def test_bandwidth_beyond_the_sweep_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="bw_khz"):
        decks.run("ac", standin(tmp_path, LAW, pole_hz=2e6), AC)


@pytest.mark.parametrize("bench, expected", [("ac", AC), ("unity", UNITY), ("thd", THD), ("noise", NOISE)])
def test_reversed_output_fails(tmp_path, bench, expected):
    with pytest.raises(spice.SpiceError, match="log10"):
        decks.run(bench, standin(tmp_path, [-gain for gain in LAW]), expected)


@pytest.mark.parametrize("bench, expected", [("ac", AC), ("unity", UNITY)])
def test_dead_code_0_fails(tmp_path, bench, expected):
    with pytest.raises(spice.SpiceError, match="divide"):
        decks.run(bench, standin(tmp_path, [0.0] + LAW[1:]), expected)


@pytest.mark.parametrize("code", [UNITY_CODE, 15])
def test_dead_unity_or_code_15_fails_the_unity_deck(tmp_path, code):
    gains = list(LAW)
    gains[code] = 0.0
    with pytest.raises(spice.SpiceError, match="divide"):
        decks.run("unity", standin(tmp_path, gains), UNITY)


@pytest.mark.parametrize("code", [0, 1, 14, 15])
def test_dead_or_reversed_code_voids_the_thd_run(tmp_path, code):
    for gain, message in ((0.0, "divide"), (-LAW[code], "log10")):
        gains = list(LAW)
        gains[code] = gain
        with pytest.raises(spice.SpiceError, match=message):
            decks.run("thd", thd_standin(tmp_path, thd_levels({}), gains), THD)


def test_dead_code_15_noise_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="divide"):
        decks.run("noise", standin(tmp_path, LAW[:15] + [0.0]), NOISE)
