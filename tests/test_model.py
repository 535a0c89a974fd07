import math
from dataclasses import replace

import numpy as np
import pytest

import biquads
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


def _white(frequency, cell_a=0.0, cell_b=0.0, cell_c=0.0, buffer=0.0, buffer_gain=1.0, temperature=300.0):
    return model.Noise(frequency=frequency, cell_a=np.full_like(frequency, cell_a),
                       cell_b=np.full_like(frequency, cell_b), cell_c=np.full_like(frequency, cell_c),
                       buffer=np.full_like(frequency, buffer), buffer_gain=buffer_gain, temperature=temperature)


def _shapes(frequency):
    """|LP|, |BP| with unit peak gain and |HP| of the ideal biquad, 10 MHz and Q = 2."""
    lp, bp, hp = biquads.responses(frequency, 10e6, 2.0)
    return np.abs(lp), np.abs(bp) / 2.0, np.abs(hp)


def test_cell_currents_reach_the_output_in_the_shape_of_their_node():
    # z1 acts as in1 (LP), z2 and w1 give BP and w2 gives HP, each in 1 / gmA or r_w = 1 kOhm
    frequency = np.geomspace(1e5, 1e9, 41)
    v1, v2 = ideal()
    sources = _white(frequency, cell_a=2e-12, cell_b=3e-12, cell_c=5e-12, buffer=7e-9, buffer_gain=0.8)
    terms = model.output_noise(frequency, v1, v2, sources)
    lp, bp, hp = _shapes(frequency)
    expected = {"cell_a1": 2e-12 / GM * lp, "cell_a2": 2e-12 / GM * bp,
                "cell_b1": 3e-12 * 1e3 * bp, "cell_c1": 5e-12 * 1e3 * bp,
                "cell_b2": 3e-12 * 1e3 * hp, "cell_c2": 5e-12 * 1e3 * hp,
                "lead1": 0 * lp, "lead2": 0 * lp}
    for name, shape in expected.items():
        assert terms[name] == pytest.approx(0.8 * shape, rel=1e-6, abs=0), name
    assert terms["buffer"] == pytest.approx(np.full_like(frequency, 7e-9), rel=1e-9, abs=0)


def test_white_current_at_w1_integrates_to_r_w_over_the_bandpass_bandwidth():
    # a unit-peak BP passes pi / 2 f0 / Q of white power
    frequency = np.geomspace(1e3, 1e11, 4000)
    terms = model.output_noise(frequency, *ideal(), _white(frequency, cell_c=5e-12))
    expected = 5e-12 * 1e3 * math.sqrt(math.pi / 2 * 10e6 / 2.0)
    assert model.noise_rms(frequency, {"cell_c1": terms["cell_c1"]}, 1e3, 1e11) == pytest.approx(expected, rel=0.01)


def test_lead_noise_integrates_to_4ktr_through_the_in2_and_in3_paths():
    # the triode lead in series with C1 is a source at in2 (BP, peak beta1 = 2), with C2 one at in3 (HP, beta2 = 0.5)
    temperature, ohm = 300.0, 1.0
    density = math.sqrt(4 * model.BOLTZMANN * temperature * ohm)
    frequency = np.geomspace(1e3, 1e11, 4000)
    v1, v2 = (replace(v, r=ohm) for v in ideal())
    terms = model.output_noise(frequency, v1, v2, _white(frequency, temperature=temperature))
    lead1 = model.noise_rms(frequency, {"lead1": terms["lead1"]}, 1e3, 1e11)
    assert lead1 == pytest.approx(density * 2.0 * math.sqrt(math.pi / 2 * 10e6 / 2.0), rel=0.01)
    _, _, hp = _shapes(frequency)
    far = frequency > 1e8
    assert terms["lead2"][far] == pytest.approx(density * 0.5 * hp[far], rel=0.01, abs=0)


def test_independent_terms_add_in_power():
    frequency = np.geomspace(1e5, 1e8, 31)
    one = np.full_like(frequency, 3e-9)
    single = model.noise_rms(frequency, {"a": one})
    assert single == pytest.approx(3e-9 * math.sqrt(1e8 - 1e5), rel=1e-3)
    assert model.noise_rms(frequency, {"a": one, "b": one}) == pytest.approx(math.sqrt(2) * single, rel=1e-6)
    assert model.noise_rms(frequency, {"a": one, "b": 4 / 3 * one}) == pytest.approx(5 / 3 * single, rel=1e-6)


def test_a_current_at_w_is_a_current_at_z_times_yz_over_gmb():
    # cell B carries z to w as a current gmB z, so the two injections agree on a lossy, lagging VDGA
    frequency = np.geomspace(1e5, 1e9, 41)
    v1, v2 = ideal()
    v1 = replace(v1, c_z=0.44e-12, g_z=1e-6, r=350.0, c_w=0.8e-12)
    v2 = replace(v2, c_z=0.44e-12, g_z=1e-6, r=350.0, c_w=1.0e-12)
    terms = model.output_noise(frequency, v1, v2, _white(frequency, cell_a=1.0, cell_c=1.0))
    s = 2j * math.pi * frequency
    for k, v in (("1", v1), ("2", v2)):
        y_z = v.g_z + s * v.c_z + s * v.c / (1 + s * v.c * v.r)
        assert terms[f"cell_c{k}"] == pytest.approx(terms[f"cell_a{k}"] * np.abs(y_z) / v.gm_b, rel=1e-6, abs=0)


def test_a_low_q_pair_is_read_from_its_two_real_poles():
    # Q = sqrt(0.09 / 1) = 0.3 and f0 = 10 MHz sqrt(0.09), by hand
    f0, q, _ = model.dominant(*ideal(beta1=0.09, beta2=1.0))
    assert q == pytest.approx(0.3, rel=1e-6)
    assert f0 == pytest.approx(3e6, rel=1e-6)


def test_an_unstable_real_pair_fails():
    with pytest.raises(MeasurementError):
        model.dominant(*ideal(beta1=-0.09, beta2=1.0))
