import numpy as np
import pytest

from jamb_biquad import MeasurementError, transient


def step_response(q, f0=20e6, size=0.01, start=1e-6, stop=4e-6, points=40000):
    time = np.linspace(0, stop, points)
    t = np.clip(time - start, 0, None)
    omega = 2 * np.pi * f0
    sigma = omega / (2 * q)
    omega_d = omega * np.sqrt(1 - 1 / (4 * q * q))
    response = 1 - np.exp(-sigma * t) * (np.cos(omega_d * t) + sigma / omega_d * np.sin(omega_d * t))
    return time, 1.0 + size * response, start, size, np.exp(-np.pi * sigma / omega_d)


@pytest.mark.parametrize("q", [2.0, 4.0])
def test_decay_ratio_known_answer(q):
    time, signal, start, size, per_extreme = step_response(q)
    assert transient.decay_ratio(time, signal, start, size) == pytest.approx(per_extreme ** 4, rel=0.05)


def fifth_over_first(q):
    return np.exp(-4 * np.pi / np.sqrt(4 * q * q - 1))


def with_tail(time, signal, start, size, tau):
    return signal + size * np.exp(-np.clip(time - start, 0, None) / tau) * (time > start)


@pytest.mark.parametrize("tau", [0.3e-6, 1e-6, 3e-6])
@pytest.mark.parametrize("tail", [-20e-6, 20e-6])
def test_decay_ratio_with_a_slow_tail(tail, tau):
    time, signal, start, size, _ = step_response(1.44)
    signal = with_tail(time, signal, start, tail, tau)
    assert transient.decay_ratio(time, signal, start, size) == pytest.approx(fifth_over_first(1.44), rel=0.2)


def test_decay_ratio_without_a_tail():
    time, signal, start, size, _ = step_response(1.44)
    assert transient.decay_ratio(time, signal, start, size) == pytest.approx(fifth_over_first(1.44), rel=0.2)


def test_decay_ratio_with_a_tail_tells_apart_twice_the_ringing():
    # Q = 1.66 rings twice as long in this ratio as Q = 1.44
    assert fifth_over_first(1.66) == pytest.approx(2 * fifth_over_first(1.44), rel=0.05)
    time, signal, start, size, _ = step_response(1.66)
    signal = with_tail(time, signal, start, -20e-6, 1e-6)
    ratio = transient.decay_ratio(time, signal, start, size)
    assert ratio == pytest.approx(fifth_over_first(1.66), rel=0.2)
    assert ratio != pytest.approx(fifth_over_first(1.44), rel=0.2)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_decay_ratio_fails_on_a_step_off_by_a_factor(factor):
    time, signal, start, size, _ = step_response(1.44)
    with pytest.raises(MeasurementError):
        transient.decay_ratio(time, signal, start, factor * size)


def test_decay_ratio_fails_on_a_garbled_record():
    time, signal, start, size, _ = step_response(1.44)
    signal[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        transient.decay_ratio(time, signal, start, size)


def test_decay_ratio_of_a_steady_oscillation_is_one():
    time = np.linspace(0, 4e-6, 40000)
    signal = 1.0 + 0.01 * (time > 1e-6) + 0.005 * np.sin(2 * np.pi * 20e6 * time) * (time > 1e-6)
    assert transient.decay_ratio(time, signal, 1e-6, 0.01) == pytest.approx(1.0, abs=0.05)


def test_decay_ratio_fails_when_nothing_moves():
    time = np.linspace(0, 4e-6, 4000)
    with pytest.raises(MeasurementError):
        transient.decay_ratio(time, np.ones_like(time), 1e-6, 0.01)


def test_decay_ratio_fails_on_a_step_of_the_wrong_sign():
    time, signal, start, size, _ = step_response(2.0)
    with pytest.raises(MeasurementError):
        transient.decay_ratio(time, signal, start, -size)


def test_final_level_is_the_mean_of_the_last_window():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time > 8.5e-6, 0.6, 2.45)
    assert transient.final_level(time, signal, 1e-6) == pytest.approx(0.6, abs=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    signal = 1.0 - 0.5 * np.exp(-time / 1e-6)
    # 0.5 exp(-t/tau) = 20 mV at t = tau ln 25
    assert transient.settle_time(time, signal, 20e-3, 1e-6, 2e-3) == pytest.approx(1e-6 * np.log(25), rel=1e-3)


def test_settle_time_refuses_a_signal_still_moving():
    time = np.linspace(0, 20e-6, 20001)
    signal = 1.0 + 0.008 * np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(MeasurementError):
        transient.settle_time(time, signal, 20e-3, 1e-6, 2e-3)


def test_settle_time_takes_the_last_excursion():
    time = np.linspace(0, 20e-6, 20001)
    signal = np.ones_like(time)
    signal[(time > 2e-6) & (time < 3e-6)] = 1.1
    signal[(time > 6e-6) & (time < 7e-6)] = 0.9
    assert transient.settle_time(time, signal, 20e-3, 1e-6, 2e-3) == pytest.approx(7e-6, abs=2e-9)
