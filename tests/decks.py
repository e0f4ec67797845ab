"""The benches' decks made runnable outside the sign-off command, with a cell netlist of the test's choice."""

from pathlib import Path

from shovek import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def compose(bench, netlist, corner=None, vdd=1.0):
    """The deck of a bench, with its title line first, then the kit at a corner (none for an ideal cell),
    the supply parameter and the cell netlist."""
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    lines = [title]
    lines += spice.header(corner, vdd) if corner else [f".param vdd={vdd:g}"]
    lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n" + body


def run(bench, netlist, expected, corner=None, vdd=1.0, timeout=600):
    """Run a bench's deck on a netlist and return its figures; every expected name must be printed."""
    output = spice.run(compose(bench, netlist, corner, vdd), timeout)
    return spice.figures(output, expected)
