"""Run a probe deck at the corners and tabulate what it prints.

A probe deck is a plain ngspice deck with a title line and no model library; the kit's models, the
temperature and the supply of each corner are added in front of it, as for every bench.
"""

import argparse
import sys
from pathlib import Path

from shovek import spice


def run(deck_path, corners):
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise spice.SpiceError(f"no probe deck {deck_path}")
    title, _, body = deck_path.read_text().partition("\n")
    if not title.startswith("*") or not body.strip():
        raise spice.SpiceError(f"{deck_path}: a probe deck needs a title line and a body")

    results = {}
    for count, corner_name in enumerate(corners, 1):
        output = spice.run(spice.compose(f"{title[1:].strip()} at {corner_name}", body, corner_name))
        results[corner_name] = spice.figures(output)
        if not results[corner_name]:
            raise spice.SpiceError(f"{deck_path} printed no figure at {corner_name}")
        print(f"probe {deck_path.name}: {corner_name} run ({count} of {len(corners)})", file=sys.stderr, flush=True)

    names = list(next(iter(results.values())))
    for corner_name, values in results.items():
        if list(values) != names:
            raise spice.SpiceError(f"{deck_path} printed {', '.join(values)} at {corner_name}, "
                                   f"where the first corner printed {', '.join(names)}")
    return results


def table(deck_path, results):
    names = list(next(iter(results.values())))
    lines = [f"{deck_path}", "| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner_name, values in results.items():
        lines.append(f"| {corner_name} | " + " | ".join(f"{values[name]:.4g}" for name in names) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shovek probe", description="run probe decks at the corners")
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner name (default: every corner of the specification)")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or spice.corner_names()
    failed = 0
    for deck_path in arguments.decks:
        try:
            print(table(deck_path, run(deck_path, corners)))
        except spice.SpiceError as error:
            print(f"{deck_path}: {error}", file=sys.stderr)
            failed += 1
        print()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
