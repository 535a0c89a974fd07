from pathlib import Path

import numpy as np
import pytest

from biquads import responses, write_table
from test_loop import probe_runs
from jamb_biquad import __main__ as cli

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def fresh():
    cli.missing.clear()


def clean_log(path):
    (path / "run.log").write_text((CASES / "op_clean.log").read_text())


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def q2_folder(path, top_f0=30e6):
    clean_log(path)
    frequency = np.geomspace(1e5, 1e9, 400)
    _, bp, _ = responses(frequency, 11e6, 2.0, gains=(1, 2, 1))
    write_table(path / "bp.txt", frequency, {"v(out)": bp, "v(vcm)": 0.02 * bp, "v(xdut.w2)": bp})
    _, top, _ = responses(frequency, top_f0, 1.8, gains=(1, 1.8, 1))
    write_table(path / "bp_top.txt", frequency, {"v(out)": top})


def test_q2_known_answer(tmp_path, capsys):
    q2_folder(tmp_path)
    assert cli.main(["q2", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["q"] == pytest.approx(2.0, rel=0.01)
    assert found["q_top"] == pytest.approx(1.8, rel=0.01)
    assert found["vcm_ripple_pct"] == pytest.approx(2.0, rel=0.01)


def test_a_circuit_that_misbehaves_leaves_its_figure_out(tmp_path, capsys):
    q2_folder(tmp_path, top_f0=2e9)
    assert cli.main(["q2", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "q_top" not in figures(captured.out)
    assert "q" in figures(captured.out)
    assert "no Q at the top code" in captured.err


def test_garbled_input_fails(tmp_path, capsys):
    q2_folder(tmp_path)
    (tmp_path / "bp.txt").write_text("frequency v(out)\n1e5 nonsense\n")
    assert cli.main(["q2", str(tmp_path)]) == 1


def test_missing_input_fails(tmp_path):
    clean_log(tmp_path)
    assert cli.main(["tune", str(tmp_path)]) == 1


def test_unknown_bench_fails(tmp_path):
    assert cli.main(["nobench", str(tmp_path)]) == 2


def test_missing_log_fails(tmp_path):
    q2_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    assert cli.main(["q2", str(tmp_path)]) == 1


def test_operating_point_fallback_leaves_every_figure_out(tmp_path, capsys):
    q2_folder(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    assert cli.main(["q2", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.out.strip() == ""
    assert "not a DC solution" in captured.err


# figures that a deck writes to figures.txt

def test_printed_figures_pass_a_clean_log(tmp_path, capsys):
    clean_log(tmp_path)
    (tmp_path / "figures.txt").write_text("dc_gain_db = -2.4755800000e-01\ntail_min_pct_80u = 99.039\n")
    assert cli.main(["printed", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found == {"dc_gain_db": pytest.approx(-0.247558), "tail_min_pct_80u": pytest.approx(99.039)}


def test_printed_figures_are_left_out_after_a_fallback(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    (tmp_path / "figures.txt").write_text("sink_margin_mv = 270.78\n")
    assert cli.main(["printed", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "sink_margin_mv" not in captured.out
    assert "source stepping failed" in captured.err


@pytest.mark.parametrize("text", ["", "dc_gain_db = \n", "dc_gain_db -0.25\n", "dc_gain_db = nan\n",
                                  "v(out) = 0.7\n"])
def test_garbled_printed_figures_fail(tmp_path, text):
    clean_log(tmp_path)
    (tmp_path / "figures.txt").write_text(text)
    assert cli.main(["printed", str(tmp_path)]) == 1


def test_missing_printed_figures_fail(tmp_path):
    clean_log(tmp_path)
    assert cli.main(["printed", str(tmp_path)]) == 1


# startup

def startup_folder(path, out, z2, levels=None):
    clean_log(path)
    time = np.linspace(0, 15e-6, 15001)
    write_table(path / "startup.txt", time, {"v(out)": out(time), "v(xdut.xv2.z)": z2(time)})
    if levels is not None:
        write_table(path / "operating_point.txt", [0.0], {"v(out)": [levels[0]], "v(xdut.xv2.z)": [levels[1]]})


def test_startup_known_answer(tmp_path, capsys):
    startup_folder(tmp_path, lambda t: 0.75 - 0.5 * np.exp(-t / 1e-6), lambda t: np.full_like(t, 1.65), (0.75, 1.65))
    assert cli.main(["startup", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(np.log(25), rel=1e-3)
    assert found["out_from_op_mv"] == pytest.approx(0, abs=1e-3)


def test_startup_still_moving_gives_no_settling_time(tmp_path, capsys):
    moving = lambda t: 1.6 + 0.5 * np.sin(2 * np.pi * 20e6 * t)
    startup_folder(tmp_path, lambda t: moving(t) - 0.9, moving, (0.7, 1.6))
    assert cli.main(["startup", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "still moves" in captured.err


def test_latched_start_gives_no_settling_time(tmp_path, capsys):
    # ramps to 2.45 V and stays there, while the operating point of the same codes is 0.6 V
    latched = lambda t: 2.45 * np.clip(t / 1e-6, 0, 1)
    startup_folder(tmp_path, latched, lambda t: np.full_like(t, 1.65), (0.6, 1.65))
    assert cli.main(["startup", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert "settle_us" not in found
    assert found["out_from_op_mv"] == pytest.approx(1850, rel=1e-3)
    assert "latched" in captured.err


def test_start_with_z2_off_its_operating_point_gives_no_settling_time(tmp_path, capsys):
    startup_folder(tmp_path, lambda t: np.full_like(t, 0.75), lambda t: np.full_like(t, 1.62), (0.75, 1.65))
    assert cli.main(["startup", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert "settle_us" not in found
    assert found["z2_from_op_mv"] == pytest.approx(-30, rel=1e-3)


def test_startup_without_operating_point_fails(tmp_path):
    startup_folder(tmp_path, lambda t: np.full_like(t, 0.75), lambda t: np.full_like(t, 1.65))
    assert cli.main(["startup", str(tmp_path)]) == 1


def test_startup_with_garbled_operating_point_fails(tmp_path):
    startup_folder(tmp_path, lambda t: np.full_like(t, 0.75), lambda t: np.full_like(t, 1.65))
    (tmp_path / "operating_point.txt").write_text("v(out) v(xdut.xv2.z)\n0.75\n")
    assert cli.main(["startup", str(tmp_path)]) == 1


# ccva_loop: the worse of the two loops

def ccva_folder(path, poles):
    clean_log(path)
    frequency = np.geomspace(1e6, 1e10, 161)
    for probe, pole in zip((1, 2), poles):
        driver_voltage, load_voltage, driver_current, _ = probe_runs(frequency, 1e-3, 500e3, 0.3e-12, 0.06e-12,
                                                                     extra_pole=pole)
        write_table(path / f"voltage{probe}.txt", frequency,
                    {f"v(xdut.w{probe})": driver_voltage, f"v(xdut.wf{probe})": load_voltage})
        write_table(path / f"current{probe}.txt", frequency, {f"i(vprobe{probe})": driver_current})


UNITY = 1e-3 / (2 * np.pi * 0.36e-12)


@pytest.mark.parametrize("poles, worse", [((UNITY, None), "vdga1"), ((None, UNITY), "vdga2")])
def test_ccva_loop_takes_the_worse_loop(tmp_path, capsys, poles, worse):
    ccva_folder(tmp_path, poles)
    assert cli.main(["ccva_loop", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_margin_deg"] == found[f"phase_margin_{worse}_deg"]
    assert 45 < found["phase_margin_deg"] < 60
    other = "vdga2" if worse == "vdga1" else "vdga1"
    assert found[f"phase_margin_{other}_deg"] == pytest.approx(90, abs=1.5)


def test_ccva_loop_with_one_loop_unmeasured_has_no_worst(tmp_path, capsys):
    ccva_folder(tmp_path, (None, None))
    columns = (tmp_path / "current2.txt").read_text().splitlines()
    # the second loop's current run ends below its crossing
    (tmp_path / "current2.txt").write_text("\n".join(columns[:40]) + "\n")
    (tmp_path / "voltage2.txt").write_text("\n".join((tmp_path / "voltage2.txt").read_text().splitlines()[:40]) + "\n")
    assert cli.main(["ccva_loop", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert "phase_margin_deg" not in found
    assert "phase_margin_vdga2_deg" not in found
    assert found["phase_margin_vdga1_deg"] == pytest.approx(90, abs=1.5)
    assert "VDGA2" in captured.err


def test_ccva_loop_with_a_missing_run_fails(tmp_path):
    ccva_folder(tmp_path, (None, None))
    (tmp_path / "current1.txt").unlink()
    assert cli.main(["ccva_loop", str(tmp_path)]) == 1


# thd: the tone must be an inner peak of the .ac record

def thd_folder(path, peak_f0=10.7e6, tone=None):
    clean_log(path)
    frequency = np.geomspace(1e6, 1e8, 401)
    _, bp, _ = responses(frequency, peak_f0, 1.0)
    write_table(path / "ac.txt", frequency, {"v(out)": bp})
    centre = frequency[np.argmax(np.abs(bp))] if tone is None else tone
    # six digits, as the deck echoes it
    (path / "tone.txt").write_text(f"tone\n{float(centre):.6g}\n")
    time = np.linspace(0, 15 / centre, 15 * 256 + 1)
    angle = 2 * np.pi * centre * time
    signal = 1.0 + 0.05 * (np.sin(angle) + 0.004 * np.sin(2 * angle) + 0.003 * np.cos(3 * angle))
    write_table(path / "tran.txt", time, {"v(out)": signal})


def test_thd_known_answer(tmp_path, capsys):
    thd_folder(tmp_path)
    assert cli.main(["thd", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["hd2_pct"] == pytest.approx(0.4, abs=0.01)
    assert found["hd3_pct"] == pytest.approx(0.3, abs=0.01)
    assert found["thd_pct"] == pytest.approx(0.5, abs=0.01)


def test_thd_with_the_peak_at_the_sweep_edge_is_left_out(tmp_path, capsys):
    thd_folder(tmp_path, peak_f0=500e6)
    assert cli.main(["thd", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "thd_pct" not in captured.out
    assert "edge of the sweep" in captured.err


def test_thd_tone_off_the_peak_fails(tmp_path):
    thd_folder(tmp_path, tone=9e6)
    assert cli.main(["thd", str(tmp_path)]) == 1


# step

def step_folder(path, q=1.44, tail=-20e-6, info="start size\n1e-6 0.01\n"):
    clean_log(path)
    time = np.linspace(0, 3e-6, 12001)
    t = np.clip(time - 1e-6, 0, None)
    omega = 2 * np.pi * 29e6
    sigma, omega_d = omega / (2 * q), omega * np.sqrt(1 - 1 / (4 * q * q))
    ringing = 1 - np.exp(-sigma * t) * (np.cos(omega_d * t) + sigma / omega_d * np.sin(omega_d * t))
    out = 0.75 + (0.01 * ringing + tail * np.exp(-t / 0.5e-6)) * (time > 1e-6)
    write_table(path / "step.txt", time, {"v(out)": out})
    if info is not None:
        (path / "stepinfo.txt").write_text(info)


def test_step_known_answer_with_a_slow_tail(tmp_path, capsys):
    step_folder(tmp_path)
    assert cli.main(["step", str(tmp_path)]) == 0
    expected = np.exp(-4 * np.pi / np.sqrt(4 * 1.44 ** 2 - 1))
    assert figures(capsys.readouterr().out)["decay_ratio"] == pytest.approx(expected, rel=0.2)


def test_step_without_its_setting_fails(tmp_path):
    step_folder(tmp_path, info=None)
    assert cli.main(["step", str(tmp_path)]) == 1


def test_step_with_a_garbled_setting_fails(tmp_path):
    step_folder(tmp_path, info="start size\n1e-6\n")
    assert cli.main(["step", str(tmp_path)]) == 1


def test_step_that_does_not_move_leaves_its_figure_out(tmp_path, capsys):
    step_folder(tmp_path, info="start size\n1e-6 -0.01\n")
    assert cli.main(["step", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "decay_ratio" not in captured.out
    assert "moved" in captured.err


def test_ccva_range_reads_the_smaller_side(tmp_path, capsys):
    clean_log(tmp_path)
    z = np.linspace(1.15, 2.15, 501)
    # the same slope at vcm on both sides, a wider swing below
    w = 1.65 + np.where(z < 1.65, 0.3 * np.tanh((z - 1.65) / 0.15), 0.2 * np.tanh((z - 1.65) / 0.1))
    write_table(tmp_path / "range.txt", z, {"v(z)": z, "v(w1)": w, "v(vcm)": np.full_like(z, 1.65)})
    assert cli.main(["ccva_range", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["w_below_mv"] == pytest.approx(300 * np.sqrt(0.1), rel=0.03)
    assert found["w_range_mv"] == pytest.approx(200 * np.sqrt(0.1), rel=0.03)


def test_ccva_range_without_its_table_fails(tmp_path):
    clean_log(tmp_path)
    assert cli.main(["ccva_range", str(tmp_path)]) == 1
