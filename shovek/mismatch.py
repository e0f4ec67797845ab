"""Per-corner tables and histograms of the VGA's mismatch runs.

The sign-off command's sim leaves one folder per corner and sample, each with the run's log, and a
values.csv with each row's figure. We read every sample's printed figure from the logs and the row's
figure (mean minus and plus 3 sigma) from values.csv, and write a table and a histogram per bench.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from shovek import spice

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff"
PLOT = ROOT / "doc" / "vga_mismatch.png"

# bench: (printed figure, row, unit, limits drawn on the plot)
BENCHES = {
    "unity": ("gain_db", "unity_gain_spread", "dB", (-1.0, 1.0)),
    "range": ("gain_range_db", "gain_range_mismatch", "dB", (24.0,)),
}
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
WHERE = re.compile(r"^(?P<corner>\w+), 3sigma of (?P<count>\d+) samples$")


class MismatchError(RuntimeError):
    pass


def sim_folder(bench, root=SIM):
    return Path(root) / f"vga.sim.{bench}" / "spec"


def read_samples(folder, bench, figure):
    """Each corner's figures in sample order; every sample from 1 up must be there and print the figure once."""
    runs = Path(folder) / bench
    if not runs.is_dir():
        raise MismatchError(f"no sample folders under {runs}")

    found = {}
    for path in sorted(runs.iterdir()):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        log = path / "run.log"
        if not log.is_file():
            raise MismatchError(f"{path.name} has no run.log")
        lines = [line for line in log.read_text().splitlines() if re.match(rf"^\s*{figure}\s*=", line)]
        if len(lines) != 1:
            raise MismatchError(f"{path.name} prints {figure} {len(lines)} times, not once")
        try:
            value = spice.figures(lines[0], [figure])[figure]
        except spice.SpiceError as error:
            raise MismatchError(f"{path.name}: {error}") from error
        found.setdefault(match["corner"], {})[int(match["index"])] = value

    if not found:
        raise MismatchError(f"no sample folders under {runs}")
    samples = {}
    for corner, values in found.items():
        if sorted(values) != list(range(1, len(values) + 1)):
            raise MismatchError(f"{corner}: samples {sorted(values)} are not 1 to {len(values)}")
        samples[corner] = [values[index] for index in range(1, len(values) + 1)]
    return samples


def read_row(folder, row):
    """The row's figures at each corner from values.csv, least first (mean minus 3 sigma, then plus)."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise MismatchError(f"no {path}")
    figures = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            match = WHERE.match(record.get("where") or "")
            if not match:
                raise MismatchError(f"{path}: row {row} has no corner and sample count in '{record.get('where')}'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise MismatchError(f"{path}: row {row} at {match['corner']} reads '{record.get('value')}'") from error
            if not math.isfinite(value):
                raise MismatchError(f"{path}: row {row} at {match['corner']} reads {value}")
            figures.setdefault(match["corner"], {"count": int(match["count"]), "values": []})["values"].append(value)
    if not figures:
        raise MismatchError(f"{path} has no figure of row {row}")
    for entry in figures.values():
        entry["values"].sort()
    return figures


def spread(values):
    count = len(values)
    if count < 2:
        raise MismatchError("a sigma needs at least 2 samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def table(bench, samples, row, corners):
    """One line per corner: samples, mean, sigma, least and greatest sample, and the row's figures."""
    figure, name, unit, _ = BENCHES[bench]
    lines = [f"| Corner | Samples | Mean ({unit}) | Sigma ({unit}) | Least | Greatest | {name} |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        if corner not in samples:
            raise MismatchError(f"{bench}: no samples at {corner}")
        if corner not in row:
            raise MismatchError(f"{bench}: row {name} has no figure at {corner}")
        values = samples[corner]
        if row[corner]["count"] != len(values):
            raise MismatchError(f"{bench} at {corner}: {len(values)} sample logs against {row[corner]['count']} "
                                f"samples in the row's figure")
        mean, sigma = spread(values)
        judged = ", ".join(f"{value:+.3f}" if bench == "unity" else f"{value:.3f}" for value in row[corner]["values"])
        lines.append(f"| {corner} | {len(values)} | {mean:+.3f} | {sigma:.3f} | {min(values):+.3f} | "
                     f"{max(values):+.3f} | {judged} |")
    return "\n".join(lines)


def plot(results, corners, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(results), 1, figsize=(8, 3.2 * len(results)))
    axes = axes if len(results) > 1 else [axes]
    for axis, (bench, samples) in zip(axes, results.items()):
        name, _, unit, limits = BENCHES[bench]
        values = [value for corner in corners for value in samples[corner]]
        low, high = min(values + list(limits)), max(values + list(limits))
        margin = 0.05 * (high - low)
        bins = [low - margin + (high - low + 2 * margin) * k / 40 for k in range(41)]
        for corner in corners:
            axis.hist(samples[corner], bins=bins, histtype="step", label=corner)
        for limit in limits:
            axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"{bench}.{name} ({unit})")
        axis.set_ylabel("samples")
        axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables and histograms of the VGA's mismatch runs")
    parser.add_argument("--root", default=str(SIM), help="the sign-off command's build folder")
    parser.add_argument("--plot", default=None, help="write the histograms to this file")
    arguments = parser.parse_args(argv)

    corners = spice.corner_names()
    results = {}
    try:
        for bench, (figure, row, _, _) in BENCHES.items():
            folder = sim_folder(bench, arguments.root)
            samples = read_samples(folder, bench, figure)
            print(f"{bench}: {folder}\n\n{table(bench, samples, read_row(folder, row), corners)}\n")
            results[bench] = samples
    except (MismatchError, OSError) as error:
        print(f"vga mismatch: {error}", file=sys.stderr)
        return 1
    if arguments.plot:
        plot(results, corners, arguments.plot)
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
