"""Per-corner tables and histograms of the VGA's mismatch runs.

The sign-off command's sim leaves one folder per corner and sample with the run's log, a values.csv with
each row's figures (mean minus and plus 3 sigma) and a table.md with each row's status. We read every
sample's printed figures from the logs and the rows' figures and status from the other two, and write a
table and a histogram for each figure from the samples that ran. A sample that did not run, or whose log
shows an ngspice error, is listed as missing, and its corner gets no mean or sigma.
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
CONFIG = ROOT / "signoff" / "vga.toml"
PLOT = ROOT / "doc" / "vga_mismatch.png"

BENCH = "unity"
# printed figure: (row, unit, limits drawn on the plot)
FIGURES = {
    "gain_db": ("unity_gain_spread", "dB", (-1.0, 1.0)),
    "gain_range_db": ("gain_range_mismatch", "dB", (24.0,)),
}
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
WHERE = re.compile(r"^(?P<corner>\w+), 3sigma of (?P<count>\d+) samples$")


class MismatchError(RuntimeError):
    pass


def sim_folder(bench=BENCH, root=SIM):
    return Path(root) / f"vga.sim.{bench}" / "spec"


def read_run(path, figures):
    """The figures of one sample's log, or the reason it gives none."""
    log = path / "run.log"
    if not log.is_file():
        return None, "no run.log"
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if spice.ERROR.match(line)]
    if errors:
        return None, f"ngspice: {errors[0]}"

    values = {}
    for figure in figures:
        lines = [line for line in text.splitlines() if re.match(rf"^\s*{figure}\s*=", line)]
        if len(lines) != 1:
            return None, f"prints {figure} {len(lines)} times, not once"
        try:
            values[figure] = spice.figures(lines[0], [figure])[figure]
        except spice.SpiceError as error:
            return None, str(error)
    return values, None


def read_samples(folder, bench, figures, count=None):
    """Each corner's runs by sample number, and the samples that gave no figures with the reason.

    Samples 1 to count are expected at every corner that has a folder; without a count, the greatest sample
    number found at any corner stands in.
    """
    runs = Path(folder) / bench
    if not runs.is_dir():
        raise MismatchError(f"no sample folders under {runs}")

    samples, missing = {}, {}
    for path in sorted(runs.iterdir()):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        corner, index = match["corner"], int(match["index"])
        values, reason = read_run(path, figures)
        if values is None:
            missing.setdefault(corner, {})[index] = reason
        else:
            samples.setdefault(corner, {})[index] = values
    if not samples and not missing:
        raise MismatchError(f"no sample folders under {runs}")

    found = [index for runs_at in (*samples.values(), *missing.values()) for index in runs_at]
    count = count or max(found)
    for corner in set(samples) | set(missing):
        for index in range(1, count + 1):
            if index not in samples.get(corner, {}) and index not in missing.get(corner, {}):
                missing.setdefault(corner, {})[index] = "did not run"
        beyond = [index for index in samples.get(corner, {}) if index > count]
        for index in beyond:
            missing.setdefault(corner, {})[index] = f"beyond the {count} samples asked for"
            del samples[corner][index]
    return samples, missing


def read_row(folder, row):
    """The row's figures at each corner from values.csv, least first (mean minus 3 sigma, then plus);
    empty when the sign-off command measured no figure of the row."""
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
    for entry in figures.values():
        entry["values"].sort()
    return figures


def row_titles(config=CONFIG):
    """Each row's name and the title that table.md gives it (its about, else its name), from the
    configuration and every file it includes."""
    titles, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        data = spice.read_toml(path, MismatchError, "configuration")
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for entry in data.get("spec", []):
            titles[entry["name"]] = entry.get("about", entry["name"])
    return titles


def read_status(folder, rows, config=CONFIG):
    """The Status column of table.md for each of the rows, with the worst figure where there is one."""
    path = Path(folder) / "table.md"
    if not path.is_file():
        raise MismatchError(f"no {path}")
    titles = row_titles(config)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if not lines:
        raise MismatchError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise MismatchError(f"{path} has no Row and Status columns")
    by_title = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MismatchError(f"{path}: unread line '{line}'")
        entry = dict(zip(header, cells))
        worst = f", {entry['Worst']} {entry.get('Unit', '')} at {entry.get('Where', '')}" if entry.get("Worst") else ""
        by_title[entry["Row"]] = entry["Status"] + worst

    status = {}
    for row in rows:
        if row not in titles:
            raise MismatchError(f"{config} has no row {row}")
        title = titles[row]
        if title not in by_title:
            raise MismatchError(f"{path} has no line for row {row}")
        status[row] = by_title[title]
    return status


def spread(values):
    count = len(values)
    if count < 2:
        raise MismatchError("a sigma needs at least 2 samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def table(figure, samples, missing, row_figures, corners, count):
    """One line per corner: samples, mean, sigma, least and greatest sample, and the row's figures.

    Returns the lines and the problems found: a corner without samples, a missing sample, a row figure
    absent or counted over another number of samples.
    """
    name, unit, _ = FIGURES[figure]
    lines = [f"| Corner | Samples | Mean ({unit}) | Sigma ({unit}) | Least | Greatest | {name} |",
             "|---|---|---|---|---|---|---|"]
    problems = []
    for corner in corners:
        values = [samples[corner][index][figure] for index in sorted(samples.get(corner, {}))]
        gone = sorted(missing.get(corner, {}))
        if not values and not gone:
            problems.append(f"{BENCH}.{figure}: no samples at {corner}")
            lines.append(f"| {corner} | none | | | | | |")
            continue

        mean = sigma = "n/a"
        if gone:
            counted = f"{len(values)} of {count}, missing {', '.join(str(index) for index in gone)}"
        else:
            counted = str(len(values))
            try:
                average, deviation = spread(values)
                mean, sigma = f"{average:+.3f}", f"{deviation:.3f}"
            except MismatchError as error:
                problems.append(f"{BENCH}.{figure} at {corner}: {error}")
        least, greatest = (f"{min(values):+.3f}", f"{max(values):+.3f}") if values else ("n/a", "n/a")

        if corner in row_figures:
            judged = ", ".join(f"{value:+.3f}" for value in row_figures[corner]["values"])
            if row_figures[corner]["count"] != count:
                problems.append(f"{name} at {corner}: the row's figure is over {row_figures[corner]['count']} "
                                f"samples, not {count}")
        else:
            judged = "not measured"
        lines.append(f"| {corner} | {counted} | {mean} | {sigma} | {least} | {greatest} | {judged} |")
    return "\n".join(lines), problems


def plot(results, corners, path):
    """One panel for each figure: a histogram of each corner's samples that ran, and the row's limits."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(results), 1, figsize=(8, 3.2 * len(results)))
    axes = axes if len(results) > 1 else [axes]
    for axis, (name, by_corner) in zip(axes, results.items()):
        _, unit, limits = FIGURES[name]
        values = [value for corner in corners for value in by_corner.get(corner, [])]
        low, high = min(values + list(limits)), max(values + list(limits))
        margin = 0.05 * (high - low)
        bins = [low - margin + (high - low + 2 * margin) * k / 40 for k in range(41)]
        for corner in corners:
            if by_corner.get(corner):
                axis.hist(by_corner[corner], bins=bins, histtype="step", label=corner)
        for limit in limits:
            axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"{BENCH}.{name} ({unit})")
        axis.set_ylabel("samples")
        axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(folder, corners, count=None, config=CONFIG):
    """The tables of every figure, the problems found (each a line naming what failed or missed) and
    the samples that ran, by figure and corner."""
    samples, missing = read_samples(folder, BENCH, list(FIGURES), count)
    found = [index for runs in (*samples.values(), *missing.values()) for index in runs]
    count = count or max(found)

    problems = [f"{BENCH} at {corner}, sample {index}: {reason}"
                for corner in sorted(missing) for index, reason in sorted(missing[corner].items())]
    sections, results = [], {}
    for figure, (row, _, _) in FIGURES.items():
        try:
            row_figures = read_row(folder, row)
        except MismatchError as error:
            problems.append(str(error))
            row_figures = {}
        text, found_problems = table(figure, samples, missing, row_figures, corners, count)
        problems += found_problems
        sections.append(f"{BENCH}.{figure}, with {row}'s mean minus and plus 3 sigma\n\n{text}")
        results[figure] = {corner: [samples[corner][index][figure] for index in sorted(runs)]
                           for corner, runs in samples.items()}

    rows = [row for row, _, _ in FIGURES.values()]
    try:
        for row, status in read_status(folder, rows, config).items():
            if not status.startswith("met"):
                problems.append(f"row {row}: {status}")
    except (MismatchError, KeyError) as error:
        problems.append(f"row status unread: {error}")
    return "\n\n".join(sections), problems, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables and histograms of the VGA's mismatch runs")
    parser.add_argument("--root", default=str(SIM), help="the sign-off command's build folder")
    parser.add_argument("--samples", type=int, default=None,
                        help="samples asked for at each corner (default: the greatest sample number found)")
    parser.add_argument("--plot", default=None, help="write the histograms to this file")
    arguments = parser.parse_args(argv)

    folder = sim_folder(BENCH, arguments.root)
    try:
        corners = spice.corner_names()
        text, problems, results = report(folder, corners, arguments.samples)
    except (MismatchError, spice.SpiceError, OSError) as error:
        print(f"vga mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{BENCH}: {folder}\n\n{text}\n")
    if arguments.plot:
        if any(results[figure] for figure in results):
            plot(results, corners, arguments.plot)
            print(f"wrote {arguments.plot}\n")
        else:
            problems.append(f"no sample ran, so {arguments.plot} was not written")
    if problems:
        print("Not met:\n\n" + "\n".join(f"- {problem}" for problem in problems))
        for problem in problems:
            print(f"vga mismatch: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
