import math

import numpy as np

from ketfe.ngspice import SimulationError, read_numbers


class TrimDataError(ValueError):
    pass


# SCANS

def read_vectors(path, count, with_scale=False):
    """Read a wrdata file of count vectors, each written after its own copy of the scale.

    With with_scale the scale comes first in the result.
    """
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
    vectors = raw[:, 1::2].T
    return np.vstack([scale, vectors]) if with_scale else vectors


def sample_at(time, values, times):
    """Each row of values, interpolated at the given times: an array [row, time]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)
    if time.ndim != 1 or values.ndim != 2 or values.shape[1] != time.size or time.size < 2:
        raise TrimDataError("the time and the values do not fit")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TrimDataError("the run holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise TrimDataError("the time does not rise")
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise TrimDataError("a sample time lies outside the run")
    return np.array([np.interp(times, time, row) for row in values])


def bit_steps(levels, states, mid_code, bits, tolerance):
    """Trip point at mid code and the step of toggling each bit from it, per channel.

    states lists the code of each column of levels. Each bit's step is read
    where two neighbouring states differ in that bit alone (the mean where
    that happens more than once), signed as a toggle away from the mid code.
    Every mid-code state must repeat the first within tolerance, or the scan
    has hysteresis or did not settle.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != len(states):
        raise TrimDataError("one column of trip points a state is needed")
    if not np.all(np.isfinite(levels)):
        raise TrimDataError("a trip point is not finite")
    mids = [i for i, state in enumerate(states) if state == mid_code]
    if len(mids) < 2:
        raise TrimDataError("the scan must visit the mid code at least twice")
    drift = np.max(np.abs(levels[:, mids] - levels[:, mids[:1]]))
    if drift > tolerance:
        raise TrimDataError(f"the mid-code trip points differ by {drift * 1e3:.3g} mV over the scan")
    mid = np.mean(levels[:, mids], axis=1)
    steps = np.empty((levels.shape[0], bits))
    for k in range(bits):
        pairs = [i for i in range(1, len(states)) if states[i] ^ states[i - 1] == 1 << k]
        if not pairs:
            raise TrimDataError(f"bit {k} never changes alone in the scan")
        away = [-1 if (states[i] >> k) & 1 == (mid_code >> k) & 1 else 1 for i in pairs]
        steps[:, k] = np.mean([sign * (levels[:, i] - levels[:, i - 1]) for sign, i in zip(away, pairs)], axis=0)
    return mid, steps


def check_spread(pedestals, minimum):
    """Fail when the channels spread by less than minimum rms: they would be equal copies."""
    spread = dispersion(pedestals)
    if spread < minimum:
        raise TrimDataError(f"the pedestals spread by {spread * 1e3:.3g} mV rms, under {minimum * 1e3:.3g} mV: "
                            "the channels carry no mismatch of their own")
    return spread


def pedestals_from_steps(mid, steps, mid_code, codes):
    """Pedestal of every code as an array [channel, code]: the mid-code level plus the bit steps.

    steps[:, k] is the change when bit k is toggled from the mid code, so it is
    the change of setting bit k where the mid code clears it and of clearing it
    where the mid code sets it.
    """
    mid = np.asarray(mid, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if mid.ndim != 1 or steps.ndim != 2 or steps.shape[0] != mid.size:
        raise TrimDataError("one mid-code level and one row of bit steps a channel are needed")
    if not (np.all(np.isfinite(mid)) and np.all(np.isfinite(steps))):
        raise TrimDataError("a level or a step is not finite")
    bits = steps.shape[1]
    if codes != 1 << bits or not 0 <= mid_code < codes:
        raise TrimDataError(f"{bits} bits do not make {codes} codes around {mid_code}")
    table = np.repeat(mid[:, None], codes, axis=1)
    for k in range(bits):
        set_at_mid = (mid_code >> k) & 1
        per_bit = steps[:, k] * (-1 if set_at_mid else 1)
        change = np.array([((code >> k) & 1) - set_at_mid for code in range(codes)])
        table = table + per_bit[:, None] * change[None, :]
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


def bit_node_level(level, bit, code, reference_code, rail):
    """Level at code of a node that follows one trim bit, from its level at reference_code.

    The node sits at a rail, so where the bit differs it sits at the other one,
    rail less its level.
    """
    if bit < 0 or int(code) < 0 or int(reference_code) < 0:
        raise TrimDataError("a bit or a code is out of range")
    if not (math.isfinite(level) and math.isfinite(rail)):
        raise TrimDataError("a level is not finite")
    if (int(code) >> bit) & 1 == (int(reference_code) >> bit) & 1:
        return level
    return rail - level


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
        values = read_numbers(path, 2 * channels)
    except SimulationError as error:
        raise TrimDataError(str(error)) from None
    low, high = values.reshape(channels, 2).T
    return low, high


def fire_points(low, high, start_low, start_high, steps):
    """Middle of each channel's final bracket, after checking it is a bisected start bracket.

    A bisection of steps halvings only moves each bound inward, onto a value it
    tried, and leaves a bracket of the start width over 2**steps. A final
    bracket that still has a start bound as an end was never tested there, so
    its 50% point may lie outside the start bracket, and that fails.
    """
    low, high, start_low, start_high = (np.asarray(value, dtype=float)
                                        for value in (low, high, start_low, start_high))
    if not (low.shape == high.shape == start_low.shape == start_high.shape) or low.ndim != 1:
        raise TrimDataError("one bracket per channel is needed")
    if not all(np.all(np.isfinite(value)) for value in (low, high, start_low, start_high)):
        raise TrimDataError("a bound is not finite")
    if np.any(start_high <= start_low):
        raise TrimDataError("a start bracket is empty")
    slack = 2e-5 * np.maximum(np.abs(start_high), 1.0)  # ngspice echoes six digits
    if np.any(low < start_low - slack) or np.any(high > start_high + slack) or np.any(high <= low):
        raise TrimDataError("a final bracket lies outside its start bracket or is empty")
    width = (start_high - start_low) / 2 ** steps
    if np.any(np.abs((high - low) - width) > slack):
        raise TrimDataError(f"a final bracket is not its start bracket halved {steps} times")
    at_end = np.flatnonzero((np.abs(low - start_low) < slack) | (np.abs(high - start_high) < slack))
    if at_end.size:
        raise TrimDataError(f"the 50% points of channels {at_end.tolist()} may lie outside their start brackets")
    return (low + high) / 2


def dispersion(values):
    """rms spread about the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise TrimDataError("the spread needs two or more finite values")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))
