"""Harmonics of a periodic record from a transient run."""

import numpy as np

from . import CircuitFailure, MeasurementError


def spectrum(time, signal, frequency, periods, points_per_period=128):
    """(frequency, amplitude) of the last whole periods of the record, a bin every frequency / periods."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if frequency <= 0 or periods < 1:
        raise MeasurementError("the tone needs a positive frequency and one or more periods")
    if len(time) != len(signal) or len(time) < 16 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record needs sixteen or more points on a rising time axis")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasurementError(f"the record is shorter than {periods} periods of {frequency:.4g} Hz")

    samples = periods * points_per_period
    uniform = start + np.arange(samples) * (periods / frequency) / samples
    amplitude = np.abs(np.fft.rfft(np.interp(uniform, time, signal))) * 2 / samples
    return np.arange(len(amplitude)) * frequency / periods, amplitude


def harmonics(time, signal, frequency, periods, count=9, points_per_period=128):
    """Amplitudes of harmonics 1 to count over the last whole periods of the record."""
    amplitude = spectrum(time, signal, frequency, periods, points_per_period)[1]
    if count * periods >= len(amplitude):
        raise MeasurementError("too few points a period for the harmonics asked")
    return amplitude[periods * np.arange(1, count + 1)]


def thd_pct(time, signal, frequency, periods, *, floor, count=9):
    """(THD, second, third harmonic), each in percent of a fundamental of at least floor (volts)."""
    if not floor > 0:
        raise MeasurementError("the fundamental's floor must be positive")
    amplitude = harmonics(time, signal, frequency, periods, count)
    if amplitude[0] < floor:
        raise CircuitFailure(f"the fundamental ({amplitude[0]:.3g} V) is below its floor of {floor:.3g} V")
    ratio = amplitude[1:] / amplitude[0] * 100
    return float(np.sqrt(np.sum(ratio ** 2))), float(ratio[0]), float(ratio[1])
