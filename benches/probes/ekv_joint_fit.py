"""Probe: the EKV fit made on both sweeps together, judged as the fitter judges its own saturated fit.

It also prints, for each device and length at W = 2 um and the first corner, the small-VDS current over the saturated
one at IC 0.03 of the saturated fit, beside the model's 1 - exp(-VDS/UT), which has no barrier lowering.
"""

import math
import sys
import tempfile
from pathlib import Path

from shovek import ekv, fit, spice


def main():
    corners = sys.argv[1:] or spice.corner_names()
    misses, worst = 0, {}
    with tempfile.TemporaryDirectory(prefix="shovek_joint_") as scratch:
        for corner_name in corners:
            _, temp = spice.corner(corner_name)
            ut = ekv.thermal_voltage(temp)
            gate, currents = fit.simulate(corner_name, Path(scratch) / corner_name)
            for device, l, w in fit.geometries():
                sweeps = {sweep: currents[(device, l, w, sweep)] for sweep in fit.SWEEPS}
                if corner_name == corners[0] and w == 2:
                    saturated = fit.fit_one(gate, {"sat": sweeps["sat"]}, ut, w, l)
                    index = abs(gate - saturated.gate_voltage(0.03, ut)).argmin()
                    ratio = sweeps["lin"][index] / sweeps["sat"][index]
                    print(f"{corner_name} {device} W/L = {w:g}/{l:g} um: small-VDS over saturated current = "
                          f"{ratio:.3f}, model {1 - math.exp(-fit.VDS_SMALL / ut):.3f}")
                params = fit.fit_one(gate, sweeps, ut, w, l)
                errors, missed = fit.judge(device, l, w, corner_name, params, gate, sweeps, ut)
                misses += len(missed)
                for sweep, error in errors.items():
                    if error > worst.get((device, sweep), (0,))[0]:
                        worst[(device, sweep)] = (error, l, w, corner_name)
    print(f"joint fit: points outside 20% = {misses}")
    for (device, sweep), (error, l, w, corner_name) in sorted(worst.items()):
        print(f"joint fit: worst {device} {sweep} = {100 * error:.1f}% at W/L = {w:g}/{l:g} um, {corner_name}")


if __name__ == "__main__":
    main()
