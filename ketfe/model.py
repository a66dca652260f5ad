import numpy as np
from scipy import optimize

Q_E = 1.602176634e-19
NOISE_REFERENCE = 1e6  # the series noise densities are given at 1 MHz


class ModelError(Exception):
    pass


def _response(freq, h, least=8):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise ModelError("frequency and response differ in shape")
    if freq.size < least:
        raise ModelError(f"only {freq.size} points, {least} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ModelError("response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if np.any(h == 0):
        raise ModelError("response is zero at some frequency")
    return freq, h


def _band(freq, h, gain, floor):
    """Points where the response is within floor of its in-band gain."""
    inside = np.abs(h) >= abs(gain) * floor
    if np.count_nonzero(inside) < 8:
        raise ModelError("fewer than 8 points in the fitting band")
    return freq[inside], h[inside]


def _low_pass(freq, h, floor, lag_deg):
    """Band of a low-pass response, its DC gain and where its phase lags by lag_deg."""
    freq, h = _response(freq, h)
    gain = h[0].real
    if abs(h[0].imag) > 0.05 * abs(gain):
        raise ModelError("the lowest frequency is not inside the flat band")
    freq, h = _band(freq, h, gain, floor)
    phase = np.unwrap(np.angle(h / gain))
    lag = np.radians(lag_deg)
    if phase[-1] > -lag:
        raise ModelError(f"the response never reaches -{lag_deg} degrees inside the band")
    return freq, h, gain, np.interp(lag, -phase, freq)


def _fit(model, start, freq, h):
    """Least squares on the complex logarithm, so that every point weighs alike."""
    def residual(p):
        error = np.log(model(p, 2j * np.pi * freq) / h)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"fit did not converge: {result.message}")
    return result.x, float(np.sqrt(np.mean(residual(result.x) ** 2)))


# SECOND-ORDER STAGE

def _second_order(p, s):
    w0 = 2 * np.pi * np.exp(p[1])
    return p[0] / (1 + s / (np.exp(p[2]) * w0) + (s / w0) ** 2)


def fit_second_order(freq, h, floor=0.1):
    """DC gain, natural frequency (Hz) and Q of k / (1 + s/(q w0) + s^2/w0^2)."""
    freq, h, gain, f0 = _low_pass(freq, h, floor, 90)
    q = abs(np.interp(f0, freq, np.abs(h))) / abs(gain)
    p, worst = _fit(_second_order, [gain, np.log(f0), np.log(max(q, 0.1))], freq, h)
    return {"gain": p[0], "f0": np.exp(p[1]), "q": np.exp(p[2]), "worst": worst}


# ONE-POLE STAGE

def _one_pole(p, s):
    return p[0] / (1 + s * np.exp(p[1]))


def fit_one_pole(freq, h, floor=0.1):
    """DC gain and time constant (s) of k / (1 + s tau)."""
    freq, h, gain, corner = _low_pass(freq, h, floor, 45)
    p, worst = _fit(_one_pole, [gain, np.log(1 / (2 * np.pi * corner))], freq, h)
    return {"gain": p[0], "tau": np.exp(p[1]), "worst": worst}


# SHAPER
# DC block, the share of the input that the baseline reference follows below
# its decoupling corner, the gain stage's closed-loop pole pair, and the
# integration pole.

def _shaper(p, s):
    block, follow, tau = np.exp(p[1]), np.exp(p[3]), np.exp(p[6])
    w0 = 2 * np.pi * np.exp(p[4])
    return (p[0] * s * block / (1 + s * block) * (1 - p[2] / (1 + s * follow))
            / (1 + s / (np.exp(p[5]) * w0) + (s / w0) ** 2) / (1 + s * tau))


def fit_shaper(freq, h, floor=0.05):
    """Mid-band gain, DC block, baseline share and time constant, loop pair and integration pole."""
    freq, h = _response(freq, h)
    middle = int(np.argmax(np.abs(h)))
    gain = np.abs(h[middle]) * (1 if abs(np.angle(h[middle])) < np.pi / 2 else -1)
    freq, h = _band(freq, h, gain, floor)
    middle = int(np.argmax(np.abs(h)))
    if middle < 4 or middle > freq.size - 5:
        raise ModelError("the band does not reach both corners")
    low = freq[np.argmin(np.abs(np.abs(h[:middle]) - abs(gain) / np.sqrt(2)))]
    high = freq[middle + np.argmin(np.abs(np.abs(h[middle:]) - abs(gain) / np.sqrt(2)))]
    start = [gain, np.log(1 / (2 * np.pi * low)), 0.1, np.log(10 / (2 * np.pi * high)),
             np.log(1.5 * high), 0.0, np.log(1 / (2 * np.pi * high))]
    p, worst = _fit(_shaper, start, freq, h)
    if not 0 <= p[2] < 1:
        raise ModelError(f"baseline share of {p[2]:.3g} is outside 0 to 1")
    return {"gain": p[0], "tau_block": np.exp(p[1]), "share": p[2], "tau_follow": np.exp(p[3]),
            "loop_f0": np.exp(p[4]), "loop_q": np.exp(p[5]), "tau": np.exp(p[6]), "worst": worst}


# INPUT-REFERRED NOISE

def fit_noise(freq, inoise, onoise, cdet, ileak=0.0):
    """Parallel current (A/rtHz), series voltage (V/rtHz) and series flicker (V^2) at IN.

    The model is i^2 = par^2 + 2 q ileak + (2 pi f cdet)^2 (en^2 + kf/f), so the
    series noise is referred to the strip capacitance alone. Each point is
    weighed by its share of the output noise per decade, so the fit is closest
    where the ENC comes from.
    """
    freq, inoise = _response(freq, inoise)
    inoise = np.abs(inoise)
    onoise = np.asarray(onoise, dtype=float)
    if onoise.shape != freq.shape or not np.all(np.isfinite(onoise)) or np.any(onoise < 0):
        raise ModelError("output noise is missing or garbled")
    if ileak < 0 or cdet <= 0:
        raise ModelError("leakage must not be negative and the strip capacitance must be positive")
    x = freq / NOISE_REFERENCE
    basis = np.column_stack([np.ones_like(x), x ** 2, x]) / inoise[:, None] ** 2
    weight = np.sqrt(onoise ** 2 * freq / np.sum(onoise ** 2 * freq))
    coefficients, _ = optimize.nnls(basis * weight[:, None], weight)
    white = coefficients[0] - 2 * Q_E * ileak
    if white < 0:
        raise ModelError("the white parallel noise is below the leakage's shot noise")
    scale = (2 * np.pi * NOISE_REFERENCE * cdet) ** 2
    fitted = basis @ coefficients
    worst = float(np.sqrt(np.sum(weight ** 2 * (fitted - 1) ** 2)))
    return {"par": np.sqrt(white), "en": np.sqrt(coefficients[1] / scale),
            "kf": coefficients[2] * NOISE_REFERENCE / scale, "worst": worst}


def integrated(freq, density):
    """Root of the integral of density^2 over freq, trapezoidal."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


# AMPLITUDE CURVE

def soft_clip(x, limit, knee):
    x = np.asarray(x, dtype=float)
    positive = np.maximum(x, 0.0)
    clipped = positive / (1 + (positive / limit) ** knee) ** (1 / knee)
    return np.where(x > 0, clipped, x)


def fit_clip(linear, measured):
    """Limit and knee of the soft clip that maps the linear swing onto the measured one."""
    linear = np.asarray(linear, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if linear.shape != measured.shape or linear.size < 4:
        raise ModelError("the amplitude curve needs at least 4 points")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(measured))):
        raise ModelError("the amplitude curve holds a value that is not finite")
    if np.any(linear <= 0) or np.any(measured <= 0):
        raise ModelError("the amplitude curve must be positive")
    if np.min(measured / linear) > 0.9:
        raise ModelError("the curve never compresses by 10%, so its limit is not measured")

    def residual(p):
        return soft_clip(linear, np.exp(p[0]), 1 + np.exp(p[1])) / measured - 1

    result = optimize.least_squares(residual, [np.log(np.max(measured)), np.log(3.0)])
    if not result.success:
        raise ModelError(f"clip fit did not converge: {result.message}")
    return {"limit": float(np.exp(result.x[0])), "knee": float(1 + np.exp(result.x[1])),
            "worst": float(np.sqrt(np.mean(result.fun ** 2)))}


# PULSES

def peak(time, value, start, stop, sign=1):
    """Time and value of the extreme in [start, stop], as the vertex of a parabola through three samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ModelError("time and value differ in shape")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 3:
        raise ModelError(f"fewer than 3 samples from {start:g} to {stop:g}")
    i = inside[np.argmax(sign * value[inside])]
    if i == inside[0] or i == inside[-1]:
        raise ModelError("the extreme lies at the edge of its window")
    t0, t1, t2 = time[i - 1:i + 2]
    v0, v1, v2 = value[i - 1:i + 2]
    d0 = (v0 - v1) / (t0 - t1)
    d2 = (v2 - v1) / (t2 - t1)
    a = (d2 - d0) / ((t2 - t1) - (t0 - t1))
    b = d0 - a * (t0 - t1)
    if sign * a >= 0:
        return t1, v1
    return t1 - b / (2 * a), v1 - b * b / (4 * a)


def baseline(time, value, start, stop):
    """Mean over [start, stop] of the waveform interpolated between its samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ModelError("time and value differ in shape")
    if not (time[0] <= start < stop <= time[-1]):
        raise ModelError(f"the waveform does not cover {start:g} to {stop:g}")
    return float(np.mean(np.interp(np.linspace(start, stop, 41), time, value)))


def largest_deviation(charges, amplitudes, reference=1.0):
    """Largest gain deviation, in %, from the gain at the reference charge."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.shape != amplitudes.shape or charges.size < 2:
        raise ModelError("charges and amplitudes differ in shape")
    if not np.all(np.isfinite(amplitudes)) or np.any(charges <= 0):
        raise ModelError("charges must be positive and amplitudes finite")
    at = np.flatnonzero(np.isclose(charges, reference))
    if at.size != 1:
        raise ModelError(f"no single pulse at {reference} fC")
    gains = amplitudes / charges
    if gains[at[0]] == 0:
        raise ModelError("zero gain at the reference charge")
    others = np.delete(gains, at[0])
    return float(np.max(np.abs(others / gains[at[0]] - 1)) * 100)


def peak_error(model, transistors):
    """Magnitude of the model's amplitude error against the transistors, in %."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        raise ModelError("the amplitudes must be finite and the transistors' not zero")
    return abs(model / transistors - 1) * 100
