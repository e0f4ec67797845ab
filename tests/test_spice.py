import pytest

from shovek import spice


def test_figures_read_and_required():
    output = "Circuit: x\ngm_ratio = 1.0039\nstatic_ratio = 7.5e-01\n"
    assert spice.figures(output, ["gm_ratio", "static_ratio"]) == {"gm_ratio": 1.0039, "static_ratio": 0.75}


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="static_ratio"):
        spice.figures("gm_ratio = 1.0\n", ["gm_ratio", "static_ratio"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.figures("gm_ratio = 1.0e-0x3\n", ["gm_ratio"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN", "-Infinity"])
def test_non_finite_figure_fails(value):
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.figures(f"gm_ratio = 1.0\nstatic_ratio = {value}\n", ["gm_ratio"])


def test_truncated_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("", ["gm_ratio"])


def test_wrong_kit_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.kit_library(pdk="nokit")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner("xx_27")
    with pytest.raises(spice.SpiceError):
        spice.corner("tt_40")


def test_failing_deck_fails():
    deck = "* broken\nv1 a 0 1\nr1 a b nomodel\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck)


def test_corners_come_from_the_specification():
    corners = spice.corners()
    assert list(corners)[:1] == ["tt_27"]
    assert corners["ss_m20"] == ("ss", -20.0, 1.0)
    assert spice.corner("ff_85") == ("ff", 85.0)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no specification file"):
        spice.corners(tmp_path / "absent.limits.toml")


def test_garbled_specification_fails(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text("[[corner]]\nname = \"tt_27\"\nprocess = \"tt\"\n")
    with pytest.raises(spice.SpiceError, match="lacks"):
        spice.corners(garbled)
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(spice.SpiceError):
        spice.corners(garbled)


@pytest.mark.parametrize("text, unit, value", [("5n", "a", 5e-9), ("5na", "a", 5e-9), ("2e-9", "a", 2e-9),
                                               ("500m", "v", 0.5), ("0.5v", "v", 0.5), ("-5n", "a", -5e-9)])
def test_suffixed_reads_the_scale(text, unit, value):
    assert spice.suffixed(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit", [("5x", "a"), ("", "a"), ("5nv", "a"), ("n5", "v"), ("5 n", "a")])
def test_suffixed_refuses_a_garbled_value(text, unit):
    assert spice.suffixed(text, unit) is None
