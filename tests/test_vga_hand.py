"""Hand checks of the VGA's code-15 bandwidth and code-4 input distortion at tt_27."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.optimize import brentq

import decks
from shovek import netlist, spice
from shovek.netlist import MODELS

NETLIST = decks.ROOT / "cells" / "vga.spice"
CORNER = "tt_27"
TOP = "vga"
INSTANCE = "x1"
X_CONVERTER = "xx"
FOLD = f"{INSTANCE}.xf"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IB2 = 4e-9
# the THD peak 2 IB2 over the 4 IB2 of Iin = 4 IB2 sinh(vx)
THD_DRIVE = 0.5

# The hand figure leaves out every pole but in's (the fold mirror, the local loops), the gate charge that
# the pairs' sources carry along (in reads 3.53 pF at 1 MHz against 3.83 pF summed) and the real IB2.
# With the fold mirror replaced by an ideal copy the ac deck read 17.2 kHz, 24% over the hand figure (a
# one-off run, not kept).
BANDWIDTH_TOLERANCE = 0.3
# gm, C_in and wf read 3 to 7% off a one-off voltage-driven ac run, worth 7% here, and 0.25 still fails a
# factor sqrt 2
TWO_POLE_TOLERANCE = 0.25
# The bench reads 15% under the ideal law, and a peak off by sqrt(2) moves the THD by 0.52 or 1.83 times.
THD_TOLERANCE = 0.25

OP_BODY = """\
vdd vdd 0 {vdd}
iref vdd iref 4n
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}
iin 0 in dc 0
vout out 0 {vdd/2}

x1 vdd 0 iref g0 g1 g2 g3 in out vga
"""
OP_FIGURES = ("id", "gm", "cgg", "cdd")


# hand figures

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def loop_transconductance(ib2, slope, temp_c):
    """The x loop's transconductance 4 IB2/(n UT)."""
    if not (math.isfinite(ib2) and ib2 > 0):
        raise ValueError(f"IB2 {ib2} must be positive")
    if not (math.isfinite(slope) and slope >= 1):
        raise ValueError(f"a slope factor of {slope} is not physical")
    return 4 * ib2 / (slope * thermal_voltage(temp_c))


def pole_hz(ib2, slope, temp_c, capacitance):
    """The in node's pole: the x loop's transconductance 4 IB2/(n UT) over the node's capacitance."""
    if not (math.isfinite(ib2) and ib2 > 0 and math.isfinite(capacitance) and capacitance > 0):
        raise ValueError(f"IB2 {ib2} and the capacitance {capacitance} must be positive")
    return loop_transconductance(ib2, slope, temp_c) / (2 * math.pi * capacitance)


def two_pole_hz(gm, capacitance, fold_gm, fold_capacitance):
    """The half-power frequency of T/(1+T), T(s) = (gm/2)(1 + 1/(1 + s/wf))/(s C), where the Ia half of the
    loop transconductance reaches in through the fold mirror's pole wf = fold_gm/fold_capacitance."""
    for value in (gm, capacitance, fold_gm, fold_capacitance):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{value} is no transconductance or capacitance")
    crossover, fold_pole = gm / capacitance, fold_gm / fold_capacitance

    def gain(frequency):
        s = 2j * math.pi * frequency
        loop = gm / 2 * (1 + 1 / (1 + s / fold_pole)) / (s * capacitance)
        return abs(loop / (1 + loop))

    # The gain is 1 at DC, where T is unbounded, and the scan takes the first crossing past any peak.
    frequencies = np.logspace(-3, 3, 1201) * crossover / (2 * math.pi)
    below = np.nonzero(np.array([gain(frequency) for frequency in frequencies]) < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"no half-power point between {frequencies[0]:.3g} and {frequencies[-1]:.3g} Hz")
    return brentq(lambda frequency: gain(frequency) - 1 / math.sqrt(2), frequencies[below[0] - 1],
                  frequencies[below[0]], xtol=1e-9 * frequencies[below[0]])


def asinh_thd_pct(drive, points=4096, harmonics=9):
    """THD in percent of asinh(drive sin theta), harmonics 2 to 9 over the first as the thd bench takes them."""
    if not (math.isfinite(drive) and drive > 0):
        raise ValueError(f"a drive of {drive} has no distortion to compute")
    theta = 2 * math.pi * np.arange(points) / points
    amplitudes = np.abs(np.fft.rfft(np.arcsinh(drive * np.sin(theta))))[1:harmonics + 1]
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def within(found, hand, tolerance):
    for value in (found, hand):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{value} is no figure to compare")
    return abs(found / hand - 1) <= tolerance


# the in node's devices

def kit_devices(path=NETLIST, top=TOP, instance=INSTANCE, text=None):
    """Every kit transistor under the top subcircuit, by its ngspice name, with its drain, gate, source and
    bulk as nets of the top level (inner nets qualified by their path) and its m and mult copies."""
    ports, devices = netlist.flatten(path, top, text)

    def net(node):
        return node if node in ports else f"{instance}.{node}"

    return {f"m.{instance}.{device.name.lower()}.m{MODELS[device.kind]}":
            (*(net(node) for node in (device.drain, device.gate, device.source, device.bulk)), device.copies)
            for device in devices}


def on_node(devices, node="in"):
    """The devices whose gate is on node and those whose drain is; any other terminal there is refused,
    because the hand figure counts gate and drain charge only."""
    gates, drains = [], []
    for name, (drain, gate, source, bulk, copies) in devices.items():
        if node not in (drain, gate, source, bulk):
            continue
        if node in (source, bulk):
            raise ValueError(f"{name} has its source or bulk on {node}")
        if copies != 1:
            raise ValueError(f"{name} on {node} is multiplied, and ngspice reports one copy")
        if gate == node:
            gates.append(name)
        if drain == node:
            drains.append(name)
    if not gates:
        raise ValueError(f"no gate is on {node}")
    return gates, drains


def op_deck(names, corner=CORNER):
    lines = [OP_BODY, ".control", "op"]
    for name in names:
        for figure in OP_FIGURES:
            lines += [f"let value = @{name}[{figure}]", f'echo "{name}.{figure} = $&value"']
    lines += [".endc", ".end"]
    return spice.compose("op: the in and fold nodes' devices at code 15", "\n".join(lines), corner,
                         includes=[NETLIST])


def op_figures(output, names):
    figures = spice.figures(output, [f"{name}.{figure}" for name in names for figure in OP_FIGURES])
    for name in names:
        for figure in OP_FIGURES:
            value = figures[f"{name}.{figure}"]
            if not math.isfinite(value) or (figure != "cdd" and value <= 0):
                raise spice.SpiceError(f"{name}.{figure} = {value} is no operating point")
    return figures


def node_capacitance(figures, gates, drains):
    return sum(figures[f"{name}.cgg"] for name in gates) + sum(figures[f"{name}.cdd"] for name in drains)


def in_node(output, gates, drains, converter=f"m.{INSTANCE}.{X_CONVERTER}."):
    """The x converter's slope factor times UT from the gm over id of its devices on in, and in's capacitance
    as the gate capacitance of every device on it plus the drain capacitance of those with a drain there."""
    figures = op_figures(output, sorted(set(gates) | set(drains)))

    converter_gates = [name for name in gates if name.startswith(converter)]
    if not converter_gates:
        raise ValueError(f"no device of the x converter ({converter}) has its gate on in")
    slope_ut = sum(figures[f"{name}.id"] for name in converter_gates) / sum(
        figures[f"{name}.gm"] for name in converter_gates)
    return slope_ut, node_capacitance(figures, gates, drains)


def fold_node(output, gates, drains):
    """The fold diode's gm, summed over the units with gate and drain on xf, and xf's capacitance counted as
    in's is."""
    figures = op_figures(output, sorted(set(gates) | set(drains)))

    diodes = [name for name in gates if name in drains]
    if not diodes:
        raise ValueError(f"no diode has its gate and drain on {FOLD}")
    return sum(figures[f"{name}.gm"] for name in diodes), node_capacitance(figures, gates, drains)


# runs at tt_27

@pytest.fixture(scope="module")
def runs():
    devices = kit_devices()
    gates, drains = on_node(devices)
    fold_gates, fold_drains = on_node(devices, FOLD)
    names = sorted(set(gates) | set(drains) | set(fold_gates) | set(fold_drains))
    jobs = {
        "thd": lambda: decks.run("thd", NETLIST, ["thd_in_pct_c4"], corner=CORNER),
        "ac": lambda: decks.run("ac", NETLIST, ["bw_khz"], corner=CORNER),
        "deck": lambda: spice.run(op_deck(names)),
    }

    def work(job):
        try:
            return job()
        except (spice.SpiceError, ValueError) as error:
            return error

    # two ngspice runs at a time
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(work, job) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}

    found["op"] = work(lambda: in_node(result(found, "deck"), gates, drains))
    found["fold"] = work(lambda: fold_node(result(found, "deck"), fold_gates, fold_drains))
    return found


def result(runs, name):
    found = runs[name]
    if isinstance(found, Exception):
        raise found
    return found


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "bw_khz 22.8 kHz against 13.9 kHz by hand (n = 1.85, in at 3.83 pF), 64% over: the fold mirror's pole "
    "near 27 kHz lags half of the loop transconductance at crossover and lifts the -3 dB point, and with an "
    "ideal fold the ac deck read 17.2 kHz in a one-off run on the netlist before the Y1 supply and unit changes"))
def test_bandwidth_is_the_in_node_pole(runs):
    slope_ut, capacitance = result(runs, "op")
    temp_c = spice.corner(CORNER)[1]
    slope = slope_ut / thermal_voltage(temp_c)
    hand_khz = pole_hz(IB2, slope, temp_c, capacitance) / 1e3
    found_khz = result(runs, "ac")["bw_khz"]

    assert within(found_khz, hand_khz, BANDWIDTH_TOLERANCE), \
        f"bw_khz {found_khz:.2f} against {hand_khz:.2f} kHz by hand (n {slope:.3f}, C_in {capacitance * 1e12:.3f} pF)"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "bw_khz 22.8 kHz against 15.9 kHz by the two-pole loop (fold pole 26.3 kHz from 244.8 nS over 1.484 pF), "
    "44% over: T/(1+T) is the fed-back current, while the output cells copy in's voltage, which the fold's lag "
    "lifts rather than cuts, and the x converter's local loops add their own lag to both halves"))
def test_bandwidth_is_the_two_pole_loop(runs):
    # With in driven by a voltage source, the fold half of the loop current lags the direct half as a pole near
    # 27 kHz would, and sb moves with in by 0.17 of its swing at 14 kHz, so the local loops at da and db lag
    # both halves as well. in's voltage then falls 3 dB at 26.7 kHz and the output cells' transconductance at
    # 57.7 kHz, which together give bw_khz. These figures come from one-off diagnostic decks that were not kept,
    # run on the netlist before the Y1 supply and unit changes.
    slope_ut, capacitance = result(runs, "op")
    fold_gm, fold_capacitance = result(runs, "fold")
    temp_c = spice.corner(CORNER)[1]
    slope = slope_ut / thermal_voltage(temp_c)
    gm = loop_transconductance(IB2, slope, temp_c)
    hand_khz = two_pole_hz(gm, capacitance, fold_gm, fold_capacitance) / 1e3
    found_khz = result(runs, "ac")["bw_khz"]

    assert within(found_khz, hand_khz, TWO_POLE_TOLERANCE), (
        f"bw_khz {found_khz:.2f} against {hand_khz:.2f} kHz by hand (gm {gm * 1e6:.3f} uS, C_in "
        f"{capacitance * 1e12:.3f} pF, fold pole {fold_gm / fold_capacitance / (2 * math.pi) / 1e3:.1f} kHz from "
        f"{fold_gm * 1e9:.1f} nS over {fold_capacitance * 1e12:.3f} pF)")


def test_input_distortion_follows_the_sinh_law(runs):
    # The cell's third harmonic sits under the ideal law (0.70% against 0.94%) because its branches rest
    # at 16.7 nA rather than 4 IB2 and each branch's slope factor rises with its current. The fold mirror's
    # lag on Ia alone adds 0.39% of second harmonic, which brings the total back up to 0.80%. These figures
    # come from one-off DC sweeps and harmonic splits that were not kept.
    hand = asinh_thd_pct(THD_DRIVE)
    found = result(runs, "thd")["thd_in_pct_c4"]

    assert within(found, hand, THD_TOLERANCE), f"thd_in_pct_c4 {found:.3f} against {hand:.3f} by hand"


# the hand figures themselves

def test_asinh_thd_follows_its_series():
    # asinh x = x - x^3/6 + 3 x^5/40 gives a third harmonic over the first of a^2/24 (1 - 7 a^2/16)
    assert asinh_thd_pct(0.01) == pytest.approx(100 * 0.01 ** 2 / 24, rel=1e-4)
    assert asinh_thd_pct(0.1) == pytest.approx(100 * 0.1 ** 2 / 24 * (1 - 7 * 0.1 ** 2 / 16), rel=1e-4)


def test_thd_tolerance_catches_a_wrong_peak():
    hand = asinh_thd_pct(THD_DRIVE)

    for factor in (math.sqrt(2), 1 / math.sqrt(2), 2, 0.5):
        assert not within(asinh_thd_pct(THD_DRIVE * factor), hand, THD_TOLERANCE), factor


def test_pole_of_a_known_case():
    # 16 nA over 2 UT at 27 C is 0.3093 uS, and over 2 pi 1 pF that is 49.23 kHz
    assert pole_hz(4e-9, 2.0, 27.0, 1e-12) == pytest.approx(49.226e3, rel=1e-4)
    assert pole_hz(8e-9, 2.0, 27.0, 1e-12) == pytest.approx(2 * 49.226e3, rel=1e-4)
    assert pole_hz(4e-9, 2.0, 27.0, 2e-12) == pytest.approx(49.226e3 / 2, rel=1e-4)
    assert pole_hz(4e-9, 4.0, 27.0, 1e-12) == pytest.approx(49.226e3 / 2, rel=1e-4)


def test_two_pole_of_known_cases():
    gm, capacitance = 3e-7, 3e-12
    single = gm / (2 * math.pi * capacitance)

    # a fold pole far above the crossover leaves the single pole, one far below it the direct half alone
    assert two_pole_hz(gm, capacitance, 1.0, 1e-15) == pytest.approx(single, rel=1e-6)
    assert two_pole_hz(gm, capacitance, 1e-15, 1.0) == pytest.approx(single / 2, rel=1e-6)

    # At wf = gm/(2 C) the gain squared is (1 + x^2)/(1 + 4 x^4) with x = w C/gm, half at x^2 = (1 + sqrt 5)/4.
    assert two_pole_hz(gm, capacitance, gm / 2, capacitance) == pytest.approx(
        single * math.sqrt((1 + math.sqrt(5)) / 4), rel=1e-6)


def test_two_pole_scales_with_its_poles():
    hand = two_pole_hz(3.3e-7, 3.8e-12, 2.3e-7, 1.3e-12)

    assert two_pole_hz(6.6e-7, 3.8e-12, 4.6e-7, 1.3e-12) == pytest.approx(2 * hand, rel=1e-6)
    assert not within(two_pole_hz(6.6e-7, 3.8e-12, 4.6e-7, 1.3e-12), hand, TWO_POLE_TOLERANCE)
    assert not within(two_pole_hz(3.3e-7, 7.6e-12, 2.3e-7, 2.6e-12), hand, TWO_POLE_TOLERANCE)


def test_two_pole_tolerance_catches_a_factor_of_sqrt_two():
    for factor in (math.sqrt(2), 1 / math.sqrt(2), 2, 0.5):
        assert not within(15.9 * factor, 15.9, TWO_POLE_TOLERANCE), factor


def test_bandwidth_tolerance_catches_a_factor_of_two():
    assert not within(2 * 13.9, 13.9, BANDWIDTH_TOLERANCE)
    assert not within(13.9 / 2, 13.9, BANDWIDTH_TOLERANCE)


def test_within_at_its_limits():
    assert within(12.49, 10, 0.25)
    assert not within(12.51, 10, 0.25)
    assert within(7.51, 10, 0.25)
    assert not within(7.49, 10, 0.25)
    assert within(10, 12.49, 0.25)
    assert not within(10, 7.9, 0.25)


@pytest.mark.parametrize("arguments", [(0, 2.0, 27.0, 1e-12), (4e-9, 0.9, 27.0, 1e-12),
                                       (4e-9, 2.0, 27.0, 0), (4e-9, math.nan, 27.0, 1e-12)])
def test_pole_refuses_unphysical_inputs(arguments):
    with pytest.raises(ValueError):
        pole_hz(*arguments)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [0, -1e-7, math.nan, math.inf])
def test_two_pole_refuses_unphysical_inputs(position, value):
    arguments = [3.3e-7, 3.8e-12, 2.3e-7, 1.3e-12]
    arguments[position] = value

    with pytest.raises(ValueError):
        two_pole_hz(*arguments)


@pytest.mark.parametrize("drive", [0, -0.5, math.nan])
def test_asinh_thd_refuses_no_drive(drive):
    with pytest.raises(ValueError):
        asinh_thd_pct(drive)


@pytest.mark.parametrize("pair", [(math.nan, 10), (10, 0), (-1, 10)])
def test_within_refuses_no_figure(pair):
    with pytest.raises(ValueError):
        within(*pair, 0.25)


# the in node's devices and their reading

def test_devices_on_in():
    gates, drains = on_node(kit_devices())
    pfet, nfet = "msky130_fd_pr__pfet_01v8_lvt", "msky130_fd_pr__nfet_01v8_lvt"

    # x converter 4 + 8, Y1 cell 2 + 8 and Y2 cell 1 + 4 gates, the x converter's Ib drains and the fold copies
    assert len(gates) == 27
    assert len(drains) == 12
    assert f"m.x1.xx.xmra_0.{pfet}" in gates
    assert f"m.x1.xo2.xmob_3.{pfet}" in gates
    assert f"m.x1.xx.xmob_7.{pfet}" in drains
    assert f"m.x1.xmfc_3_1.{nfet}" in drains
    assert f"m.x1.xx.xmoa_0.{pfet}" not in gates + drains


def test_devices_on_the_fold():
    gates, drains = on_node(kit_devices(), FOLD)
    pfet, nfet = "msky130_fd_pr__pfet_01v8_lvt", "msky130_fd_pr__nfet_01v8_lvt"

    # MF and MFC units of a short and a long device each; the x converter's oa drains and the diodes' tops
    assert len(gates) == 16
    assert len(drains) == 12
    assert f"m.x1.xmf_0_2.{nfet}" in gates
    assert f"m.x1.xmfc_3_1.{nfet}" in gates
    assert f"m.x1.xmf_2_1.{nfet}" in drains
    assert f"m.x1.xx.xmoa_7.{pfet}" in drains
    assert f"m.x1.xmfc_0_1.{nfet}" not in drains
    assert f"m.x1.xmf_0_2.{nfet}" not in drains


HIERARCHY = """\
.subckt pair a b c w
XM1 a b c w sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends pair
.subckt vga in out vdd
XP out in inner vdd pair
XM2 inner in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends vga
"""
HIERARCHY_FILE = "hierarchy.spice"


def test_devices_follow_the_hierarchy():
    devices = kit_devices(HIERARCHY_FILE, text=HIERARCHY)

    assert devices["m.x1.xp.xm1.msky130_fd_pr__pfet_01v8_lvt"][:4] == ("out", "in", "x1.inner", "vdd")
    assert on_node(devices) == (["m.x1.xp.xm1.msky130_fd_pr__pfet_01v8_lvt",
                                 "m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt"], [])


@pytest.mark.parametrize("netlist", [
    HIERARCHY.replace("XM2 inner in vdd", "XM2 inner vdd in"),
    HIERARCHY.replace("XM2 inner in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1", "XM2 inner in vdd vdd "
                      "sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2"),
    HIERARCHY.replace("XP out in inner vdd pair", "XP out in inner pair"),
    HIERARCHY.replace(".subckt vga", ".subckt amp"),
])
def test_devices_refuse_what_the_hand_figure_cannot_count(netlist):
    with pytest.raises(ValueError):
        on_node(kit_devices(HIERARCHY_FILE, text=netlist))


def op_output(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_in_node_reading():
    gate, both = "m.x1.xx.a.mkit", "m.x1.xx.b.mkit"
    values = {f"{gate}.id": 1e-9, f"{gate}.gm": 2e-8, f"{gate}.cgg": 1e-13, f"{gate}.cdd": 0,
              f"{both}.id": 3e-9, f"{both}.gm": 4e-8, f"{both}.cgg": 2e-13, f"{both}.cdd": 1e-15}

    slope_ut, capacitance = in_node(op_output(values), [gate, both], [both])

    assert slope_ut == pytest.approx(4e-9 / 6e-8)
    assert capacitance == pytest.approx(3.01e-13)


@pytest.mark.parametrize("fault", ["missing", "garbled", "nan", "no current"])
def test_in_node_reading_refuses_a_bad_run(fault):
    gate = "m.x1.xx.a.mkit"
    values = {f"{gate}.id": 1e-9, f"{gate}.gm": 2e-8, f"{gate}.cgg": 1e-13, f"{gate}.cdd": 0}
    if fault == "missing":
        del values[f"{gate}.cgg"]
    elif fault == "garbled":
        values[f"{gate}.gm"] = "2e-8e"
    elif fault == "nan":
        values[f"{gate}.cgg"] = "nan"
    else:
        values[f"{gate}.id"] = 0

    with pytest.raises(spice.SpiceError):
        in_node(op_output(values), [gate], [])


FOLD_UNITS = ("m.x1.mf.mkit", "m.x1.mfc.mkit", "m.x1.xx.oa.mkit")


def fold_values():
    diode, copy, output = FOLD_UNITS
    return {f"{diode}.id": 2e-9, f"{diode}.gm": 6e-8, f"{diode}.cgg": 1.5e-13, f"{diode}.cdd": 2e-17,
            f"{copy}.id": 2.1e-9, f"{copy}.gm": 6.1e-8, f"{copy}.cgg": 1.6e-13, f"{copy}.cdd": 3e-17,
            f"{output}.id": 1e-9, f"{output}.gm": 2e-8, f"{output}.cgg": 1.7e-13, f"{output}.cdd": 5e-18}


def test_fold_node_reading():
    diode, copy, output = FOLD_UNITS

    fold_gm, capacitance = fold_node(op_output(fold_values()), [diode, copy], [diode, output])

    assert fold_gm == pytest.approx(6e-8)
    assert capacitance == pytest.approx(1.5e-13 + 1.6e-13 + 2e-17 + 5e-18)


@pytest.mark.parametrize("fault", ["missing", "garbled", "nan", "no current"])
def test_fold_node_reading_refuses_a_bad_run(fault):
    diode, copy, output = FOLD_UNITS
    values = fold_values()
    if fault == "missing":
        del values[f"{copy}.cgg"]
    elif fault == "garbled":
        values[f"{diode}.gm"] = "6e-8e"
    elif fault == "nan":
        values[f"{output}.cdd"] = "nan"
    else:
        values[f"{diode}.id"] = 0

    with pytest.raises(spice.SpiceError):
        fold_node(op_output(values), [diode, copy], [diode, output])


def test_fold_node_reading_needs_a_diode():
    diode, copy, output = FOLD_UNITS

    with pytest.raises(ValueError):
        fold_node(op_output(fold_values()), [diode, copy], [output])
