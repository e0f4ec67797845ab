"""Fit the EKV model of both lvt devices to ngspice sweeps of the kit's models.

For each corner one ngspice job loads the kit's library once and sweeps the gate of every device, length
and finger width side by side, source and bulk tied, once with the drain in saturation and once at a small drain
voltage. IS0, n and VT0 are fitted to the logarithm of the saturated sweep, where the sizer works, and
the model is then judged on both sweeps: every point whose error is past 20% inside IC 0.01 to 1 is listed.
"""

import argparse
import concurrent.futures
import dataclasses
import logging
import math
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from shovek import ekv, spice
from shovek.paths import BUILD

LENGTHS = {"nfet": [0.15, 0.25, 0.5, 1, 2, 4, 8, 10], "pfet": [0.35, 0.5, 1, 1.5, 2, 4, 8, 10, 20]}
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
WIDTHS = {"nfet": [0.42, 0.7, 1, 2, 3, 5], "pfet": [0.42, 0.7, 1, 2, 3, 5]}
VDS_SATURATED = 0.5
VDS_SMALL = 0.05
SWEEP = (-0.4, 1.0, 0.005)
FIT_BAND = (0.003, 3.0)
JUDGED_BAND = (0.01, 1.0)
ERROR_LIMIT = 0.20
SWEEPS = {"sat": VDS_SATURATED, "lin": VDS_SMALL}


class FitError(RuntimeError):
    pass


@dataclasses.dataclass
class Miss:
    device: str
    l: float
    w: float
    corner: str
    sweep: str
    ic: float
    error: float

    def line(self):
        return (f"{self.device} L={self.l:g} W={self.w:g} {self.corner} {self.sweep} IC={self.ic:.3g} "
                f"error={100 * self.error:+.1f}%")


def geometries():
    return [(device, float(l), float(w)) for device in LENGTHS for l in LENGTHS[device] for w in WIDTHS[device]]


def instance(device, l, w, sweep):
    return f"{device[0]}{sweep}_{l:g}_{w:g}".replace(".", "p")


def deck(corner_name, library=None):
    """One deck that sweeps every device and length at one corner, loading the library once."""
    process, temp = spice.corner(corner_name)
    library = library or spice.kit_library()
    start, stop, step = SWEEP
    lines = [f"* EKV fit sweeps of the lvt devices at {corner_name}",
             f".lib {library} {process}",
             f".temp {temp:g}",
             ".option gmin=1e-15",
             "",
             "* gate sweep: nfet gates on g, pfet gates on vtop - g",
             "vg g 0 0",
             "vtop top 0 1.0",
             "eg gp 0 top g 1"]
    for device, l, w in geometries():
        lines += ["", f"* {device} W/L = {w:g}/{l:g}"]
        for sweep, vds in SWEEPS.items():
            name = instance(device, l, w, sweep)
            if device == "nfet":
                lines += [f"vd_{name} d_{name} 0 {vds:g}",
                          f"vs_{name} s_{name} 0 0",
                          f"x{name} d_{name} g s_{name} 0 {MODELS[device]} w={w:g} l={l:g}"]
            else:
                lines += [f"vd_{name} d_{name} 0 {1.0 - vds:g}",
                          f"vs_{name} top s_{name} 0",
                          f"x{name} d_{name} gp s_{name} top {MODELS[device]} w={w:g} l={l:g}"]
    lines += ["", f".dc vg {start:g} {stop:g} {step:g}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner_name, workdir, library=None, timeout=300):
    """Run the corner's deck through spicelib and return the gate sweep and every device's current."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"fit_{corner_name}.sp"
    deck_path.write_text(deck(corner_name, library))
    (workdir / ".spiceinit").write_text("set num_threads=1\n")

    logging.getLogger("spicelib").setLevel(logging.ERROR)
    NGspiceSimulator.set_compatibility_mode(None)
    try:
        status = NGspiceSimulator.run(deck_path, timeout=timeout, cwd=workdir, exe_log=True)
    except Exception as error:
        raise FitError(f"ngspice did not finish the {corner_name} sweeps: {error}") from error
    log = deck_path.with_suffix(".log")
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    if status != 0 or spice.ERROR.search(log_text):
        lines = [line for line in log_text.splitlines() if spice.ERROR.match(line)][:3]
        raise FitError(f"ngspice failed on the {corner_name} sweeps: " + ("; ".join(lines) or f"exit {status}"))
    return read_raw(deck_path.with_suffix(".raw"))


def read_raw(raw_path):
    from spicelib import RawRead

    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise FitError(f"ngspice wrote no raw file {raw_path}")
    try:
        raw = RawRead(str(raw_path), verbose=False)
        names = raw.get_trace_names()
        gate = np.asarray(raw.get_trace("v(v-sweep)").get_wave(0), dtype=float)
        currents = {}
        for device, l, w in geometries():
            for sweep in SWEEPS:
                trace = f"i(vs_{instance(device, l, w, sweep)})"
                if trace not in names:
                    raise FitError(f"{raw_path} lacks {trace}")
                currents[(device, l, w, sweep)] = np.abs(np.asarray(raw.get_trace(trace).get_wave(0), dtype=float))
    except FitError:
        raise
    except Exception as error:
        raise FitError(f"{raw_path} could not be read: {error}") from error
    return check_sweeps(gate, currents, str(raw_path))


def check_sweeps(gate, currents, where):
    start, stop, step = SWEEP
    expected = int(round((stop - start) / step)) + 1
    if len(gate) != expected or not np.allclose(gate[[0, -1]], [start, stop], atol=step / 10):
        raise FitError(f"{where}: the gate sweep has {len(gate)} points from {gate[0] if len(gate) else 'nothing'}, "
                       f"where {expected} points from {start:g} to {stop:g} V were asked for")
    for key, current in currents.items():
        if len(current) != len(gate) or not np.all(np.isfinite(current)):
            raise FitError(f"{where}: the {key[0]} W/L={key[2]:g}/{key[1]:g} {key[3]} sweep is truncated or holds a non-number")
    return gate, currents


def start_values(gate, current, ut):
    """A first guess from the steepest weak-inversion slope and the point where gm/ID falls to that of IC = 1."""
    usable = current > 1e-13
    if usable.sum() < 10:
        raise FitError("the sweep has fewer than ten usable points")
    log_current = np.log(np.where(usable, current, 1e-13))
    slope = np.gradient(log_current, gate)
    steepest = np.max(slope[usable])
    if steepest <= 0:
        raise FitError("the current does not rise with the gate voltage")
    n = min(max(1.0 / (steepest * ut), 1.05), 3.0)
    ratio = slope * n * ut
    beyond = np.nonzero(usable & (ratio < 1 - math.exp(-1)) & (gate > gate[np.argmax(slope)]))[0]
    at_ic1 = beyond[0] if len(beyond) else len(gate) - 1
    specific = current[at_ic1]
    vt0 = gate[at_ic1] - n * ut * float(ekv.inverse_interpolation(1.0))
    return [math.log(specific), n, vt0]


def fit_one(gate, sweeps, ut, w, l):
    """Fit IS0, n and VT0 of one device and length to the sweeps given (the saturated one alone, as a rule).

    The band of points is taken from the first guess and then once more from the first fit. Letting it
    follow the fit to the end ran away on the short pfet when both sweeps were fitted together, because
    the model has no drain-induced barrier lowering and each smaller IS moved the band further down.
    """
    def model(values):
        return ekv.Params(math.exp(values[0]) * l / w, values[1], values[2])

    params = np.array(start_values(gate, sweeps["sat"], ut))
    for _ in range(2):
        band = model(params)
        masks = {}
        for sweep, current in sweeps.items():
            ic = band.forward(gate, 0.0, ut, w, l) / band.specific_current(w, l)
            masks[sweep] = (ic >= FIT_BAND[0]) & (ic <= FIT_BAND[1]) & (current > 1e-13)
        if sum(mask.sum() for mask in masks.values()) < 6:
            raise FitError("fewer than six points fall in the fitted band")

        def residuals(values):
            trial = model(values)
            parts = []
            for sweep, current in sweeps.items():
                mask = masks[sweep]
                predicted = trial.drain_current(gate[mask], 0.0, SWEEPS[sweep], ut, w, l)
                parts.append(np.log(np.maximum(predicted, 1e-30)) - np.log(current[mask]))
            return np.concatenate(parts)

        result = least_squares(residuals, params, bounds=([-60, 1.0, -1.0], [0, 4.0, 1.5]), x_scale=[1, 0.1, 0.05])
        if not result.success:
            raise FitError(f"the fit did not converge: {result.message}")
        params = result.x
    return model(params)


def judge(device, l, w, corner_name, params, gate, sweeps, ut):
    """The worst error of each sweep inside the judged band, and every point past the limit."""
    worst, misses = {}, []
    for sweep, current in sweeps.items():
        ic = params.forward(gate, 0.0, ut, w, l) / params.specific_current(w, l)
        inside = np.nonzero((ic >= JUDGED_BAND[0]) & (ic <= JUDGED_BAND[1]))[0]
        if len(inside) == 0:
            raise FitError(f"{device} W/L={w:g}/{l:g} {corner_name} {sweep}: no simulated point lies in IC "
                           f"{JUDGED_BAND[0]:g} to {JUDGED_BAND[1]:g}")
        predicted = params.drain_current(gate, 0.0, SWEEPS[sweep], ut, w, l)
        worst[sweep] = 0.0
        for index in inside:
            if current[index] <= 0:
                raise FitError(f"{device} W/L={w:g}/{l:g} {corner_name} {sweep}: no current at IC {ic[index]:.3g}")
            error = predicted[index] / current[index] - 1
            worst[sweep] = max(worst[sweep], abs(error))
            if abs(error) > ERROR_LIMIT:
                misses.append(Miss(device, l, w, corner_name, sweep, float(ic[index]), float(error)))
    return worst, misses


def fit_corner(corner_name, workdir, library=None):
    """Fitted rows and missed points of one corner."""
    _, temp = spice.corner(corner_name)
    ut = ekv.thermal_voltage(temp)
    gate, currents = simulate(corner_name, workdir, library)
    rows, misses = {}, []
    for device, l, w in geometries():
        sweeps = {sweep: currents[(device, l, w, sweep)] for sweep in SWEEPS}
        try:
            params = fit_one(gate, {"sat": sweeps["sat"]}, ut, w, l)
        except FitError as error:
            raise FitError(f"{device} W/L={w:g}/{l:g} at {corner_name}: {error}") from error
        worst, missed = judge(device, l, w, corner_name, params, gate, sweeps, ut)
        rows[(device, l, w)] = {"is0_a": params.is0, "n": params.n, "vt0_v": params.vt0,
                                "worst_sat_pct": 100 * worst["sat"], "worst_small_vds_pct": 100 * worst["lin"],
                                "ic_low": JUDGED_BAND[0], "ic_high": JUDGED_BAND[1]}
        misses += missed
    return temp, rows, misses


def worst_rows(results):
    """For each device and sweep, the geometry and corner with the largest error."""
    worst = {}
    for corner_name, (_, rows, _) in results.items():
        for (device, l, w), row in rows.items():
            for sweep, column in (("sat", "worst_sat_pct"), ("lin", "worst_small_vds_pct")):
                key = (device, sweep)
                if key not in worst or row[column] > worst[key][3]:
                    worst[key] = (corner_name, l, w, row[column])
    return worst


def grouped(misses):
    """The missed points gathered by device, geometry, corner and sweep: count, IC span and worst error."""
    groups = {}
    for miss in misses:
        key = (miss.device, miss.l, miss.w, miss.corner, miss.sweep)
        count, low, high, worst = groups.get(key, (0, miss.ic, miss.ic, miss.error))
        groups[key] = (count + 1, min(low, miss.ic), max(high, miss.ic),
                       miss.error if abs(miss.error) > abs(worst) else worst)
    return [f"{device} W/L={w:g}/{l:g} {corner_name} {sweep}: {count} points, IC {low:.3g} to {high:.3g}, "
            f"worst {100 * worst:+.1f}%" for (device, l, w, corner_name, sweep), (count, low, high, worst) in groups.items()]


def report(results):
    """The committed report: worst errors by geometry and corner, and the misses gathered."""
    lines = ["# Generated by 'shovek fit' from ngspice sweeps of the kit's models; do not edit",
             f"# EKV fit of the lvt devices: source and bulk tied, fitted at VDS = {VDS_SATURATED:g} V "
             f"and judged at {VDS_SATURATED:g} V (sat) and {VDS_SMALL:g} V (lin)",
             f"# worst drain-current error over IC {JUDGED_BAND[0]:g} to {JUDGED_BAND[1]:g} (%), sat/lin, by device, "
             "L, W (um) and corner",
             "device l_um w_um " + " ".join(results)]
    keys = sorted({key for _, rows, _ in results.values() for key in rows})
    for device, l, w in keys:
        cells = [f"{results[c][1][(device, l, w)]['worst_sat_pct']:.1f}/{results[c][1][(device, l, w)]['worst_small_vds_pct']:.1f}"
                 for c in results]
        lines.append(f"{device} {l:g} {w:g} " + " ".join(cells))
    misses = [miss for _, _, missed in results.values() for miss in missed]
    lines += ["", f"# points outside {100 * ERROR_LIMIT:g}%: {len(misses)}, gathered; 'shovek fit' prints every one"]
    lines += grouped(misses)
    return "\n".join(lines) + "\n", misses


def run(corners, out, workers=None, library=None, keep=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="shovek_fit_"))
    workers = workers or min(len(corners), os.cpu_count() or 1)
    start = time.monotonic()
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(fit_corner, corner_name, scratch / corner_name, library): corner_name
                       for corner_name in corners}
            done = {}
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                done[futures[future]] = future.result()
                print(f"fit: {futures[future]} fitted ({count} of {len(corners)}, {time.monotonic() - start:.0f} s)",
                      file=sys.stderr, flush=True)
            results = {corner_name: done[corner_name] for corner_name in corners}
    finally:
        if not keep:
            shutil.rmtree(scratch, ignore_errors=True)
    for corner_name, (temp, rows, _) in results.items():
        ekv.table_path(corner_name, out).write_text(ekv.format_table(corner_name, temp, rows))
    text, misses = report(results)
    (out / "report.txt").write_text(text)
    return results, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shovek fit", description="fit the EKV model of the lvt devices at the corners")
    parser.add_argument("--corner", action="append", help="a corner name (default: every corner of the specification)")
    parser.add_argument("--out", default=str(BUILD / "fits"),
                        help="folder for the tables and the report (default build/fits; make fit writes data/fits)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice jobs at once (default: one a core)")
    parser.add_argument("--keep", default=None, help="keep the decks, logs and raw files in this folder")
    arguments = parser.parse_args(argv)
    try:
        corners = arguments.corner or spice.corner_names()
        for corner_name in corners:
            spice.corner(corner_name)
        results, misses = run(corners, arguments.out, arguments.workers, keep=arguments.keep)
    except (FitError, spice.SpiceError, ekv.ModelError) as error:
        print(f"shovek fit: {error}", file=sys.stderr)
        return 1
    for (device, sweep), (corner_name, l, w, error) in sorted(worst_rows(results).items()):
        print(f"worst {device} {sweep}: {error:.1f}% at W/L = {w:g}/{l:g} um, {corner_name}")
    print(f"points outside {100 * ERROR_LIMIT:g}% over IC {JUDGED_BAND[0]:g} to {JUDGED_BAND[1]:g}: {len(misses)}")
    for miss in misses:
        print(miss.line())
    print(f"tables and report in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
