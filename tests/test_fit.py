import re
from pathlib import Path

import numpy as np
import pytest

from shovek import ekv, fit, spice

ROOT = Path(__file__).resolve().parent.parent
UT = ekv.thermal_voltage(27)
GATE = np.arange(-0.4, 1.0 + 1e-9, 0.005)
KNOWN = ekv.Params(is0=5e-7, n=1.35, vt0=0.45)


WIDTH = 2.0


def synthetic_sweeps(params=KNOWN, l=4.0):
    return {sweep: params.drain_current(GATE, 0.0, vds, UT, WIDTH, l) for sweep, vds in fit.SWEEPS.items()}


def test_deck_loads_the_library_once_and_holds_every_device():
    text = fit.deck("tt_27")
    assert len(re.findall(r"^\.lib\s", text, re.M)) == 1
    assert not re.search(r"^\.(include|inc)\s", text, re.M)
    assert text.index(".lib") < text.index("sky130_fd_pr__")
    for device, l, w in fit.geometries():
        for sweep in fit.SWEEPS:
            assert f"x{fit.instance(device, l, w, sweep)} " in text
    assert len(fit.geometries()) == sum(len(fit.LENGTHS[d]) * len(fit.WIDTHS[d]) for d in fit.LENGTHS)
    assert len(re.findall(r"^\.dc\s", text, re.M)) == 1


def test_fit_recovers_known_parameters():
    sweeps = synthetic_sweeps()
    found = fit.fit_one(GATE, {"sat": sweeps["sat"]}, UT, WIDTH, 4.0)
    assert found.is0 == pytest.approx(KNOWN.is0, rel=1e-3)
    assert found.n == pytest.approx(KNOWN.n, rel=1e-4)
    assert found.vt0 == pytest.approx(KNOWN.vt0, abs=1e-4)


def test_flat_sweep_does_not_fit():
    with pytest.raises(fit.FitError):
        fit.fit_one(GATE, {"sat": np.full_like(GATE, 1e-9)}, UT, WIDTH, 4.0)


def inside_band(params=KNOWN, l=4.0):
    ic = params.forward(GATE, 0.0, UT, WIDTH, l) / params.specific_current(WIDTH, l)
    return np.nonzero((ic >= fit.JUDGED_BAND[0]) & (ic <= fit.JUDGED_BAND[1]))[0]


def judged(errors):
    """Judge sweeps that the model overstates by the given errors at the first points of the band."""
    sweeps = synthetic_sweeps()
    index = inside_band()
    for offset, error in enumerate(errors):
        sweeps["sat"][index[offset]] /= 1 + error
    return fit.judge("nfet", 4.0, WIDTH, "tt_27", KNOWN, GATE, sweeps, UT)


def test_error_just_past_the_limit_is_listed():
    worst, misses = judged([0.2005])
    assert len(misses) == 1 and misses[0].sweep == "sat"
    assert misses[0].error == pytest.approx(0.2005, rel=1e-6)
    assert worst["sat"] == pytest.approx(0.2005, rel=1e-6)


def test_error_just_inside_the_limit_is_not_listed():
    worst, misses = judged([0.1995])
    assert misses == []
    assert worst["sat"] == pytest.approx(0.1995, rel=1e-6)


def test_worst_error_in_both_orders():
    assert judged([0.05, -0.15])[0]["sat"] == pytest.approx(0.15, rel=1e-6)
    assert judged([-0.15, 0.05])[0]["sat"] == pytest.approx(0.15, rel=1e-6)


def test_worst_row_over_corners_in_both_orders():
    row = {"worst_sat_pct": 1.0, "worst_small_vds_pct": 2.0}
    bad = {"worst_sat_pct": 7.0, "worst_small_vds_pct": 1.0}
    key = ("nfet", 4.0, 2.0)
    first = {"tt_27": (27, {key: bad}, []), "ff_85": (85, {key: row}, [])}
    second = {"tt_27": (27, {key: row}, []), "ff_85": (85, {key: bad}, [])}
    assert fit.worst_rows(first)[("nfet", "sat")] == ("tt_27", 4.0, 2.0, 7.0)
    assert fit.worst_rows(second)[("nfet", "sat")] == ("ff_85", 4.0, 2.0, 7.0)
    assert fit.worst_rows(second)[("nfet", "lin")] == ("tt_27", 4.0, 2.0, 2.0)


def test_misses_gathered_keep_the_worst_in_both_orders():
    small = fit.Miss("pfet", 1.0, 2.0, "tt_27", "lin", 0.02, 0.25)
    large = fit.Miss("pfet", 1.0, 2.0, "tt_27", "lin", 0.5, -0.61)
    for misses in ([small, large], [large, small]):
        assert fit.grouped(misses) == ["pfet W/L=2/1 tt_27 lin: 2 points, IC 0.02 to 0.5, worst -61.0%"]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no raw file"):
        fit.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: fit\nNo. Variables: x\n\x00\x13garbage")
    with pytest.raises(fit.FitError, match="could not be read"):
        fit.read_raw(garbled)


def test_truncated_and_broken_sweeps_fail():
    sweeps = {("nfet", 4.0, WIDTH, sweep): current for sweep, current in synthetic_sweeps().items()}
    with pytest.raises(fit.FitError, match="gate sweep"):
        fit.check_sweeps(GATE[:-10], sweeps, "raw")
    short = dict(sweeps)
    short[("nfet", 4.0, WIDTH, "sat")] = short[("nfet", 4.0, WIDTH, "sat")][:-1]
    with pytest.raises(fit.FitError, match="truncated"):
        fit.check_sweeps(GATE, short, "raw")
    broken = dict(sweeps)
    broken[("nfet", 4.0, WIDTH, "lin")] = np.where(GATE > 0.5, np.nan, broken[("nfet", 4.0, WIDTH, "lin")])
    with pytest.raises(fit.FitError, match="non-number"):
        fit.check_sweeps(GATE, broken, "raw")


def test_wrong_kit_fails(tmp_path):
    library = spice.kit_library().parents[3] / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.simulate("tt_27", tmp_path, library=library)


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        fit.deck("xx_27")


def rows_of(folder, corner_name):
    return ekv.load(corner_name, folder).rows


@pytest.mark.parametrize("corner_name", spice.corner_names())
def test_committed_table_is_the_fit(corner_name):
    built, committed = rows_of(ROOT / "build" / "fit_check", corner_name), rows_of(ekv.FIT_DIR, corner_name)
    assert sorted(built) == sorted(committed)
    for key, row in committed.items():
        assert built[key]["is0_a"] == pytest.approx(row["is0_a"], rel=1e-4), key
        assert built[key]["n"] == pytest.approx(row["n"], abs=1e-4), key
        assert built[key]["vt0_v"] == pytest.approx(row["vt0_v"], abs=1e-4), key


def test_pending_row_states_the_fit_misses():
    report = (ROOT / "build" / "fit_check" / "report.txt").read_text()
    count = int(re.search(r"points outside 20%: (\d+)", report).group(1))
    pending = (ROOT / "signoff" / "pending").read_text()
    row = re.search(r"^fit:ekv_model\s+(.*)$", pending, re.M)
    if count == 0:
        assert row is None
    else:
        assert row is not None, "the fit misses points but signoff/pending has no row for it"
        assert f"{count} points" in row.group(1)


def test_pending_fit_row_is_the_project_own():
    pending = (ROOT / "signoff" / "pending").read_text()
    row = re.search(r"^fit:ekv_model\s+(.*)$", pending, re.M)
    if row is not None:
        assert not row.group(1).startswith("tool:"), "signoff is not at fault for the fit's own requirement"


def fake_corner(corner_name, workdir, library=None):
    row = {"is0_a": 5e-7, "n": 1.35, "vt0_v": 0.45, "worst_sat_pct": 1.0, "worst_small_vds_pct": 2.0,
           "ic_low": 0.01, "ic_high": 1.0}
    return spice.corner(corner_name)[1], {("nfet", 4.0, 2.0): row}, []


def test_run_prints_a_line_per_corner(tmp_path, monkeypatch, capsys):
    # the worker processes are forked, so they take the patched fit_corner
    monkeypatch.setattr(fit, "fit_corner", fake_corner)
    results, misses = fit.run(["tt_27", "ff_85", "ss_m20"], tmp_path, workers=2)
    assert list(results) == ["tt_27", "ff_85", "ss_m20"] and misses == []
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 3
    assert sorted(line.split()[1] for line in lines) == ["ff_85", "ss_m20", "tt_27"]
    assert [line.split("(")[1].split(",")[0] for line in lines] == ["1 of 3", "2 of 3", "3 of 3"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ff_85.txt", "report.txt", "ss_m20.txt", "tt_27.txt"]
