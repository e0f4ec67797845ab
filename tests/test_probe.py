from pathlib import Path

import pytest

from shovek import probe, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_divider_probe_at_two_corners():
    results = probe.run(CASES / "probe_divider.sp", ["tt_27", "ff_85"])
    assert list(results) == ["tt_27", "ff_85"]
    assert results["tt_27"]["mid_v"] == pytest.approx(0.5, rel=1e-6)
    table = probe.table("probe_divider.sp", results)
    assert "| ff_85 | 0.5 |" in table


def test_probe_with_no_figure_fails():
    with pytest.raises(spice.SpiceError, match="no figure"):
        probe.run(CASES / "probe_silent.sp", ["tt_27"])


def test_probe_with_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        probe.run(CASES / "probe_garbled.sp", ["tt_27"])


def test_missing_probe_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no probe deck"):
        probe.run(tmp_path / "absent.sp", ["tt_27"])


def test_probe_at_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        probe.run(CASES / "probe_divider.sp", ["nokit_27"])


def test_main_reports_a_failing_deck(capsys):
    assert probe.main([str(CASES / "probe_silent.sp"), "--corner", "tt_27"]) == 1
    assert "no figure" in capsys.readouterr().err


def test_main_prints_a_line_per_corner(capsys):
    assert probe.main([str(CASES / "probe_divider.sp"), "--corner", "tt_27", "--corner", "ff_85"]) == 0
    captured = capsys.readouterr()
    assert captured.err.splitlines() == ["probe probe_divider.sp: tt_27 run (1 of 2)",
                                         "probe probe_divider.sp: ff_85 run (2 of 2)"]
    assert "| ff_85 | 0.5 |" in captured.out
