from typing import NamedTuple

import numpy as np
from scipy import optimize, special

CODE_MIN = 0
CODE_MAX = 31
CODE_MID = 16


class ScanError(ValueError):
    pass


class SCurve(NamedTuple):
    midpoint: float        # 50% point, in the unit of the charge
    noise: float           # sigma of the erf
    rising: bool           # hit fraction rises with the charge
    midpoint_error: float  # one standard error
    noise_error: float


class TrimPick(NamedTuple):
    codes: np.ndarray      # picked code of each channel
    target: float
    thresholds: np.ndarray  # each channel's interpolated threshold at its code
    unreachable: np.ndarray  # channels left more than half a step from the target


# S-CURVE FIT

def _scan_arrays(charge, hits, trials):
    charge = np.asarray(charge, dtype=float)
    hits = np.asarray(hits, dtype=float)
    trials = np.asarray(trials, dtype=float)
    if trials.ndim == 0 and hits.ndim == 1:
        trials = np.full(hits.shape, float(trials))
    if charge.ndim != 1 or hits.shape != charge.shape or trials.shape != charge.shape:
        raise ScanError("charge, hits and trials must be one value a point, of equal length")
    if charge.size < 3:
        raise ScanError(f"{charge.size} points, at least 3 are needed for a fit")
    for name, values in (("charge", charge), ("hits", hits), ("trials", trials)):
        if not np.all(np.isfinite(values)):
            raise ScanError(f"the {name} holds a value that is not finite")
    if np.any(trials <= 0):
        raise ScanError("trials must be positive")
    if np.any(hits < 0) or np.any(hits > trials):
        raise ScanError("hits must lie between 0 and the trials")

    order = np.argsort(charge, kind="stable")
    charge, hits, trials = charge[order], hits[order], trials[order]
    if np.any(np.diff(charge) <= 0):
        raise ScanError("the charges are not distinct")
    return charge, hits, trials


def _crossing(charge, fraction, level):
    """Charge where a non-decreasing fraction first reaches level."""
    above = np.nonzero(fraction >= level)[0]
    if above.size == 0:
        return charge[-1]
    index = above[0]
    if index == 0:
        return charge[0]
    low, high = fraction[index - 1], fraction[index]
    return charge[index - 1] + (level - low) / (high - low) * (charge[index] - charge[index - 1])


def _deviance_term(count, mean, log_mean):
    """count log(count/mean) - (count - mean), without cancellation near the mean."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = (count - mean) / mean
        near = count * np.log1p(ratio) - (count - mean)
        far = special.xlogy(count, count) - count * log_mean - (count - mean)
    return np.where(np.abs(ratio) < 0.5, near, far)


def fit_scurve(charge, hits, trials, max_evaluations=400):
    """Erf fit of hit counts out of trials at each injected charge.

    The fit minimises the binomial deviance (least squares on the deviance
    residuals), which is the maximum-likelihood fit and weights every point by
    its own binomial spread, including points at 0 and at full count.
    """
    charge, hits, trials = _scan_arrays(charge, hits, trials)
    fraction = hits / trials

    if fraction.min() >= 0.5 or fraction.max() <= 0.5:
        raise ScanError("the scan never crosses 50%")
    if not np.any((hits > 0) & (hits < trials)):
        raise ScanError("no point lies on the edge, so its width cannot be fitted")
    half = charge.size // 2
    rising = fraction[:half].mean() < fraction[-half:].mean()
    sign = 1.0 if rising else -1.0

    # Start from the monotone envelope: 50% crossing and the 16-84% width
    envelope = np.maximum.accumulate(fraction if rising else fraction[::-1])
    along = charge if rising else charge[::-1] * -1.0
    start_mid = sign * _crossing(along, envelope, 0.5)
    width = (_crossing(along, envelope, 0.8413) - _crossing(along, envelope, 0.1587)) / 2
    step = np.min(np.diff(charge))
    start_noise = max(width, step / 2)

    def model(params):
        z = sign * (charge - params[0]) / np.exp(params[1])
        return special.log_ndtr(z), special.log_ndtr(-z)

    def residuals(params):
        log_p, log_q = model(params)
        log_trials = np.log(trials)
        expected = np.exp(log_trials + log_p)
        deviance = 2 * (_deviance_term(hits, expected, log_trials + log_p)
                        + _deviance_term(trials - hits, trials - expected, log_trials + log_q))
        return np.sign(hits - expected) * np.sqrt(np.maximum(deviance, 0.0))

    span = charge[-1] - charge[0]
    result = optimize.least_squares(
        residuals, [start_mid, np.log(start_noise)], method="trf", x_scale=[start_noise, 1.0],
        max_nfev=max_evaluations)
    midpoint, noise = result.x[0], float(np.exp(result.x[1]))
    if not result.success or result.status <= 0:
        raise ScanError(f"the fit did not converge: {result.message}")
    if not charge[0] <= midpoint <= charge[-1]:
        raise ScanError("the fitted 50% point lies outside the scan")
    # A curve with no point between its ends has no measurable width, and the
    # fit would run its sigma towards zero or beyond the scan.
    if noise < 0.01 * step or noise > span:
        raise ScanError(f"the fit did not converge to a width the scan resolves (sigma {noise:.3g})")

    try:
        covariance = np.linalg.inv(result.jac.T @ result.jac)
    except np.linalg.LinAlgError:
        raise ScanError("the fit did not converge: singular Jacobian") from None
    if not np.all(np.isfinite(covariance)) or np.any(np.diag(covariance) <= 0):
        raise ScanError("the fit did not converge: no error estimate")
    midpoint_error = float(np.sqrt(covariance[0, 0]))
    noise_error = noise * float(np.sqrt(covariance[1, 1]))
    if noise_error > noise:
        raise ScanError(f"the fit did not resolve the width (sigma {noise:.3g} +- {noise_error:.3g})")
    return SCurve(float(midpoint), noise, bool(rising), midpoint_error, noise_error)


# TRIM CODES

def _trim_arrays(codes, thresholds):
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.ndim != 1 or codes.size < 2:
        raise ScanError("at least two trim codes are needed")
    if thresholds.ndim != 2 or thresholds.shape[1] != codes.size or thresholds.shape[0] < 1:
        raise ScanError("thresholds must be [channel, code] with one column a code")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ScanError("the codes must be whole numbers")
    if np.any(codes < CODE_MIN) or np.any(codes > CODE_MAX):
        raise ScanError(f"a code lies outside {CODE_MIN} to {CODE_MAX}")
    if np.unique(codes).size != codes.size:
        raise ScanError("the codes are not distinct")
    if not np.all(np.isfinite(thresholds)):
        raise ScanError("a threshold is not finite")
    order = np.argsort(codes)
    return codes[order], thresholds[:, order]


def _on_every_code(codes, thresholds):
    """Thresholds at every code 0 to 31, linear between the measured codes.

    Past the outer measured codes the end segments are extended.
    """
    every = np.arange(CODE_MIN, CODE_MAX + 1, dtype=float)
    table = np.empty((thresholds.shape[0], every.size))
    for channel, row in enumerate(thresholds):
        table[channel] = np.interp(every, codes, row)
        low_slope = (row[1] - row[0]) / (codes[1] - codes[0])
        high_slope = (row[-1] - row[-2]) / (codes[-1] - codes[-2])
        below = every < codes[0]
        above = every > codes[-1]
        table[channel, below] = row[0] + low_slope * (every[below] - codes[0])
        table[channel, above] = row[-1] + high_slope * (every[above] - codes[-1])
    return table


def pick_trim_codes(codes, thresholds, target=None):
    """Code of each channel whose threshold comes nearest the target.

    thresholds[channel, k] is the channel's 50% point at codes[k]. The target
    defaults to the channels' mean threshold at the mid code.
    """
    codes, thresholds = _trim_arrays(codes, thresholds)
    table = _on_every_code(codes, thresholds)

    if target is None:
        target = float(table[:, CODE_MID].mean())
    else:
        target = float(target)
        if not np.isfinite(target):
            raise ScanError("the target is not finite")

    distance = np.abs(table - target)
    picked = np.argmin(distance, axis=1)
    rows = np.arange(table.shape[0])
    reached = table[rows, picked]

    # A channel is left out when its threshold stays more than half its own
    # larger neighbouring step from the target.
    steps = np.abs(np.diff(table, axis=1))
    left = np.where(picked > 0, steps[rows, np.maximum(picked - 1, 0)], 0.0)
    right = np.where(picked < steps.shape[1], steps[rows, np.minimum(picked, steps.shape[1] - 1)], 0.0)
    half_step = 0.5 * np.maximum(left, right)
    unreachable = np.nonzero(distance[rows, picked] > half_step * (1 + 1e-9))[0]
    return TrimPick(picked.astype(int) + CODE_MIN, target, reached, unreachable)
