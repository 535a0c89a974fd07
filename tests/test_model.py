import math
from dataclasses import replace

import numpy as np
import pytest

from jamb_biquad import MeasurementError, model

C = 4e-12
GM = 2 * math.pi * 10e6 * C    # 10 MHz with 4 pF


def ideal(beta1=2.0, beta2=0.5):
    """Q = sqrt(beta1 / beta2) and f0 = gm sqrt(beta1 beta2) / (2 pi C), by hand: 2 and 10 MHz."""
    return (model.Vdga(gm_a=GM, c=C, gm_b=beta1 * 1e-3, g_w=1e-3),
            model.Vdga(gm_a=GM, c=C, gm_b=beta2 * 1e-3, g_w=1e-3))


def test_ideal_biquad_has_f0_and_q_of_eq8():
    f0, q, rightmost = model.dominant(*ideal())
    assert f0 == pytest.approx(10e6, rel=1e-6)
    assert q == pytest.approx(2.0, rel=1e-6)
    assert rightmost == pytest.approx(-2 * math.pi * 10e6 / 4, rel=1e-6)


def test_ideal_biquad_read_from_its_bandpass():
    f0, q = model.bandpass_f0_q(*ideal())
    assert f0 == pytest.approx(10e6, rel=2e-3)
    assert q == pytest.approx(2.0, rel=5e-3)


def test_ideal_gains_of_the_three_modes():
    v1, v2 = ideal()
    lp, bp, hp, _ = model.responses(np.array([1e3, 10e6, 1e10]), v1, v2)
    assert abs(lp[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(bp[1]) == pytest.approx(2.0, rel=1e-4)    # beta1 = Q at f0
    assert abs(hp[2]) == pytest.approx(0.5, rel=1e-3)    # beta2 = 1 / Q far above f0


def test_a_lag_raises_q_by_q_times_its_sum():
    v1, v2 = ideal()
    epsilon = 0.004
    w0 = 2 * math.pi * 10e6
    lagged = [replace(v, c_w=epsilon * v.g_w / w0) for v in (v1, v2)]
    _, q, _ = model.dominant(*lagged)
    assert (q / 2.0 - 1) == pytest.approx(2.0 * 2 * epsilon, rel=0.1)


def test_a_lead_of_r_equal_to_the_lag_restores_q():
    v1, v2 = ideal()
    epsilon = 0.004
    w0 = 2 * math.pi * 10e6
    r = epsilon / (w0 * C)
    both = [replace(v, c_w=epsilon * v.g_w / w0, r=r) for v in (v1, v2)]
    _, q, _ = model.dominant(*both)
    assert q == pytest.approx(2.0, rel=2e-3)
    lead_only = [replace(v, r=r) for v in (v1, v2)]
    assert model.dominant(*lead_only)[1] < 2.0 * (1 - 3 * epsilon)


def test_cell_delays_lag_and_lead():
    v1, v2 = ideal()
    tau = model.delay_from_phase(math.radians(1.0), 2 * math.pi * 10e6)
    assert model.dominant(*[replace(v, tau_a=tau, tau_an=tau) for v in (v1, v2)])[1] > 2.05
    assert model.dominant(*[replace(v, tau_a=-tau, tau_an=-tau) for v in (v1, v2)])[1] < 1.95


def test_too_much_lag_puts_a_pole_in_the_right_half_plane():
    v1, v2 = ideal()
    w0 = 2 * math.pi * 10e6
    lagged = [replace(v, c_w=0.4 * v.g_w / w0) for v in (v1, v2)]
    assert model.dominant(*lagged)[2] > 0


def test_integrator_noise_integrates_to_kt_over_c():
    # VDGA2 alone as a unity-feedback integrator: a gm with the noise of a 1/gm resistor gives kT/C
    temperature = 300.0
    silent, _ = ideal()
    silent = replace(silent, gm_b=0.0)
    integrator = model.Vdga(gm_a=GM, c=C, gm_b=1e-3, g_w=1e-3)
    frequency = np.geomspace(1.0, 1e11, 200)
    flat = np.full_like(frequency, math.sqrt(4 * model.BOLTZMANN * temperature * GM))
    zero = np.zeros_like(frequency)
    sources = model.Noise(frequency=frequency, cell_a=flat, cell_b=zero, cell_c=zero, buffer=zero,
                          temperature=temperature)
    grid = np.geomspace(1.0, 1e11, 2000)
    terms = model.output_noise(grid, silent, integrator, sources)
    total = model.noise_rms(grid, terms, 1.0, 1e11)
    assert total ** 2 == pytest.approx(model.BOLTZMANN * temperature / C, rel=0.02)
    assert terms["cell_a1"].max() == 0


def test_lead_noise_is_its_thermal_voltage_through_the_capacitor():
    v1, v2 = ideal()
    v1 = replace(v1, r=300.0)
    frequency = np.geomspace(1e5, 1e8, 50)
    zero = np.zeros_like(frequency)
    sources = model.Noise(frequency=frequency, cell_a=zero, cell_b=zero, cell_c=zero, buffer=zero)
    terms = model.output_noise(frequency, v1, v2, sources)
    assert terms["lead1"].max() > 0 and terms["lead2"].max() == 0


def test_a_low_q_pair_is_read_from_its_two_real_poles():
    # Q = sqrt(0.09 / 1) = 0.3 and f0 = 10 MHz sqrt(0.09), by hand
    f0, q, _ = model.dominant(*ideal(beta1=0.09, beta2=1.0))
    assert q == pytest.approx(0.3, rel=1e-6)
    assert f0 == pytest.approx(3e6, rel=1e-6)


def test_an_unstable_real_pair_fails():
    with pytest.raises(MeasurementError):
        model.dominant(*ideal(beta1=-0.09, beta2=1.0))
