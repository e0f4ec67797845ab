"""Translinear bench of the VGA: the quads at their real current densities at codes 0, 4 and 15.

Each half of each output cell closes a loop with the same half of the x converter. The bench takes those
kit devices at the sizes of CELLS["vga"], holds every reference at its sink current with an ideal local
loop, holds every drain at the level of the VGA netlist's own operating point, and closes the x converter
with an ideal loop that forces Ia - Ib to the input current. The gain is the small-signal ratio of the
combined output to that current, against the law (2c + 1)/9.
"""

import argparse
import copy
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from shovek import render, spice
from shovek.cells import CELLS

CODES = (0, 4, 15)
UNITY_CODE = 4
LOW_CODE = 0
HIGH_CODE = 15
UNITY_LIMIT_DB = 0.2
RANGE_LIMIT_DB = 25.0
OUT_V = 0.5
WORKERS = 3
DEVICE = "sky130_fd_pr__pfet_01v8_lvt"

# Corners where a hold misses and the miss is listed, with the reason that the report prints
LISTED_MISSES = {
    "ff_85": "listed miss: unity code at +0.431 dB (range 27.09 dB); at the netlist's drain levels the Y2 "
             "references sit 13 mV below their sources at code 15, and the y1b quad reads +1.35 dB at code 4",
}

CELL_NAMES = ("x", "y1", "y2")
HALVES = ("a", "b")
QUADS = tuple(cell + half for cell in ("y1", "y2") for half in HALVES)

# netlist nodes whose operating-point levels the bench holds, with the source nodes as starting guesses
LEVEL_NODES = ("gxm", "in", "xf", "pp", "xda", "xdb", "y1da", "y1db", "y2da", "y2db")
SOURCE_NODES = {"x": "xx", "y1": "xo1", "y2": "xo2"}

# drain of each device of a half: the reference's own node, and where the netlist sends the output
REFERENCE_DRAIN = {(cell, half): f"{cell}d{half}" for cell in CELL_NAMES for half in HALVES}
OUTPUT_DRAIN = {("x", "a"): "xf", ("x", "b"): "in", ("y1", "a"): "out", ("y1", "b"): "pp",
                ("y2", "a"): "pp", ("y2", "b"): "out"}


class TranslinearError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Currents:
    """The sink currents of one case: IB2 on each x reference, Y1 and Y2 of the y converter."""
    ib2_na: float
    y1_na: float
    y2_na: float

    def sink_na(self, cell):
        return {"x": self.ib2_na, "y1": self.y1_na / 2, "y2": self.y2_na / 2}[cell]

    def ideal_gain(self):
        return (self.y1_na - self.y2_na) / self.ib2_na


def ideal_gain(code):
    return (2 * code + 1) / 9


def code_currents(code, sizes):
    """IB2, Y1 and Y2 at a code, from the DAC's units and the y converter's law.

    The y converter's outputs are its output devices over its references times IBY at balance, so
    Y1 Y2 is the square of that.
    """
    h = sizes["h_na"]
    low = code == LOW_CODE
    ib2 = (sizes["ib2_units"] + (sizes["code0_ib2_units"] if low else 0)) * h
    y_units = 1 + sum(units for bit, units in enumerate(sizes["bits"]) if code >> bit & 1)
    y_units += sizes["code0_y_units"] if low else 0
    iy = y_units * h
    balance = sizes["y"]["output"] / sizes["y"]["reference"] * sizes["iby_units"] * h
    y1 = iy / 2 + math.sqrt(iy ** 2 / 4 + balance ** 2)
    return Currents(ib2, y1, y1 - iy)


def label(code):
    return f"c{code}"


# operating point of the netlist

def operating_deck(sizes, codes):
    iref_na = sizes["iref_units"] * sizes["h_na"]
    lines = [render.render("vga", sizes), "* the VGA at each code, no input, out held", "Vdd vdd 0 {vdd}"]
    for code in codes:
        tag = label(code)
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4))
        lines += [f"Iref_{tag} vdd iref_{tag} {iref_na:.6g}n",
                  f"Vout_{tag} out_{tag} 0 {OUT_V}",
                  f"X{tag} vdd 0 iref_{tag} {bits} in_{tag} out_{tag} vga"]

    lines += [".options reltol=1e-6 abstol=1e-16", ".control", "op"]
    for code in codes:
        tag = label(code)
        for node in LEVEL_NODES:
            net = f"{node}_{tag}" if node == "in" else f"x{tag}.{node}"
            lines.append(f"let {tag}_{node} = v({net})")
            lines.append(f"print {tag}_{node}")
        for cell, instance in SOURCE_NODES.items():
            for half in HALVES:
                lines.append(f"let {tag}_{cell}s{half} = v(x{tag}.{instance}.s{half})")
                lines.append(f"print {tag}_{cell}s{half}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_names(code):
    tag = label(code)
    names = [f"{tag}_{node}" for node in LEVEL_NODES]
    return names + [f"{tag}_{cell}s{half}" for cell in CELL_NAMES for half in HALVES]


def read_levels(output, codes):
    values = spice.figures(output, [name for code in codes for name in level_names(code)])
    levels = {}
    for code in codes:
        tag = label(code)
        levels[tag] = {name[len(tag) + 1:]: values[name] for name in level_names(code)}
        levels[tag]["out"] = OUT_V
    return levels


def operating_levels(corner_name, sizes, codes=CODES):
    """Node levels of the VGA netlist at each code: label to node to volts."""
    deck = spice.compose(f"vga operating point for the translinear bench at {corner_name}",
                         operating_deck(sizes, codes), corner_name)
    return read_levels(spice.run(deck), codes)


# bench deck

def device(name, drain, gate, source, unit, count):
    return (f"X{name} {drain} {gate} {source} vdd {DEVICE} w={unit['w']} l={unit['l']} "
            f"m={unit['fingers'] * count}")


def case_lines(tag, sizes, currents, levels):
    lines = [f"* case {tag}: IB2 = {currents.ib2_na:.5g} nA, Y1 = {currents.y1_na:.5g} nA, "
             f"Y2 = {currents.y2_na:.5g} nA",
             f"Vgxm_{tag} gxm_{tag} 0 {levels['gxm']}"]

    for cell in CELL_NAMES:
        unit = sizes[cell]["unit"]
        for half in HALVES:
            part = f"{cell}{half}_{tag}"
            gates = (f"gp_{tag}", f"gxm_{tag}") if half == "a" else (f"gxm_{tag}", f"gp_{tag}")
            lines += [
                f"* {cell} half {half}",
                device(f"R{part}", f"d{part}", gates[0], f"s{part}", unit, sizes[cell]["reference"]),
                device(f"O{part}", f"o{part}", gates[1], f"s{part}", unit, sizes[cell]["output"]),
                f"Vd{part} d{part} 0 {levels[REFERENCE_DRAIN[cell, half]]}",
                f"Vo{part} o{part} 0 {levels[OUTPUT_DRAIN[cell, half]]}",
                # ideal local loop: the source follows a node that balances the reference and its sink
                f"Isink{part} c{part} 0 {currents.sink_na(cell):.9g}n",
                f"F{part} 0 c{part} Vd{part} 1",
                f"E{part} s{part} 0 c{part} 0 1",
            ]

    # ideal x loop: Gx+ follows a node where Ia - Ib balances the input
    lines += ["* x loop",
              f"Fa_{tag} 0 xc_{tag} Voxa_{tag} 1",
              f"Fb_{tag} xc_{tag} 0 Voxb_{tag} 1",
              f"Iin_{tag} xc_{tag} 0 dc 0 ac 1",
              f"Egp_{tag} gp_{tag} 0 xc_{tag} 0 1"]
    return lines


def nodesets(tag, levels):
    guesses = [f"v(xc_{tag})={levels['in']}"]
    for cell in CELL_NAMES:
        for half in HALVES:
            if f"{cell}s{half}" in levels:
                guesses.append(f"v(c{cell}{half}_{tag})={levels[f'{cell}s{half}']}")
    return ".nodeset " + " ".join(guesses)


def bench_deck(sizes, cases, levels):
    """The bench body: cases maps a label to its Currents, levels a label to its node levels."""
    lines = ["Vdd vdd 0 {vdd}"]
    for tag, currents in cases.items():
        lines += case_lines(tag, sizes, currents, levels[tag])
        lines.append(nodesets(tag, levels[tag]))

    lines += [".options reltol=1e-7 abstol=1e-18 vntol=1e-10", ".control", "op"]
    for tag in cases:
        for cell in CELL_NAMES:
            for half in HALVES:
                part = f"{cell}{half}_{tag}"
                lines.append(f"let vsd_{part} = v(s{part}) - v(d{part})")
                lines.append(f"print vsd_{part}")

    # the ac run is at a low enough frequency for the device capacitances to drop out
    lines.append("ac lin 1 1m 1m")
    for tag in cases:
        for quad in QUADS:
            lines.append(f"let quad_{quad}_{tag} = real(i(vo{quad}_{tag}))")
            lines.append(f"print quad_{quad}_{tag}")
        lines.append(f"let gain_{tag} = quad_y1a_{tag} - quad_y1b_{tag} - quad_y2a_{tag} + quad_y2b_{tag}")
        lines.append(f"print gain_{tag}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_names(tag):
    names = [f"vsd_{cell}{half}_{tag}" for cell in CELL_NAMES for half in HALVES]
    return names + [f"quad_{quad}_{tag}" for quad in QUADS] + [f"gain_{tag}"]


def read_bench(output, cases):
    """Per case: the gain, each quad's error in dB against its own ideal share, and the references' VSD."""
    values = spice.figures(output, [name for tag in cases for name in bench_names(tag)])
    results = {}
    for tag, currents in cases.items():
        quads = {}
        for quad in QUADS:
            cell, half = quad[:-1], quad[-1]
            share = (currents.y1_na if cell == "y1" else currents.y2_na) / (2 * currents.ib2_na)
            measured = values[f"quad_{quad}_{tag}"] * (1 if half == "a" else -1)
            quads[quad] = ratio_db(measured, share, f"quad {quad} of case {tag}")
        results[tag] = {
            "gain": values[f"gain_{tag}"],
            "quads_db": quads,
            "vsd": {f"{cell}{half}": values[f"vsd_{cell}{half}_{tag}"] for cell in CELL_NAMES for half in HALVES},
        }
    return results


def simulate(corner_name, sizes, cases, levels):
    deck = spice.compose(f"translinear bench of the vga quads at {corner_name}",
                         bench_deck(sizes, cases, levels), corner_name)
    return read_bench(spice.run(deck), cases)


# figures and holds

def ratio_db(value, reference, what):
    if not value > 0 or not reference > 0:
        raise TranslinearError(f"{what}: {value:.6g} against {reference:.6g} has no ratio in dB")
    return 20 * math.log10(value / reference)


@dataclasses.dataclass
class Result:
    corner: str
    gains: dict
    unity_error_db: float
    range_db: float
    quads_db: dict
    least_vsd: tuple


def summarize(corner_name, results):
    gains = {code: results[label(code)]["gain"] for code in CODES}
    unity = ratio_db(gains[UNITY_CODE], ideal_gain(UNITY_CODE), f"{corner_name} gain at code {UNITY_CODE}")
    low = ratio_db(gains[LOW_CODE], 1.0, f"{corner_name} gain at code {LOW_CODE}")
    high = ratio_db(gains[HIGH_CODE], 1.0, f"{corner_name} gain at code {HIGH_CODE}")
    quads = {code: results[label(code)]["quads_db"] for code in CODES}
    least = min(((value, f"{part} at code {code}") for code in CODES
                 for part, value in results[label(code)]["vsd"].items()))
    return Result(corner_name, gains, unity, high - low, quads, least)


def misses(unity_error_db, range_db):
    found = []
    if not abs(unity_error_db) <= UNITY_LIMIT_DB:
        found.append(f"unity code off by {unity_error_db:+.3f} dB, beyond {UNITY_LIMIT_DB} dB")
    if not range_db > RANGE_LIMIT_DB:
        found.append(f"code {HIGH_CODE} over code {LOW_CODE} is {range_db:.3f} dB, not above {RANGE_LIMIT_DB} dB")
    return found


def worst(results):
    """The corner of the largest unity error and the corner of the least range."""
    if not results:
        raise TranslinearError("no corner to judge")
    unity = max(results, key=lambda result: abs(result.unity_error_db))
    span = min(results, key=lambda result: result.range_db)
    return unity.corner, span.corner


def measure(corner_name, sizes=None):
    sizes = copy.deepcopy(CELLS["vga"] if sizes is None else sizes)
    levels = operating_levels(corner_name, sizes)
    cases = {label(code): code_currents(code, sizes) for code in CODES}
    return summarize(corner_name, simulate(corner_name, sizes, cases, levels))


# report

def table(results):
    ideal = ", ".join(f"code {code} {20 * math.log10(ideal_gain(code)):.2f} dB" for code in CODES)
    lines = [f"translinear bench (shovek.translinear), ideal gain {ideal}",
             "| Corner | Code 0 (dB) | Code 4 (dB) | Code 15 (dB) | Unity error (dB) | Code 15 over 0 (dB) "
             "| Least reference VSD (mV) | Holds |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        gains = " | ".join(f"{20 * math.log10(result.gains[code]):.3f}" for code in CODES)
        found = misses(result.unity_error_db, result.range_db)
        value, where = result.least_vsd
        lines.append(f"| {result.corner} | {gains} | {result.unity_error_db:+.3f} | {result.range_db:.2f} "
                     f"| {1e3 * value:.0f} ({where}) | {'; '.join(found) or 'pass'} |")

    lines += ["", "quad errors against each quad's ideal share (dB)",
              "| Corner | Code | " + " | ".join(QUADS) + " |", "|---|---|" + "---|" * len(QUADS)]
    for result in results:
        for code in CODES:
            row = " | ".join(f"{result.quads_db[code][quad]:+.3f}" for quad in QUADS)
            lines.append(f"| {result.corner} | {code} | {row} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shovek.translinear",
                                     description="translinear bench of the VGA quads")
    parser.add_argument("--corner", action="append", help="a corner name (default: every corner of the specification)")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or spice.corner_names()

    def work(corner_name):
        try:
            result = measure(corner_name), None
        except (spice.SpiceError, TranslinearError) as error:
            result = None, f"{corner_name}: {error}"
        print(f"translinear: {corner_name} {'failed' if result[1] else 'measured'}", file=sys.stderr, flush=True)
        return result

    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(work, corners))

    results = [result for result, _ in outcomes if result]
    failures = [error for _, error in outcomes if error]
    if results:
        print(table(results))
        unity, span = worst(results)
        print(f"\nworst unity error at {unity}, least range at {span}")
    for error in failures:
        print(f"failed: {error}", file=sys.stderr)
    missed = [result.corner for result in results if misses(result.unity_error_db, result.range_db)]
    for corner in missed:
        if corner in LISTED_MISSES:
            print(f"{corner}: {LISTED_MISSES[corner]}")
    if missed:
        unlisted = [corner for corner in missed if corner not in LISTED_MISSES]
        print(f"holds missed at {', '.join(missed)}" + (f", not listed at {', '.join(unlisted)}" if unlisted else ""),
              file=sys.stderr)
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
