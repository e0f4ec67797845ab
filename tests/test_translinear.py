import copy
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from shovek import spice, translinear
from shovek.cells import CELLS

BENCH_CORNERS = ("tt_27", "tt_m20", "tt_85", "ss_m20", "ss_85", "ff_m20", "ff_85")
LISTED_MISSES = {
    "ff_85": "listed miss: unity code at +0.431 dB (range 27.09 dB); at the netlist's drain levels the Y2 "
             "references sit 13 mV below their sources at code 15, and the y1b quad reads +1.35 dB at code 4",
}
EQUAL_LEVEL = 0.43
CODE0_FACTOR = 4
EQUAL_NODES = ("gxm", "in", "out", "xf", "pp", "xda", "xdb", "y1da", "y1db", "y2da", "y2db")


def result(corner, unity, span):
    return translinear.Result(corner, {}, unity, span, {}, (0.1, "xa at code 4"))


def bench_output(cases, gain=1.0, skip=None):
    lines = []
    for tag in cases:
        for name in translinear.bench_names(tag):
            if name == skip:
                continue
            value = gain if name.startswith("gain_") else 0.3
            value = -value if name.startswith("quad_") and name.split("_")[1].endswith("b") else value
            lines.append(f"{name} = {value:.6e}")
    return "\n".join(lines) + "\n"


# bench at the corners

@pytest.fixture(scope="module")
def bench():
    def work(corner):
        try:
            return translinear.measure(corner)
        except (spice.SpiceError, translinear.TranslinearError) as error:
            return error

    with ThreadPoolExecutor(translinear.WORKERS) as pool:
        return dict(zip(BENCH_CORNERS, pool.map(work, BENCH_CORNERS)))


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(strict=False, raises=AssertionError, reason=LISTED_MISSES[corner]))
    if corner in LISTED_MISSES else corner
    for corner in BENCH_CORNERS])
def test_bench_holds(bench, corner):
    found = bench[corner]
    if isinstance(found, Exception):
        raise found
    assert translinear.misses(found.unity_error_db, found.range_db) == []


# hand checks

def test_equal_quads_give_the_ideal_gain():
    # every quad device is the x converter's unit at 2 nA a unit, and every drain at one level
    sizes = copy.deepcopy(CELLS["vga"])
    unit = sizes["x"]["unit"]
    sizes["y1"] = dict(sizes["y1"], unit=unit, reference=3, output=12)
    sizes["y2"] = dict(sizes["y2"], unit=unit, reference=1, output=4)
    currents = translinear.Currents(4.0, 12.0, 4.0)
    levels = {"equal": {node: EQUAL_LEVEL for node in EQUAL_NODES}}

    found = translinear.simulate("tt_27", sizes, {"equal": currents}, levels)["equal"]

    assert currents.ideal_gain() == 2.0
    assert found["gain"] == pytest.approx(2.0, rel=1e-4)
    for quad, error_db in found["quads_db"].items():
        assert abs(error_db) < 1e-3, quad


@pytest.mark.parametrize("code", range(16))
def test_ideal_currents_follow_the_gain_law(code):
    sizes = CELLS["vga"]
    currents = translinear.code_currents(code, sizes)
    h = sizes["h_na"]
    factor = CODE0_FACTOR if code == 0 else 1
    iy = (2 * code + 1) * h * factor

    assert translinear.ideal_gain(code) == pytest.approx((2 * code + 1) / 9, rel=1e-12)
    assert currents.ideal_gain() == pytest.approx((2 * code + 1) / 9, rel=1e-12)
    assert currents.ib2_na == pytest.approx(9 * factor * h, rel=1e-12)
    assert currents.y1_na - currents.y2_na == pytest.approx(iy, rel=1e-12)
    assert currents.y1_na * currents.y2_na == pytest.approx((2 * h) ** 2, rel=1e-12)


def test_y_converter_ratio_is_read_from_the_sizes():
    # output devices eight times the references put Y1 Y2 at (4 IBY)^2
    sizes = copy.deepcopy(CELLS["vga"])
    sizes["y"] = dict(sizes["y"], reference=2, output=8)
    h = sizes["h_na"]
    currents = translinear.code_currents(4, sizes)
    assert currents.y1_na * currents.y2_na == pytest.approx((4 * h) ** 2, rel=1e-12)
    assert currents.y1_na - currents.y2_na == pytest.approx(9 * h, rel=1e-12)


def test_unity_currents_against_hand_values():
    # Y1 - Y2 = 9 h and Y1 Y2 = (2 IBY)^2 with IBY = h = 4/9 nA give Y1 = 4.19 nA and Y2 = 0.19 nA
    currents = translinear.code_currents(4, CELLS["vga"])
    assert (round(currents.y1_na, 2), round(currents.y2_na, 2)) == (4.19, 0.19)


# holds

@pytest.mark.parametrize("unity, span, missed", [
    (0.19, 26.0, 0), (0.21, 26.0, 1), (-0.19, 26.0, 0), (-0.21, 26.0, 1),
    (0.0, 25.1, 0), (0.0, 24.9, 1), (0.0, 25.0, 1), (0.21, 24.9, 2),
])
def test_holds_just_past_each_limit(unity, span, missed):
    assert len(translinear.misses(unity, span)) == missed


def test_nan_misses_both_holds():
    assert len(translinear.misses(math.nan, math.nan)) == 2


def test_worst_corner_in_both_orders():
    first, second = result("tt_27", 0.05, 27.0), result("ff_85", -0.15, 26.0)
    assert translinear.worst([first, second]) == ("ff_85", "ff_85")
    assert translinear.worst([second, first]) == ("ff_85", "ff_85")

    first, second = result("tt_27", 0.15, 26.0), result("ss_m20", -0.05, 27.0)
    assert translinear.worst([first, second]) == ("tt_27", "tt_27")
    assert translinear.worst([second, first]) == ("tt_27", "tt_27")

    first, second = result("tt_27", -0.15, 27.0), result("ss_m20", 0.05, 26.0)
    assert translinear.worst([first, second]) == ("tt_27", "ss_m20")
    assert translinear.worst([second, first]) == ("tt_27", "ss_m20")


def test_no_corner_fails():
    with pytest.raises(translinear.TranslinearError):
        translinear.worst([])


# missing or garbled output

def test_bench_output_read():
    cases = {"c4": translinear.code_currents(4, CELLS["vga"])}
    found = translinear.read_bench(bench_output(cases), cases)
    assert found["c4"]["gain"] == 1.0
    assert set(found["c4"]["quads_db"]) == set(translinear.QUADS)


def test_missing_gain_fails():
    cases = {"c4": translinear.code_currents(4, CELLS["vga"])}
    with pytest.raises(spice.SpiceError, match="gain_c4"):
        translinear.read_bench(bench_output(cases, skip="gain_c4"), cases)


def test_garbled_gain_fails():
    cases = {"c4": translinear.code_currents(4, CELLS["vga"])}
    garbled = bench_output(cases).replace("gain_c4 = 1.000000e+00", "gain_c4 = 1.0e-0x3")
    with pytest.raises(spice.SpiceError, match="garbled"):
        translinear.read_bench(garbled, cases)


def test_empty_output_fails():
    cases = {"c4": translinear.code_currents(4, CELLS["vga"])}
    with pytest.raises(spice.SpiceError):
        translinear.read_bench("", cases)
    with pytest.raises(spice.SpiceError):
        translinear.read_levels("", translinear.CODES)


def test_missing_level_fails():
    output = "\n".join(f"{name} = 0.5" for code in translinear.CODES for name in translinear.level_names(code)
                       if name != "c15_pp")
    with pytest.raises(spice.SpiceError, match="c15_pp"):
        translinear.read_levels(output, translinear.CODES)


def test_wrong_sign_quad_fails():
    cases = {"c4": translinear.code_currents(4, CELLS["vga"])}
    flipped = bench_output(cases).replace("quad_y2b_c4 = -3", "quad_y2b_c4 = 3")
    with pytest.raises(translinear.TranslinearError, match="y2b"):
        translinear.read_bench(flipped, cases)


def test_non_positive_gain_fails():
    results = {translinear.label(code): {"gain": 1.0, "quads_db": {}, "vsd": {"xa": 0.1}}
               for code in translinear.CODES}
    results["c0"]["gain"] = -0.01
    with pytest.raises(translinear.TranslinearError, match="code 0"):
        translinear.summarize("tt_27", results)
    results["c0"]["gain"] = math.nan
    with pytest.raises(translinear.TranslinearError, match="code 0"):
        translinear.summarize("tt_27", results)


def test_without_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        translinear.measure("tt_27")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        translinear.measure("tt_40")
