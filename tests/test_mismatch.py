import pytest

from shovek import mismatch

CORNERS = ["tt_27", "ff_85"]


def write_run(root, bench, figure, values, row, judged, count=None):
    """A sign-off sim folder: one log per corner and sample, and the row's figures in values.csv."""
    folder = root / f"vga.sim.{bench}" / "spec"
    for corner, corner_values in values.items():
        for index, value in enumerate(corner_values, start=1):
            run = folder / bench / f"{corner}_sample_{index}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"Circuit: * {bench}\n{figure} = {value}\nDone\n")
    lines = ["row,where,value,unit,netlist"]
    for corner, pair in judged.items():
        samples = count or len(values[corner])
        lines += [f'{row},"{corner}, 3sigma of {samples} samples",{value},dB,schematic' for value in pair]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def unity_run(tmp_path, values=None, judged=None, count=None):
    values = values or {"tt_27": [0.1, -0.2, 0.3], "ff_85": [-2.0, -2.4, -1.8]}
    judged = judged or {"tt_27": (-0.7, 0.8), "ff_85": (-2.9, -1.2)}
    return write_run(tmp_path, "unity", "gain_db", values, "unity_gain_spread", judged, count)


def test_samples_read_in_order(tmp_path):
    folder = unity_run(tmp_path)
    samples = mismatch.read_samples(folder, "unity", "gain_db")
    assert samples == {"tt_27": [0.1, -0.2, 0.3], "ff_85": [-2.0, -2.4, -1.8]}


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.3], [0.3, -0.2, 0.1]])
def test_table_least_and_greatest_in_either_order(tmp_path, values):
    folder = unity_run(tmp_path, values={"tt_27": values, "ff_85": [-2.0, -2.4, -1.8]})
    text = mismatch.table("unity", mismatch.read_samples(folder, "unity", "gain_db"),
                          mismatch.read_row(folder, "unity_gain_spread"), CORNERS)
    line = next(line for line in text.splitlines() if line.startswith("| tt_27"))
    # mean 0.0667 and sigma 0.2517 by hand
    assert line == "| tt_27 | 3 | +0.067 | 0.252 | -0.200 | +0.300 | -0.700, +0.800 |"


def test_row_figures_least_first(tmp_path):
    folder = unity_run(tmp_path, judged={"tt_27": (0.8, -0.7), "ff_85": (-1.2, -2.9)})
    row = mismatch.read_row(folder, "unity_gain_spread")
    assert row["tt_27"] == {"count": 3, "values": [-0.7, 0.8]}
    assert row["ff_85"]["values"] == [-2.9, -1.2]


def test_missing_figure_fails(tmp_path):
    folder = unity_run(tmp_path)
    (folder / "unity" / "ff_85_sample_2" / "run.log").write_text("Circuit: * unity\nError: no convergence\n")
    with pytest.raises(mismatch.MismatchError, match="ff_85_sample_2 prints gain_db 0 times"):
        mismatch.read_samples(folder, "unity", "gain_db")


@pytest.mark.parametrize("value", ["-0.2x", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    folder = unity_run(tmp_path)
    (folder / "unity" / "tt_27_sample_3" / "run.log").write_text(f"gain_db = {value}\n")
    with pytest.raises(mismatch.MismatchError, match="tt_27_sample_3"):
        mismatch.read_samples(folder, "unity", "gain_db")


def test_missing_sample_fails(tmp_path):
    folder = unity_run(tmp_path)
    (folder / "unity" / "tt_27_sample_2" / "run.log").unlink()
    (folder / "unity" / "tt_27_sample_2").rmdir()
    with pytest.raises(mismatch.MismatchError, match="are not 1 to 2"):
        mismatch.read_samples(folder, "unity", "gain_db")


def test_sample_count_against_row_fails(tmp_path):
    folder = unity_run(tmp_path, count=40)
    with pytest.raises(mismatch.MismatchError, match="3 sample logs against 40"):
        mismatch.table("unity", mismatch.read_samples(folder, "unity", "gain_db"),
                       mismatch.read_row(folder, "unity_gain_spread"), CORNERS)


def test_missing_corner_fails(tmp_path):
    folder = unity_run(tmp_path, values={"tt_27": [0.1, -0.2, 0.3]}, judged={"tt_27": (-0.7, 0.8)})
    with pytest.raises(mismatch.MismatchError, match="no samples at ff_85"):
        mismatch.table("unity", mismatch.read_samples(folder, "unity", "gain_db"),
                       mismatch.read_row(folder, "unity_gain_spread"), CORNERS)


def test_missing_or_garbled_values_file_fails(tmp_path):
    folder = unity_run(tmp_path)
    (folder / "values.csv").write_text('row,where,value,unit,netlist\nunity_gain_spread,"tt_27",0.1,dB,schematic\n')
    with pytest.raises(mismatch.MismatchError, match="no corner and sample count"):
        mismatch.read_row(folder, "unity_gain_spread")
    (folder / "values.csv").unlink()
    with pytest.raises(mismatch.MismatchError, match="no "):
        mismatch.read_row(folder, "unity_gain_spread")


def test_no_run_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no sample folders"):
        mismatch.read_samples(tmp_path, "unity", "gain_db")
    assert mismatch.main(["--root", str(tmp_path)]) == 1


def test_plot_written(tmp_path):
    folder = unity_run(tmp_path)
    samples = mismatch.read_samples(folder, "unity", "gain_db")
    path = tmp_path / "histograms.png"
    mismatch.plot({"unity": samples}, CORNERS, path)
    assert path.stat().st_size > 1000
