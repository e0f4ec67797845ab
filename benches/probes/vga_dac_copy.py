"""Probe: every DAC unit group's bottom drain voltage and copy ratio against the line's diode, at every code."""

import sys
from concurrent.futures import ThreadPoolExecutor

from shovek import headroom, netlist, spice
from shovek.paths import CELL_DIR

WORKERS = 2
TIMEOUT_S = 1800


def measure(corner, path, ports, found, codes):
    """One corner's groups at every code, from one deck of operating points."""
    _, _, vdd = spice.corners()[corner]
    nets, devices = headroom.dac_nets(found), headroom.dac_devices(found)
    body = headroom.deck_body(ports, vdd, codes, nets, devices, gain=False)
    output = spice.run(spice.compose(f"vga DAC copy at {corner}", body, corner, [path], vdd), TIMEOUT_S)
    values = spice.figures(output, headroom.figure_names(codes, nets, devices, gain=False))
    points = headroom.operating_points(values, codes, nets, devices)
    return {code: headroom.dac_copy(found, *points[code]) for code in codes}


def main(argv=None):
    parser = headroom.probe_parser("drain voltage and copy ratio of the VGA's DAC unit groups", CELL_DIR / "vga.spice", WORKERS)
    parser.add_argument("--line", default=None, help="the DAC gate line (default: the net that gates most nfets)")
    arguments = headroom.probe_arguments(parser, argv)

    try:
        corners = arguments.corners or spice.corner_names()
        ports, devices = netlist.flatten(arguments.netlist, "vga")
        line = arguments.line or headroom.dac_line(devices)
        found = headroom.dac_groups(devices, ports, line)
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            jobs = {corner: pool.submit(measure, corner, arguments.netlist, ports, found, arguments.codes)
                    for corner in corners}
            tables = {corner: job.result() for corner, job in jobs.items()}

        print(f"DAC unit groups on {line}: the chains that it gates, by their drain, the first the line's diode\n")
        print("Drain voltage of the group (mV)\n")
        print(headroom.dac_table(tables, found, "drain", lambda value: f"{value * 1e3:.0f}"))
        print("\nLeast drain voltage of the group's bottom devices (mV)\n")
        print(headroom.dac_table(tables, found, "bottom", lambda value: f"{value * 1e3:.1f}"))
        print("\nCopy ratio: the group's current per unit (@m[id] of its bottom devices) over the diode's\n")
        print(headroom.dac_table(tables, found, "ratio", lambda value: f"{value:.4f}"))
        print()
        print(headroom.dac_summary(tables, found))
    except (OSError, spice.SpiceError, netlist.NetlistError, headroom.ProbeError) as error:
        print(f"vga DAC copy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
