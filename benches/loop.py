"""Loop bench of the VGA: phase margins of every feedback loop, and the THD with the Gx- line moved.

The margins come from Tian's probe across each loop's break, and a local loop is broken at the gates of
every supply pfet segment of its half at once. All ten probes sit in one deck, at zero injection, and the
control block switches each one's voltage and current injection on in turn with alter, so the kit's models
load once for every code and loop. The THD mode breaks the Gx- pins of the converters and output cells onto
a line offset from gxm by a DC source, and reads the output current's harmonics from the last periods of a
transient.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shovek.cells import CELLS
from shovek.loopgain import READINGS, LoopError, break_pin, insert_in_subckt, loop_gain, phase_margin, probe_lines
from shovek.netlist import NetlistError, read

CELL = "vga"
CODES = tuple(range(16))
IREF_NA = 4.0
# The sweep stops at 10 MHz, five times the greatest gm/(2 pi Cgg) of any device in the translinear cells
# (1.9 MHz, benches/probes/vga_device_ft.py), whose supply pfets, references and outputs carry every loop.
# Above it the loops have no gain left, while Tian's reading of the Y1 cell's loops through the switched
# supplies' capacitances rose as f and crossed |T| = 1 again near 60 MHz at ss_85.
SWEEP = (0.1, 1e7, 20)
MARGIN_FIGURES = ("pm_x_deg", "fu_x_khz", "pm_y_deg", "fu_y_khz", "pm_local_deg", "fu_local_khz")

THD_CORNER = "ff_85"
THD_CODES = (0, 15)
SHIFTS_MV = (-30, 0, 30)
THD_FREQ = 1e3
THD_PERIODS = 4
THD_STEADY_PERIODS = 2
THD_HARMONICS = 9
THD_SAMPLES = 1024
THD_STEADY_PCT = 0.05
GX_PINS = (("XX", 3), ("XY", 3), ("XO1", 3), ("XO2", 3))
GX_NET = "gxs"

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    subckt: str
    instance: str
    pin: int
    driver: str
    path: str
    # instances whose same pin sits on the driver too, such as the other supply pfet segments
    others: tuple = ()
    # a local loop's half, whose MOS capacitor is the one gate left on the driver
    half: str = ""

    @property
    def label(self):
        return f"{self.subckt} {f'XMS{self.half}' if self.half else self.instance}"

    @property
    def instances(self):
        return (self.instance, *self.others)

    def sources(self):
        return f"@v.{self.path}.v{self.name}[acmag]", f"@i.{self.path}.i{self.name}[acmag]"


LOCAL_CELLS = {"vga_x": "xdut.xx", "vga_y": "xdut.xy", "vga_y1": "xdut.xo1", "vga_y2": "xdut.xo2"}


def segments(name, size, half=None):
    """A supply's device names as the template writes them: name alone, or name_1 to name_N for a chain.

    The count may be given per half, as a table of the halves' counts.
    """
    count = size.get("count", 1)
    if isinstance(count, dict):
        if half not in count:
            raise BenchError(f"{name} gives segment counts for halves {', '.join(sorted(count))}, not {half}")
        count = count[half]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchError(f"{name} has a segment count of {count!r}; a whole number of at least 1 is expected")
    return (name,) if count == 1 else tuple(f"{name}_{k}" for k in range(1, count + 1))


def supplies(subckt, half, sizes=None):
    """Every supply pfet segment of a half: its own, those switched in at code 0 (the x cell) and those
    switched in with a gain bit (Y1). The code-0 supplies are drawn with the half's own supply sizes."""
    cell = (sizes or CELLS[CELL])[subckt[4:]]
    names = segments(f"XMS{half}", cell["supply"], half)
    for i in range(cell.get("boost_supply", 0)):
        names += segments(f"XMS{half}_{i}", cell["supply"], half)
    for entry in cell.get("bit_supply", ()):
        if half in entry.get("halves", "ab"):
            names += segments(f"XMS{half}g{entry['bit']}", entry, half)
    return names


def local_loops(sizes=None, cells=LOCAL_CELLS):
    loops = []
    for subckt, path in cells.items():
        for half in "ab":
            first, *others = supplies(subckt, half, sizes)
            loops.append(Loop(f"l{subckt[4:]}{half}", subckt, first, 1, f"d{half}", path, tuple(others), half))
    return loops


LOOPS = [Loop("px", CELL, "XX", 2, "in", "xdut"), Loop("py", CELL, "XY", 2, "ny", "xdut")] + local_loops()
LOCAL_LOOPS = [loop for loop in LOOPS if loop.half]


# deck text

def bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"there is no gain code {code}")
    return [(code >> bit) & 1 for bit in range(4)]


def bias_lines(input_line="Iin 0 in DC 0"):
    """The pins of the VGA fed as in the specification's benches: vdd, iref, the bits, in and out."""
    return [
        "Vdd vdd 0 DC {vdd}",
        f"Iref vdd iref DC {IREF_NA:g}n",
        *[f"Vg{bit} g{bit} 0 DC 0" for bit in range(4)],
        input_line,
        "Vout out 0 DC {vdd/2}",
        f"Xdut vdd 0 iref g0 g1 g2 g3 in out {CELL}",
    ]


def code_lines(code, vdd):
    return [f"alter vg{bit} dc = {vdd * on:g}" for bit, on in enumerate(bits(code))]


def broken_netlist(netlist, loops=LOOPS):
    """The netlist with every instance of each loop moved at its pin onto the loop's load net."""
    for loop in loops:
        for instance in loop.instances:
            netlist = break_pin(netlist, loop.subckt, instance, loop.pin, f"{loop.name}_load")
    return netlist


def unbroken_gates(netlist, loop):
    """The devices of a local loop's cell whose gate is still on the driver, other than the half's MOS
    capacitor with drain, source and bulk on vdd."""
    try:
        cell = read("netlist", loop.subckt, text=netlist)
    except NetlistError as error:
        raise BenchError(f"cannot check the break of {loop.name} in {loop.subckt}: {error}") from None
    driver = loop.driver.lower()
    if not any(driver in (device.drain, device.source) for device in cell.devices):
        raise BenchError(f"no device of {loop.subckt} has its drain or source on {loop.driver}, "
                         f"the driver of {loop.name}")

    def capacitor(device):
        return device.name.lower() == f"xmc{loop.half}" and device.drain == device.source == device.bulk == "vdd"

    return [device.name for device in cell.devices if device.gate == driver and not capacitor(device)]


def check_breaks(netlist, loops=LOOPS):
    """Fail unless every local loop of a broken netlist has cut each gate path from its driver."""
    faults = [f"{loop.label} ({loop.name}) keeps {', '.join(names)} on {loop.driver}"
              for loop in loops if loop.half and (names := unbroken_gates(netlist, loop))]
    if faults:
        raise BenchError("a local loop is not fully broken, so its margin would be wrong: " + "; ".join(faults))


def probed_netlist(netlist, loops=LOOPS):
    """The netlist with every loop broken and a probe across each break, all at zero injection."""
    netlist = broken_netlist(netlist, loops)
    check_breaks(netlist, loops)
    for loop in loops:
        netlist = insert_in_subckt(netlist, loop.subckt, probe_lines(loop.driver, f"{loop.name}_load", loop.name))
    return netlist


def margin_control(folder, vdd, codes=CODES, loops=LOOPS, sweep=SWEEP):
    """The control lines that write the four probe readings of each loop at each code, one file apiece."""
    start, stop, points = sweep
    analysis = f"ac dec {points} {start:g} {stop:g}"
    lines = ["save " + " ".join(f"v({loop.name}_vx) v({loop.name}_ix)" for loop in loops)]

    # probe_lines leaves every voltage injection on
    lines += [f"alter {source} = 0" for loop in loops for source in loop.sources()]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += code_lines(code, vdd)
        for loop in loops:
            voltage, current = loop.sources()
            name = loop.name
            lines += [f"alter {voltage} = 1", analysis, "set vrun = $curplot", f"alter {voltage} = 0",
                      f"alter {current} = 1", analysis, f"alter {current} = 0",
                      f"let {name}_vrun_v = {{$vrun}}.v({name}_vx)",
                      f"let {name}_vrun_i = {{$vrun}}.v({name}_ix)",
                      f"let {name}_irun_v = v({name}_vx)",
                      f"let {name}_irun_i = v({name}_ix)",
                      f"wrdata {reading_file(folder, code, loop)} "
                      + " ".join(f"{name}_{reading}" for reading in READINGS),
                      "destroy all"]
    return lines


def margin_deck(header, netlist, folder, vdd, codes=CODES, loops=LOOPS):
    # Every ac analysis solves its own operating point, and in the sign-off command's compatibility mode
    # the first Newton attempt fails at each one, so noopiter goes to gmin stepping at once. It took a
    # third off the bench at tt_85 and left every printed margin the same.
    return "\n".join([f"* VGA loop gains at codes {', '.join(map(str, codes))}",
                      f".include {header}", ".option noopiter", f".include {netlist}", *bias_lines(),
                      ".control", *margin_control(folder, vdd, codes, loops), ".endc", ".end"]) + "\n"


def reading_file(folder, code, loop):
    return Path(folder).resolve() / f"loop_code{code}_{loop.name}.txt"


# margins

def margins(folder, codes=CODES, loops=LOOPS):
    """{code: {loop name: (margin in degrees, unity-gain frequency in Hz, |T| at the sweep's start)}} from
    the deck's files, and the reason for each loop that gave no margin."""
    found, failures = {}, []
    for code in codes:
        found[code] = {}
        for loop in loops:
            try:
                found[code][loop.name] = phase_margin(*loop_gain(reading_file(folder, code, loop), loop.name))
            except LoopError as error:
                failures.append(f"code {code}, {loop.label} ({loop.name}): {error}")
    return found, failures


def least(results):
    """The name of the loop with the least margin among {name: (margin, ...)}; ties keep the first."""
    if not results:
        raise BenchError("no local loop to pick from")
    return min(results, key=lambda name: results[name][0])


def margin_report(found):
    """The bench's printed lines: per code two comment lines, then the figures of the loops that gave one.

    The local figure is the least of the eight local loops, so it is left out at a code where any of
    them gave no margin.
    """
    labels = {loop.name: loop.label for loop in LOOPS}
    local_names = [loop.name for loop in LOCAL_LOOPS]
    lines = []
    for code, results in found.items():
        local = {name: results[name] for name in local_names if name in results}
        if len(local) == len(local_names):
            worst = least(local)
            lines.append(f"# code {code}: least local margin in {labels[worst]} ({worst})")
        else:
            worst = None
            lines.append(f"# code {code}: no local figure, since "
                         + ", ".join(name for name in local_names if name not in local) + " gave no margin")
        lines.append(f"# code {code}: margin in degrees (|T| at {SWEEP[0]:g} Hz): "
                     + ", ".join(f"{name} {margin:.1f} ({low:.3g})" for name, (margin, _, low) in results.items()))
        for figure, name in (("x", "px"), ("y", "py"), ("local", worst)):
            if name in results:
                margin, unity, _ = results[name]
                lines += [f"pm_{figure}_deg = {margin:.2f}", f"fu_{figure}_khz = {unity / 1e3:.4g}"]
    return lines


def parse_figures(text, expected, count=1):
    """{name: [values]} of the 'name = number' lines, each expected name printed count times.

    Comment lines start with '#'; any other line with '=' must be a figure with a finite number.
    """
    values = {}
    for line in text.splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        match = FIGURE.match(line.strip())
        number = float(match.group(2)) if match and NUMBER.fullmatch(match.group(2)) else np.nan
        if not np.isfinite(number):
            raise BenchError(f"garbled figure line: {line.strip()}")
        values.setdefault(match.group(1), []).append(number)
    missing = [name for name in expected if len(values.get(name, [])) != count]
    if missing:
        raise BenchError(f"figures not printed {count} times: "
                         + ", ".join(f"{name} ({len(values.get(name, []))})" for name in missing))
    return values


# THD with Gx- moved

def shifted_netlist(netlist):
    """The netlist with the Gx- pins of both converters and both output cells on gxs, offset from gxm."""
    for instance, pin in GX_PINS:
        netlist = break_pin(netlist, CELL, instance, pin, GX_NET)
    return insert_in_subckt(netlist, CELL, [f"Vgxs {GX_NET} gxm DC 0"])


def input_peak_na(code, sizes=None):
    """The THD level 2 IB2, with IB2 raised at code 0 by the units that the sizes add there."""
    sizes = CELLS["vga"] if sizes is None else sizes
    units = sizes["ib2_units"] + (sizes["code0_ib2_units"] if code == 0 else 0)
    return 2 * units * sizes["h_na"]


def thd_deck(header, netlist, folder, vdd, codes=THD_CODES, shifts_mv=SHIFTS_MV):
    period = 1 / THD_FREQ
    step = period / 500
    control = [".control", "save i(vout) v(in)", "set wr_singlescale"]
    for code in codes:
        control += code_lines(code, vdd)
        control.append(f"alter @iin[sin] = [ 0 {input_peak_na(code):g}n {THD_FREQ:g} ]")
        for shift in shifts_mv:
            control += [f"alter @v.xdut.vgxs[dc] = {shift * 1e-3:g}",
                        f"tran {step:g} {THD_PERIODS * period:g} 0 {step:g}",
                        f"wrdata {thd_file(folder, code, shift)} i(vout)", "destroy all"]
    control.append(".endc")
    return "\n".join([f"* VGA THD with Gx- moved, codes {', '.join(map(str, codes))}",
                      f".include {header}", f".include {netlist}",
                      *bias_lines("Iin 0 in DC 0 SIN(0 1n 1k)"), *control, ".end"]) + "\n"


def thd_file(folder, code, shift_mv):
    return Path(folder).resolve() / f"thd_code{code}_shift{shift_mv:+d}mv.txt"


def read_waveform(path):
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().strip().splitlines()]
    except FileNotFoundError:
        raise BenchError(f"no waveform file {path}") from None
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise BenchError(f"{path} is garbled: two columns of time and current are expected")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path} is garbled: a field is not a number") from None
    return table[:, 0], table[:, 1]


def thd_pct(time, value, freq, periods, end=None, harmonics=THD_HARMONICS, samples=THD_SAMPLES):
    """THD in percent over whole periods up to end (the last sample by default), from harmonics 2 to harmonics.

    The waveform is resampled evenly by linear interpolation, which at 500 steps a period or more moves
    the harmonics by far less than the figure's last digit.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("the waveform needs one-dimensional time and value of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise BenchError("the waveform has a value that is not finite, or its time does not rise")
    end = time[-1] if end is None else end
    span = periods / freq
    if end > time[-1] or end - span < time[0] - 1e-12 * span:
        raise BenchError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not hold "
                         f"{periods} periods up to {end:.4g} s")
    if harmonics >= samples // 2:
        raise BenchError(f"{samples} samples a period cannot resolve {harmonics} harmonics")

    count = samples * periods
    grid = end - span + np.arange(count) * (span / count)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / count
    lines = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if lines[0] == 0:
        raise BenchError("the waveform has no fundamental")
    return 100 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]


def steady_thd_pct(time, value):
    """THD of the last THD_STEADY_PERIODS periods, once the period before them agrees."""
    last = thd_pct(time, value, THD_FREQ, THD_STEADY_PERIODS)
    earlier = thd_pct(time, value, THD_FREQ, 1, end=time[-1] - THD_STEADY_PERIODS / THD_FREQ)
    if abs(earlier - last) > THD_STEADY_PCT:
        raise BenchError(f"the output is not steady: THD {earlier:.3f}% in the period before the last "
                         f"{THD_STEADY_PERIODS}, {last:.3f}% in them")
    return last


# running

def run_ngspice(deck, folder, stem):
    """Run a deck in folder; its log stays there. A run that reports an error fails the bench."""
    deck_path = Path(folder) / f"{stem}.sp"
    log_path = Path(folder) / f"{stem}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b|.*simulation\(s\) aborted|.*timestep too small|.*no such vector"
                          r"|.*is not available", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck_path}: " + ("; ".join(errors[:3]) or f"exit {done.returncode}"))
    return text


def environment():
    """The header, the netlist text, the working folder, the supply and the corner that signoff gives."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError(f"${error.args[0]} is not set; run the bench through signoff") from None
    return header, netlist, folder, vdd, corner


def run_margins():
    header, netlist, folder, vdd, _ = environment()
    cells = folder / "loop_cells.spice"
    cells.write_text(probed_netlist(netlist))
    for old in folder.glob("loop_code*.txt"):
        old.unlink()
    run_ngspice(margin_deck(header, cells, folder, vdd), folder, "loop")
    found, failures = margins(folder)
    lines = margin_report(found)
    if not failures:
        parse_figures("\n".join(lines), MARGIN_FIGURES, len(CODES))
    return lines, failures


def run_thd():
    header, netlist, folder, vdd, corner = environment()
    if corner != THD_CORNER:
        raise BenchError(f"the Gx- shift bench runs at {THD_CORNER} only, not at {corner}")
    cells = folder / "gxshift_cells.spice"
    cells.write_text(shifted_netlist(netlist))
    for old in folder.glob("thd_code*.txt"):
        old.unlink()
    run_ngspice(thd_deck(header, cells, folder, vdd), folder, "gxshift")
    lines = []
    for code in THD_CODES:
        for shift in SHIFTS_MV:
            value = steady_thd_pct(*read_waveform(thd_file(folder, code, shift)))
            lines += [f"# code {code}, Gx- moved by {shift:+d} mV", f"thd_shift_pct = {value:.4f}"]
    parse_figures("\n".join(lines), ["thd_shift_pct"], len(THD_CODES) * len(SHIFTS_MV))
    return lines, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", nargs="?", choices=("margins", "thd"), default="margins")
    mode = parser.parse_args(argv).mode
    try:
        lines, failures = run_thd() if mode == "thd" else run_margins()
    except (BenchError, LoopError) as error:
        lines, failures = [], [str(error)]
    usage = os.times()
    lines.append(f"# CPU time {usage.user + usage.system + usage.children_user + usage.children_system:.0f} s")
    print("\n".join(lines), flush=True)

    # A loop that gave no margin voids the run, whatever the others gave.
    if failures:
        print("loop bench failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
