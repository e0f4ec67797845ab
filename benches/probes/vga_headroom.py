"""Probe: every translinear reference's VSD, the headroom of the nfet sinks below it and the gain, at every code."""

import copy
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shovek import headroom, netlist, render, spice
from shovek.cells import CELLS
from shovek.paths import CELL_DIR

WORKERS = 2
TIMEOUT_S = 1800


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


def measure(corner, path, ports, refs, found, codes):
    """One corner's figures at every code: a deck of operating points and DC steps."""
    _, temp, vdd = spice.corners()[corner]
    nets = headroom.nets_of(refs, found)
    body = headroom.deck_body(ports, vdd, codes, nets)
    output = spice.run(spice.compose(f"vga headroom at {corner}", body, corner, [path], vdd), TIMEOUT_S)
    values = spice.figures(output, headroom.figure_names(codes, nets))
    points = headroom.operating_points(values, codes, nets)
    results = {code: headroom.evaluate(refs, found, points[code][0], vdd, values[f"gain_db_c{code}"], code)
               for code in codes}
    return headroom.thermal_voltage(temp), results


def main(argv=None):
    parser = headroom.probe_parser("reference and sink headroom of the VGA's cells", CELL_DIR / "vga.spice", WORKERS)
    parser.add_argument("--set", default=None, help="sizes to change, as JSON of dotted paths and values")
    arguments = headroom.probe_arguments(parser, argv)

    try:
        if arguments.set:
            arguments.netlist = str(variant(json.loads(arguments.set), tempfile.mkdtemp(prefix="vga_headroom_")))
        corners = arguments.corners or spice.corner_names()
        ports, devices, owners = headroom.read(arguments.netlist)
        refs = headroom.references(devices, owners)
        found = headroom.sinks(refs, headroom.chains(devices, ports))
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            jobs = {corner: pool.submit(measure, corner, arguments.netlist, ports, refs, found, arguments.codes)
                    for corner in corners}
            tables = {corner: job.result() for corner, job in jobs.items()}

        print(f"Gate area of the netlist: {sum(device.w * device.l for device in devices):.0f} um2 "
              "(W L over every device)\n")
        print("Reference VSD in mV of each half of every translinear cell (its MR devices), bold under "
              f"{headroom.REFERENCE_FLAG_UT} UT, and the gain's error against the law from a DC step at in\n")
        print(headroom.reference_table(tables, refs))
        print("\nVDS in mV of the nfet sinks below the reference drains, from a stack's top drain to its bottom "
              f"source, bold under {headroom.SINK_FLAG_UT} UT, off where no conducting stack joins it to a drain "
              "that it feeds\n")
        print(headroom.sink_table(tables, found))
        print("\nLeast VDS in mV of the devices at each level of those stacks\n")
        print(headroom.device_table(tables, found))
        print()
        print(headroom.summary(tables, refs, found))
        flagged = [line for corner, (ut, results) in tables.items()
                   for line in headroom.flags(corner, ut, results, refs, found)]
        print(f"\n{len(flagged)} flags")
        for line in flagged:
            print(f"- {line}")
    except (OSError, KeyError, ValueError, spice.SpiceError, netlist.NetlistError, headroom.ProbeError) as error:
        print(f"vga headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
