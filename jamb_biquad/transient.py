"""Settling and ringing of transient records."""

import numpy as np

from . import CircuitFailure, MeasurementError


def _checked(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs ten or more points on a rising time axis")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the record holds a value that is not finite")
    return time, signal


def still_moving(time, signal, window):
    """Peak-to-peak of the signal over the last window of the record."""
    time, signal = _checked(time, signal)
    if time[-1] - time[0] < 2 * window:
        raise MeasurementError("the record is shorter than twice the quiet window")
    tail = signal[time >= time[-1] - window]
    return float(np.ptp(tail))


def settle_time(time, signal, band, window, quiet):
    """Time after which the signal stays within band of its final level.

    The final level is the mean over the last window, and the record must move less than quiet
    (peak to peak) there, or there is no settling time.
    """
    time, signal = _checked(time, signal)
    moving = still_moving(time, signal, window)
    if moving > quiet:
        raise CircuitFailure(f"the signal still moves {moving * 1e3:.3g} mV over the last {window * 1e6:.3g} us")
    final = signal[time >= time[-1] - window].mean()
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= len(time):
        raise CircuitFailure("the signal is outside its band at the end of the record")
    # linear interpolation to where the band is entered for good
    e0, e1 = abs(signal[last] - final) - band, abs(signal[last + 1] - final) - band
    return float(time[last] + (time[last + 1] - time[last]) * e0 / (e0 - e1))


def final_level(time, signal, window):
    """Mean of the signal over the last window of the record."""
    time, signal = _checked(time, signal)
    return float(signal[time >= time[-1] - window].mean())


def _extremes(deviation):
    """Largest deviations between successive sign changes, counted from the first, and where each ends."""
    crossings = np.nonzero(np.diff(np.sign(deviation)) != 0)[0]
    extremes, ends = [], []
    for first, second in zip(crossings, list(crossings[1:]) + [len(deviation) - 1]):
        segment = deviation[first + 1:second + 1]
        if len(segment):
            extremes.append(np.max(np.abs(segment)))
            ends.append(second)
    return extremes, ends


def tail_baseline(time, signal, fit_from, shortest):
    """c + b exp(-(t - fit_from)/tau) fitted to the record from fit_from on, over the whole record.

    tau is searched from shortest to a hundred times the fitted span, so the baseline follows a slow
    tail and never the ringing.
    """
    window = time >= fit_from
    if np.count_nonzero(window) < 20:
        raise MeasurementError("the record after the ringing is too short to fit its tail")
    span = time[-1] - fit_from
    t, y = time[window] - fit_from, signal[window]
    best = (np.sum((y - y.mean()) ** 2), y.mean(), 0.0, np.inf)
    for tau in np.geomspace(shortest, 100 * span, 200):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        (c, b), *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = np.sum((y - c - b * np.exp(-t / tau)) ** 2)
        if residual < best[0]:
            best = (residual, c, b, tau)
    _, c, b, tau = best
    if not np.isfinite(tau):
        return np.full_like(time, c)
    return c + b * np.exp(-(time - fit_from) / tau)


def decay_ratio(time, signal, start, expected_step, count=5):
    """Fifth over first extreme of the ringing after a step at start, with the slow tail removed.

    The extremes are the largest deviations between successive crossings, counted from the first
    crossing. A first pass about the mean of the record's last tenth gives the half period and the
    decay of the first two extremes; an exponential baseline is then fitted where the ringing has
    fallen a thousand times below its fifth extreme (or from the record's second half, if sooner),
    and the extremes are taken again about that baseline. Where the ringing dies out before the
    fifth extreme, the largest deviation left after the last extreme stands in for it.
    """
    time, signal = _checked(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("the step lies outside the record")
    if expected_step == 0:
        raise MeasurementError("the expected step is zero")
    before = signal[time <= start]
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = signal[tail].mean()
    moved = final - before.mean()
    if not 0.7 <= moved / expected_step <= 1.3:
        raise CircuitFailure(f"the output moved {moved * 1e3:.3g} mV for a step of {expected_step * 1e3:.3g} mV")

    after = time > start
    time, signal = time[after], signal[after]
    extremes, ends = _extremes(signal - final)
    if not extremes:
        return 0.0

    # tail removal
    crossings = np.nonzero(np.diff(np.sign(signal - final)) != 0)[0]
    if len(extremes) >= 3:
        half_period = float(np.median(np.diff(time[crossings[:4]])))
        per_half = min(extremes[1] / extremes[0], 0.999)
        fallen = np.log(1e-3 * per_half ** (count - 1)) / np.log(per_half)
        fit_from = min(time[crossings[0]] + fallen * half_period, start + 0.5 * (time[-1] - start))
        # a tail faster than the stretch it is extrapolated over would amplify the fit's error
        shortest = max(10 * half_period, fit_from - time[crossings[0]])
        baseline = tail_baseline(time, signal, fit_from, shortest)
        extremes, ends = _extremes(signal - baseline)
        if not extremes:
            return 0.0
        deviation = signal - baseline
    else:
        deviation = signal - final

    if len(extremes) >= count:
        return float(extremes[count - 1] / extremes[0])
    floor = np.max(np.abs(deviation[ends[-1]:])) if ends[-1] < len(deviation) else 0.0
    return float(min(floor, extremes[-1]) / extremes[0])
