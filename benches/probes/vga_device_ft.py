"""Probe: the greatest transition frequency gm/(2 pi Cgg) of the VGA's devices, per corner and code.

It prints the greatest over every device and over the devices of the four translinear cells, whose supply
pfets, references and outputs carry every local loop.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from shovek import headroom, netlist, spice
from shovek.paths import CELL_DIR

CODES = (0, 8, 15)
CELLS = ("XX.", "XY.", "XO1.", "XO2.")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}


def vector(device):
    return f"@m.x1.{device.name.lower()}.m{MODELS[device.kind]}"


def deck(corner, path, devices, codes):
    _, _, vdd = spice.corners()[corner]
    lines = []
    for code in codes:
        lines += [f"alter vg{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(4)] + ["op"]
        for index, device in enumerate(devices):
            lines += [f"let ft = {vector(device)}[gm] / (2 * pi * {vector(device)}[cgg])",
                      f'echo "ft_{code}_{index} = $&ft"']
        lines.append("destroy all")
    body = "\n".join([f"vdd vdd 0 {vdd:g}", "iref vdd iref 4n", *[f"vg{bit} g{bit} 0 0" for bit in range(4)],
                      "iin 0 in dc 0", f"vout out 0 {vdd / 2:g}", "x1 vdd 0 iref g0 g1 g2 g3 in out vga",
                      ".option noopiter", ".control", *lines, ".endc"])
    return spice.compose(f"vga device transition frequencies at {corner}", body, corner, [path])


def greatest(found, devices, codes, within=None):
    """(frequency, device name, code) of the greatest transition frequency, over the devices whose names start
    with one of within (every device by default); every figure must be there."""
    best = None
    for code in codes:
        for index, device in enumerate(devices):
            if within is not None and not device.name.startswith(within):
                continue
            value = found[f"ft_{code}_{index}"]
            if best is None or value > best[0]:
                best = (value, device.name, code)
    if best is None:
        raise ValueError("no device to read")
    return best


def main(argv=None):
    arguments = headroom.probe_parser(__doc__.splitlines()[0], CELL_DIR / "vga.spice", codes=False).parse_args(argv)
    try:
        _, devices = netlist.flatten(arguments.netlist, "vga")
        corners = arguments.corners or spice.corner_names()

        def one(corner):
            names = [f"ft_{code}_{index}" for code in CODES for index in range(len(devices))]
            return corner, spice.figures(spice.run(deck(corner, arguments.netlist, devices, CODES), timeout=900), names)

        print("| Corner | Greatest gm/(2 pi Cgg) (kHz) | Device | Code | In the translinear cells (kHz) | Device | Code |\n"
              "|---|---|---|---|---|---|---|")
        with ThreadPoolExecutor(arguments.workers) as pool:
            for corner, found in pool.map(one, corners):
                row = []
                for within in (None, CELLS):
                    value, name, code = greatest(found, devices, CODES, within)
                    if not math.isfinite(value):
                        raise spice.SpiceError(f"{name} at {corner} gave no transition frequency")
                    row += [f"{value / 1e3:.0f}", name, str(code)]
                print(f"| {corner} | {' | '.join(row)} |", flush=True)
    except (OSError, KeyError, ValueError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"vga device ft: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
