import math

import numpy as np


class TrimDataError(ValueError):
    pass


# SCANS

def read_vectors(path, count):
    """Read a wrdata file of count vectors, each written after its own copy of the scale."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimDataError(f"{path}: {error}") from None
    if raw.shape[0] < 2 or raw.shape[1] != 2 * count:
        raise TrimDataError(f"{path}: {raw.shape[1]} columns for {count} vectors")
    scale = raw[:, 0]
    for column in range(2, raw.shape[1], 2):
        if not np.array_equal(raw[:, column], scale):
            raise TrimDataError(f"{path}: the scale columns differ")
    return raw[:, 1::2].T


def split_by_code(code, codes):
    """Row indices of each code in a nested sweep whose outer variable is the code."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or not np.all(np.isfinite(code)):
        raise TrimDataError("the code vector is not a finite 1-D array")
    rounded = np.rint(code)
    if np.any(np.abs(code - rounded) > 1e-3):
        raise TrimDataError("a code value is not an integer")
    groups = [np.flatnonzero(rounded == value) for value in range(codes)]
    sizes = {group.size for group in groups}
    if len(sizes) != 1 or 0 in sizes or sum(sizes) * codes != code.size:
        raise TrimDataError("the sweep does not hold every code equally often")
    for group in groups:
        if np.any(np.diff(group) != 1):
            raise TrimDataError("the rows of one code are not contiguous")
    return groups


def trip_point(sweep, output, level):
    """Swept value at which the output crosses the level, interpolated.

    The scan may run in either direction and the output may rise or fall. It
    must cross exactly once, because a second crossing is chatter or a broken scan.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or sweep.shape != output.shape or sweep.size < 2:
        raise TrimDataError("the sweep and the output must be equal 1-D arrays")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise TrimDataError("the scan holds a value that is not finite")
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise TrimDataError("the sweep is not monotonic")
    above = output > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size != 1:
        raise TrimDataError(f"the output crosses {level} {edges.size} times")
    index = edges[0]
    y0, y1 = output[index], output[index + 1]
    x0, x1 = sweep[index], sweep[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def pedestal_table(scans, level):
    """Trip points as an array [channel, code] from one (sweeps, outputs) pair per code.

    The sweep may be shared by every channel or given per channel.
    """
    columns = []
    for sweep, outputs in scans:
        outputs = np.asarray(outputs, dtype=float)
        try:
            sweeps = np.broadcast_to(np.asarray(sweep, dtype=float), outputs.shape)
        except ValueError:
            raise TrimDataError("the sweeps do not fit the outputs") from None
        columns.append([trip_point(x, y, level) for x, y in zip(sweeps, outputs)])
    table = np.array(columns, dtype=float).T
    if table.ndim != 2 or table.shape[1] < 2:
        raise TrimDataError("a pedestal table needs at least two codes")
    return table


def read_operating_point(path):
    """Names and values of a one-point ASCII raw file, as ngspice writes an operating point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(token) for token in tokens]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise TrimDataError(f"{path}: not a readable operating point ({error})") from None
    if len(values) != count + 1 or values[0] != 0 or len(set(names)) != count:
        raise TrimDataError(f"{path}: expected one point of {count} values")
    if not all(math.isfinite(value) for value in values):
        raise TrimDataError(f"{path}: a value is not finite")
    return dict(zip(names, values[1:]))


# CODE PICKING

def check_table(pedestals):
    table = np.asarray(pedestals, dtype=float)
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] < 2:
        raise TrimDataError("pedestals must be an array [channel, code]")
    if not np.all(np.isfinite(table)):
        raise TrimDataError("a pedestal is not finite")
    return table


def pick_codes(pedestals, target):
    """For each channel, the code whose pedestal comes nearest the target."""
    table = check_table(pedestals)
    if not math.isfinite(target):
        raise TrimDataError("the target is not finite")
    return np.argmin(np.abs(table - target), axis=1)


def trim_step(pedestals):
    """Mean step per code and mean full range, signed as the pedestal moves with the code."""
    table = check_table(pedestals)
    span = table[:, -1] - table[:, 0]
    return float(np.mean(span)) / (table.shape[1] - 1), float(np.mean(span))


def untrimmable(pedestals, codes, target):
    """Channels left at an end of the range and still more than half a step off."""
    table = check_table(pedestals)
    codes = np.asarray(codes)
    if codes.shape != (table.shape[0],):
        raise TrimDataError("one code per channel is needed")
    step, _ = trim_step(table)
    residual = np.abs(table[np.arange(table.shape[0]), codes] - target)
    at_end = (codes == 0) | (codes == table.shape[1] - 1)
    return int(np.sum(at_end & (residual > abs(step) / 2)))


# THRESHOLD IN CHARGE

def threshold_charge(threshold, pedestals, gains):
    """Charge at which each channel fires: its threshold above its pedestal over its gain."""
    pedestals = np.asarray(pedestals, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if pedestals.shape != gains.shape or pedestals.ndim != 1:
        raise TrimDataError("one pedestal and one gain per channel are needed")
    if not (np.all(np.isfinite(pedestals)) and np.all(np.isfinite(gains))):
        raise TrimDataError("a pedestal or a gain is not finite")
    if np.any(gains <= 0):
        raise TrimDataError("a gain is not positive")
    return (threshold - pedestals) / gains


def read_bounds(path, channels):
    """Lower and upper charge bounds of each channel, written as low high pairs."""
    try:
        with open(path) as handle:
            values = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise TrimDataError(f"{path}: {error}") from None
    if values.size != 2 * channels or not np.all(np.isfinite(values)):
        raise TrimDataError(f"{path}: expected {2 * channels} numbers")
    low, high = values.reshape(channels, 2).T
    return low, high


def fire_points(low, high, start_low, start_high, resolution):
    """Middle of each channel's final bracket, after checking it is a narrowed start bracket.

    The start bounds must have been tested (the low one did not fire, the high one did),
    and a bisection can only move each bound inward, onto a value it tried.
    """
    low, high, start_low, start_high = (np.asarray(value, dtype=float)
                                        for value in (low, high, start_low, start_high))
    if not (low.shape == high.shape == start_low.shape == start_high.shape) or low.ndim != 1:
        raise TrimDataError("one bracket per channel is needed")
    if not all(np.all(np.isfinite(value)) for value in (low, high, start_low, start_high)):
        raise TrimDataError("a bound is not finite")
    slack = 1e-6 * np.maximum(np.abs(start_high), 1.0)
    if np.any(low < start_low - slack) or np.any(high > start_high + slack) or np.any(high <= low):
        raise TrimDataError("a final bracket lies outside its start bracket or is empty")
    if np.any(high - low > resolution):
        raise TrimDataError(f"a bracket is wider than {resolution}")
    return (low + high) / 2


def dispersion(values):
    """rms spread about the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise TrimDataError("the spread needs two or more finite values")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))
