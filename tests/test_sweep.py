import json
import math

import numpy as np
import pytest

from jamb_biquad import MeasurementError, sweep

NAMED = {"f0_top": 15, "f0_bottom": 0, "f0_10mhz": 3, "q1": 3, "q2": 7, "source_ohm": 20.0}


def record(gm_a=0.32e-3, scale=1.0):
    vdga = {"gm_a": gm_a, "c": 4.2e-12, "c_z": 0.44e-12, "g_z": 1e-6, "r": 350.0, "gm_b": 0.75e-3,
            "g_w": 0.75e-3, "c_w": 0.65e-12, "tau_a": 0.6e-9, "tau_an": -0.3e-9, "tau_b": 0.3e-9,
            "c_in_p": 0.15e-12, "c_in_n": 0.15e-12}
    top1, top2 = dict(vdga, c_w=0.75e-12, gm_b=1.5e-3), dict(vdga, c_w=0.75e-12, g_w=1.5e-3)
    cells = {name: {str(code): 0.1e-3 * (code + 1) * scale for code in range(16)} for name in ("a1", "a2")}
    for name in ("h1", "h2"):
        cells[name] = {str(code): 0.8e-3 * (1 + 0.1 * max(code - 3, 0) - 0.02 * max(3 - code, 0)) * scale
                       for code in range(8)}
    for name in ("l1", "l2"):
        cells[name] = {str(code): 0.8e-3 * (1 + 0.1 * max(3 - code, 0)) * scale for code in range(8)}
    return {"corner": "tt", "seed": "", "capacitor": 4.2e-12, "cells": cells,
            "vdga": {"3": {"1": dict(vdga), "2": dict(vdga)}, "7": {"1": top1, "2": top2}}}


def test_spread_gives_mean_and_sample_sigma():
    stats = sweep.spread([record(gm_a=1.0), record(gm_a=3.0)])
    mean, sigma = stats[("vdga", "3", "1", "gm_a")]
    assert mean == pytest.approx(2.0, rel=1e-9, abs=0)
    assert sigma == pytest.approx(math.sqrt(2.0), rel=1e-9, abs=0)


def test_samples_with_different_parameters_fail():
    other = record()
    del other["vdga"]["3"]["1"]["r"]
    with pytest.raises(MeasurementError):
        sweep.spread([record(), other])


def test_draws_are_fixed_by_the_seed_and_follow_the_spread():
    stats = sweep.spread([record(gm_a=1.0), record(gm_a=3.0)])
    first = [d["vdga"]["3"]["1"]["gm_a"] for d in sweep.draws(stats, 400, 7)]
    again = [d["vdga"]["3"]["1"]["gm_a"] for d in sweep.draws(stats, 400, 7)]
    assert first == again
    assert np.mean(first) == pytest.approx(2.0, abs=0.2)
    assert np.std(first) == pytest.approx(math.sqrt(2.0), rel=0.15)
    assert all(d["capacitor"] == 4.2e-12 for d in sweep.draws(stats, 3, 7))


def test_the_measured_code_gives_the_measured_vdgas():
    base = record()
    v1, v2 = sweep.vdgas(base, base, 3, 3, NAMED)
    assert v1.gm_a == pytest.approx(0.32e-3, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(0.75e-3, rel=1e-9, abs=0) and v1.g_w == pytest.approx(0.75e-3, rel=1e-9, abs=0)
    assert v1.c_w == pytest.approx(0.65e-12 + 0.15e-12, rel=1e-9, abs=0)
    assert v2.c_w == pytest.approx(0.65e-12 + 2 * 0.15e-12, rel=1e-9, abs=0)
    assert v1.c_z == pytest.approx(0.44e-12, rel=1e-9, abs=0) and v1.c == pytest.approx(4.2e-12, rel=1e-9, abs=0)
    assert v1.tau_a == pytest.approx(0.6e-9, rel=1e-9, abs=0) and v1.tau_an == pytest.approx(-0.3e-9, rel=1e-9, abs=0)
    assert v1.r == pytest.approx(370.0, rel=1e-9, abs=0) and v2.r == pytest.approx(350.0, rel=1e-9, abs=0)


def test_f0_code_scales_gm_a_and_q_code_scales_the_h_cell():
    base = record()
    v1, v2 = sweep.vdgas(base, base, 7, 7, NAMED)
    assert v1.gm_a == pytest.approx(0.32e-3 * 8 / 4, rel=1e-9, abs=0)
    assert v1.tau_a == pytest.approx(0.6e-9 * 4 / 8, rel=1e-9, abs=0)
    assert v1.tau_an == pytest.approx(-0.3e-9 * 4 / 8, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(1.5e-3, rel=1e-9, abs=0)             # the Q = 2 code as measured
    assert v1.c_w == pytest.approx(0.75e-12 + 0.15e-12, rel=1e-9, abs=0)
    v1, v2 = sweep.vdgas(base, base, 3, 6, NAMED)
    assert v1.gm_b == pytest.approx(1.5e-3 * 1.3 / 1.4, rel=1e-9, abs=0)  # H is cell B of VDGA1
    assert v2.g_w == pytest.approx(1.5e-3 * 1.3 / 1.4, rel=1e-9, abs=0)   # and cell C of VDGA2
    assert v2.gm_b == pytest.approx(0.75e-3, rel=1e-9, abs=0)
    assert v1.c_w == pytest.approx(0.65e-12 + 0.75 * 0.1e-12 + 0.15e-12, rel=1e-9, abs=0)
    assert v2.c_w == pytest.approx(0.65e-12 + 0.75 * 0.1e-12 + 2 * 0.15e-12, rel=1e-9, abs=0)


def test_q_codes_below_the_q1_code_scale_the_l_cells_from_the_q1_vdgas():
    base = record()
    v1, v2 = sweep.vdgas(base, base, 3, 1, NAMED)
    assert v1.gm_b == pytest.approx(0.75e-3 * 0.96, rel=1e-9, abs=0)
    assert v1.g_w == pytest.approx(0.75e-3 * 1.2, rel=1e-9, abs=0)       # L is cell C of VDGA1
    assert v2.gm_b == pytest.approx(0.75e-3 * 1.2, rel=1e-9, abs=0)      # and cell B of VDGA2
    assert v2.g_w == pytest.approx(0.75e-3 * 0.96, rel=1e-9, abs=0)
    assert v1.c_w == pytest.approx(0.65e-12 + 0.15e-12, rel=1e-9, abs=0)  # no extra units below Q = 1
    assert v2.c_w == pytest.approx(0.65e-12 + 2 * 0.15e-12, rel=1e-9, abs=0)


def test_q_below_the_q1_code_is_the_ratio_of_h_to_l():
    # with no loss, lag or lead, Q = gmH / gmL = 0.96 / 1.2 at Q code 1 and f0 = gmA / (2 pi C)
    ideal = {"c_z": 0.0, "g_z": 0.0, "r": 0.0, "c_w": 0.0, "tau_a": 0.0, "tau_an": 0.0, "tau_b": 0.0,
             "c_in_p": 0.0, "c_in_n": 0.0}
    base = record()
    for q in ("3", "7"):
        for k in ("1", "2"):
            base["vdga"][q][k].update(ideal)
    f0, quality, rightmost = sweep.code_grid(base, base, dict(NAMED, source_ohm=0.0))
    assert quality[3, 1] == pytest.approx(0.96 / 1.2, rel=1e-6)
    assert quality[3, 0] == pytest.approx(0.94 / 1.3, rel=1e-6)
    assert quality[3, 3] == pytest.approx(1.0, rel=1e-6)
    assert f0[3, 1] == pytest.approx(0.32e-3 / (2 * math.pi * 4.2e-12), rel=1e-6)
    assert f0[7, 1] == pytest.approx(0.32e-3 * 2 / (2 * math.pi * 4.2e-12), rel=1e-6)
    assert rightmost < 0


def test_records_of_a_missing_corner_fail(tmp_path):
    with pytest.raises(MeasurementError):
        sweep.records(tmp_path, "tt")
    for sample, gm in ((10, 2e-3), (2, 1e-3)):
        folder = tmp_path / "spec" / "model_parameters" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "parameters.json").write_text(json.dumps(record(gm_a=gm)))
    found = sweep.records(tmp_path, "tt")
    assert [r["vdga"]["3"]["1"]["gm_a"] for r in found] == [1e-3, 2e-3]
    with pytest.raises(MeasurementError):
        sweep.records(tmp_path, "ss_cold")
