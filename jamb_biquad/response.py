"""Band-pass centre and Q, the code sweep, and the fit of the three modes to one biquad."""

import numpy as np

from . import CircuitFailure, MeasurementError

HALF_POWER_DB = 10 * np.log10(2)


def _db(h):
    return 20 * np.log10(np.abs(h))


def _crossing(x, y, level):
    """x where y falls through level between two samples, by linear interpolation."""
    for k in range(len(y) - 1):
        if (y[k] - level) * (y[k + 1] - level) <= 0 and y[k] != y[k + 1]:
            return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    return None


# least points of a band-pass sweep, in all and between its -3 dB points
LEAST_POINTS = 20
LEAST_IN_BAND = 3


def bandpass(frequency, response):
    """(f0, Q) of a band-pass response: f0 at the peak, Q = f0 over the -3 dB bandwidth."""
    frequency, gain = np.asarray(frequency, float), _db(np.asarray(response))
    if len(frequency) < LEAST_POINTS or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"a band-pass sweep needs {LEAST_POINTS} or more rising frequencies")
    peak = int(np.argmax(gain))
    if peak in (0, len(gain) - 1):
        raise CircuitFailure(f"the response peaks at the edge of the sweep ({frequency[peak]:.4g} Hz)")

    # parabola through the three highest points, on a log axis
    logf = np.log10(frequency)
    x, y = logf[peak - 1:peak + 2], gain[peak - 1:peak + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    top = c - b * b / (4 * a) if a < 0 else y[1]
    f0 = 10 ** (x[1] + shift)

    level = top - HALF_POWER_DB
    low = _crossing(logf[peak::-1], gain[peak::-1], level)
    high = _crossing(logf[peak:], gain[peak:], level)
    if low is None or high is None:
        raise CircuitFailure("the -3 dB points are not both inside the sweep")
    inside = int(np.sum((logf > low) & (logf < high)))
    if inside < LEAST_IN_BAND:
        raise MeasurementError(f"the sweep has {inside} points between the -3 dB points, fewer than {LEAST_IN_BAND}")
    return f0, f0 / (10 ** high - 10 ** low)


def peak_sample(frequency, response):
    """Frequency of the largest sample of a sweep, which must lie inside it."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if len(frequency) < 3 or len(magnitude) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a sweep needs three or more rising frequencies")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise CircuitFailure(f"the response peaks at the edge of the sweep ({frequency[peak]:.4g} Hz)")
    return float(frequency[peak])


def least_step_pct(f0s):
    """Smallest rise from each code to the next, in percent; negative where f0 falls."""
    f0s = np.asarray(f0s, float)
    if len(f0s) < 2 or np.any(f0s <= 0):
        raise MeasurementError("the sweep needs two or more positive f0 values")
    return float(np.min(f0s[1:] / f0s[:-1] - 1) * 100)


def _solve(s, modes, weights):
    """Least squares for b, c and one numerator gain a mode: H (s^2 + b s + c) = n s^k."""
    rows, rhs = [], []
    for k, (h, weight) in enumerate(zip(modes, weights)):
        for column in range(len(s)):
            line = np.zeros(5, complex)
            line[0], line[1], line[2 + k] = h[column] * s[column], h[column], -s[column] ** k
            rows.append(line * weight[column])
            rhs.append(-h[column] * s[column] ** 2 * weight[column])
    rows, rhs = np.array(rows), np.array(rhs)
    stacked = np.vstack([rows.real, rows.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return solution


def _fit(frequency, modes, reference):
    s = 1j * frequency / reference
    weights = [1 / np.abs(h) for h in modes]
    for _ in range(8):
        b, c, *gains = _solve(s, modes, weights)
        denominator = s ** 2 + b * s + c
        weights = [1 / np.abs(h * denominator) for h in modes]
    if c <= 0 or b <= 0:
        raise CircuitFailure("the fitted biquad is not a stable second-order section")
    fitted = [gain * s ** k / denominator for k, gain in enumerate(gains)]
    # passband gains: LP at DC, BP at the centre, HP at high frequency
    passband = [gains[0] / c, gains[1] / b, gains[2]]
    return np.sqrt(c) * reference, np.sqrt(c) / b, passband, fitted


def fit_modes(frequency, lowpass, bandpass_response, highpass, span=(0.1, 3.0)):
    """Fit LP, BP and HP to one denominator; return f0, Q, the gains and the worst error in dB over span x f0."""
    frequency = np.asarray(frequency, float)
    modes = [np.asarray(h, complex) for h in (lowpass, bandpass_response, highpass)]
    if len(frequency) < 10 or any(len(h) != len(frequency) for h in modes):
        raise MeasurementError("the three responses need ten or more points on one frequency axis")
    if any(np.any(np.abs(h) == 0) for h in modes):
        raise MeasurementError("a response is exactly zero somewhere")

    # the band comes from the band-pass centre, since far from it an extra pole dominates the fit
    f0, _ = bandpass(frequency, modes[1])
    band = (frequency >= span[0] * f0) & (frequency <= span[1] * f0)
    if frequency[0] > span[0] * f0 * 1.01 or frequency[-1] < span[1] * f0 * 0.99 or band.sum() < 10:
        raise CircuitFailure(f"the sweep does not cover {span[0]:g} to {span[1]:g} times f0 ({f0:.4g} Hz) with ten points")
    f0, q, gains, _ = _fit(frequency[band], [h[band] for h in modes], f0)
    f0, q, gains = _fit_magnitude(frequency[band], [h[band] for h in modes], f0, q, gains)
    fitted = _magnitudes(frequency[band], f0, q, gains)
    errors = [np.max(np.abs(_db(h[band]) - model)) for h, model in zip(modes, fitted)]
    return {"f0": f0, "q": q, "gains": [float(g) for g in gains], "errors_db": [float(e) for e in errors], "error_db": float(max(errors))}


def _magnitudes(frequency, f0, q, gains):
    """dB of LP, BP and HP with passband gains (DC, centre, high frequency) on one denominator."""
    s = 1j * frequency / f0
    denominator = s ** 2 + s / q + 1
    return [_db(gains[0] / denominator), _db(gains[1] * s / (q * denominator)), _db(gains[2] * s ** 2 / denominator)]


def _fit_magnitude(frequency, modes, f0, q, gains):
    """The biquad whose worst dB error over all three modes is least.

    Levenberg-Marquardt on weighted dB errors, with Lawson's reweighting towards the minimax fit,
    starts from the linear fit.
    """
    measured = np.concatenate([_db(h) for h in modes])

    def residual(parameters):
        f0, q, *gains = np.exp(parameters)
        return measured - np.concatenate(_magnitudes(frequency, f0, q, gains))

    parameters = np.log(np.abs([f0, q, *gains]))
    weights = np.full(len(measured), 1 / len(measured))
    best = (np.max(np.abs(residual(parameters))), parameters)
    for _ in range(30):
        parameters = _least_squares(residual, parameters, np.sqrt(weights))
        error = np.abs(residual(parameters))
        best = min(best, (np.max(error), parameters), key=lambda pair: pair[0])
        weights = weights * np.maximum(error, 1e-12)
        weights /= weights.sum()
    f0, q, *gains = np.exp(best[1])
    return f0, q, gains


def _least_squares(residual, parameters, scale, rounds=40):
    error, damping = residual(parameters) * scale, 1e-3
    for _ in range(rounds):
        jacobian = np.empty((len(error), len(parameters)))
        for k in range(len(parameters)):
            shifted = parameters.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) * scale - error) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-15 * np.eye(len(parameters)), -jacobian.T @ error)
        trial = residual(parameters + step) * scale
        if trial @ trial < error @ error:
            parameters, error, damping = parameters + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 5
    return parameters


def node_pole(frequency, impedance):
    """(conductance, pole frequency, capacitance) of a node whose impedance is 1 / (g + s C)."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(impedance))
    if len(frequency) < 5 or np.any(np.diff(frequency) <= 0) or np.any(magnitude == 0):
        raise MeasurementError("the node impedance needs five or more rising frequencies and no zero")
    low = magnitude[0]
    if np.max(magnitude) > 1.5 * low:
        raise CircuitFailure("the node impedance peaks, so it is not a single pole")
    pole = _crossing(np.log10(frequency), magnitude / low, 1 / np.sqrt(2))
    if pole is None:
        raise CircuitFailure("the node impedance does not fall 3 dB inside the sweep")
    pole = 10 ** pole
    return 1 / low, pole, 1 / (2 * np.pi * pole * low)


def linear_range(x, y, centre, fraction=0.9):
    """Output swing (below, above) about y at x = centre over which the incremental gain dy/dx
    stays within fraction of its value there, from a rising DC sweep of x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 5 or np.any(np.diff(x) <= 0):
        raise MeasurementError("a DC transfer needs five or more rising points")
    if not x[1] <= centre <= x[-2]:
        raise MeasurementError(f"the centre {centre:.4g} lies outside the sweep")
    gain = np.gradient(y, x)
    middle = int(np.argmin(np.abs(x - centre)))
    if gain[middle] <= 0:
        raise CircuitFailure("the transfer does not rise at its centre")
    inside = gain >= fraction * gain[middle]
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    high = middle
    while high < len(x) - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == len(x) - 1:
        raise CircuitFailure("the gain stays inside its band to the end of the sweep")

    def edge(inner, outer):
        # y where the gain crosses its band, between the last point inside and the first outside
        share = (gain[inner] - fraction * gain[middle]) / (gain[inner] - gain[outer])
        return y[inner] + share * (y[outer] - y[inner])

    return y[middle] - edge(low, low - 1), edge(high, high + 1) - y[middle]
