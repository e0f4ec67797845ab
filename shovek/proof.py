"""Large-signal predictions of the transconductor proof cells from the fitted EKV model.

The class-AB cell holds each reference device at IB2 with a local loop, so the shared source follows the
reference's gate and each output device carries IS F(v_ref + Vid/(n UT)), which is 2 IB2 exp(+-Vid/(n UT))
in weak inversion. The class-A pair shares its tail IB1 between two devices on one source. Both are solved
with the fitted IS, n and UT of the corner, so moderate inversion is included. Iod is half the difference of
the two output branch currents, positive when outp carries more.
"""

import dataclasses
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from shovek import ekv
from shovek.paths import BUILD



@dataclasses.dataclass(frozen=True)
class Pair:
    """The pfet devices of one cell: unit finger size and the units in each device."""
    w: float
    l: float
    reference_units: int
    output_units: int


def params(table, pair):
    return table.params("pfet", pair.l, pair.w)


def weak_gm_factor(ic):
    """gm/ID times n UT of a saturated device: 1 in weak inversion, 0.63 at IC = 1."""
    return float(ekv.gm_over_id(ic, 1.0, 1.0))


def bias_ratio(ic_class_ab, ic_class_a):
    """IB1/IB2 for equal small-signal gm, with each cell's output devices at its inversion coefficient."""
    return 8 * weak_gm_factor(ic_class_ab) / weak_gm_factor(ic_class_a)


def sinh_iod(vid, ib2, table, pair):
    """Iod of the class-AB cell; IB2 is the reference current of each half."""
    fitted = params(table, pair)
    unit = fitted.specific_current(pair.w, pair.l)
    reference = ib2 / (unit * pair.reference_units)
    start = float(ekv.inverse_interpolation(reference))
    step = np.asarray(vid, dtype=float) / (fitted.n * table.ut)
    outp = unit * pair.output_units * ekv.interpolation(start + step)
    outn = unit * pair.output_units * ekv.interpolation(start - step)
    return (outp - outn) / 2


def sinh_range(ib2, table, pair):
    """The largest |Vid| at which the class-AB output device stays at or under IC = 1."""
    fitted = params(table, pair)
    unit = fitted.specific_current(pair.w, pair.l)
    start = float(ekv.inverse_interpolation(ib2 / (unit * pair.reference_units)))
    output_rest = float(ekv.interpolation(start)) * pair.reference_units / pair.output_units
    if output_rest >= 1:
        raise ekv.ModelError(f"the class-AB output device sits at IC {output_rest:.3g} at rest, past IC = 1")
    return (float(ekv.inverse_interpolation(1.0)) - start) * fitted.n * table.ut


def tanh_iod(vid, ib1, table, pair):
    """Iod of the class-A pair with a tail of IB1; pair.output_units is the units of each pair device."""
    fitted = params(table, pair)
    specific = fitted.specific_current(pair.w, pair.l) * pair.output_units
    results = []
    for value in np.atleast_1d(np.asarray(vid, dtype=float)):
        half = value / (2 * fitted.n * table.ut)

        def tail_error(common):
            return specific * (ekv.interpolation(common + half) + ekv.interpolation(common - half)) - ib1

        common = brentq(tail_error, -80.0, 80.0, xtol=1e-12)
        outp = specific * ekv.interpolation(common + half)
        outn = specific * ekv.interpolation(common - half)
        results.append((outp - outn) / 2)
    return np.asarray(results) if np.ndim(vid) else float(results[0])


def tanh_range(ib1, table, pair):
    """The largest |Vid| at which a class-A pair device stays at or under IC = 1, capped at 8 n UT."""
    fitted = params(table, pair)
    specific = fitted.specific_current(pair.w, pair.l) * pair.output_units
    cap = 8 * fitted.n * table.ut
    if ib1 <= specific:
        return cap
    if ib1 / 2 >= specific:
        raise ekv.ModelError(f"the class-A pair devices sit at IC {ib1 / 2 / specific:.3g} at rest, past IC = 1")
    limit = brentq(lambda v: tanh_iod(v, ib1, table, pair) + ib1 / 2 - specific, 0.0, cap)
    return min(limit, cap)


def error_pct(vid, simulated, predicted, bias, floor=0.10):
    """Largest error relative to the prediction, over points where the prediction is at least floor x bias."""
    vid, simulated, predicted = (np.asarray(array, dtype=float) for array in (vid, simulated, predicted))
    if not (len(vid) == len(simulated) == len(predicted)) or len(vid) == 0:
        raise ValueError("the sweep and the prediction differ in length or are empty")
    if not np.all(np.isfinite(simulated)):
        raise ValueError("the simulated sweep holds a non-number")
    judged = np.abs(predicted) >= floor * bias
    if not judged.any():
        raise ValueError(f"no point of the sweep has a predicted current of {floor:g} of the bias or more")
    errors = np.abs(simulated[judged] - predicted[judged]) / np.abs(predicted[judged])
    worst = int(np.argmax(errors))
    return 100 * float(errors[worst]), float(vid[judged][worst])


def static_ratio(ib2, ib1, class_ab_overhead, class_a_overhead):
    """Whole supply of the class-AB cell over the class-A one: 6 IB2 and IB1, each with its bias branches."""
    return (6 * ib2 + class_ab_overhead) / (ib1 + class_a_overhead)


def read_sweep(path):
    """Vid and the Iod of both cells from the sweep bench's iod.txt."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError as error:
        raise ValueError(f"the sweep bench wrote no {path}") from error
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 3:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a Vid, sinh and tanh sweep")
    return data[:, 0], data[:, 1], data[:, 2]


def cell_pairs():
    from shovek.cells import SINH_GM, TANH_GM

    sinh = Pair(SINH_GM["unit"]["w"], SINH_GM["unit"]["l"], 1, SINH_GM["output_units"])
    tanh = Pair(TANH_GM["unit"]["w"], TANH_GM["unit"]["l"], TANH_GM["pair_units"], TANH_GM["pair_units"])
    return sinh, SINH_GM["ib2_na"] * 1e-9, tanh, TANH_GM["ib1_na"] * 1e-9


def compare(vid, sinh_simulated, tanh_simulated, corner, folder=ekv.FIT_DIR):
    """The largest error of each prediction over its range, and the Vid where it falls."""
    table = ekv.load(corner, folder)
    sinh_pair, ib2, tanh_pair, ib1 = cell_pairs()
    inside = np.abs(vid) <= sinh_range(ib2, table, sinh_pair) + 1e-12
    sinh = error_pct(vid[inside], sinh_simulated[inside], sinh_iod(vid[inside], ib2, table, sinh_pair), ib2)
    inside = np.abs(vid) <= tanh_range(ib1, table, tanh_pair) + 1e-12
    tanh = error_pct(vid[inside], tanh_simulated[inside], tanh_iod(vid[inside], ib1, table, tanh_pair), ib1)
    return sinh, tanh


def bias_condition(corners, folder=ekv.FIT_DIR):
    """For each corner: the rest IC of both cells' output devices, the IB1/IB2 for equal gm and the static ratio."""
    from shovek.cells import IBIAS_NA

    sinh_pair, ib2, tanh_pair, ib1 = cell_pairs()
    rows = []
    for corner in corners:
        table = ekv.load(corner, folder)
        unit = params(table, sinh_pair).specific_current(sinh_pair.w, sinh_pair.l)
        ic_class_ab = ib2 / (unit * sinh_pair.reference_units)
        ic_class_a = (ib1 / 2) / (params(table, tanh_pair).specific_current(tanh_pair.w, tanh_pair.l)
                                  * tanh_pair.output_units)
        ratio = bias_ratio(ic_class_ab, ic_class_a)
        pin = IBIAS_NA * 1e-9
        # the class-AB cell's pin and replica branches, and the class-A cell's pin and double replica
        rows.append({"corner": corner, "ic_class_ab": ic_class_ab, "ic_class_a": ic_class_a, "ratio": ratio,
                     "static_ratio": static_ratio(ib2, ratio * ib2, 2 * pin, 3 * pin),
                     "drawn_static_ratio": static_ratio(ib2, ib1, 2 * pin, 3 * pin)})
    return rows


def simulate_sweep(corner, workdir):
    """The sweep bench on the schematic netlists at one corner: Vid and Iod of both cells."""
    from shovek import spice

    root = Path(__file__).resolve().parent.parent
    body = (root / "benches" / "sweep.sp").read_text().split("\n", 1)[1]
    cells = [root / "cells" / "sinh_gm.spice", root / "cells" / "tanh_gm.spice"]
    spice.run(spice.compose(f"sweep at {corner}", body, corner, includes=cells), keep=workdir)
    return read_sweep(Path(workdir) / "iod.txt")


def plot(corners, out, workers=None, folder=ekv.FIT_DIR):
    """One panel a corner: the simulated Iod of both cells with the predictions over their ranges."""
    import concurrent.futures
    import os
    import sys
    import tempfile
    import time

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    sinh_pair, ib2, tanh_pair, ib1 = cell_pairs()
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="shovek_proof_") as scratch:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers or min(len(corners), os.cpu_count() or 1)) as pool:
            futures = {pool.submit(simulate_sweep, corner, Path(scratch) / corner): corner for corner in corners}
            done = {}
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                done[futures[future]] = future.result()
                print(f"proof plot: {futures[future]} swept ({count} of {len(corners)}, "
                      f"{time.monotonic() - start:.0f} s)", file=sys.stderr, flush=True)
            sweeps = {corner: done[corner] for corner in corners}

    columns = 4
    rows = (len(corners) + columns - 1) // columns
    figure, axes = pyplot.subplots(rows, columns, figsize=(4 * columns, 3.2 * rows), squeeze=False)
    for axis, corner in zip(axes.flat, corners):
        vid, sinh_simulated, tanh_simulated = sweeps[corner]
        table = ekv.load(corner, folder)
        sinh_limit, tanh_limit = sinh_range(ib2, table, sinh_pair), tanh_range(ib1, table, tanh_pair)
        sinh_inside, tanh_inside = np.abs(vid) <= sinh_limit, np.abs(vid) <= tanh_limit
        axis.plot(1e3 * vid, 1e9 * sinh_simulated, color="tab:blue", label="sinh_gm, simulated")
        axis.plot(1e3 * vid[sinh_inside], 1e9 * sinh_iod(vid[sinh_inside], ib2, table, sinh_pair),
                  color="tab:blue", linestyle="--", label="sinh_gm, predicted")
        axis.plot(1e3 * vid, 1e9 * tanh_simulated, color="tab:red", label="tanh_gm, simulated")
        axis.plot(1e3 * vid[tanh_inside], 1e9 * tanh_iod(vid[tanh_inside], ib1, table, tanh_pair),
                  color="tab:red", linestyle="--", label="tanh_gm, predicted")
        axis.set_title(corner)
        axis.set_xlabel("Vid (mV)")
        axis.set_ylabel("Iod (nA)")
        axis.grid(True, alpha=0.3)
    for axis in list(axes.flat)[len(corners):]:
        axis.axis("off")
    axes.flat[0].legend(fontsize=7)
    figure.suptitle("Iod of the proof cells (schematic) against the fitted-model predictions")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(figure)
    return sweeps


def fitted_corners(folder=ekv.FIT_DIR):
    """The corners of the specification that have a fitted table in folder."""
    from shovek import spice

    return [corner for corner in spice.corner_names() if ekv.table_path(corner, folder).is_file()]


def check_tables(corners, folder=ekv.FIT_DIR):
    """Refuse a corner with no fitted table, naming the corners that have one."""
    have = fitted_corners(folder)
    for corner in corners:
        if corner not in have:
            raise ekv.ModelError(f"no fitted table for corner '{corner}' in {folder}; the corners with one are "
                                 f"{', '.join(have) or 'none'}")


def main(argv=None):
    import argparse
    import os
    import sys

    from shovek import spice

    parser = argparse.ArgumentParser(prog="shovek proof", description="the transconductor proof from the fitted model")
    commands = parser.add_subparsers(dest="command", required=True)
    compare_parser = commands.add_parser("compare", help="compare the sweep bench's Iod with the predictions")
    compare_parser.add_argument("sweep", help="iod.txt written by benches/sweep.sp")
    compare_parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default: $SIGNOFF_CORNER")
    bias_parser = commands.add_parser("bias", help="print the recomputed bias condition at every corner")
    bias_parser.add_argument("--corner", action="append", help="a corner (default: every corner of the specification)")
    plot_parser = commands.add_parser("plot", help="simulate the sweep bench at every corner and plot it with the predictions")
    plot_parser.add_argument("--out", default=str(BUILD / "doc" / "transconductor_proof.png"),
                             help="the PNG (default build/doc/transconductor_proof.png; make proof-plot writes doc/)")
    plot_parser.add_argument("--workers", type=int, default=None, help="ngspice jobs at once (default: one a core)")
    arguments = parser.parse_args(argv)

    if arguments.command == "plot":
        try:
            check_tables(spice.corner_names())
            plot(spice.corner_names(), arguments.out, arguments.workers)
        except (ValueError, ekv.ModelError, spice.SpiceError) as error:
            print(f"shovek proof: {error}", file=sys.stderr)
            return 1
        print(arguments.out)
        return 0

    if arguments.command == "bias":
        try:
            check_tables(arguments.corner or spice.corner_names())
            rows = bias_condition(arguments.corner or spice.corner_names())
        except (ekv.ModelError, spice.SpiceError) as error:
            print(f"shovek proof: {error}", file=sys.stderr)
            return 1
        _, ib2, _, ib1 = cell_pairs()
        print(f"drawn IB1/IB2 = {ib1 / ib2:g} (the class-A tail is a whole number of bias copies)")
        print("corner  IC class AB  IC class A  IB1/IB2 for equal gm  static ratio then  static ratio as drawn")
        for row in rows:
            print(f"{row['corner']:7} {row['ic_class_ab']:11.3f} {row['ic_class_a']:11.3f} {row['ratio']:21.3f} "
                  f"{row['static_ratio']:18.3f} {row['drawn_static_ratio']:21.3f}")
        return 0

    if not arguments.corner:
        print("shovek proof: no corner given and SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    try:
        check_tables([arguments.corner])
        vid, sinh_simulated, tanh_simulated = read_sweep(arguments.sweep)
        (sinh, sinh_at), (tanh, tanh_at) = compare(vid, sinh_simulated, tanh_simulated, arguments.corner)
    except (ValueError, ekv.ModelError) as error:
        print(f"shovek proof: {error}", file=sys.stderr)
        return 1
    print(f"sinh_error_pct = {sinh:.4g}")
    print(f"tanh_error_pct = {tanh:.4g}")
    print(f"sinh_error_at_mv = {1e3 * sinh_at:.4g}")
    print(f"tanh_error_at_mv = {1e3 * tanh_at:.4g}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
