"""Code-0 start-up study of the VGA, with ideal sleep switches that only these probe benches may use.

Each case runs the VGA's transistor netlist three times from one enable edge, with +IB2, -IB2 and no
input at in, and reads the gain as the difference of the first two over 2 IB2. A cold case starts
from the all-off operating point; a wake case sleeps for 10 ms with +2 IB2 or -2 IB2 driven into in
(steered to a dump while asleep) and then wakes. The reference current is boosted tenfold for a fixed
interval after the edge and released in steps. A code-step case (step_4_0) stays awake and only switches
the gain bits at the edge.
"""

import argparse
import copy
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shovek import ekv, render, settle, spice
from shovek.cells import CELLS
from shovek.netlist import KINDS, NetlistError, flatten, subcircuits

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "study"

IREF_NA = 4.0
EDGE_US = 10.0
SLEEP_US = 10_000.0
RECORD_US = 400.0
# boost of the reference after the edge: (multiplier, until this long after the edge)
RELEASE = ((10.0, 10.0), (3.0, 15.0), (1.0, None))
CODES = (0, 4, 15)
# large nodes that an ideal replica pre-charges to their operating voltage during the boost
PRECHARGED = ["iref", "xf", "gy1", "gy2", "pp", "gxm", "inx", "ny"]
# and every local loop's supply gate, with the sum node under the Y1 sinks. The sinks' cascode line gc
# carries 75 cascode gates and its own hold on one unit's current, mirrored through kp, so both are
# pre-charged as well.
PRECHARGED_LOOPS = ["yr", "gy1m", "xda", "xdb", "yda", "ydb", "y1da", "y1db", "y2da", "y2db", "gc", "kp"]
CASES = ("cold", "wake_plus", "wake_minus")
CODE_STEP = "step_4_0"
HELD = ["x1.inx", "x1.gxm", "x1.ny"] + [f"x1.{cell}.s{half}" for cell in ("xx", "xy", "xo1", "xo2")
                                        for half in "ab"]


# arrangements tried
def arrangement(name):
    """The drawn sizes with one of the study's levers; the drawn netlist is precharge_all_x4's."""
    sizes = copy.deepcopy(CELLS["vga"])
    sizes["study_switches"] = True
    scale = 4 if name.endswith("_x4") else 2
    sizes["code0_ib2_units"] = (scale - 1) * sizes["ib2_units"]
    sizes["code0_y_units"] = scale - 1
    base = name.removesuffix("_x4")
    if base in ("start", "code0"):
        pass
    elif base == "level_shift":
        for cell in ("x", "y", "y1", "y2"):
            sizes[cell]["shift"] = {"w": 0.42, "l": 2}
    elif base == "small_y1":
        sizes["y1"]["unit"] = dict(sizes["y1"]["unit"], fingers=1)
    elif base == "precharge":
        sizes["study_precharge"] = PRECHARGED
    elif base == "precharge_all":
        sizes["study_precharge"] = PRECHARGED + PRECHARGED_LOOPS
    else:
        raise KeyError(f"unknown arrangement '{name}'")
    if name not in ARRANGEMENTS:
        raise KeyError(f"unknown arrangement '{name}'")
    return sizes


ARRANGEMENTS = ("start", "level_shift", "code0_x4", "small_y1", "precharge", "precharge_all", "precharge_x4",
                "precharge_all_x4")


def step_codes(case):
    """The codes before and after the edge of a code-step case such as step_4_0, or None for another case."""
    if not case.startswith("step_"):
        return None
    parts = case.split("_")
    if len(parts) != 3 or not all(part.isdigit() for part in parts[1:]):
        raise KeyError(f"a code-step case is step_FROM_TO, not '{case}'")
    before, after = int(parts[1]), int(parts[2])
    if max(before, after) > 15 or before == after:
        raise KeyError(f"'{case}' does not step between two codes of 0 to 15")
    return before, after


def case_name(text):
    """A case of the command line: one of CASES or a code step."""
    try:
        if text in CASES or step_codes(text) is not None:
            return text
    except KeyError as error:
        raise argparse.ArgumentTypeError(str(error)) from error
    raise argparse.ArgumentTypeError(f"unknown case '{text}'; the cases are {', '.join(CASES)} and step_FROM_TO")


def ib2_na(code, sizes):
    units = sizes["ib2_units"] + (sizes["code0_ib2_units"] if code == 0 else 0)
    return units * IREF_NA / sizes["iref_units"]


def dangling(text, nodes):
    """The nodes that no transistor of the rendered VGA touches."""
    lines = [line for line in text.splitlines() if not line.startswith(("S", ".model", ".global"))]
    _, devices = flatten(Path("vga.spice"), "vga", "\n".join(lines))
    nets = {net for device in devices for net in device.nets.values()}
    return [node for node in nodes if node not in nets]


def switches(text, top="vga"):
    """Every switch of a rendered netlist as (instance path, one end, other end) on the top cell's nets.

    A switch is an S element, or a kit transistor whose gate is a gain bit, a line of the decoder
    (vga_decode) or a global control line of the study (awake, sleep, boost).
    """
    globals_, kept = {"0"}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif not (words[:1] and words[0].lower() == ".model"):
            kept.append(line)
    cells = subcircuits(Path(f"{top}.spice"), "\n".join(kept))
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    controls = {port for port in cells[top].ports if re.fullmatch(r"g\d", port)} | (globals_ - {"0"})
    for _, words in cells[top].body:
        if words[0][:1] in "xX" and words[-1].lower() == "vga_decode":
            controls.update(word.lower() for word in words[1:-1] if word.lower() not in ("vdd", "vss"))

    found = []

    def expand(name, prefix, wiring, above):
        if name in above:
            raise NetlistError(f".subckt {name} instantiates itself")

        def net(node):
            node = node.lower()
            return node if node in globals_ else wiring.get(node, prefix + node)

        for number, words in cells[name].body:
            kind, inner = words[0][:1].upper(), words[-1].lower()
            if kind == "S":
                if len(words) != 6:
                    raise NetlistError(f"line {number}: a switch needs two ends, two controls and a model, "
                                       f"not '{' '.join(words)}'")
                found.append((prefix + words[0], net(words[1]), net(words[2])))
            elif kind == "X" and inner in cells:
                ports = cells[inner].ports
                if len(words) - 2 != len(ports):
                    raise NetlistError(f"line {number}: {words[0]} has {len(words) - 2} nets for the "
                                       f"{len(ports)} ports of {inner}")
                expand(inner, f"{prefix}{words[0].lower()}.", {port: net(word) for port, word in
                                                                zip(ports, words[1:-1])}, above + (name,))
            elif kind == "X":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) != 5 or nodes[4].lower() not in KINDS:
                    raise NetlistError(f"line {number}: '{' '.join(words)[:60]}' is neither a subcircuit "
                                       "nor a kit transistor")
                if net(nodes[1]) in controls:
                    found.append((prefix + words[0], net(nodes[0]), net(nodes[2])))
            else:
                raise NetlistError(f"line {number}: '{' '.join(words)[:60]}' is no switch, subcircuit or "
                                   "kit transistor")

    expand(top, "", {}, ())
    return found


def shorted_switches(text):
    """The switches of a rendered netlist with both ends on one node, which can never part anything."""
    return [switch for switch in switches(text) if switch[1] == switch[2]]


def render_study(sizes):
    """The VGA with the study's switches; a pre-charged node that is not in the core is refused, because
    its switch would only charge a node of its own, and so is a switch with both ends on one node."""
    text = render.render("vga", sizes)
    missing = dangling(text, sizes.get("study_precharge", []))
    if missing:
        raise KeyError(f"the VGA has no node {', '.join(missing)} to pre-charge")
    shorted = shorted_switches(text)
    if shorted:
        raise KeyError("switches with both ends on one node: " + ", ".join(f"{name} ({end})" for name, end, _
                                                                            in shorted))
    return text


def netlist(name):
    """The arrangement with the study's switches, and without them for the small-signal runs."""
    path = BUILD / name / "vga.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    sizes = arrangement(name)
    plain = dict(sizes, study_switches=False, study_precharge=[])

    # Each file is replaced whole, so that a second study running on the arrangement never reads it half written.
    for target, text in ((path, render_study(sizes)), (path.parent / "vga_plain.spice", render.render("vga", plain))):
        written = target.with_name(f"{target.name}.{os.getpid()}")
        written.write_text(text)
        written.replace(target)
    return path


def pwl(points):
    return "PWL(" + " ".join(f"{t:.10g}u {v:.6g}" for t, v in points) + ")"


def reference_points(edge):
    points = [(0, 0), (edge, 0), (edge + 0.01, IREF_NA * RELEASE[0][0] * 1e-9)]
    for (multiplier, until), (following, _) in zip(RELEASE, RELEASE[1:]):
        points += [(edge + until, multiplier * IREF_NA * 1e-9), (edge + until + 0.01, following * IREF_NA * 1e-9)]
    return points


def probe_name(node):
    return node if node == "iref" else f"x1.{node}"


def operating_point(corner, code, sizes, cell_path):
    """Voltages of the pre-charged nodes with the VGA awake at its reference current."""
    nodes = sizes.get("study_precharge", [])
    bits = "".join(f"vg{k} g{k} 0 {{vdd * {(code >> k) & 1}}}\n" for k in range(4))
    sources = "".join(f"vpre_{node} pre_{node} 0 0\n" for node in nodes)
    prints = "".join(f"print v({probe_name(node)})\n" for node in nodes)
    body = f"""vdd vdd 0 {{vdd}}
vawake awake 0 {{vdd}}
vsleep sleep 0 0
vboost boost 0 0
{sources}iref vdd iref {IREF_NA}n
{bits}iin 0 in 0
sdump in dump sleep 0 study_switch
vdump dump 0 {{vdd / 2}}
vout out 0 {{vdd / 2}}
x1 vdd 0 iref g0 g1 g2 g3 in out vga
.control
op
{prints}.endc
"""
    output = spice.run(spice.compose(f"start-up study operating point at {corner}", body, corner, includes=[cell_path]))
    values = {}
    for node in nodes:
        values[node] = spice.figures(output.replace(f"v({probe_name(node)})", f"v_{node}"), [f"v_{node}"])[f"v_{node}"]
    return values


def step_bits(before, after, edge):
    lines = ""
    for k in range(4):
        old, new = (before >> k) & 1, (after >> k) & 1
        if old == new:
            lines += f"vg{k} g{k} 0 {{vdd * {old}}}\n"
        else:
            lines += f"vg{k} g{k} 0 PWL(0u {{vdd * {old}}} {edge:.10g}u {{vdd * {old}}} {edge + 0.01:.10g}u {{vdd * {new}}})\n"
    return lines


def operating_gain(corner, code, sizes, cell_path, keep=None):
    """The gain from the awake operating points at +IB2 and -IB2, the value a settled run must reach."""
    ib2 = ib2_na(code, sizes) * 1e-9
    bits = "".join(f"vg{k} g{k} 0 {{vdd * {(code >> k) & 1}}}\n" for k in range(4))
    sources = "".join(f"vpre_{node} pre_{node} 0 0\n" for node in sizes.get("study_precharge", []))
    body = f"""vdd vdd 0 {{vdd}}
vawake awake 0 {{vdd}}
vsleep sleep 0 0
vboost boost 0 0
{sources}iref vdd iref {IREF_NA}n
{bits}iin 0 in dc {ib2:.6g}
sdump in dump sleep 0 study_switch
vdump dump 0 {{vdd / 2}}
vout out 0 {{vdd / 2}}
x1 vdd 0 iref g0 g1 g2 g3 in out vga
.control
op
let out_plus = i(vout)
echo "out_plus = $&out_plus"
alter iin dc = {-ib2:.6g}
op
let out_minus = i(vout)
echo "out_minus = $&out_minus"
.endc
"""
    output = spice.run(spice.compose(f"start-up study operating-point gain, code {code} at {corner}", body, corner,
                                     includes=[cell_path]), keep=keep)
    values = spice.figures(output, ["out_plus", "out_minus"])
    return (values["out_plus"] - values["out_minus"]) / (2 * ib2)


def deck(case, code, sign, sizes, cell_path, precharge=None):
    """One run: case cold, wake or a code step, the test input sign (+1, -1 or 0) after the edge."""
    ib2 = ib2_na(code, sizes) * 1e-9
    bits = "".join(f"vg{k} g{k} 0 {{vdd * {(code >> k) & 1}}}\n" for k in range(4))
    steps = step_codes(case)
    if steps is not None and steps[1] != code:
        raise ValueError(f"case {case} ends at code {steps[1]}, not {code}")
    if steps is not None and precharge:
        raise ValueError(f"case {case} is awake throughout, so it takes no pre-charge")
    if steps is not None:
        # The block stays awake at the reference current, and the input is the final code's from the
        # start, so only the bits move at the edge; the boost and the pre-charge belong to the enable edge.
        edge = EDGE_US
        awake = [(0, 1), (edge, 1)]
        iref = [(0, IREF_NA * 1e-9), (edge, IREF_NA * 1e-9)]
        iin = [(0, sign * ib2), (edge, sign * ib2)]
        bits = step_bits(steps[0], steps[1], edge)
    elif case == "cold":
        edge = EDGE_US
        awake = [(0, 1), (edge, 1)]
        iref = reference_points(edge)
        iin = [(0, 0), (edge, 0), (edge + 0.01, sign * ib2)]
    else:
        drive = 2 * ib2 if case == "wake_plus" else -2 * ib2
        start = EDGE_US
        edge = start + SLEEP_US
        awake = [(0, 1), (start, 1), (start + 0.01, 0), (edge, 0), (edge + 0.01, 1)]
        iref = [(0, IREF_NA * 1e-9), (start, IREF_NA * 1e-9), (start + 0.01, 0), (edge, 0)]
        iref += [(t, v) for t, v in reference_points(edge) if t > edge]
        iin = [(0, 0), (start, 0), (start + 0.01, drive), (edge, drive), (edge + 0.01, sign * ib2)]
    sleep = [(t, 1 - v) for t, v in awake]
    boost = [(0, 0), (edge, 0), (edge + 0.01, 1), (edge + RELEASE[0][1], 1), (edge + RELEASE[0][1] + 0.01, 0)]
    precharge = precharge or {}
    sources = "".join(f"vpre_{node} pre_{node} 0 {value:.6g}\n" for node, value in precharge.items())
    if precharge:
        sources += f"vboost boost 0 {pwl(boost)}\n"
    elif steps is not None and sizes.get("study_precharge"):
        # the pre-charge switches stay open, so their far ends only need a defined voltage
        sources += "".join(f"vpre_{node} pre_{node} 0 0\n" for node in sizes["study_precharge"])
        sources += "vboost boost 0 0\n"
    stop = edge + RECORD_US
    saved = " ".join(f"v({node})" for node in HELD)
    body = f"""vdd vdd 0 {{vdd}}
vawake awake 0 {pwl(awake)}
vsleep sleep 0 {pwl(sleep)}
{sources}iref vdd iref {pwl(iref)}
{bits}iin 0 in {pwl(iin)}
sdump in dump sleep 0 study_switch
vdump dump 0 {{vdd / 2}}
vout out 0 {{vdd / 2}}
x1 vdd 0 iref g0 g1 g2 g3 in out vga
.option method=gear
.tran 0.1u {stop:.6g}u 0 1u
.control
run
wrdata run.txt i(vout) {saved}
echo "edge_us = {edge}"
.endc
"""
    return body, edge


def run_one(corner, case, code, sign, sizes, cell_path, keep, precharge=None, simulate=True):
    body, edge = deck(case, code, sign, sizes, cell_path, precharge)
    folder = Path(keep)
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.compose(f"start-up study {case} code {code} input {sign:+d} at {corner}", body, corner,
                         includes=[cell_path])
    if simulate:
        spice.run(text, timeout=1800, keep=folder)
    time, waves = settle.read_wrdata(folder / "run.txt", ["out"] + HELD)
    return time * 1e6, waves, edge


def judge_case(runs, ib2, sleep_start=None, reference_gain=None):
    """Settling of the gain and of the zero-input output, and the largest drift of a held node.

    With a reference gain (the operating point's), the gain's settling is also read against it.
    """
    (t_plus, w_plus, edge), (t_minus, w_minus, _), (t_zero, w_zero, _) = runs
    grid, gain = settle.gain_trace(t_plus, w_plus["out"], t_minus, w_minus["out"], ib2)
    early = float(np.interp(edge + 100.0, grid, gain))
    try:
        settled = settle.settle_time(grid, gain, edge)
    except settle.SettleError as error:
        raise settle.SettleError(f"{error}; the gain 100 us after the edge is {early:.4f}") from error
    result = {"gain": float(gain[-1]), "settle_us": settled}
    if reference_gain is not None:
        try:
            result["reference_settle_us"] = settle.settle_time(grid, gain, edge, final=reference_gain)
        except settle.SettleError as error:
            raise settle.SettleError(f"against the operating-point gain {reference_gain:.4f}: {error}; the gain "
                                     f"ends at {gain[-1]:.4f}") from error
        result["reference_gain"] = float(reference_gain)

    # zero-input output, judged against the gain's own output swing
    swing = abs(result["gain"]) * ib2
    offset = w_zero["out"]
    scaled = 1 + (offset - offset[-1]) / swing
    result["offset_settle_us"] = settle.settle_time(t_zero, scaled, edge)
    result["offset_na"] = float(offset[-1]) * 1e9

    if sleep_start is not None:
        drifts = {}
        for t, waves in ((t_plus, w_plus), (t_minus, w_minus), (t_zero, w_zero)):
            nodes = {name: waves[name] for name in HELD}
            _, _, every = settle.largest_drift(t, nodes, sleep_start + 1.0, edge)
            for name, drift in every.items():
                drifts[name] = max(drifts.get(name, 0.0), drift * 1e3)
        result["drifts_mv"] = {name: drifts[name] for name in HELD}
        result["drift_node"] = max(result["drifts_mv"], key=result["drifts_mv"].get)
        result["drift_mv"] = result["drifts_mv"][result["drift_node"]]
    return result


def n_ut_mv(corner, sizes):
    """One n UT of the x converter's quad unit at a corner, from the fitted tables, in mV."""
    table = ekv.load(corner)
    unit = sizes["x"]["unit"]
    return table.params("pfet", unit["l"], unit["w"]).n * table.ut * 1e3


def drift_table(rows, sizes):
    """Lines of a table of every held node's drift over the sleep, in mV, for the rows (corner, case, code,
    result) that carry drifts, with one n UT of the corner and the count of nodes that drift further."""
    names = [name.removeprefix("x1.") for name in HELD]
    lines = ["| Corner | Case | Code | n UT (mV) | " + " | ".join(names) + " | Beyond n UT |",
             "|---" * (len(names) + 5) + "|"]
    for corner, case, code, result in rows:
        if "drifts_mv" not in result:
            continue
        unit = n_ut_mv(corner, sizes)
        drifts = [result["drifts_mv"][name] for name in HELD]
        beyond = sum(drift > unit for drift in drifts)
        lines.append(f"| {corner} | {case} | {code} | {unit:.1f} | " + " | ".join(f"{drift:.1f}" for drift in drifts)
                     + f" | {beyond} |")
    return lines


def study_case(name, corner, case, code, simulate=True, sizes=None, folder=None, reference_gain=None):
    """One case of an arrangement, from its netlist in folder (BUILD/name unless given)."""
    sizes = sizes or arrangement(name)
    folder = Path(folder) if folder else BUILD / name
    cell_path = folder / "vga.spice"
    ib2 = ib2_na(code, sizes) * 1e-9
    awake = step_codes(case) is not None
    precharge = None
    if simulate and sizes.get("study_precharge") and not awake:
        precharge = operating_point(corner, code, sizes, cell_path)
    runs = []
    for sign in (1, -1, 0):
        keep = folder / f"{corner}_{case}_{code}_{sign:+d}"
        runs.append(run_one(corner, case, code, sign, sizes, cell_path, keep, precharge, simulate))
    return judge_case(runs, ib2, None if case == "cold" or awake else EDGE_US, reference_gain)


def small_signal(name, corner, code):
    """Supply current at rest, gain at 100 Hz and -3 dB bandwidth of an arrangement at one code.

    These runs take the arrangement without the study's switches, because ngspice linearises an open
    switch model in its AC analysis whatever its operating point.
    """
    cell_path = BUILD / name / "vga_plain.spice"
    bits = "".join(f"vg{k} g{k} 0 {{vdd * {(code >> k) & 1}}}\n" for k in range(4))
    body = f"""vdd vdd 0 {{vdd}}
iref vdd iref {IREF_NA}n
{bits}iin 0 in dc 0 ac 1
vout out 0 {{vdd / 2}}
x1 vdd 0 iref g0 g1 g2 g3 in out vga
.control
op
let supply_na = -i(vdd) * 1e9
echo "supply_na = $&supply_na"
ac dec 20 10 1e6
let gain = abs(i(vout))
meas ac gain_low find gain at=100
let target = gain_low / sqrt(2)
meas ac bw_hz when gain=target fall=1
echo "gain_abs = $&gain_low"
echo "bw_khz = $&bw_hz"
.endc
"""
    output = spice.run(spice.compose(f"start-up study small signal, code {code} at {corner}", body, corner,
                                     includes=[cell_path]))
    values = spice.figures(output, ["supply_na", "gain_abs", "bw_khz"])
    return {"supply_na": values["supply_na"], "gain_db": 20 * math.log10(values["gain_abs"]),
            "bw_khz": values["bw_khz"] / 1e3}


def plot(name, corners, out):
    """The code-0 gain after a cold enable edge, from the study's own runs of an arrangement."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sizes = arrangement(name)
    ib2 = ib2_na(0, sizes) * 1e-9
    ideal = (1 + sizes["code0_y_units"]) / (sizes["ib2_units"] + sizes["code0_ib2_units"])
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        runs = []
        for sign in (1, -1):
            folder = BUILD / name / f"{corner}_cold_0_{sign:+d}"
            time, waves = settle.read_wrdata(folder / "run.txt", ["out"] + HELD)
            runs.append((time * 1e6, waves["out"]))
        grid, gain = settle.gain_trace(runs[0][0], runs[0][1], runs[1][0], runs[1][1], ib2)
        axis.plot(grid - EDGE_US, gain, label=corner)
    axis.axhline(ideal, color="gray", linestyle=":", label="(2c + 1)/9 at code 0")
    axis.axvline(100, color="gray", linestyle="--", label="100 us")
    axis.set_xlim(0, RECORD_US)
    axis.set_ylim(-0.1, 0.4)
    axis.set_xlabel("time after the enable edge (us)")
    axis.set_ylabel("code-0 gain")
    axis.set_title(f"Cold start at code 0, arrangement {name}")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def variance_tables(name):
    """The sizer's variance and node tables of an arrangement, written under build/study/NAME.

    The variance model counts the drawn code-0 units, so the arrangement is taken with the drawn code-0
    factor; the code-4 column does not depend on it.
    """
    from shovek import variance

    sizes = arrangement(name)
    sizes.update(study_switches=False, study_precharge=[], code0_ib2_units=CELLS["vga"]["code0_ib2_units"],
                 code0_y_units=CELLS["vga"]["code0_y_units"])
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "vga_variance_netlist.spice"
    path.write_text(render.render("vga", sizes))
    return variance.main(["--netlist", str(path), "--out", str(folder)])


def small_signal_table(arguments):
    corners = arguments.corner or spice.corner_names()
    netlist(arguments.arrangement)
    jobs = [(corner, code) for corner in corners for code in (0, 15)]
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = dict(zip(jobs, pool.map(lambda job: small_signal(arguments.arrangement, *job), jobs)))
    print(f"arrangement {arguments.arrangement}")
    print("| Corner | Code 0 gain (dB) | Code 15 gain (dB) | Range (dB) | Code 15 bandwidth (kHz) | Supply, codes 0 and 15 (nA) |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        low, high = results[(corner, 0)], results[(corner, 15)]
        print(f"| {corner} | {low['gain_db']:.2f} | {high['gain_db']:.2f} | {high['gain_db'] - low['gain_db']:.2f} | "
              f"{high['bw_khz']:.1f} | {low['supply_na']:.1f}, {high['supply_na']:.1f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shovek startup", description="the VGA's code-0 start-up study")
    parser.add_argument("--arrangement", default="start", choices=ARRANGEMENTS)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--code", action="append", type=int)
    parser.add_argument("--case", action="append", type=case_name,
                        help=f"{', '.join(CASES)} or a code step such as {CODE_STEP} (default the first three)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--small-signal", action="store_true",
                        help="gain range, code-15 bandwidth and supply instead of the transients")
    parser.add_argument("--plot", help="plot the code-0 cold starts already run into this PNG")
    parser.add_argument("--reread", action="store_true", help="judge the waveforms of earlier runs again")
    parser.add_argument("--variance", action="store_true", help="the variance and node tables of the arrangement")
    arguments = parser.parse_args(argv)
    if arguments.small_signal:
        return small_signal_table(arguments)
    if arguments.variance:
        return variance_tables(arguments.arrangement)
    if arguments.plot:
        plot(arguments.arrangement, arguments.corner or spice.corner_names(), arguments.plot)
        return 0

    corners = arguments.corner or spice.corner_names()
    codes = arguments.code or list(CODES)
    cases = arguments.case or list(CASES)
    if not arguments.reread:
        netlist(arguments.arrangement)
    jobs = [(corner, case, code) for corner in corners for code in codes for case in cases
            if step_codes(case) is None]
    # a code step runs once, at the code it steps to
    jobs += [(corner, case, step_codes(case)[1]) for corner in corners for case in cases
             if step_codes(case) is not None]

    def work(job):
        try:
            return job, study_case(arguments.arrangement, *job, simulate=not arguments.reread), None
        except (spice.SpiceError, settle.SettleError) as error:
            return job, None, str(error)

    failed, drifted = 0, []
    print(f"arrangement {arguments.arrangement}")
    print("| Corner | Case | Code | Gain | Settled (us) | Output at zero input settled (us) | Offset (nA) | Largest drift |")
    print("|---|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(arguments.workers) as pool:
        for (corner, case, code), result, error in pool.map(work, jobs):
            if error:
                failed += 1
                print(f"| {corner} | {case} | {code} | failed: {error} |||||", flush=True)
                continue
            drift = f"{result['drift_mv']:.1f} mV ({result['drift_node']})" if "drift_mv" in result else ""
            print(f"| {corner} | {case} | {code} | {result['gain']:.4f} | {result['settle_us']:.1f} | "
                  f"{result['offset_settle_us']:.1f} | {result['offset_na']:.3f} | {drift} |", flush=True)
            drifted.append((corner, case, code, result))
    if any("drifts_mv" in row[3] for row in drifted):
        print("\nDrift of every held node over the sleep (mV)\n")
        print("\n".join(drift_table(drifted, arrangement(arguments.arrangement))))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
