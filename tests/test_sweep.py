import json
import math

import numpy as np
import pytest

import biquads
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
    samples = [record(gm_a=1.0), record(gm_a=3.0)]
    first = [d["vdga"]["3"]["1"]["gm_a"] for d in sweep.draws(samples, 400, 7)]
    again = [d["vdga"]["3"]["1"]["gm_a"] for d in sweep.draws(samples, 400, 7)]
    assert first == again
    assert np.mean(first) == pytest.approx(2.0, abs=0.2)
    assert np.std(first) == pytest.approx(math.sqrt(2.0), rel=0.15)
    assert all(d["capacitor"] == 4.2e-12 for d in sweep.draws(samples, 3, 7))


def test_draws_keep_the_samples_correlation():
    # gm_a follows the cells' scale and c_w runs against it, so their ratio and sum hold in every draw
    samples = [record(gm_a=0.32e-3 * scale, scale=scale) for scale in (0.9, 1.0, 1.2)]
    for k, scale in enumerate((0.9, 1.0, 1.2)):
        samples[k]["vdga"]["3"]["1"]["c_w"] = 0.65e-12 * (2 - scale)
    for drawn in sweep.draws(samples, 50, 7):
        scale = drawn["cells"]["a1"]["3"] / 0.4e-3
        assert drawn["vdga"]["3"]["1"]["gm_a"] == pytest.approx(0.32e-3 * scale, rel=1e-9, abs=0)
        assert drawn["vdga"]["3"]["1"]["c_w"] == pytest.approx(0.65e-12 * (2 - scale), rel=1e-9, abs=0)
        assert drawn["cells"]["h1"]["7"] / drawn["cells"]["h1"]["3"] == pytest.approx(1.4, rel=1e-9)


def test_one_sample_is_no_spread():
    with pytest.raises(MeasurementError):
        list(sweep.draws([record()], 10, 7))


def test_the_measured_code_gives_the_measured_vdgas():
    base = record()
    v1, v2 = sweep.vdgas(base, 3, 3, NAMED)
    assert v1.gm_a == pytest.approx(0.32e-3, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(0.75e-3, rel=1e-9, abs=0) and v1.g_w == pytest.approx(0.75e-3, rel=1e-9, abs=0)
    assert v1.c_w == pytest.approx(0.65e-12 + 0.15e-12, rel=1e-9, abs=0)
    assert v2.c_w == pytest.approx(0.65e-12 + 2 * 0.15e-12, rel=1e-9, abs=0)
    assert v1.c_z == pytest.approx(0.44e-12, rel=1e-9, abs=0) and v1.c == pytest.approx(4.2e-12, rel=1e-9, abs=0)
    assert v1.tau_a == pytest.approx(0.6e-9, rel=1e-9, abs=0) and v1.tau_an == pytest.approx(-0.3e-9, rel=1e-9, abs=0)
    assert v1.r == pytest.approx(370.0, rel=1e-9, abs=0) and v2.r == pytest.approx(350.0, rel=1e-9, abs=0)


def test_f0_code_scales_gm_a_and_q_code_scales_the_h_cell():
    base = record()
    v1, v2 = sweep.vdgas(base, 7, 7, NAMED)
    assert v1.gm_a == pytest.approx(0.32e-3 * 8 / 4, rel=1e-9, abs=0)
    assert v1.tau_a == pytest.approx(0.6e-9 * 4 / 8, rel=1e-9, abs=0)
    assert v1.tau_an == pytest.approx(-0.3e-9 * 4 / 8, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(1.5e-3, rel=1e-9, abs=0)             # the Q = 2 code as measured
    assert v1.c_w == pytest.approx(0.75e-12 + 0.15e-12, rel=1e-9, abs=0)
    v1, v2 = sweep.vdgas(base, 3, 6, NAMED)
    assert v1.gm_b == pytest.approx(1.5e-3 * 1.3 / 1.4, rel=1e-9, abs=0)  # H is cell B of VDGA1
    assert v2.g_w == pytest.approx(1.5e-3 * 1.3 / 1.4, rel=1e-9, abs=0)   # and cell C of VDGA2
    assert v2.gm_b == pytest.approx(0.75e-3, rel=1e-9, abs=0)
    assert v1.c_w == pytest.approx(0.65e-12 + 0.75 * 0.1e-12 + 0.15e-12, rel=1e-9, abs=0)
    assert v2.c_w == pytest.approx(0.65e-12 + 0.75 * 0.1e-12 + 2 * 0.15e-12, rel=1e-9, abs=0)


def test_q_codes_below_the_q1_code_scale_the_l_cells_from_the_q1_vdgas():
    base = record()
    v1, v2 = sweep.vdgas(base, 3, 1, NAMED)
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
    f0, quality, rightmost = sweep.code_grid(base, dict(NAMED, source_ohm=0.0))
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


def test_each_record_keeps_its_drawn_vdgas_and_moves_by_its_own_cells():
    # the drawn VDGA reads 0.4 mS against 0.32 mS in the cells' scale of another sample
    own = record(gm_a=0.4e-3, scale=1.1)
    own["vdga"]["7"]["1"]["gm_b"] = 1.6e-3
    v1, v2 = sweep.vdgas(own, 3, 7, NAMED)
    assert v1.gm_a == pytest.approx(0.4e-3, rel=1e-9, abs=0) and v2.gm_a == pytest.approx(0.4e-3, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(1.6e-3, rel=1e-9, abs=0)
    v1, _ = sweep.vdgas(own, 7, 6, NAMED)
    assert v1.gm_a == pytest.approx(0.4e-3 * 8 / 4, rel=1e-9, abs=0)
    assert v1.gm_b == pytest.approx(1.6e-3 * 1.3 / 1.4, rel=1e-9, abs=0)


def test_sigma_factors_of_30_samples_are_those_of_the_chi_square_table():
    # chi-square quantiles with 29 degrees of freedom: 16.047 (2.5 %) and 45.722 (97.5 %)
    low, high = sweep.sigma_factors(30)
    assert low == pytest.approx(math.sqrt(29 / 45.722), rel=1e-3)
    assert high == pytest.approx(math.sqrt(29 / 16.047), rel=1e-3)
    with pytest.raises(MeasurementError):
        sweep.sigma_factors(2)


def test_yield_counts_the_window_edges_inside():
    quality = np.array([[1.6, 2.5], [1.7, 2.3], [2.0, 2.31], [2.4, 2.29]])
    assert sweep.yield_pct(quality).tolist() == [50.0, 50.0]


def test_yield_interval_takes_the_least_and_greatest_over_the_sigma_range():
    # inside the window a wider spread loses draws; with the mean outside it gains them
    deviations = np.array([-0.35, -0.25, -0.1, 0.1, 0.25, 0.35])
    low, high = sweep.yield_interval(np.column_stack([2.0 + deviations, 2.5 + deviations / 2]), (0.8, 1.34))
    assert low.tolist() == pytest.approx([100 * 2 / 6, 0.0])
    assert high.tolist() == pytest.approx([100.0, 100 * 1 / 6])
    low, high = sweep.yield_interval(np.column_stack([2.5 + deviations / 2, 2.0 + deviations]), (0.8, 1.34))
    assert low.tolist() == pytest.approx([0.0, 100 * 2 / 6])
    assert high.tolist() == pytest.approx([100 * 1 / 6, 100.0])


def _ideal(quality):
    """A lossless record whose Q at the Q = 2 and 10 MHz codes is quality."""
    base = record()
    for q in ("3", "7"):
        for k in ("1", "2"):
            base["vdga"][q][k].update(c_z=0.0, g_z=0.0, r=0.0, c_w=0.0, tau_a=0.0, tau_an=0.0, tau_b=0.0,
                                      c_in_p=0.0, c_in_n=0.0)
    for k in ("1", "2"):
        base["vdga"]["7"][k].update(gm_b=0.75e-3, g_w=0.75e-3)
    base["vdga"]["7"]["1"]["gm_b"] = 0.75e-3 * quality ** 2
    return base


def _runs(tmp_path, model_q, transistors_q, transistors_nominal):
    frequency = np.geomspace(1e5, 1e9, 1201)
    nominal, mismatch = tmp_path / "nominal", tmp_path / "mismatch"
    folder = nominal / "spec" / "model_parameters" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text(json.dumps(_ideal(model_q[0])))
    folder = nominal / "spec" / "q2_codes" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    for code in range(16):
        biquads.write_table(folder / f"bp_code{code}.txt", frequency,
                            {"v(out)": biquads.responses(frequency, 1e7, transistors_nominal)[1]})
    for sample, (quality, measured) in enumerate(zip(model_q, transistors_q), start=1):
        folder = mismatch / "spec" / "model_parameters" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "parameters.json").write_text(json.dumps(_ideal(quality)))
        folder = mismatch / "spec" / "q2" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("")
        biquads.write_table(folder / "q10_0.txt", frequency, {"v(out)": biquads.responses(frequency, 1e7, measured)[1]})
    return nominal, mismatch


def test_corner_summary_reads_each_sample_and_moves_the_mean_to_the_transistors(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "DRAWS", 6)
    model_q, transistors_q = [2.50, 2.55, 2.45, 2.52], [1.95, 2.00, 2.05, 2.00]
    nominal, mismatch = _runs(tmp_path, model_q, transistors_q, 2.0)
    summary = sweep.corner_summary(nominal, mismatch, "tt", dict(NAMED, source_ohm=0.0))
    assert summary["samples"] == 4 and summary["transistor_samples"] == 4
    assert summary["per_sample_q2_mean"] == pytest.approx(np.mean(model_q), rel=1e-6)
    assert summary["per_sample_q2_sigma"] == pytest.approx(np.std(model_q, ddof=1), rel=1e-4)
    assert summary["transistor_q2_sigma"] == pytest.approx(np.std(transistors_q, ddof=1), rel=0.02)
    difference = np.subtract(model_q, transistors_q)
    assert summary["pairs"] == 4
    assert summary["difference_mean"] == pytest.approx(np.mean(difference), abs=2e-3)
    assert summary["difference_sigma"] == pytest.approx(np.std(difference, ddof=1), rel=0.05)
    # every draw lies near 2.5, far above the window, and near 2.0 once moved
    assert summary["outside"][3] == 6 and summary["yield_pct"][3] == 0.0
    assert summary["yield_high_pct"][3] == 0.0
    assert summary["yield_moved_pct"][3] == 100.0 and summary["yield_moved_low_pct"][3] == 100.0


def test_corner_summary_without_q2_samples_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "DRAWS", 3)
    nominal, mismatch = _runs(tmp_path, [2.0, 2.1, 1.9], [2.0, 2.0, 2.0], 2.0)
    for folder in (mismatch / "spec" / "q2").iterdir():
        (folder / "command.log").unlink()
    summary = sweep.corner_summary(nominal, mismatch, "tt", dict(NAMED, source_ohm=0.0))
    assert summary["transistor_samples"] == 0 and summary["transistor_q2_sigma"] is None
    assert "q2 was not run over the samples" in sweep.table([summary], NAMED, "test")


def test_a_q2_sample_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "DRAWS", 3)
    nominal, mismatch = _runs(tmp_path, [2.0, 2.1, 1.9], [2.0, 2.0, 2.0], 2.0)
    (mismatch / "spec" / "q2" / "tt_sample_2" / "q10_0.txt").unlink()
    with pytest.raises(MeasurementError):
        sweep.corner_summary(nominal, mismatch, "tt", NAMED)


def test_samples_pair_by_their_number_not_their_order(tmp_path, monkeypatch):
    # twelve samples sort 1, 2, ..., 10, 11, 12 by number, where the folder names sort 1, 10, 11, 12, 2
    monkeypatch.setattr(sweep, "DRAWS", 3)
    model_q = [2.0 + 0.01 * k for k in range(12)]
    nominal, mismatch = _runs(tmp_path, model_q, [q - 0.05 for q in model_q], 2.0)
    (mismatch / "spec" / "q2" / "tt_sample_5" / "command.log").unlink()
    summary = sweep.corner_summary(nominal, mismatch, "tt", dict(NAMED, source_ohm=0.0))
    assert summary["pairs"] == 11 and summary["transistor_samples"] == 11
    assert summary["difference_mean"] == pytest.approx(0.05, abs=2e-3)
    assert summary["difference_sigma"] < 2e-3
