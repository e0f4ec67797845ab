"""python3 -m shovek.layout CELL...: draw cells/CELL.spice into build/gds/CELL.gds."""

import argparse
import sys
from pathlib import Path

from shovek.netlist import NetlistError

from .cell import build_cell
from .primitives import LayoutError

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shovek.layout", description="Draw cells from their SPICE subcircuits.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="a subcircuit name, or a path to a .spice file")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder for CELL.gds")
    parser.add_argument("--dummies", action="store_true", help="a shorted dummy gate at both ends of every device")
    parser.add_argument("--row-length", type=float, default=None, help="longest row in um")
    arguments = parser.parse_args(argv)
    failed = 0
    for cell in arguments.cells:
        source = Path(cell) if cell.endswith((".spice", ".sp", ".cir")) else ROOT / "cells" / f"{cell}.spice"
        name = source.stem
        out = Path(arguments.out) / f"{name}.gds"
        try:
            top = build_cell(source, out, name, arguments.dummies, arguments.row_length)
        except (LayoutError, NetlistError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
            continue
        (x0, y0), (x1, y1) = top.bounding_box()
        shown = out.resolve().relative_to(Path.cwd()) if out.resolve().is_relative_to(Path.cwd()) else out
        print(f"{name}: {shown} ({x1 - x0:.2f} x {y1 - y0:.2f} um)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
