import numpy as np
import pytest

from jamb_biquad import MeasurementError, loop


def probe_runs(frequency, gm, resistance, capacitance, load_capacitance, extra_pole=None):
    """A transconductor gm driving R || C, fed back to its own input gate (load_capacitance)."""
    s = 2j * np.pi * frequency
    forward = gm * (np.ones_like(s) if extra_pole is None else 1 / (1 + s / (2 * np.pi * extra_pole)))
    driver = resistance / (1 + s * resistance * capacitance)
    # voltage injection: load side = driver side + 1
    driver_voltage = -driver * (forward + s * load_capacitance) / (1 + driver * (forward + s * load_capacitance))
    load_voltage = driver_voltage + 1
    # current injection of 1 A: the driver side takes v (1/Z + gm), the load side s Cg v
    admittance_driver = 1 / driver + forward
    driver_current = admittance_driver / (admittance_driver + s * load_capacitance)
    true_gain = forward * driver / (1 + s * load_capacitance * driver)
    return driver_voltage, load_voltage, driver_current, true_gain


def test_double_injection_recovers_the_loop_gain():
    frequency = np.geomspace(1e5, 1e10, 200)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12)
    assert np.allclose(loop.loop_gain(*runs[:3]), runs[3], rtol=1e-9)


def test_single_pole_loop_has_ninety_degrees():
    frequency = np.geomspace(1e5, 1e11, 400)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12)
    margin, crossing = loop.phase_margin(frequency, loop.loop_gain(*runs[:3]))
    assert margin == pytest.approx(90, abs=1)
    assert crossing == pytest.approx(1e-3 / (2 * np.pi * 0.36e-12), rel=0.02)


def test_second_pole_at_unity_crossing_takes_forty_five_degrees():
    frequency = np.geomspace(1e5, 1e11, 800)
    unity = 1e-3 / (2 * np.pi * 0.36e-12)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12, extra_pole=unity)
    margin, _ = loop.phase_margin(frequency, loop.loop_gain(*runs[:3]))
    assert 45 < margin < 60


def test_positive_feedback_is_refused():
    frequency = np.geomspace(1e5, 1e10, 100)
    runs = probe_runs(frequency, -1e-3, 500e3, 0.3e-12, 0.06e-12)
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, loop.loop_gain(*runs[:3]))


def test_loop_that_never_crosses_unity_fails():
    frequency = np.geomspace(1e5, 1e7, 50)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12)
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, loop.loop_gain(*runs[:3]))


def with_outer_loop(gain, frequency, resonance=60e6, q=2.0):
    """The filter's outer loop holds w below its resonance, so T in place is small there."""
    s = 1j * frequency / resonance
    return gain * s * s / (s * s + s / q + 1)


def test_in_place_loop_is_read_at_its_last_unity_crossing():
    frequency = np.geomspace(1e6, 1e10, 161)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12)
    gain = with_outer_loop(loop.loop_gain(*runs[:3]), frequency)
    assert abs(gain[0]) < 1
    margin, crossing = loop.phase_margin(frequency, gain)
    unity = 1e-3 / (2 * np.pi * 0.36e-12)
    lead = np.degrees(np.angle(with_outer_loop(1.0, np.array([unity]))[0]))
    assert margin == pytest.approx(90 + lead, abs=1)
    assert crossing == pytest.approx(unity, rel=0.03)


def test_in_place_loop_with_a_second_pole():
    frequency = np.geomspace(1e6, 1e10, 161)
    unity = 1e-3 / (2 * np.pi * 0.36e-12)
    runs = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12, extra_pole=unity)
    margin, _ = loop.phase_margin(frequency, with_outer_loop(loop.loop_gain(*runs[:3]), frequency))
    assert 45 < margin < 60


def test_loop_that_leads_at_its_crossing_is_refused():
    frequency = np.geomspace(1e6, 1e10, 161)
    gain = 1e3 * np.exp(1j * np.radians(30)) / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasurementError, match="leads"):
        loop.phase_margin(frequency, -gain)


def test_loop_below_unity_everywhere_fails():
    frequency = np.geomspace(1e6, 1e10, 161)
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, np.full(161, 0.5 + 0j))


def test_garbled_loop_gain_fails():
    frequency = np.geomspace(1e6, 1e10, 161)
    gain = 1e3 / (1 + 1j * frequency / 1e6)
    gain[10] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        loop.phase_margin(frequency, gain)
