"""Measures of the VGA start-up study.

Waveforms come from ngspice wrdata files; the gain is read from a pair of runs driven at +A and -A,
and each output is judged by its settling time and each bias node by its drift over a window.
"""

from pathlib import Path

import numpy as np

HOLD_FRACTION = 0.2
SPAN_MATCH = 1e-6


class SettleError(ValueError):
    pass


def _record(time, value, what="waveform"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise SettleError(f"{what}: time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise SettleError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError(f"{what}: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError(f"{what}: time does not increase")
    return time, value


def read_wrdata(path, names):
    """Time and one waveform per name from a wrdata file written without wr_singlescale."""
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise SettleError(f"{path}: names must be given once each: {names}")
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise SettleError(f"no wrdata file {path}") from error

    # wrdata ends each row with a space and the file with a newline
    lines = text.rstrip().splitlines()
    if not lines:
        raise SettleError(f"{path} is empty")

    # one copy of the time column before each vector
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise SettleError(f"{path} line {number}: {len(fields)} columns where {len(names)} vectors "
                              f"({', '.join(names)}) need {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SettleError(f"{path} line {number}: a field is not a number: {line.strip()}") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SettleError(f"{path}: a field is not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise SettleError(f"{path}: the time columns disagree; the vectors come from different runs")
    if np.any(np.diff(time) < 0):
        raise SettleError(f"{path}: time does not increase")

    # ngspice can print one time point twice at a breakpoint; the later row stands
    keep = np.append(np.diff(time) > 0, True)
    table, time = table[keep], time[keep]
    waveforms = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, waveforms


def gain_trace(time_plus, out_plus, time_minus, out_minus, input_amplitude):
    """The gain (out_plus - out_minus) / 2A on the union of both time grids."""
    if not input_amplitude > 0:
        raise SettleError(f"the input amplitude must be positive, not {input_amplitude}")
    time_plus, out_plus = _record(time_plus, out_plus, "run at +A")
    time_minus, out_minus = _record(time_minus, out_minus, "run at -A")

    # both runs end at the same stop time but may print it a few digits apart
    span = time_plus[-1] - time_plus[0]
    tolerance = SPAN_MATCH * span
    if abs(time_plus[0] - time_minus[0]) > tolerance or abs(time_plus[-1] - time_minus[-1]) > tolerance:
        raise SettleError(f"the runs cover {time_plus[0]:g}..{time_plus[-1]:g} s and "
                          f"{time_minus[0]:g}..{time_minus[-1]:g} s")

    start = max(time_plus[0], time_minus[0])
    end = min(time_plus[-1], time_minus[-1])
    grid = np.union1d(time_plus, time_minus)
    grid = grid[(grid >= start) & (grid <= end)]

    difference = np.interp(grid, time_plus, out_plus) - np.interp(grid, time_minus, out_minus)
    return grid, difference / (2 * input_amplitude)


def settle_time(time, value, edge, band=0.01, hold_fraction=HOLD_FRACTION, final=None):
    """Seconds from edge until value stays within a relative band of its final value, by default its last sample.

    The crossing into the band is interpolated between the last sample outside and the next one.
    Any sample outside the band in the last hold_fraction of the time after edge means the
    waveform never settles within the record.
    """
    time, value = _record(time, value)
    if not band > 0:
        raise SettleError(f"the band must be positive, not {band}")
    if not 0 < hold_fraction < 1:
        raise SettleError(f"the hold fraction must lie between 0 and 1, not {hold_fraction}")
    if not time[0] <= edge < time[-1]:
        raise SettleError(f"the edge at {edge:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")

    final = value[-1] if final is None else float(final)
    if not np.isfinite(final):
        raise SettleError(f"the final value {final} is not finite")
    if final == 0:
        raise SettleError("the final value is zero; a relative band cannot be taken")
    limit = band * abs(final)

    after = time >= edge
    time, value = time[after], value[after]
    outside = np.abs(value - final) > limit

    # the window must hold more than the last sample, which is always inside when it is the final value
    hold = time >= edge + (1 - hold_fraction) * (time[-1] - edge)
    if np.count_nonzero(hold) < 2:
        raise SettleError(f"the last {hold_fraction:.0%} of the record after the edge holds only the final sample")
    if np.any(outside & hold):
        worst = np.max(np.abs(value[hold] - final)) / abs(final)
        raise SettleError(f"the waveform never settles within {band:.2%}: it is {worst:.2%} off its final value "
                          f"in the last {hold_fraction:.0%} of the record")

    if not np.any(outside):
        return 0.0

    index = np.flatnonzero(outside)[-1]
    boundary = final + limit if value[index] > final else final - limit
    fraction = (boundary - value[index]) / (value[index + 1] - value[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return float(crossing - edge)


def largest_drift(time, nodes, start, end):
    """The node that moves most between start and end: its name, its drift, and every node's drift."""
    if not nodes:
        raise SettleError("no nodes given")
    if not start < end:
        raise SettleError(f"the window start {start:g} s is not before its end {end:g} s")

    drifts = {}
    for name, voltage in nodes.items():
        node_time, voltage = _record(time, voltage, f"node {name}")
        if not (node_time[0] <= start and end <= node_time[-1]):
            raise SettleError(f"the window {start:g}..{end:g} s lies outside the record "
                              f"{node_time[0]:g}..{node_time[-1]:g} s")
        moved = np.interp(end, node_time, voltage) - np.interp(start, node_time, voltage)
        drifts[name] = float(abs(moved))

    name = max(drifts, key=drifts.get)
    return name, drifts[name], drifts
