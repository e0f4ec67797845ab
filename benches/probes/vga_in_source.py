"""Probe: the thd bench at other input frequencies, and the ac bench's bandwidth with capacitance on in.

The thd deck is benches/thd.sp with its frequency and every time in it scaled together, so each period is
read on the same 500 points. The ac deck is benches/ac.sp with a capacitor and 1 GOhm from in to vss, as
the source and its wiring would add them.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shovek import headroom, spice
from shovek.paths import CELL_DIR, ROOT

THD_DECK = ROOT / "benches" / "thd.sp"
AC_DECK = ROOT / "benches" / "ac.sp"
FREQUENCIES = (1e3, 5e3, 10e3)
CAPACITANCES = (0, 1e-12, 2e-12, 3e-12)
CODES = range(16)


class ProbeError(RuntimeError):
    pass


def replaced(text, old, new, count):
    """text with old replaced by new, which must occur exactly count times."""
    found = text.count(old)
    if found != count:
        raise ProbeError(f"expected {count} of '{old}' in the bench, found {found}")
    return text.replace(old, new)


def thd_body(frequency, codes=CODES):
    """The thd bench's body at frequency, over codes, a range of consecutive codes."""
    scale = 1e3 / frequency
    text = THD_DECK.read_text().split("\n", 1)[1]
    text = replaced(text, "let code = 0\n", f"let code = {codes.start}\n", 1)
    text = replaced(text, "dowhile code < 16", f"dowhile code < {codes.stop}", 1)
    text = replaced(text, "sin(0 {peak} 1k)", f"sin(0 {{peak}} {frequency:g})", 1)
    text = replaced(text, "2 * pi * 1k *", f"2 * pi * {frequency:g} *", 3)
    text = replaced(text, "let settle = 0.5m", f"let settle = {0.5e-3 * scale:g}", 1)
    text = replaced(text, "let step = 2u", f"let step = {2e-6 * scale:g}", 1)
    text = replaced(text, "let most = 4u", f"let most = {4e-6 * scale:g}", 1)
    text = replaced(text, "let stop = settle + 1m", f"let stop = settle + {1e-3 * scale:g}", 1)
    return replaced(text, "floor(1m / step", f"floor({1e-3 * scale:g} / step", 1)


def ac_body(capacitance):
    text = AC_DECK.read_text().split("\n", 1)[1]
    source = "iin 0 in dc 0 ac 1\n"
    return replaced(text, source, source + f"cin in 0 {capacitance:g}\nrin in 0 1g\n", 1)


def thd_figures(corner, frequency, netlist, codes=CODES):
    deck = spice.compose(f"vga thd at {frequency:g} Hz at {corner}", thd_body(frequency, codes), corner, [netlist])
    names = [f"thd_pct_c{code}" for code in codes] + ["thd_pct", "thd_code"]
    return spice.figures(spice.run(deck, timeout=900), names)


def ac_figures(corner, capacitance, netlist):
    deck = spice.compose(f"vga ac with {capacitance:g} F on in at {corner}", ac_body(capacitance), corner, [netlist])
    return spice.figures(spice.run(deck, timeout=900), ["bw_khz", "gain_range_db"])


def main(argv=None):
    arguments = headroom.probe_parser(__doc__.splitlines()[0], CELL_DIR / "vga.spice", codes=False).parse_args(argv)
    try:
        if not Path(arguments.netlist).is_file():
            raise ProbeError(f"no netlist {arguments.netlist}")
        corners = arguments.corners or spice.corner_names()
        with ThreadPoolExecutor(arguments.workers) as pool:
            thd = {(corner, frequency): pool.submit(thd_figures, corner, frequency, arguments.netlist)
                   for corner in corners for frequency in FREQUENCIES}
            ac = {(corner, capacitance): pool.submit(ac_figures, corner, capacitance, arguments.netlist)
                  for corner in corners for capacitance in CAPACITANCES}

            print("THD (%) of the thd bench at each frequency: code 0, code 1, and the worst code\n")
            print("| Corner | " + " | ".join(f"{f / 1e3:g} kHz: code 0, code 1, worst (code)" for f in FREQUENCIES)
                  + " |\n|---" + "|---" * len(FREQUENCIES) + "|")
            for corner in corners:
                cells = []
                for frequency in FREQUENCIES:
                    found = thd[corner, frequency].result()
                    cells.append(f"{found['thd_pct_c0']:.2f}, {found['thd_pct_c1']:.2f}, "
                                 f"{found['thd_pct']:.2f} ({found['thd_code']:.0f})")
                print(f"| {corner} | " + " | ".join(cells) + " |", flush=True)

            print("\nBandwidth (kHz) at code 15 of the ac bench with capacitance and 1 GOhm added at in\n")
            print("| Corner | " + " | ".join(f"{c * 1e12:g} pF" for c in CAPACITANCES)
                  + " |\n|---" + "|---" * len(CAPACITANCES) + "|")
            for corner in corners:
                cells = [f"{ac[corner, c].result()['bw_khz']:.1f}" for c in CAPACITANCES]
                print(f"| {corner} | " + " | ".join(cells) + " |", flush=True)
    except (OSError, ValueError, ProbeError, spice.SpiceError) as error:
        print(f"vga_in_source: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
