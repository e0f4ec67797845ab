"""Batch ngspice runs and their printed figures."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vga.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(Error|.*[Ff]atal|.*simulation\(s\) aborted|.*no such vector)", re.M)


class SpiceError(RuntimeError):
    pass


def kit_library(pdk_root=None, pdk=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"kit model library not found: {path}")
    return path


SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def suffixed(text, unit):
    """A number with an optional SPICE scale suffix and unit letter (5n, 5na, 500m, 2e-9), or None."""
    match = re.fullmatch(rf"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?){unit}?", str(text).strip().lower())
    return None if match is None else float(match.group(1)) * SUFFIXES[match.group(2)]


def read_toml(path, error, what):
    """The table of a TOML file; a missing or garbled file raises error, naming the file as what."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as missing:
        raise error(f"no {what} {path}") from missing
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{path}: {garbled}") from garbled


def corners(limits=LIMITS):
    """The corners of a specification file: name to (process, temperature, supply)."""
    limits = Path(limits)
    table = read_toml(limits, SpiceError, "specification file")
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = (entry["process"], float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{limits}: a corner lacks a name, process, temp or vdd: {entry}") from error
    if not found:
        raise SpiceError(f"{limits} lists no corner")
    return found


def corner_names(limits=LIMITS):
    return list(corners(limits))


def corner(name, limits=LIMITS):
    """The process and temperature of a corner of the specification, such as ss_m20."""
    known = corners(limits)
    if name not in known:
        raise SpiceError(f"unknown corner '{name}'; the specification has {', '.join(known)}")
    process, temp, _ = known[name]
    return process, temp


def header(corner_name, vdd=1.0, library=None):
    process, temp = corner(corner_name)
    library = library or kit_library()
    return [f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}"]


def compose(title, body, corner_name, includes=(), vdd=1.0, library=None):
    """A runnable deck: title, kit models at the corner, the cells, then a bench body."""
    lines = [f"* {title}"] + header(corner_name, vdd, library)
    lines += [f".include {Path(path).resolve()}" for path in includes]
    body = body.rstrip()
    if not body.lower().endswith(".end"):
        body += "\n.end"
    return "\n".join(lines + [body]) + "\n"


def run(deck, timeout=300, keep=None):
    """Run one deck in batch mode with one thread; return its standard output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    workdir = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="shovek_"))
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / "run.sp"
    deck_path.write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s on {deck_path}") from error
    finally:
        if not keep:
            shutil.rmtree(workdir, ignore_errors=True)

    output = result.stdout + result.stderr
    if result.returncode != 0 or ERROR.search(output):
        lines = [line for line in output.splitlines() if ERROR.match(line)][:5]
        raise SpiceError("ngspice failed: " + ("; ".join(lines) or f"exit {result.returncode}"))
    return result.stdout


def figures(output, expected=()):
    """The 'name = value' lines of a run; every expected name must be there."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SpiceError(f"garbled figure line: {line.strip()}") from error
        # float() reads nan and inf, which a deck prints after a log of zero or a division by zero
        if not math.isfinite(value):
            raise SpiceError(f"garbled figure line: {line.strip()}")
        values[match.group(1)] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError("figures missing from the run: " + ", ".join(missing))
    return values
