import copy
import math

import pytest

from shovek import spice, translinear
from shovek.cells import CELLS

# The seven-corner run is make translinear; the tests run one corner against the law.
HAND_CORNER = "tt_27"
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


# bench at one corner

@pytest.fixture(scope="module")
def bench():
    return translinear.measure(HAND_CORNER)


def test_bench_holds_against_the_law(bench):
    # The law (2c + 1)/9 gives 9/9 at code 4, and 31/1 from code 0 to code 15, which is 29.83 dB. The spread
    # of current densities over the codes can only bend the law inwards, so the range lies under that.
    unity_hand = (2 * 4 + 1) / 9
    range_hand_db = 20 * math.log10((2 * 15 + 1) / (2 * 0 + 1))
    unity_db = 20 * math.log10(bench.gains[4] / unity_hand)

    assert abs(unity_db) <= translinear.UNITY_LIMIT_DB
    assert translinear.RANGE_LIMIT_DB < bench.range_db < range_hand_db
    assert translinear.misses(bench.unity_error_db, bench.range_db) == []


def test_listed_miss_is_printed(monkeypatch, capsys):
    # the seven-corner run prints the listed miss's reason beside its table
    listed = next(iter(translinear.LISTED_MISSES))
    gains = {0: 0.143, 4: 1.051, 15: 3.24}
    quads = {code: {quad: 0.0 for quad in translinear.QUADS} for code in translinear.CODES}
    found = translinear.Result(listed, gains, 0.431, 27.09, quads, (0.013, "y2a at code 15"))
    monkeypatch.setattr(translinear, "measure", lambda corner: found)
    assert translinear.main(["--corner", listed]) == 1
    assert translinear.LISTED_MISSES[listed] in capsys.readouterr().out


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
