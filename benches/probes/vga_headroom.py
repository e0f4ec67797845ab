"""Probe: each translinear cell's reference headroom, the Y1 sinks' headroom and the gain at codes 0, 4 and 15."""

import argparse
import copy
import json
import math
import sys
import tempfile
from pathlib import Path

from shovek import netlist, render, spice
from shovek.cells import CELLS
from shovek.paths import CELL_DIR

CODES = (0, 4, 15)
STEP_NA = 0.4
# cell instance: (the half-a reference's drain node, its source node)
REFERENCES = {"x": ("xda", "xx.sa"), "y": ("yda", "xy.sa"), "y1": ("y1da", "xo1.sa"), "y2": ("y2da", "xo2.sa")}
LAW_DB = {code: 20 * math.log10((2 * code + 1) / 9) for code in CODES}


def deck(corner, netlist):
    process, temp, vdd = spice.corners()[corner]
    lines = []
    for code in CODES:
        lines += [f"alter vg{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(4)]
        lines.append("op")
        for cell, (drain, source) in REFERENCES.items():
            lines += [f"let vsd_{cell}_c{code} = v(x1.{source}) - v(x1.{drain})", f'echo "vsd_{cell}_c{code} = $&vsd_{cell}_c{code}"']
        lines += [f"let sink_c{code} = v(x1.y1da) - v(x1.yr)", f'echo "sink_c{code} = $&sink_c{code}"',
                  f"dc iin {-STEP_NA:g}n {STEP_NA:g}n {2 * STEP_NA:g}n",
                  f"let gain_db_c{code} = -20 * log10({2 * STEP_NA:g}n / (vout#branch[1] - vout#branch[0]))",
                  f'echo "gain_db_c{code} = $&gain_db_c{code}"', "destroy all"]
    body = "\n".join([f"vdd vdd 0 {vdd:g}", "iref vdd iref 4n", *[f"vg{bit} g{bit} 0 0" for bit in range(4)],
                      "iin 0 in dc 0", f"vout out 0 {vdd / 2:g}", "x1 vdd 0 iref g0 g1 g2 g3 in out vga",
                      ".control", *lines, ".endc"])
    return spice.compose(f"vga headroom at {corner}", body, corner, [netlist])


def variant(changes, folder):
    """The netlist rendered with some sizes changed, each named by its dotted path (y1.supply.w)."""
    sizes = copy.deepcopy(CELLS["vga"])
    for key, value in changes.items():
        node, *path = sizes, *key.split(".")
        for part in path[:-1]:
            node = node[part]
        if path[-1] not in node:
            raise KeyError(f"the VGA's sizes have no {key}")
        node[path[-1]] = value
    path = Path(folder) / "vga.spice"
    path.write_text(render.render("vga", sizes))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference and sink headroom of the VGA's cells")
    parser.add_argument("--netlist", default=str(CELL_DIR / "vga.spice"))
    parser.add_argument("--set", default=None, help="sizes to change, as JSON of dotted paths and values")
    parser.add_argument("--corners", nargs="*", default=None)
    arguments = parser.parse_args(argv)
    if arguments.set:
        arguments.netlist = str(variant(json.loads(arguments.set), tempfile.mkdtemp(prefix="vga_headroom_")))
    names = [f"vsd_{cell}_c{code}" for code in CODES for cell in REFERENCES] + [f"sink_c{code}" for code in CODES] + [
        f"gain_db_c{code}" for code in CODES]

    try:
        _, devices = netlist.flatten(arguments.netlist, "vga")
        print(f"Gate area of the netlist: {sum(device.w * device.l for device in devices):.0f} um2 "
              "(W L over every device)\n")
        print("Reference VSD of each cell's half a and the Y1 sinks' headroom (y1d - yr) in mV, and the gain's "
              "error against the law in dB\n")
        print("| Corner | Code | x | y | Y1 | Y2 | Y1 sinks | Gain error |\n|---|---|---|---|---|---|---|---|")
        for corner in arguments.corners or spice.corner_names():
            found = spice.figures(spice.run(deck(corner, arguments.netlist)), names)
            for code in CODES:
                headroom = " | ".join(f"{found[f'vsd_{cell}_c{code}'] * 1e3:.0f}" for cell in REFERENCES)
                print(f"| {corner} | {code} | {headroom} | {found[f'sink_c{code}'] * 1e3:.0f} | "
                      f"{found[f'gain_db_c{code}'] - LAW_DB[code]:+.2f} |")
    except (OSError, KeyError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"vga headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
