"""The start-up check's reading of its cases and its table, on written waveforms."""

import math

import numpy as np
import pytest

from shovek import startup, startup_check
from shovek.startup_check import CHECKED, CheckError, check, settle_limit, table

LIMIT = 100.0
GAIN = 0.15


def sizes():
    return startup.arrangement(startup_check.ARRANGEMENT)


def write_run(folder, corner, case, code, sign, settle_us):
    """A wrdata file whose gain settles to 1% settle_us after the edge, as the study's runs write it."""
    edge = startup.EDGE_US
    time = np.linspace(0, edge + startup.RECORD_US, 8001)
    after = np.clip(time - edge, 0, None)
    tau = settle_us / math.log(100)
    ib2 = startup.ib2_na(code, sizes()) * 1e-9
    columns = [sign * GAIN * ib2 * (1 - np.exp(-after / tau))] + [np.full_like(time, 0.5)] * len(startup.HELD)
    table = np.column_stack([part for column in columns for part in (time * 1e-6, column)])
    path = folder / f"{corner}_{case}_{code}_{sign:+d}" / "run.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, table, fmt="%.9e")
    return path


def write_reference(folder, corner, code, text):
    path = folder / f"{corner}_{code}_operating_point" / "gain.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_case(folder, corner, case, code, settle_us, reference=GAIN):
    write_reference(folder, corner, code, f"gain = {reference!r}\n")
    return [write_run(folder, corner, case, code, sign, settle_us) for sign in (1, -1, 0)]


def write_check(folder, times, references=(GAIN, GAIN, GAIN)):
    for (corner, case, code), settle_us, reference in zip(CHECKED, times, references):
        write_case(folder, corner, case, code, settle_us, reference)


def test_limit_is_the_specification_row():
    assert settle_limit() == LIMIT


@pytest.mark.parametrize("text", ['[[spec]]\nname = "idd"\nmax = 250\nunit = "nA"\n',
                                  '[[spec]]\nname = "enable_settle"\nunit = "us"\n',
                                  '[[spec]\nname = "enable_settle"\n'])
def test_limit_without_a_readable_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError):
        settle_limit(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(CheckError):
        settle_limit(tmp_path / "absent.toml")


def test_cases_within_the_limit_pass(tmp_path):
    write_check(tmp_path, [60.0, 70.0, 99.5])
    rows = check(tmp_path, sizes(), simulate=False)
    lines, passed = table(rows, LIMIT)
    assert passed
    assert [row["settle_us"] for row in rows] == pytest.approx([60.0, 70.0, 99.5], abs=0.1)
    assert [row["gain"] for row in rows] == pytest.approx([GAIN] * 3, rel=1e-6)
    assert [row["reference_settle_us"] for row in rows] == pytest.approx([60.0, 70.0, 99.5], abs=0.1)
    assert lines[-1].split("|")[8].strip() == "yes"


@pytest.mark.parametrize("times", [[100.5, 60.0, 60.0], [60.0, 60.0, 100.5]])
def test_case_just_past_the_limit_fails_in_either_place(tmp_path, times):
    write_check(tmp_path, times)
    rows = check(tmp_path, sizes(), simulate=False)
    lines, passed = table(rows, LIMIT)
    assert not passed
    late = times.index(100.5)
    assert rows[late]["settle_us"] == pytest.approx(100.5, abs=0.1)
    assert lines[2 + late].split("|")[8].strip() == "no"


def test_code_step_case_shares_the_cold_cases_reference(tmp_path):
    assert CHECKED[0][0] == CHECKED[2][0] and CHECKED[0][2] == CHECKED[2][2]
    write_check(tmp_path, [60.0, 60.0, 60.0])
    assert len(list(tmp_path.glob("*_operating_point"))) == 2


@pytest.mark.parametrize("times, reference, late", [
    # a tail above the operating point: inside 100 us by the last sample, 100.5 us to the operating point
    (100.5 * math.log(100) / math.log(1 / 0.00505), 1.005 * GAIN, "reference_settle_us"),
    # the reverse: 100.5 us by the last sample, 91.7 us to an operating point under it
    (100.5, 0.995 * GAIN, "settle_us"),
])
def test_either_reading_just_past_the_limit_fails(tmp_path, times, reference, late):
    write_check(tmp_path, [60.0, 60.0, times], [GAIN, GAIN, reference])
    rows = check(tmp_path, sizes(), simulate=False)
    lines, passed = table(rows, LIMIT)
    assert not passed
    assert rows[2][late] == pytest.approx(100.5, abs=0.2)
    other = "settle_us" if late == "reference_settle_us" else "reference_settle_us"
    assert rows[2][other] < LIMIT - 5
    assert lines[-1].split("|")[8].strip() == "no"


def test_record_that_ends_off_the_operating_point_fails(tmp_path):
    write_check(tmp_path, [60.0, 60.0, 60.0], [GAIN, 1.02 * GAIN, GAIN])
    rows = check(tmp_path, sizes(), simulate=False)
    _, passed = table(rows, LIMIT)
    assert not passed
    assert "operating-point gain" in rows[1]["error"] and "never settles" in rows[1]["error"]


@pytest.mark.parametrize("text", [None, "gain = x.15\n", "gain = nan\n", "offset = 0.15\n"])
def test_missing_or_garbled_operating_point_fails(tmp_path, text):
    write_check(tmp_path, [60.0, 60.0, 60.0])
    corner, _, code = CHECKED[1]
    path = write_reference(tmp_path, corner, code, text or "")
    if text is None:
        path.unlink()
    rows = check(tmp_path, sizes(), simulate=False)
    lines, passed = table(rows, LIMIT)
    assert not passed and "error" in rows[1] and "failed" in lines[3]


def test_missing_run_fails(tmp_path):
    write_check(tmp_path, [60.0, 60.0, 60.0])
    corner, case, code = CHECKED[2]
    (tmp_path / f"{corner}_{case}_{code}_-1" / "run.txt").unlink()
    rows = check(tmp_path, sizes(), simulate=False)
    lines, passed = table(rows, LIMIT)
    assert not passed
    assert "no wrdata file" in rows[2]["error"] and "failed" in lines[4]


def test_garbled_waveform_fails(tmp_path):
    write_check(tmp_path, [60.0, 60.0, 60.0])
    corner, case, code = CHECKED[0]
    path = tmp_path / f"{corner}_{case}_{code}_+1" / "run.txt"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    rows = check(tmp_path, sizes(), simulate=False)
    _, passed = table(rows, LIMIT)
    assert not passed
    assert "not a number" in rows[0]["error"]


def test_case_that_never_settles_fails(tmp_path):
    write_check(tmp_path, [60.0, 60.0, 400.0])
    rows = check(tmp_path, sizes(), simulate=False)
    _, passed = table(rows, LIMIT)
    assert not passed and "never settles" in rows[2]["error"]


def test_fewer_cases_than_checked_fail(tmp_path):
    write_check(tmp_path, [60.0, 60.0, 60.0])
    rows = check(tmp_path, sizes(), CHECKED[:2], simulate=False)
    lines, passed = table(rows, LIMIT)
    assert not passed and "missing" in lines[2]


def test_unknown_size_fails():
    with pytest.raises(KeyError):
        startup_check.changed(sizes(), {"y2.supply.segments": 1})
    assert startup_check.changed(sizes(), {"y2.supply.w": 0.84})["y2"]["supply"]["w"] == 0.84


def test_command_without_runs_fails(capsys):
    assert startup_check.main(["--reread", "--name", "no_such_runs"]) == 1
    output = capsys.readouterr()
    assert output.out.count("failed: no operating-point gain") == len(CHECKED)
    assert "start-up check: a case failed" in output.err
