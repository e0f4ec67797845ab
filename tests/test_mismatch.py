import pytest

from shovek import mismatch

CORNERS = ["tt_27", "ff_85"]
GAINS = {"tt_27": [0.1, -0.2, 0.3], "ff_85": [-0.6, -0.9, -0.5]}
RANGES = {"tt_27": [27.5, 27.3, 27.9], "ff_85": [30.1, 30.4, 29.8]}
# mean minus and plus 3 sigma of GAINS and RANGES, as the sign-off command writes them
JUDGED = {
    "unity_gain_spread": {"tt_27": (-0.688, 0.822), "ff_85": (-1.291, -0.042)},
    "gain_range_mismatch": {"tt_27": (26.650, 28.483), "ff_85": (29.200, 31.000)},
}
MET = "met on the schematic"


def write_log(folder, corner, index, text):
    run = folder / "unity" / f"{corner}_sample_{index}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


def write_run(root, gains=None, ranges=None, judged=None, status=None, count=None):
    """A sign-off sim folder: one log per corner and sample, each row's figures in values.csv and each
    row's status in table.md."""
    gains, ranges = gains or GAINS, ranges or RANGES
    judged = JUDGED if judged is None else judged
    status = status or {}
    folder = root / "vga.sim.unity" / "spec"
    for corner, values in gains.items():
        for index, (gain, span) in enumerate(zip(values, ranges[corner]), start=1):
            write_log(folder, corner, index, f"Circuit: * unity\ngain_db = {gain}\ngain_db_c0 = -18\n"
                                             f"gain_db_c15 = 10\ngain_range_db = {span}\nDone\n")

    lines = ["row,where,value,unit,netlist"]
    for row, by_corner in judged.items():
        for corner, pair in by_corner.items():
            samples = count or len(gains[corner])
            lines += [f'{row},"{corner}, 3sigma of {samples} samples",{value},dB,schematic' for value in pair]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")

    titles = mismatch.row_titles()
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in JUDGED:
        table.append(f"| {titles[row]} | limit | 1.0 | dB | tt_27, 3sigma of 3 samples | 0.0 | 1.0 | "
                     f"{status.get(row, MET)} |")
    (folder / "table.md").write_text("\n".join(table) + "\n")
    return folder


def corner_line(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} "))


@pytest.fixture
def two_corners(monkeypatch):
    monkeypatch.setattr(mismatch.spice, "corner_names", lambda: list(CORNERS))


# a whole run

def test_samples_read_in_order(tmp_path):
    folder = write_run(tmp_path)
    samples, missing = mismatch.read_samples(folder, "unity", ["gain_db", "gain_range_db"])
    assert missing == {}
    assert [samples["tt_27"][index]["gain_db"] for index in (1, 2, 3)] == GAINS["tt_27"]
    assert [samples["ff_85"][index]["gain_range_db"] for index in (1, 2, 3)] == RANGES["ff_85"]


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.3], [0.3, -0.2, 0.1]])
def test_table_least_and_greatest_in_either_order(tmp_path, values):
    folder = write_run(tmp_path, gains={"tt_27": values, "ff_85": GAINS["ff_85"]})
    text, problems, _ = mismatch.report(folder, CORNERS)
    # mean 0.0667 and sigma 0.2517 by hand
    assert corner_line(text, "tt_27") == "| tt_27 | 3 | +0.067 | 0.252 | -0.200 | +0.300 | -0.688, +0.822 |"
    assert problems == []


def test_range_table_is_the_second(tmp_path):
    folder = write_run(tmp_path)
    text, _, _ = mismatch.report(folder, CORNERS)
    ranges = text.split("unity.gain_range_db")[1]
    # mean 27.567 and sigma 0.306 by hand
    assert corner_line(ranges, "tt_27") == "| tt_27 | 3 | +27.567 | 0.306 | +27.300 | +27.900 | +26.650, +28.483 |"


def test_row_figures_least_first(tmp_path):
    judged = {"unity_gain_spread": {"tt_27": (0.822, -0.688), "ff_85": (-0.042, -1.291)}}
    folder = write_run(tmp_path, judged=judged)
    row = mismatch.read_row(folder, "unity_gain_spread")
    assert row["tt_27"] == {"count": 3, "values": [-0.688, 0.822]}
    assert row["ff_85"]["values"] == [-1.291, -0.042]


def test_whole_run_passes(tmp_path, two_corners, capsys):
    write_run(tmp_path)
    plot = tmp_path / "histograms.png"
    assert mismatch.main(["--root", str(tmp_path), "--samples", "3", "--plot", str(plot)]) == 0
    assert plot.stat().st_size > 1000
    assert "Not met" not in capsys.readouterr().out


# a row that misses

# The row's figures and status are the sign-off command's, which the table prints as they stand.

def test_row_just_past_its_limit_fails_after_the_table(tmp_path, two_corners, capsys):
    judged = {"unity_gain_spread": {"tt_27": (-0.688, 0.822), "ff_85": (-1.001, -0.042)},
              "gain_range_mismatch": JUDGED["gain_range_mismatch"]}
    status = {"unity_gain_spread": "missed on the schematic"}
    write_run(tmp_path, judged=judged, status=status)
    plot = tmp_path / "histograms.png"

    assert mismatch.main(["--root", str(tmp_path), "--samples", "3", "--plot", str(plot)]) == 1
    output = capsys.readouterr()
    assert "| ff_85 | 3 |" in output.out
    assert "-1.001, -0.042" in output.out
    assert plot.is_file()
    assert "row unity_gain_spread: missed on the schematic" in output.err
    assert "gain_range_mismatch" not in output.err


def test_row_just_inside_its_limit_passes(tmp_path, two_corners):
    judged = {"unity_gain_spread": {"tt_27": (-0.688, 0.822), "ff_85": (-0.999, -0.042)},
              "gain_range_mismatch": JUDGED["gain_range_mismatch"]}
    write_run(tmp_path, judged=judged)
    assert mismatch.main(["--root", str(tmp_path), "--samples", "3"]) == 0


# samples that did not run

def test_missing_sample_is_listed_and_not_averaged(tmp_path, two_corners, capsys):
    folder = write_run(tmp_path)
    (folder / "unity" / "tt_27_sample_2" / "run.log").unlink()
    (folder / "unity" / "tt_27_sample_2").rmdir()
    plot = tmp_path / "histograms.png"

    assert mismatch.main(["--root", str(tmp_path), "--samples", "3", "--plot", str(plot)]) == 1
    output = capsys.readouterr()
    assert "| tt_27 | 2 of 3, missing 2 | n/a | n/a | +0.100 | +0.300 |" in output.out
    assert "unity at tt_27, sample 2: did not run" in output.err
    assert plot.is_file()


def test_last_sample_missing_at_every_corner_needs_the_count(tmp_path):
    folder = write_run(tmp_path)
    for corner in CORNERS:
        (folder / "unity" / f"{corner}_sample_3" / "run.log").unlink()
        (folder / "unity" / f"{corner}_sample_3").rmdir()
    _, problems, _ = mismatch.report(folder, CORNERS, count=3)
    assert "unity at tt_27, sample 3: did not run" in problems
    assert "unity at ff_85, sample 3: did not run" in problems


def test_failed_run_is_missing_even_with_a_figure(tmp_path):
    # ngspice goes on after an error in a .control line, so a voided run can still print its figures
    folder = write_run(tmp_path)
    write_log(folder, "ff_85", 2, "Error: argument out of range for divide\ngain_db = -0.9\ngain_range_db = 30.4\n")
    samples, missing = mismatch.read_samples(folder, "unity", ["gain_db", "gain_range_db"])
    assert 2 not in samples["ff_85"]
    assert missing["ff_85"][2].startswith("ngspice: Error: argument out of range")


def test_failed_sim_leaves_rows_unmeasured(tmp_path, two_corners, capsys):
    # one failed run leaves the sign-off command with no figure of either row
    folder = write_run(tmp_path, judged={},
                       status={row: "not measured" for row in JUDGED})
    write_log(folder, "ff_85", 3, "Error: Can't evaluate \"1 / 0\"\n")

    assert mismatch.main(["--root", str(tmp_path), "--samples", "3"]) == 1
    output = capsys.readouterr()
    assert "| ff_85 | 2 of 3, missing 3 | n/a | n/a | -0.900 | -0.600 | not measured |" in output.out
    assert "| tt_27 | 3 | +0.067 | 0.252 | -0.200 | +0.300 | not measured |" in output.out
    assert "row unity_gain_spread: not measured" in output.err
    assert "row gain_range_mismatch: not measured" in output.err
    assert "unity at ff_85, sample 3: ngspice: Error" in output.err


def test_no_run_fails(tmp_path, two_corners):
    with pytest.raises(mismatch.MismatchError, match="no sample folders"):
        mismatch.read_samples(tmp_path, "unity", ["gain_db"])
    assert mismatch.main(["--root", str(tmp_path)]) == 1


def test_missing_corner_fails(tmp_path):
    folder = write_run(tmp_path, gains={"tt_27": GAINS["tt_27"]}, ranges={"tt_27": RANGES["tt_27"]},
                       judged={row: {"tt_27": JUDGED[row]["tt_27"]} for row in JUDGED})
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert "unity.gain_db: no samples at ff_85" in problems


def test_sample_count_against_row_fails(tmp_path):
    folder = write_run(tmp_path, count=40)
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert "unity_gain_spread at tt_27: the row's figure is over 40 samples, not 3" in problems


# garbled input

@pytest.mark.parametrize("value", ["-0.2x", "nan", "inf"])
def test_garbled_figure_is_missing(tmp_path, value):
    folder = write_run(tmp_path)
    write_log(folder, "tt_27", 3, f"gain_db = {value}\ngain_range_db = 27.9\n")
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert any(problem.startswith("unity at tt_27, sample 3: garbled figure line") for problem in problems)


def test_figure_printed_twice_is_missing(tmp_path):
    folder = write_run(tmp_path)
    write_log(folder, "tt_27", 1, "gain_db = 0.1\ngain_db = 0.2\ngain_range_db = 27.5\n")
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert "unity at tt_27, sample 1: prints gain_db 2 times, not once" in problems


def test_missing_or_garbled_values_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "values.csv").write_text('row,where,value,unit,netlist\nunity_gain_spread,"tt_27",0.1,dB,schematic\n')
    with pytest.raises(mismatch.MismatchError, match="no corner and sample count"):
        mismatch.read_row(folder, "unity_gain_spread")
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert any("no corner and sample count" in problem for problem in problems)

    (folder / "values.csv").write_text('row,where,value,unit,netlist\n'
                                       'unity_gain_spread,"tt_27, 3sigma of 3 samples",-0.6x,dB,schematic\n')
    with pytest.raises(mismatch.MismatchError, match="reads '-0.6x'"):
        mismatch.read_row(folder, "unity_gain_spread")

    (folder / "values.csv").unlink()
    with pytest.raises(mismatch.MismatchError, match="no "):
        mismatch.read_row(folder, "unity_gain_spread")


@pytest.mark.parametrize("table", [
    None,
    "",
    "| Row | Limit | Worst |\n|---|---|---|\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    "| Gain range | at least 24 | 27.1 | dB | ss_m20 | 27.1 | 32.2 | met on the schematic |\n",
    "| Row | Status |\n|---|---|\n| a | b | c |\n",
])
def test_missing_or_garbled_status_fails(tmp_path, table):
    folder = write_run(tmp_path)
    if table is None:
        (folder / "table.md").unlink()
    else:
        (folder / "table.md").write_text(table)
    _, problems, _ = mismatch.report(folder, CORNERS)
    assert [problem for problem in problems if problem.startswith("row status unread")]


def test_row_titles_come_from_the_configuration():
    titles = mismatch.row_titles()
    assert titles["unity_gain_spread"].startswith("Unity-code gain")
    assert titles["gain_range_mismatch"].startswith("Gain range, code 15 over code 0")


def test_plot_written_from_what_ran(tmp_path):
    folder = write_run(tmp_path)
    write_log(folder, "ff_85", 1, "Error: no convergence\n")
    _, _, results = mismatch.report(folder, CORNERS)
    assert results["gain_db"]["ff_85"] == [-0.9, -0.5]
    path = tmp_path / "histograms.png"
    mismatch.plot(results, CORNERS, path)
    assert path.stat().st_size > 1000
