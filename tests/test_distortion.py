import numpy as np
import pytest

from jamb_biquad import CircuitFailure, MeasurementError, distortion


def tone(frequency=10e6, second=0.0, third=0.0, periods=20, points=10000, phase=0.3):
    time = np.sort(np.concatenate([[0.0], np.random.default_rng(7).uniform(0, periods / frequency, points)]))
    angle = 2 * np.pi * frequency * time + phase
    signal = 1.0 + 0.05 * (np.sin(angle) + second * np.sin(2 * angle) + third * np.cos(3 * angle))
    return time, signal


def test_known_harmonics():
    time, signal = tone(second=0.005, third=0.01)
    total, second, third = distortion.thd_pct(time, signal, 10e6, periods=5, floor=0.01)
    assert second == pytest.approx(0.5, abs=0.02)
    assert third == pytest.approx(1.0, abs=0.02)
    assert total == pytest.approx(np.hypot(0.5, 1.0), abs=0.03)


def test_pure_tone_reads_near_zero():
    time, signal = tone()
    assert distortion.thd_pct(time, signal, 10e6, periods=5, floor=0.01)[0] < 0.02


def test_fundamental_at_its_floor_is_read():
    time, signal = tone(second=0.01)
    low = 1.0 + (signal - 1.0) * 0.21
    total, second, _ = distortion.thd_pct(time, low, 10e6, periods=5, floor=0.01)
    assert second == pytest.approx(1.0, abs=0.02)
    assert total == pytest.approx(1.0, abs=0.03)


def test_fundamental_below_its_floor_fails():
    time, signal = tone(second=0.01)
    faint = 1.0 + (signal - 1.0) * 0.19
    with pytest.raises(CircuitFailure, match="below its floor"):
        distortion.thd_pct(time, faint, 10e6, periods=5, floor=0.01)


def test_fundamental_floor_must_be_positive():
    time, signal = tone()
    with pytest.raises(MeasurementError):
        distortion.thd_pct(time, signal, 10e6, periods=5, floor=0)


def test_short_record_fails():
    time, signal = tone(periods=3)
    with pytest.raises(MeasurementError):
        distortion.thd_pct(time, signal, 10e6, periods=5, floor=0.01)


def test_garbled_time_axis_fails():
    time, signal = tone()
    with pytest.raises(MeasurementError):
        distortion.thd_pct(time[::-1], signal, 10e6, periods=5, floor=0.01)


def test_spectrum_bins_and_levels():
    time, signal = tone(second=0.02, third=0.004)
    frequency, amplitude = distortion.spectrum(time, signal, 10e6, periods=5)
    assert frequency[1] == pytest.approx(2e6)
    assert frequency[10] == pytest.approx(20e6)
    assert amplitude[5] == pytest.approx(0.05, rel=0.01)
    assert amplitude[10] == pytest.approx(0.001, rel=0.03)
    assert amplitude[15] == pytest.approx(0.0002, rel=0.05)
    assert amplitude[7] < 1e-5


def test_spectrum_of_a_short_record_fails():
    time, signal = tone(periods=3)
    with pytest.raises(MeasurementError):
        distortion.spectrum(time, signal, 10e6, periods=5)
