"""Start-up check of the drawn VGA: the cases of the start-up study that the core must keep inside enable_settle.

Each case runs as the study runs it, on the drawn arrangement with its ideal switches and pre-charge, one
case after the other. Its gain settles against the last sample of the record, as in the study, and against
the gain of the awake operating point, which a slow tail may not reach inside the record. A case passes
when both readings are inside the limit; one that fails to run or settle counts as a miss.
"""

import argparse
import copy
import json
import subprocess
import sys
import time
from pathlib import Path

from shovek import settle, spice, startup

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "startup_check"
ARRANGEMENT = "precharge_all_x4"
CHECKED = (("ss_m20", "cold", 0), ("tt_85", "cold", 0), ("ss_m20", startup.CODE_STEP, 0))
ROW = "enable_settle"


class CheckError(RuntimeError):
    pass


def settle_limit(limits=spice.LIMITS):
    """The specification's enable_settle limit in us."""
    table = spice.read_toml(limits, CheckError, "specification file")
    rows = [entry for entry in table.get("spec", []) if entry.get("name") == ROW]
    if len(rows) != 1:
        raise CheckError(f"{limits} has {len(rows)} rows named {ROW}, not one")
    if rows[0].get("unit") != "us" or "max" not in rows[0]:
        raise CheckError(f"{limits}: {ROW} has no maximum in us")
    return float(rows[0]["max"])


def changed(sizes, changes):
    """The sizes with some entries replaced, each named by its dotted path (y2.supply.count)."""
    sizes = copy.deepcopy(sizes)
    for key, value in changes.items():
        node, *path = sizes, *key.split(".")
        for part in path[:-1]:
            if not isinstance(node, dict) or part not in node:
                raise KeyError(f"the VGA's sizes have no {key}")
            node = node[part]
        if not isinstance(node, dict) or path[-1] not in node:
            raise KeyError(f"the VGA's sizes have no {key}")
        node[path[-1]] = value
    return sizes


def render_netlist(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vga.spice").write_text(startup.render_study(sizes))


def reference_gain(folder, corner, code, sizes, simulate):
    """The operating-point gain of a corner and code, simulated and written down, or read back."""
    path = Path(folder) / f"{corner}_{code}_operating_point" / "gain.txt"
    if simulate:
        gain = startup.operating_gain(corner, code, sizes, Path(folder) / "vga.spice", keep=path.parent)
        path.write_text(f"gain = {gain!r}\n")
        return gain
    if not path.is_file():
        raise spice.SpiceError(f"no operating-point gain {path}")
    return spice.figures(path.read_text(), ["gain"])["gain"]


def check(folder, sizes, cases=CHECKED, simulate=True):
    """Run or reread every case; a case that cannot run or settle carries its error instead of figures."""
    rows = []
    for corner, case, code in cases:
        row = {"corner": corner, "case": case, "code": code}
        start = time.perf_counter()
        try:
            reference = reference_gain(folder, corner, code, sizes, simulate)
            result = startup.study_case(ARRANGEMENT, corner, case, code, simulate, sizes, folder, reference)
            row.update({key: result[key] for key in ("gain", "settle_us", "reference_gain", "reference_settle_us")})
        except (spice.SpiceError, settle.SettleError) as error:
            row["error"] = str(error)
        row["seconds"] = time.perf_counter() - start if simulate else None
        rows.append(row)
    return rows


def table(rows, limit, cases=CHECKED):
    """The table's lines, and whether every case ran and settled within limit by both readings."""
    lines = ["| Corner | Case | Code | Final gain | Settled (us) | Operating-point gain | Settled to it (us) | "
             "Within limit | Wall time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    passed = [(row["corner"], row["case"], row["code"]) for row in rows] == list(cases)
    if not passed:
        lines.append(f"| missing | the cases run differ from the cases checked ({len(rows)} of {len(cases)}) "
                     "|||||||")
    for row in rows:
        wall = "reread" if row.get("seconds") is None else f"{row['seconds']:.1f}"
        if "error" in row:
            passed = False
            lines.append(f"| {row['corner']} | {row['case']} | {row['code']} | failed: {row['error']} "
                         f"| | | | no | {wall} |")
            continue
        within = max(row["settle_us"], row["reference_settle_us"]) <= limit
        passed = passed and within
        lines.append(f"| {row['corner']} | {row['case']} | {row['code']} | {row['gain']:.4f} | "
                     f"{row['settle_us']:.1f} | {row['reference_gain']:.4f} | {row['reference_settle_us']:.1f} | "
                     f"{'yes' if within else 'no'} | {wall} |")
    return lines, passed


def revision():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shovek startup-check",
                                     description="code 0 cold at ss_m20 and tt_85 and a step from code 4 to 0 "
                                                 "at ss_m20, each within enable_settle")
    parser.add_argument("--set", default=None,
                        help="sizes to change, as JSON of dotted paths and values (an attribution run)")
    parser.add_argument("--name", default=ARRANGEMENT, help="folder of the runs under build/startup_check")
    parser.add_argument("--only", action="append", type=int, choices=range(len(CHECKED)),
                        help="run only this case of the check, by its index (0 to 2); the check then fails")
    parser.add_argument("--reread", action="store_true", help="judge the waveforms of earlier runs again")
    arguments = parser.parse_args(argv)

    limit = settle_limit()
    sizes = startup.arrangement(ARRANGEMENT)
    if arguments.set:
        sizes = changed(sizes, json.loads(arguments.set))
    folder = OUT / arguments.name
    if not arguments.reread:
        render_netlist(sizes, folder)
    cases = [CHECKED[index] for index in arguments.only] if arguments.only else list(CHECKED)

    print(f"start-up check of {(folder / 'vga.spice').relative_to(ROOT)}, rendered at {revision()}"
          + (f" with {arguments.set}" if arguments.set else ""))
    rows = check(folder, sizes, cases, simulate=not arguments.reread)
    lines, passed = table(rows, limit, CHECKED)
    print("\n".join(lines))
    if not passed:
        print(f"start-up check: a case failed, missed {limit:g} us or was not run", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
