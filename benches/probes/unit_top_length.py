"""Probe: the VGA's unity-gain sigma over mismatch with the nfet unit's short top device at 0.5 um and at 2 um."""

import argparse
import concurrent.futures
import copy
import shutil
import sys
import tempfile
from pathlib import Path

from shovek import render, spice
from shovek.mismatch import spread
from shovek.cells import CELLS

CORNER = "ss_m20"
SAMPLES = 40
TOP_LENGTHS = (0.5, 2)
UNITY_CODE = 4
TIMEOUT_S = 1800


def netlist(top_length, folder):
    sizes = copy.deepcopy(CELLS["vga"])
    for unit in ("nunit", "small"):
        sizes[unit]["l_top"] = top_length
    path = Path(folder) / f"vga_top_{top_length:g}.spice"
    path.write_text(render.render("vga", sizes))
    return path


def deck(path, samples=SAMPLES, corner=CORNER):
    """The unity bench's circuit, each seed's mismatch drawn after a reset, then an AC point at 100 Hz."""
    process, temp, vdd = spice.corners()[corner]
    bits = [f"vg{bit} g{bit} 0 {vdd * (UNITY_CODE >> bit & 1):g}" for bit in range(4)]
    return "\n".join([
        f"* vga unity gain, {samples} fixed seeds at {corner}",
        f".lib {spice.kit_library()} {process}_mm", f".temp {temp:g}", f".param vdd={vdd:g}",
        f".include {path}",
        f"vdd vdd 0 {vdd:g}", "iref vdd iref 4n", *bits, "iin 0 in dc 0 ac 1", f"vout out 0 {vdd / 2:g}",
        "x1 vdd 0 iref g0 g1 g2 g3 in out vga",
        ".control", "let run = 0", f"dowhile run < {samples}", "let seed = run + 1", "setseed $&seed", "reset",
        "ac lin 1 100 100", "let gain = -20 * log10(1 / real(vout#branch))", 'echo "gain_$&run = $&gain"',
        "destroy all", "let run = run + 1", "end", ".endc", ".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="unity-gain sigma against the nfet unit's top length")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("a sigma needs at least 2 samples")

    folder = Path(tempfile.mkdtemp(prefix="unit_top_"))
    try:
        paths = {length: netlist(length, folder) for length in TOP_LENGTHS}
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {length: pool.submit(spice.run, deck(path, arguments.samples), TIMEOUT_S)
                    for length, path in paths.items()}
            outputs = {length: job.result() for length, job in jobs.items()}
        names = [f"gain_{k}" for k in range(arguments.samples)]
        print(f"unity gain at code {UNITY_CODE}, {CORNER}, {arguments.samples} samples\n")
        print("| Top device (um) | Mean (dB) | Sigma (dB) |\n|---|---|---|")
        for length, output in outputs.items():
            values = spice.figures(output, names)
            mean, sigma = spread([values[name] for name in names])
            print(f"| {length:g} | {mean:+.3f} | {sigma:.3f} |")
    except (OSError, spice.SpiceError) as error:
        print(f"unit top length: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
