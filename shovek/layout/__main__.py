"""python3 -m shovek.layout CELL...: draw cells/CELL.spice into build/gds/CELL.gds."""

import argparse
import sys
from pathlib import Path

from shovek.netlist import NetlistError
from shovek.paths import BUILD, CELL_DIR

from .cell import build_cell
from .primitives import LayoutError

DRAWN = ("sinh_gm", "tanh_gm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shovek.layout", description="Draw cells from their SPICE subcircuits.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="a subcircuit name, or a path to a .spice file")
    parser.add_argument("--out", default=str(BUILD / "gds"), help="folder for CELL.gds")
    parser.add_argument("--dummies", action="store_true", help="a shorted dummy gate at both ends of every device")
    parser.add_argument("--row-length", type=float, default=None, help="longest row in um")
    arguments = parser.parse_args(argv)

    from shovek.cells import CELLS

    named = [cell for cell in arguments.cells if not cell.endswith((".spice", ".sp", ".cir"))]
    for cell in named:
        if cell not in CELLS:
            print(f"shovek layout: unknown cell {cell}; the cells are {', '.join(sorted(CELLS))}", file=sys.stderr)
            return 1
        if cell not in DRAWN:
            print(f"shovek layout: {cell} has no layout yet; the generator draws {' and '.join(DRAWN)}", file=sys.stderr)
            return 1

    failed = 0
    for cell in arguments.cells:
        source = Path(cell) if cell not in named else CELL_DIR / f"{cell}.spice"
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
