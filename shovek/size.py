"""Sizing of weak-inversion devices from the fitted EKV tables, and the sizing tables of a cell.

A device's finger width follows from its drawn L, its current and its inversion coefficient through
IS = IS0(W, L) fingers W / L, where IS0 moves with the finger width, and the gate area for a mismatch target
from the kit's threshold sigma of one device. For a cell, every device's IC and gm/ID come from the fitted
IS at its own finger width, fingers and L and its simulated current, and every node is sorted into signal
and bias by how far it moves with a small step of the cell's signal port.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from shovek import ekv, fit, netlist, optable, spice
from shovek.netlist import MODELS, NetlistError

EPSILON_0 = 8.8541878128e-12
MINIMUM_WIDTH = {"nfet": 0.42, "pfet": 0.42}
MINIMUM_LENGTH = {"nfet": 0.15, "pfet": 0.35}
MISMATCH_FILE = "models_global.spice"
MODEL_FILE = "models_fet.spice"

# Cell tables
DEVICE_CORNERS = ("ss_m20", "ff_85")
SIGNAL_CORNER = "tt_m20"
BIAS_CORNER = "ss_m20"
FLAG_CORNER = "ff_85"
SIGNAL_THRESHOLD = 0.1e-3
# A finger this far past the widest or narrowest fitted width takes the edge's parameters.
EDGE_TOLERANCE = 0.05

# Width solver
SAMPLES_PER_SPAN = 8
BISECTIONS = 80


class SizingError(ValueError):
    pass


class UsageError(SizingError):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    device: str
    corner: str
    current: float
    w: float
    l: float
    fingers: int
    ic: float
    gm_over_id: float
    gate_voltage: float
    params: ekv.Params

    @property
    def total_w(self):
        return self.fingers * self.w


def load_table(corner, folder=ekv.FIT_DIR):
    """The fitted table of a corner of the specification, at the corner's own temperature."""
    _, temp = spice.corner(corner)
    table = ekv.load(corner, folder)
    if not math.isclose(table.temp, temp):
        raise SizingError(f"the {corner} table was fitted at {table.temp:g} C, the corner is at {temp:g} C")
    return table


def check_device(device):
    if device not in MODELS:
        raise SizingError(f"unknown device '{device}'; the sizer knows {' and '.join(MODELS)}")


def check_length(device, l):
    check_device(device)
    if l < MINIMUM_LENGTH[device]:
        raise SizingError(f"L = {l:g} um is under the kit minimum of {MINIMUM_LENGTH[device]:g} um for the {device}")


def width_range(table, device):
    """The finger widths the sizer may pick: the fitted widths at or above the kit minimum."""
    widths = table.widths(device)
    low, high = max(widths[0], MINIMUM_WIDTH[device]), widths[-1]
    if len(widths) < 2 or high <= low:
        raise SizingError(f"the {table.corner} table needs the {device} at two widths from the kit minimum of "
                          f"{MINIMUM_WIDTH[device]:g} um up; it has {', '.join(f'{w:g}' for w in widths)} um")
    return low, high


def sample_widths(table, device):
    """Finger widths spread in log W over the allowed range, every fitted width among them."""
    low, high = width_range(table, device)
    edges = [low] + [w for w in table.widths(device) if low < w < high] + [high]
    points = [low]
    for lower, upper in zip(edges, edges[1:]):
        step = math.log(upper / lower) / SAMPLES_PER_SPAN
        points += [lower * math.exp(step * index) for index in range(1, SAMPLES_PER_SPAN)] + [upper]
    return points


def solve_width(table, device, current, l, ic_at):
    """The least number of equal fingers, and the narrowest finger width for it, that carry the current.

    ic_at gives the IC a finger is to run at from its parameters. The current over what one finger of width
    w carries is a count of fingers; that count is sampled over the allowed widths and the width that makes
    it the whole number needed is found by bisection in log W between the samples around it.
    """
    def count(w):
        params = table.params(device, l, w)
        return current / (params.specific_current(w, l) * ic_at(params))

    points = sample_widths(table, device)
    counts = [count(w) for w in points]
    low, high = points[0], points[-1]
    if max(counts) < 1:
        estimate = points[counts.index(max(counts))] * max(counts)
        if low > MINIMUM_WIDTH[device]:
            limit = f"the narrowest fitted width of {low:g} um"
        else:
            limit = f"the kit minimum of {MINIMUM_WIDTH[device]:g} um"
        raise SizingError(f"W would be about {estimate:.3g} um, under {limit} for the {device} at L = {l:g} um; "
                          "lengthen the device or lower its IC")

    fingers = max(1, math.ceil(min(counts) * (1 - 1e-9)))
    if fingers > max(counts) * (1 + 1e-9):
        raise SizingError(f"no finger width from {low:g} to {high:g} um gives the {device} at L = {l:g} um a whole "
                          "number of fingers")

    exact = [w for w, number in zip(points, counts) if math.isclose(number, fingers, rel_tol=1e-9)]
    crossings = [index for index in range(len(points) - 1)
                 if (counts[index] - fingers) * (counts[index + 1] - fingers) < 0]
    if exact and (not crossings or exact[0] <= points[crossings[0]]):
        return fingers, exact[0]

    index = crossings[0]
    lower, upper = math.log(points[index]), math.log(points[index + 1])
    below = counts[index] - fingers
    for _ in range(BISECTIONS):
        middle = (lower + upper) / 2
        if (count(math.exp(middle)) - fingers) * below > 0:
            lower = middle
        else:
            upper = middle
    return fingers, math.exp((lower + upper) / 2)


def size_device(device, current, l, corner, folder, ic_at):
    check_length(device, l)
    if not current > 0:
        raise SizingError(f"the current ({current:g} A) must be positive")

    table = load_table(corner, folder)
    fingers, w = solve_width(table, device, current, l, lambda params: ic_at(params, table.ut))
    params = table.params(device, l, w)
    ic = ic_at(params, table.ut)
    return Sizing(device, corner, current, w, l, fingers, ic, float(ekv.gm_over_id(ic, params.n, table.ut)),
                  float(params.gate_voltage(ic, table.ut)), params)


def size_for_ic(device, current, ic, l, corner, folder=ekv.FIT_DIR):
    """Fingers and finger width (um) for a current at an inversion coefficient and a drawn L."""
    if not ic > 0:
        raise SizingError(f"the IC ({ic:g}) must be positive")
    return size_device(device, current, l, corner, folder, lambda params, ut: ic)


def size_for_gm_over_id(device, current, gm_over_id, l, corner, folder=ekv.FIT_DIR):
    """Fingers and finger width (um) for a current at a gm/ID (per volt) and a drawn L.

    The IC for the gm/ID depends on n, and n on the finger width, so the IC is found afresh at every width tried.
    """
    check_length(device, l)
    limit = weak_limit(load_table(corner, folder), device, l)
    if not 0 < gm_over_id < limit:
        raise SizingError(f"gm/ID ({gm_over_id:g} per V) must be positive and below the weak-inversion limit "
                          f"1/(n UT), which is {limit:.2f} per V for the {device} at L = {l:g} um at {corner}")
    return size_device(device, current, l, corner, folder,
                       lambda params, ut: ekv.ic_for_gm_over_id(gm_over_id, params.n, ut))


def weak_limit(table, device, l):
    """The least 1/(n UT) of a device over the finger widths the sizer may pick, the gm/ID it can never reach."""
    return min(1 / (table.params(device, l, w).n * table.ut) for w in sample_widths(table, device))


def models_folder(pdk_root=None, pdk=None):
    return spice.kit_library(pdk_root, pdk).parent / "continuous"


def kit_values(path, name, block=None):
    """Every value a kit file gives a parameter, only inside the .subckt called block when one is named."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"kit file not found: {path}")
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]+)", re.I)
    inside, seen, values = block is None, False, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split(";")[0].strip()
        words = text.lower().split()
        if block is not None and words[:2] == [".subckt", block.lower()]:
            inside, seen = True, True
            continue
        if block is not None and inside and words[:2] == [".ends", block.lower()]:
            break
        if not inside or text.startswith("*"):
            continue
        for match in pattern.finditer(text):
            try:
                values.append(float(match.group(1)))
            except ValueError as error:
                raise SizingError(f"{path}:{number}: garbled {name} in '{line.strip()}'") from error
    if block is not None and not seen:
        raise SizingError(f"{path} has no .subckt {block}")
    if not values:
        raise SizingError(f"{path} gives no {name}" + (f" in .subckt {block}" if block else ""))
    return values


def single_value(path, name, block=None):
    values = sorted(set(kit_values(path, name, block)))
    if len(values) != 1:
        raise SizingError(f"{path} gives {name} more than one value: {', '.join(f'{value:g}' for value in values)}")
    return values[0]


def threshold_sigma(device, folder=None):
    """The kit's threshold sigma of one device, in V um (over the square root of W L in um2)."""
    check_device(device)
    folder = Path(folder) if folder else models_folder()
    return single_value(folder / MISMATCH_FILE, f"sw_mm_vth0_{MODELS[device]}")


def oxide_capacitance(device, folder=None):
    """Cox of a device from its model cards, in F per um2."""
    check_device(device)
    folder = Path(folder) if folder else models_folder()
    toxe = single_value(folder / MODEL_FILE, "toxe", MODELS[device])
    epsrox = single_value(folder / MODEL_FILE, "epsrox", MODELS[device])
    if not toxe > 0 or not epsrox > 0:
        raise SizingError(f"{folder / MODEL_FILE}: toxe and epsrox of {MODELS[device]} must be positive")
    return epsrox * EPSILON_0 / toxe * 1e-12


def pair_current_sigma(device, w, l, gm_over_id, folder=None):
    """Sigma of the relative current difference of a pair, each device W by L um, at a gm/ID per volt."""
    if not w > 0 or not l > 0 or not gm_over_id > 0:
        raise SizingError("W, L and gm/ID must be positive")
    return gm_over_id * math.sqrt(2) * threshold_sigma(device, folder) / math.sqrt(w * l)


def area_for_pair_sigma(device, sigma, gm_over_id, folder=None):
    """Gate area W L (um2) of each device of a pair whose relative current difference has the given sigma."""
    if not sigma > 0 or not gm_over_id > 0:
        raise SizingError("the sigma and gm/ID must be positive")
    return 2 * (gm_over_id * threshold_sigma(device, folder) / sigma) ** 2


def chain_params(group, table):
    """Specific current and slope factor of a device or a series chain.

    A chain is taken as one channel whose squares add, each device with its own fitted IS at its finger
    width (its W over its fingers, m copies counted as fingers), which holds when its devices share a
    pinch-off voltage; n is weighted by each device's share of the squares.
    """
    squares, weighted = 0.0, 0.0
    for device in group:
        params = table.params(device.kind, device.l, device.w / device.nf)
        share = 1 / params.specific_current(device.w, device.l)
        squares += share
        weighted += params.n * share
    return 1 / squares, weighted / squares


def outside(device, table):
    """Whether the device's finger lies more than EDGE_TOLERANCE past the fitted widths."""
    widths = table.widths(device.kind)
    finger = device.w / device.nf
    return finger > widths[-1] * (1 + EDGE_TOLERANCE) or finger < widths[0] * (1 - EDGE_TOLERANCE)


def at_edge(device, table):
    """The device with a finger up to EDGE_TOLERANCE past the fitted widths moved onto the edge, any other as it is."""
    if outside(device, table):
        return device
    widths = table.widths(device.kind)
    return dataclasses.replace(device, w=min(max(device.w / device.nf, widths[0]), widths[-1]) * device.nf)


def edges(devices, table):
    """The fingers that take an edge's parameters, as (kind, finger, edge) in um."""
    moved = {(device.kind, device.w / device.nf, at_edge(device, table).w / device.nf) for device in devices}
    return sorted(entry for entry in moved if entry[1] != entry[2])


def law_gm_over_id(ic, n, ut):
    """gm/ID from the EKV law at an IC, the weak-inversion limit 1/(n UT) where a device carries no current."""
    return 1 / (n * ut) if ic <= 0 else float(ekv.gm_over_id(ic, n, ut))


def channel(group, currents, table, gms=None):
    """IC, n and gm/ID of a device or chain from the fitted IS.

    Where simulated gms are given, a device whose finger lies outside the fitted widths has no IC, its gm/ID is
    the simulated one and its n is I/(gm UT), which holds in weak inversion. Without them it fails.
    """
    name = group[0].name.lower()
    current = currents[name]
    if gms is not None and any(outside(device, table) for device in group):
        if len(group) > 1:
            raise SizingError(f"{group[0].name}: a chain with a finger outside the fitted widths")
        gm = gms[name]
        if not gm > 0 or not current > 0:
            return None, None, None
        return None, current / (gm * table.ut), gm / current
    specific, n = chain_params([at_edge(device, table) for device in group], table)
    ic = current / specific
    return ic, n, law_gm_over_id(ic, n, table.ut)


def device_rows(ports, devices, voltages, currents, table, gms=None):
    """The operating-point rows of optable with each device's IC, n, gm/ID and gate-drive margin added."""
    ut = table.ut
    rows = optable.judge(ports, devices, voltages, currents, table.temp)
    for row, group in zip(rows, optable.chains(devices, ports)):
        ic, n, gm_over_id = channel(group, currents, table, gms)
        row.update(ic=ic, n=n, gm_over_id=gm_over_id, drive_margin_ut=row["drive_v"] / ut - 4)
    return rows


def smallest(rows, key):
    if not rows:
        raise SizingError("empty table")
    return min(rows, key=lambda row: row[key])


def slowest(rows):
    timed = [row for row in rows if row["time_constant_s"] is not None]
    if not timed:
        raise SizingError("no bias node with a time constant")
    return max(timed, key=lambda row: row["time_constant_s"])


def cell_nodes(ports, devices, held):
    """The nodes of a cell that the tables judge: neither held at a voltage by the harness nor inside a chain."""
    inner = {device.source for group in optable.chains(devices, ports) for device in group[:-1]}
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    return sorted(nodes - inner - {port.lower() for port in ports if port.lower() in held})


def classify(nodes, quiet, moved, threshold=SIGNAL_THRESHOLD):
    """Split nodes into signal and bias by how far they move between two operating points."""
    missing = [node for node in nodes if node not in quiet or node not in moved]
    if missing:
        raise SizingError("operating point lacks " + ", ".join(missing))
    signal = [node for node in nodes if abs(moved[node] - quiet[node]) > threshold]
    return signal, [node for node in nodes if node not in signal]


def gate_area(node, devices):
    """Gate area on a node by device kind, in um2."""
    area = {}
    for device in devices:
        if device.gate == node:
            area[device.kind] = area.get(device.kind, 0.0) + device.w * device.l
    return area


def node_capacitance(node, devices, oxide):
    return sum(area * oxide[kind] for kind, area in gate_area(node, devices).items())


def label(group, paths=False):
    return optable.label(group, paths)


def group_gm(group, currents, table, gms=None):
    current = currents[group[0].name.lower()]
    _, n, gm_over_id = channel(group, currents, table, gms)
    return (0.0, 1.0, current) if gm_over_id is None else (current * gm_over_id, n, current)


def signal_rows(nodes, quiet, moved, ports, devices, currents, table, oxide, gms=None):
    """Capacitance, conductance and pole of each signal node."""
    groups = optable.chains(devices, ports)
    paths = optable.hierarchical(devices)
    rows = []
    for node in nodes:
        conductance, parts = 0.0, []
        for group in groups:
            first, last = group[0], group[-1]
            diode = first.drain == node and first.gate == node
            source = last.source == node
            if not diode and not source:
                continue
            gm, n, _ = group_gm(group, currents, table, gms)
            if diode:
                conductance += gm
                parts.append(f"{label(group, paths)} diode")
            if source:
                conductance += n * gm
                parts.append(f"{label(group, paths)} source")
        capacitance = node_capacitance(node, devices, oxide)
        pole = conductance / (2 * math.pi * capacitance) if capacitance > 0 and conductance > 0 else None
        rows.append({"node": node, "moved_v": moved[node] - quiet[node],
                     "area_um2": sum(gate_area(node, devices).values()), "capacitance_f": capacitance,
                     "conductance_s": conductance, "parts": parts, "pole_hz": pole})
    return rows


def bias_rows(nodes, ports, devices, currents, table, oxide, gms=None):
    """Capacitance and C n UT / I of each bias node that carries a gate."""
    groups = optable.chains(devices, ports)
    paths = optable.hierarchical(devices)
    rows = []
    for node in nodes:
        capacitance = node_capacitance(node, devices, oxide)
        if capacitance == 0:
            continue
        current, weighted, diodes = 0.0, 0.0, []
        for group in groups:
            if group[0].drain == node and group[0].gate == node:
                _, n, branch = group_gm(group, currents, table, gms)
                current += branch
                weighted += n * branch
                diodes.append(label(group, paths))
        n = weighted / current if current > 0 else None
        time_constant = capacitance * n * table.ut / current if current > 0 else None
        rows.append({"node": node, "area_um2": sum(gate_area(node, devices).values()), "capacitance_f": capacitance,
                     "diodes": diodes, "current_a": current, "n": n, "time_constant_s": time_constant})
    return rows


def cell_report(harness, netlist, folder=ekv.FIT_DIR, models=None, corner=None, progress=None):
    """Device rows at the margin corners and node rows, from operating points of the cell in its harness.

    With a corner named, every table is taken at that one corner.
    """
    device_corners = (corner,) if corner else DEVICE_CORNERS
    signal_corner, bias_corner = (corner, corner) if corner else (SIGNAL_CORNER, BIAS_CORNER)
    tables = {name: load_table(name, folder) for name in (*device_corners, signal_corner, bias_corner)}
    oxide = {device: oxide_capacitance(device, models) for device in MODELS}

    steps = [(name, False) for name in tables] + [(signal_corner, True)]
    points = {}
    for number, (name, moved) in enumerate(steps, 1):
        if progress:
            step = "with the input stepped" if moved else "quiet"
            progress(f"operating point {number} of {len(steps)}: {harness.cell} at {name}, {step}")
        points[name, moved] = optable.operating_point(harness, name, netlist, moved)
    ports, devices = points[signal_corner, False][:2]
    quiet, moved = points[signal_corner, False][2], points[signal_corner, True][2]

    report = {"cell": harness.cell, "bench": harness.description, "oxide": oxide, "devices": {},
              "signal_corner": signal_corner, "bias_corner": bias_corner,
              "flag_corner": corner or FLAG_CORNER}
    for name in device_corners:
        _, _, voltages, currents, gms = points[name, False]
        report["devices"][name] = device_rows(ports, devices, voltages, currents, tables[name], gms)

    nodes = cell_nodes(ports, devices, harness.held)
    signal, bias = classify(nodes, quiet, moved)
    report["signal"] = signal_rows(signal, quiet, moved, ports, devices, points[signal_corner, False][3],
                                   tables[signal_corner], oxide, points[signal_corner, False][4])
    report["bias"] = bias_rows(bias, ports, devices, points[bias_corner, False][3], tables[bias_corner], oxide,
                               points[bias_corner, False][4])
    report["ungated"] = [node for node in bias if node not in {row["node"] for row in report["bias"]}]
    report["ut"] = {name: table.ut for name, table in tables.items()}
    report["edges"] = sorted({entry for table in tables.values() for entry in edges(devices, table)})
    return report


def port_value(text):
    """PORT=VALUE of --hold and --bias, the value read later as a voltage or a current."""
    port, _, value = text.partition("=")
    if not port or not value:
        raise argparse.ArgumentTypeError(f"'{text}' is not PORT=VALUE")
    return port.strip().lower(), value.strip()


def cell_harness(arguments):
    """The netlist, top cell and harness of the cell command's arguments."""
    if arguments.netlist is None and arguments.cell is None:
        raise UsageError("name a cell or give --netlist")
    path = Path(arguments.netlist) if arguments.netlist else optable.CELL_DIR / f"{arguments.cell}.spice"
    top = netlist.top_cell(path, arguments.top or arguments.cell)
    ports, _ = netlist.flatten(path, top.name)

    try:
        holds = optable.Holds()
        if arguments.hold_file or optable.side_file(path).is_file():
            holds = optable.read_holds(arguments.hold_file or optable.side_file(path))
        for port, value in arguments.hold:
            holds.hold(port, value)
        for port, value in arguments.bias:
            holds.feed(port, value)
        if arguments.signal:
            port, _, step = arguments.signal.partition("=")
            holds.stepped(port.strip().lower(), step.strip() or None)

        builtin = None if holds else optable.builtin_harness(top.name.lower(), arguments.code)
        if builtin is not None:
            return path, builtin
        if arguments.code is not None:
            raise optable.HarnessError("--code sets the gain bits of the vga's own harness only")
        return path, optable.held_harness(top.name, ports, holds)
    except optable.HarnessError as error:
        raise SizingError(str(error)) from error


def cell_text(arguments):
    path, harness = cell_harness(arguments)

    def progress(text):
        print(f"shovek size: {text}", file=sys.stderr, flush=True)

    return markdown(cell_report(harness, path, arguments.fits, corner=arguments.corner, progress=progress))


HOLD_HELP = """\
A cell of cells/ with a harness of its own (sinh_gm, tanh_gm, vga) is biased as in its benches. Any other
cell needs every port held at a voltage (--hold PORT=VOLTS) or fed a current into the port (--bias
PORT=AMPS), and one port named with --signal, which is stepped for the signal and bias split (by 4 mV on a
held port and by a tenth of its current on a fed one, unless --signal PORT=STEP says otherwise). The same can
sit in a hold file next to the netlist, mirror.hold.toml for mirror.spice, which the options override:

  signal = "in"

  [hold]
  vss = 0
  out = 0.5

  [bias]
  in = "2n"
"""


def markdown(report):
    cell, oxide = report["cell"], report["oxide"]
    lines = [f"# Sizing tables of {cell}", "",
             f"The cell is biased in its harness ({report['bench']}). IC is the simulated current over the fitted IS "
             "at the device's own finger width, fingers and L, and gm/ID follows from the EKV law at that IC. A chain counts as one channel whose squares add. Both "
             "margins are the voltage in units of UT above 4 UT, as magnitudes (VSG and VSD for a pfet).", ""]
    if report["edges"]:
        parts = [f"the {kind} finger of {finger:g} um takes the parameters at {edge:g} um"
                 for kind, finger, edge in report["edges"]]
        lines += [f"Within {EDGE_TOLERANCE:.0%} past the fitted widths, {', '.join(parts)}.", ""]
    wide = sorted({row["device"] for rows in report["devices"].values() for row in rows if row["ic"] is None})
    if wide:
        lines += [f"The fingers of {', '.join(wide)} lie outside the fitted widths, so they have no IC and their "
                  "gm/ID is the simulated one (none where the device carries no current).", ""]

    for corner, rows in report["devices"].items():
        ut = report["ut"][corner]
        lines += [f"## Devices at {corner} (UT = {ut * 1e3:.2f} mV)", "",
                  "| Device | Type | W/L (um) | ID (nA) | IC | gm/ID (1/V) | VGS (V) | VGS margin (UT) | VDS (V) | VDS margin (UT) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            flag = " (VSG under 4 UT)" if row["bias_pfet_low"] else ""
            ic = "none" if row["ic"] is None else f"{row['ic']:.3g}"
            gm_over_id = "none" if row["gm_over_id"] is None else f"{row['gm_over_id']:.1f}"
            lines.append(f"| {row['device']} | {row['kind']} | {row['size']} | {row['id_na']:.2f} | {ic} | "
                         f"{gm_over_id} | {row['drive_v']:.3f}{flag} | {row['drive_margin_ut']:.1f} | "
                         f"{row['span_v']:.3f} | {row['margin_ut']:.1f} |")
        drain, gate = smallest(rows, "margin_ut"), smallest(rows, "drive_margin_ut")
        lines += ["", f"Smallest VDS margin at {corner}: {drain['device']}, {drain['margin_ut']:.1f} UT. "
                      f"Smallest VGS margin: {gate['device']}, {gate['drive_margin_ut']:.1f} UT.", ""]
        if corner == report["flag_corner"]:
            low = [row["device"] for row in rows if row["bias_pfet_low"]]
            lines += [f"pfets with VSG under 4 UT at {corner}: {', '.join(low) if low else 'none'}.", ""]

    lines += [f"## Signal nodes at {report['signal_corner']}", "",
              f"A node is a signal node when it moves by more than {SIGNAL_THRESHOLD * 1e3:g} mV between the operating "
              "points with the input quiet and stepped; the other nodes are bias nodes. Ports that the harness holds "
              "at a voltage and the inner nodes of chains are left out. "
              f"C counts W L Cox of every gate on the node (Cox of {oxide['nfet'] * 1e15:.2f} fF/um2 for the nfet and "
              f"{oxide['pfet'] * 1e15:.2f} fF/um2 for the pfet, from toxe and epsrox of the kit's model cards). It leaves "
              "out overlap, junction and wiring capacitance, and it is the full oxide capacitance, while in weak "
              "inversion the gate sees about (n - 1)/n of it. g counts gm of each diode-connected device on the node "
              "and n gm of each device whose source is on it, with gm = ID gm/ID, and leaves out output conductance.", ""]
    if report["signal"]:
        lines += ["| Node | Moves (mV) | Gate area (um2) | C (fF) | g from | g (nS) | Pole (kHz) |",
                  "|---|---|---|---|---|---|---|"]
        for row in report["signal"]:
            pole = f"{row['pole_hz'] / 1e3:.2f}" if row["pole_hz"] is not None else "none counted"
            lines.append(f"| {row['node']} | {row['moved_v'] * 1e3:+.2f} | {row['area_um2']:.2f} | "
                         f"{row['capacitance_f'] * 1e15:.1f} | {', '.join(row['parts']) or 'nothing'} | "
                         f"{row['conductance_s'] * 1e9:.2f} | {pole} |")
        poles = [row for row in report["signal"] if row["pole_hz"] is not None]
        if poles:
            lowest = min(poles, key=lambda row: row["pole_hz"])
            lines += ["", f"Lowest counted pole: {lowest['node']}, {lowest['pole_hz'] / 1e3:.2f} kHz."]
        if len(poles) < len(report["signal"]):
            lines += ["", "A node with no gate, or with no diode or source on it, has no pole counted here, so a node "
                          "inside a local loop needs the loop's own analysis."]
    else:
        lines.append("No node of the cell moves with the input.")
    lines.append("")

    lines += [f"## Bias nodes at {report['bias_corner']} (UT = {report['ut'][report['bias_corner']] * 1e3:.2f} mV)", "",
              "I is the current of the diode-connected devices on the node and n their slope factor, so C n UT / I "
              "is the node's settling time constant. C is counted as for the signal nodes.", ""]
    if report["bias"]:
        lines += ["| Node | Gate area (um2) | C (fF) | Diodes | I (nA) | n | C n UT / I (us) |", "|---|---|---|---|---|---|---|"]
        for row in report["bias"]:
            if row["time_constant_s"] is None:
                lines.append(f"| {row['node']} | {row['area_um2']:.2f} | {row['capacitance_f'] * 1e15:.1f} | none | "
                             "none | none | no diode sets the node |")
                continue
            lines.append(f"| {row['node']} | {row['area_um2']:.2f} | {row['capacitance_f'] * 1e15:.1f} | "
                         f"{', '.join(row['diodes'])} | {row['current_a'] * 1e9:.2f} | {row['n']:.3f} | "
                         f"{row['time_constant_s'] * 1e6:.2f} |")
        undriven = [row["node"] for row in report["bias"] if row["time_constant_s"] is None]
        if len(undriven) < len(report["bias"]):
            worst = slowest(report["bias"])
            lines += ["", f"Slowest bias node: {worst['node']}, {worst['time_constant_s'] * 1e6:.2f} us."]
        if undriven:
            lines += ["", f"Gate lines set by no diode, with no time constant: {', '.join(undriven)}."]
    else:
        lines.append("No bias node carries a gate.")
    if report["ungated"]:
        lines += ["", f"Bias nodes with no gate, left out: {', '.join(report['ungated'])}."]
    return "\n".join(lines) + "\n"


# Command-line limits
CURRENT_RANGE = (1e-12, 10e-6)


def current(text):
    """A current in A, with an optional SPICE suffix (5n, 5e-9)."""
    value = spice.suffixed(text, "a")
    if value is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a current (for example 5n or 5e-9)")
    return value


def amps(value):
    for scale, suffix in ((1e-12, "pA"), (1e-9, "nA"), (1e-6, "uA"), (1e-3, "mA")):
        if abs(value) < 1000 * scale:
            return f"{value / scale:g} {suffix}"
    return f"{value:g} A"


def check_current(value, force=False):
    """Refuse a current that is not positive, and one outside CURRENT_RANGE unless forced; return the warnings."""
    if not value > 0:
        raise SizingError(f"the current ({value:g} A) must be positive")
    low, high = CURRENT_RANGE
    if low <= value <= high:
        return []
    text = (f"the current of {amps(value)} is outside {amps(low)} to {amps(high)} (a current without a suffix is "
            "in A, and 5n is 5 nA)")
    if not force:
        raise SizingError(f"{text}; give --force to size it anyway")
    return [text]


def check_band(ic, force=False):
    """Refuse an IC outside the band where the fit was judged unless forced; return the warnings."""
    if not ic > 0:
        raise SizingError(f"the IC ({ic:g}) must be positive")
    low, high = fit.JUDGED_BAND
    if low <= ic <= high:
        return []
    text = f"IC {ic:.4g} is outside {low:g} to {high:g}, the band over which the fit was judged"
    if not force:
        raise SizingError(f"{text}; give --force to size it anyway")
    return [text]


def describe(sizing):
    voltage = "VGS" if sizing.device == "nfet" else "VSG"
    drain = "VDS" if sizing.device == "nfet" else "VSD"
    if sizing.fingers == 1:
        width = f"W = {sizing.w:.3f} um"
    else:
        width = f"{sizing.fingers} fingers of W = {sizing.w:.3f} um ({sizing.total_w:.3f} um in all)"
    return (f"{sizing.device} at {sizing.corner}: {width}, L = {sizing.l:g} um, "
            f"ID = {sizing.current * 1e9:.4g} nA, IC = {sizing.ic:.4g}, gm/ID = {sizing.gm_over_id:.2f} per V, "
            f"{voltage} = {sizing.gate_voltage:.4f} V with source and bulk tied\n"
            f"The fit holds in saturation: it was made at {drain} = {fit.VDS_SATURATED:g} V, and a device nearer "
            "triode carries less current.")


def joined(argv):
    """An option and a negative value as one word (--current=-5n), which argparse would take for two options."""
    words = []
    for word in argv:
        if words and words[-1].startswith("--") and "=" not in words[-1] and re.match(r"-[\d.]", word):
            words[-1] += "=" + word
        else:
            words.append(word)
    return words


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    parser = Parser(prog="shovek size", description="size weak-inversion devices from the fitted EKV tables")
    parser.add_argument("--fits", default=str(ekv.FIT_DIR), help="folder of the fitted tables")
    commands = parser.add_subparsers(dest="command", required=True)

    ic = commands.add_parser("ic", help="fingers and finger width for a current and an inversion coefficient")
    gmid = commands.add_parser("gmid", help="fingers and finger width for a current and a gm/ID")
    low, high = fit.JUDGED_BAND
    for command in (ic, gmid):
        command.add_argument("--device", required=True)
        command.add_argument("--current", required=True, type=current,
                             help=f"drain current in A (5n or 5e-9), from {amps(CURRENT_RANGE[0])} to "
                                  f"{amps(CURRENT_RANGE[1])}")
        command.add_argument("--l", required=True, type=float, help="drawn length in um")
        command.add_argument("--corner", required=True)
        command.add_argument("--force", action="store_true",
                             help=f"size an IC outside {low:g} to {high:g} (the band over which the fit was judged) "
                                  "or a current outside its range, with a warning; without it they are refused")
    ic.add_argument("--ic", required=True, type=float, help=f"inversion coefficient, from {low:g} to {high:g}")
    gmid.add_argument("--gmid", required=True, type=float,
                      help="gm/ID per volt, under the weak-inversion limit 1/(n UT); the IC it gives must lie "
                           f"from {low:g} to {high:g}")

    area = commands.add_parser("area", help="gate area of each device of a pair for a current-mismatch sigma")
    area.add_argument("--device", required=True)
    area.add_argument("--sigma-pct", required=True, type=float, help="sigma of the pair's relative current difference, in %%")
    area.add_argument("--gmid", required=True, type=float, help="gm/ID per volt")

    cell = commands.add_parser("cell", help="operating-point and node tables of a cell", epilog=HOLD_HELP,
                               formatter_class=argparse.RawDescriptionHelpFormatter)
    cell.add_argument("cell", nargs="?", help="the cell, and the top subcircuit of its netlist")
    cell.add_argument("--netlist", help="the cell's netlist (default cells/CELL.spice)")
    cell.add_argument("--top", help="the top subcircuit, where the netlist holds several top cells")
    cell.add_argument("--hold", action="append", default=[], type=port_value, metavar="PORT=VOLTS")
    cell.add_argument("--bias", action="append", default=[], type=port_value, metavar="PORT=AMPS",
                      help="a current into the port (2n or 2e-9)")
    cell.add_argument("--signal", metavar="PORT[=STEP]", help="the port stepped for the signal and bias split")
    cell.add_argument("--hold-file", help="a hold file (default NETLIST's own .hold.toml, when there is one)")
    cell.add_argument("--code", type=int, help="the vga's gain code (default 4)")
    cell.add_argument("--corner", help="take every table at this one corner instead of "
                      f"{', '.join(dict.fromkeys((*DEVICE_CORNERS, SIGNAL_CORNER, BIAS_CORNER)))}")

    warnings = []
    try:
        arguments = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
        if arguments.command == "ic":
            warnings += check_current(arguments.current, arguments.force)
            warnings += check_band(arguments.ic, arguments.force)
            text = describe(size_for_ic(arguments.device, arguments.current, arguments.ic, arguments.l,
                                        arguments.corner, arguments.fits))
        elif arguments.command == "gmid":
            warnings += check_current(arguments.current, arguments.force)
            sizing = size_for_gm_over_id(arguments.device, arguments.current, arguments.gmid, arguments.l,
                                         arguments.corner, arguments.fits)
            warnings += check_band(sizing.ic, arguments.force)
            text = describe(sizing)
        elif arguments.command == "area":
            product = area_for_pair_sigma(arguments.device, arguments.sigma_pct / 100, arguments.gmid)
            side = math.sqrt(product)
            text = (f"{arguments.device} pair at gm/ID = {arguments.gmid:g} per V, sigma {arguments.sigma_pct:g}%: "
                    f"W L = {product:.2f} um2 for each device (for example {side:.2f}/{side:.2f})")
        else:
            text = cell_text(arguments)
    except UsageError as error:
        print(f"shovek size: {error}", file=sys.stderr)
        return 2
    except (SizingError, ekv.ModelError, spice.SpiceError, NetlistError) as error:
        print(f"shovek size: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(f"shovek size: warning: {warning}", file=sys.stderr)
    print(text, end="" if text.endswith("\n") else "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
