import numpy as np
import pytest

from biquads import responses
from jamb_biquad import CircuitFailure, MeasurementError, response


def sweep(low=1e5, high=1e9, points=400):
    return np.geomspace(low, high, points)


@pytest.mark.parametrize("f0, q", [(10e6, 2.0), (33e6, 1.0), (2.1e6, 0.59)])
def test_bandpass_known_centre_and_q(f0, q):
    frequency = sweep()
    _, bp, _ = responses(frequency, f0, q, gains=(1, q, 1))
    found_f0, found_q = response.bandpass(frequency, bp)
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)


def test_bandpass_at_the_least_point_count():
    frequency = np.geomspace(5e6, 20e6, response.LEAST_POINTS)
    _, bp, _ = responses(frequency, 10e6, 1.0)
    found_f0, found_q = response.bandpass(frequency, bp)
    assert found_f0 == pytest.approx(10e6, rel=0.01)
    assert found_q == pytest.approx(1.0, rel=0.02)


def test_bandpass_below_the_least_point_count_fails():
    frequency = np.geomspace(5e6, 20e6, response.LEAST_POINTS - 1)
    _, bp, _ = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError, match="20 or more"):
        response.bandpass(frequency, bp)


def test_bandpass_with_the_band_between_two_points_fails():
    # enough points in all, but at 5 a decade at most one falls inside a Q = 2 band
    frequency = np.geomspace(1e5, 1e9, 21)
    _, bp, _ = responses(frequency, 10e6, 2.0)
    with pytest.raises(MeasurementError, match="between the -3 dB points"):
        response.bandpass(frequency, bp)


def test_bandpass_q_does_not_read_half_or_double():
    frequency = sweep()
    _, bp, _ = responses(frequency, 10e6, 2.0)
    _, q = response.bandpass(frequency, bp)
    assert 1.9 < q < 2.1


def test_bandpass_peak_at_edge_fails():
    frequency = sweep(low=20e6, high=1e9)
    _, bp, _ = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError):
        response.bandpass(frequency, bp)


def test_bandpass_missing_half_power_point_fails():
    frequency = sweep(low=8e6, high=12e6, points=100)
    _, bp, _ = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError):
        response.bandpass(frequency, bp)


def test_bandpass_falling_axis_fails():
    frequency = sweep()[::-1]
    _, bp, _ = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError):
        response.bandpass(frequency, bp)


def test_peak_sample_known_answer():
    frequency = sweep(1e6, 1e8, 401)
    _, bp, _ = responses(frequency, 10.7e6, 1.0)
    assert response.peak_sample(frequency, bp) == pytest.approx(10.7e6, rel=0.006)


@pytest.mark.parametrize("f0", [0.5e6, 300e6])
def test_peak_sample_at_either_edge_fails(f0):
    frequency = sweep(1e6, 1e8, 401)
    _, bp, _ = responses(frequency, f0, 1.0)
    with pytest.raises(CircuitFailure, match="edge"):
        response.peak_sample(frequency, bp)


def test_peak_sample_of_a_garbled_sweep_fails():
    frequency = sweep(1e6, 1e8, 401)
    _, bp, _ = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError):
        response.peak_sample(frequency[::-1], bp)


def test_least_step_in_both_orders():
    assert response.least_step_pct([1.0, 1.5, 1.53, 2.0]) == pytest.approx(2.0)
    assert response.least_step_pct([1.0, 1.03, 1.5, 2.0]) == pytest.approx(3.0)


def test_least_step_is_negative_where_f0_falls():
    assert response.least_step_pct([1.0, 2.0, 1.8]) == pytest.approx(-10.0)


def test_least_step_needs_two_codes():
    with pytest.raises(MeasurementError):
        response.least_step_pct([1.0])


def test_fit_of_ideal_modes_is_exact():
    frequency = sweep()
    lp, bp, hp = responses(frequency, 10e6, 2.0, gains=(1.0, 2.0, 0.5))
    fit = response.fit_modes(frequency, lp, bp, hp)
    assert fit["f0"] == pytest.approx(10e6, rel=1e-4)
    assert fit["q"] == pytest.approx(2.0, rel=1e-4)
    assert fit["gains"] == pytest.approx([1.0, 4.0, 0.5], rel=1e-4)
    assert fit["error_db"] < 1e-3


def test_fit_reports_the_worst_mode_whichever_it_is():
    frequency = sweep()
    lp, bp, hp = responses(frequency, 10e6, 1.0)
    # an extra pole at 30 MHz on one mode at a time
    pole = 1 / (1 + 1j * frequency / 30e6)
    errors = []
    for bent in range(3):
        modes = [lp, bp, hp]
        modes[bent] = modes[bent] * pole
        fit = response.fit_modes(frequency, *modes)
        errors.append(fit["error_db"])
        assert fit["error_db"] == max(fit["errors_db"])
        assert len(set(np.round(fit["errors_db"], 6))) > 1
    assert min(errors) > 0.5
    assert max(errors) < 3


def test_fit_sees_a_swapped_mode():
    frequency = sweep()
    lp, bp, hp = responses(frequency, 10e6, 1.0)
    assert response.fit_modes(frequency, hp, bp, lp)["error_db"] > 10


def test_fit_needs_the_span():
    frequency = sweep(low=5e6, high=1e9)
    lp, bp, hp = responses(frequency, 10e6, 1.0)
    with pytest.raises(MeasurementError):
        response.fit_modes(frequency, lp, bp, hp)


def test_node_pole_of_a_known_rc():
    frequency = np.geomspace(1e5, 1e10, 300)
    impedance = 1 / (1e-3 + 2j * np.pi * frequency * 0.4e-12)
    conductance, pole, capacitance = response.node_pole(frequency, impedance)
    assert conductance == pytest.approx(1e-3, rel=1e-3)
    assert pole == pytest.approx(1e-3 / (2 * np.pi * 0.4e-12), rel=5e-3)
    assert capacitance == pytest.approx(0.4e-12, rel=5e-3)


def test_node_pole_outside_the_sweep_fails():
    frequency = np.geomspace(1e5, 1e7, 50)
    with pytest.raises(MeasurementError):
        response.node_pole(frequency, 1 / (1e-3 + 2j * np.pi * frequency * 0.4e-12))


def test_node_pole_refuses_a_resonance():
    frequency = np.geomspace(1e5, 1e10, 300)
    s = 2j * np.pi * frequency
    impedance = 1e3 / (1 + s / (2 * np.pi * 3e8) / 5 + (s / (2 * np.pi * 3e8)) ** 2)
    with pytest.raises(MeasurementError):
        response.node_pole(frequency, impedance)


def test_fit_sees_one_mode_at_twice_the_f0():
    frequency = sweep()
    lp, bp, _ = responses(frequency, 10e6, 1.0)
    _, _, hp = responses(frequency, 20e6, 1.0)
    assert response.fit_modes(frequency, lp, bp, hp)["error_db"] > 3


def test_fit_error_is_the_worst_over_the_band_not_the_mean():
    frequency = sweep()
    lp, bp, hp = responses(frequency, 10e6, 1.0)
    bump = 1 + 0.25 * np.exp(-((np.log(frequency / 25e6)) / 0.05) ** 2)
    fit = response.fit_modes(frequency, lp, bp, hp * bump)
    assert fit["error_db"] > 0.8


def _tanh_transfer(amplitude_low, amplitude_high, slope=2.0):
    """A tanh on each side with the same slope at zero."""
    x = np.linspace(-0.5, 0.5, 1001)
    low, high = amplitude_low / slope, amplitude_high / slope
    return x, np.where(x < 0, amplitude_low * np.tanh(x / low), amplitude_high * np.tanh(x / high))


def test_linear_range_of_a_tanh_is_known():
    # sech^2 = 0.9 where tanh = sqrt(0.1), so the swing is A sqrt(0.1) on each side
    x, y = _tanh_transfer(0.2, 0.2)
    below, above = response.linear_range(x, y, 0.0)
    assert below == pytest.approx(0.2 * np.sqrt(0.1), rel=0.02)
    assert above == pytest.approx(0.2 * np.sqrt(0.1), rel=0.02)


@pytest.mark.parametrize("low, high", [(0.2, 0.4), (0.4, 0.2)])
def test_linear_range_keeps_each_side(low, high):
    x, y = _tanh_transfer(low, high)
    below, above = response.linear_range(x, y, 0.0)
    assert below == pytest.approx(low * np.sqrt(0.1), rel=0.03)
    assert above == pytest.approx(high * np.sqrt(0.1), rel=0.03)


def test_linear_range_of_a_falling_transfer_fails():
    x, y = _tanh_transfer(0.2, 0.2)
    with pytest.raises(CircuitFailure):
        response.linear_range(x, -y, 0.0)


def test_linear_range_needs_the_centre_inside_and_an_end_to_the_band():
    x, y = _tanh_transfer(0.2, 0.2)
    with pytest.raises(MeasurementError):
        response.linear_range(x, y, 0.7)
    with pytest.raises(CircuitFailure):
        response.linear_range(x, 0.5 * x, 0.0)
