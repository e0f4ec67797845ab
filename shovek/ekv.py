"""EKV charge-based model of a weak-inversion MOS and the fitted tables that carry its parameters.

Voltages are referred to the bulk and taken as magnitudes for a pfet (VB - VG and so on), so one set of
equations serves both devices. A table holds, for one corner, the specific current per square IS0, the
slope factor n and the threshold VT0 of each device, drawn length and finger width. The kit's models are
binned, so IS0 moves with the width as well as the length. Between fitted points the parameters are
interpolated linearly in 1/L and 1/W, the terms in which the kit's bins vary their own parameters.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
ROOT = Path(__file__).resolve().parent.parent
FIT_DIR = ROOT / "data" / "fits"
DEVICES = ("nfet", "pfet")
COLUMNS = ["device", "l_um", "w_um", "is0_a", "n", "vt0_v", "worst_sat_pct", "worst_small_vds_pct", "ic_low", "ic_high"]


class ModelError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def interpolation(v):
    """F(v) = ln^2(1 + exp(v/2)), written to stay finite for large |v|."""
    return np.logaddexp(0.0, np.asarray(v, dtype=float) / 2) ** 2


def inverse_interpolation(ic):
    """The v at which F(v) equals ic."""
    root = np.sqrt(np.asarray(ic, dtype=float))
    return 2 * np.log(np.expm1(root))


@dataclasses.dataclass(frozen=True)
class Params:
    is0: float
    n: float
    vt0: float

    def specific_current(self, w, l):
        return self.is0 * w / l

    def pinch_off(self, vg):
        return (np.asarray(vg, dtype=float) - self.vt0) / self.n

    def forward(self, vg, vs, ut, w, l):
        return self.specific_current(w, l) * interpolation((self.pinch_off(vg) - vs) / ut)

    def drain_current(self, vg, vs, vd, ut, w, l):
        return self.forward(vg, vs, ut, w, l) - self.forward(vg, vd, ut, w, l)

    def gate_voltage(self, ic, ut, vs=0.0):
        """The gate voltage that puts a saturated device at inversion coefficient ic."""
        return self.n * (vs + ut * inverse_interpolation(ic)) + self.vt0


def gm_over_id(ic, n, ut):
    """gm/ID of a saturated device: (1 - exp(-sqrt(IC))) / (n UT sqrt(IC))."""
    root = np.sqrt(np.asarray(ic, dtype=float))
    return -np.expm1(-root) / (n * ut * root)


def ic_for_gm_over_id(target, n, ut):
    """The inversion coefficient at which a saturated device has gm/ID equal to target (per volt)."""
    weak_limit = 1 / (n * ut)
    if not 0 < target < weak_limit:
        raise ModelError(f"gm/ID of {target:.3g} per volt is out of reach: the weak-inversion limit is {weak_limit:.3g}")
    low, high = 1e-9, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gm_over_id(middle, n, ut) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclasses.dataclass
class Table:
    """The fitted parameters of one corner."""
    corner: str
    temp: float
    rows: dict

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def grid(self, device):
        if device not in DEVICES:
            raise ModelError(f"unknown device '{device}'; the tables hold {' and '.join(DEVICES)}")
        lengths = sorted({l for kind, l, _ in self.rows if kind == device})
        widths = sorted({w for kind, _, w in self.rows if kind == device})
        if not lengths:
            raise ModelError(f"the {self.corner} table has no {device}")
        missing = [(l, w) for l in lengths for w in widths if (device, l, w) not in self.rows]
        if missing:
            raise ModelError(f"the {self.corner} table lacks the {device} at L, W = {missing[0][0]:g}, {missing[0][1]:g} um")
        return lengths, widths

    def lengths(self, device):
        return self.grid(device)[0]

    def widths(self, device):
        return self.grid(device)[1]

    def params(self, device, l, w):
        """Parameters of a finger of width w and length l, interpolated in 1/L and 1/W."""
        lengths, widths = self.grid(device)
        l_pair, l_share = _bracket(lengths, l, "L", device)
        w_pair, w_share = _bracket(widths, w, "W", device)
        values = {"log_is0": 0.0, "n": 0.0, "vt0_v": 0.0}
        for l_fitted, l_weight in zip(l_pair, (1 - l_share, l_share)):
            for w_fitted, w_weight in zip(w_pair, (1 - w_share, w_share)):
                row = self.rows[(device, l_fitted, w_fitted)]
                weight = l_weight * w_weight
                values["log_is0"] += weight * math.log(row["is0_a"])
                values["n"] += weight * row["n"]
                values["vt0_v"] += weight * row["vt0_v"]
        return Params(math.exp(values["log_is0"]), values["n"], values["vt0_v"])


def _bracket(fitted, value, name, device):
    """The two fitted values around value and the share of the upper one, linear in 1/value."""
    if not fitted[0] * (1 - 1e-9) <= value <= fitted[-1] * (1 + 1e-9):
        raise ModelError(f"{name} = {value:g} um is outside the fitted {device} {name}, {fitted[0]:g} to {fitted[-1]:g} um")
    for point in fitted:
        if math.isclose(value, point, rel_tol=1e-9):
            return (point, point), 0.0
    upper = next(point for point in fitted if point > value)
    lower = fitted[fitted.index(upper) - 1]
    return (lower, upper), (1 / lower - 1 / value) / (1 / lower - 1 / upper)


def table_path(corner, folder=FIT_DIR):
    return Path(folder) / f"{corner}.txt"


def format_table(corner, temp, rows, command="shovek fit"):
    lines = [f"# Generated by '{command}' from ngspice sweeps of the kit's models; do not edit",
             f"# corner {corner}, temp {temp:g}",
             "# " + " ".join(COLUMNS)]
    for (device, l, w), row in sorted(rows.items()):
        lines.append(f"{device} {l:g} {w:g} {row['is0_a']:.6e} {row['n']:.5f} {row['vt0_v']:.5f} "
                     f"{row['worst_sat_pct']:.2f} {row['worst_small_vds_pct']:.2f} {row['ic_low']:g} {row['ic_high']:g}")
    return "\n".join(lines) + "\n"


def parse_table(text, where="table"):
    corner, temp, rows = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("# corner "):
            try:
                name, _, temp_text = line[len("# corner "):].partition(", temp ")
                corner, temp = name.strip(), float(temp_text)
            except ValueError as error:
                raise ModelError(f"{where}:{number}: garbled corner line '{line}'") from error
            continue
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ModelError(f"{where}:{number}: {len(words)} columns where the table has {len(COLUMNS)}")
        try:
            row = {key: float(value) for key, value in zip(COLUMNS[1:], words[1:])}
        except ValueError as error:
            raise ModelError(f"{where}:{number}: garbled number in '{line}'") from error
        if words[0] not in DEVICES:
            raise ModelError(f"{where}:{number}: unknown device '{words[0]}'")
        if row["is0_a"] <= 0 or row["n"] <= 1 or row["l_um"] <= 0 or row["w_um"] <= 0:
            raise ModelError(f"{where}:{number}: IS0, n - 1, L and W must be positive in '{line}'")
        rows[(words[0], row["l_um"], row["w_um"])] = row
    if corner is None or temp is None:
        raise ModelError(f"{where}: no corner line")
    if not rows:
        raise ModelError(f"{where}: no fitted device")
    return Table(corner, temp, rows)


def load(corner, folder=FIT_DIR):
    path = table_path(corner, folder)
    if not path.is_file():
        raise ModelError(f"no fitted table for corner '{corner}' ({path}); run 'make fit'")
    table = parse_table(path.read_text(), str(path))
    if table.corner != corner:
        raise ModelError(f"{path} holds corner {table.corner}, not {corner}")
    return table
