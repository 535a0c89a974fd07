"""Loop gain from Middlebrook's double injection, and its phase margin."""

import numpy as np

from . import CircuitFailure, MeasurementError


def loop_gain(driver_voltage, load_voltage, driver_current):
    """T from a voltage injection (load side = driver side + source) and a current injection.

    driver_voltage, load_voltage: node voltages on each side of the probe under voltage injection.
    driver_current: share of a unit current, injected on the load side, that flows into the driver side.
    """
    driver_voltage, load_voltage, driver_current = (np.asarray(x, complex) for x in (driver_voltage, load_voltage, driver_current))
    if np.any(load_voltage == 0) or np.any(driver_current == 1):
        raise CircuitFailure("the probe's runs leave a side without signal")
    voltage_ratio = -driver_voltage / load_voltage
    current_ratio = driver_current / (1 - driver_current)
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency) at the last fall of |T| through unity.

    Probed in place, the filter's outer loop holds w at low frequency, so T is small there and
    rises to a peak before it falls as the CCVA's own loop. The margin is read where T falls
    through unity for the last time, and a loop that does not lag there is refused.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 3 or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop gain needs three or more rising frequencies")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0:
        raise CircuitFailure("the loop gain never reaches unity inside the sweep")
    k = above[-1] + 1
    if k == len(frequency):
        raise CircuitFailure("the loop gain does not fall below unity inside the sweep")
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(gain[k - 1:k + 1]))
    angle = np.angle(np.exp(1j * (phase[0] + share * (phase[1] - phase[0]))), deg=True)
    if angle > 0:
        raise CircuitFailure(f"the loop gain leads by {angle:.3g} deg where it falls through unity, "
                             "so it is not a stable negative-feedback loop")
    return float(180 + angle), float(crossing)
