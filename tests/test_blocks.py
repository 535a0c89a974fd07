import math
from pathlib import Path

import numpy as np
import pytest

from jamb_biquad import MeasurementError, blocks

CASES = Path(__file__).parent / "cases"
KNOWN = dict(gm_a=0.32e-3, c=4.2e-12, c_z=0.44e-12, g_z=1e-6, r=350.0, gm_b=0.74e-3, g_w=0.75e-3,
             c_w=0.65e-12, phase_a=math.radians(2.6), phase_an=math.radians(-1.5), phase_b=math.radians(1.2),
             c_in_p=0.15e-12, c_in_n=0.16e-12)


def _write(path, frequency, columns):
    header = ["frequency"] + [name for name in columns for _ in (0, 1)]
    rows = [" ".join(f"{value:.12e}" for value in [f] + [part for values in columns.values()
                                                       for part in (values[k].real, values[k].imag)])
            for k, f in enumerate(frequency)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def _fixture_tables(folder, tag, swap_n_sign=False):
    frequency = np.geomspace(1e5, 1e8, 31)
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * blocks.REFERENCE_HZ
    p = KNOWN
    y_c = s * p["c"] / (1 + s * p["c"] * p["r"])
    y_z = p["g_z"] + s * p["c_z"] + y_c
    y_w = p["g_w"] + s * p["c_w"]

    def path(phase):
        tau = math.tan(phase) / omega
        return 1 / (1 + s * tau) if tau >= 0 else 1 - s * tau

    beta = p["gm_b"] * path(p["phase_b"]) / y_w
    for k in (1, 2):
        _write(folder / f"iz{k}_{tag}.txt", frequency, {f"v({blocks.Z_NODES[k]})": 1 / y_z, f"v(w{k})": beta / y_z})
        _write(folder / f"iw{k}_{tag}.txt", frequency, {f"v(w{k})": 1 / y_w})
        _write(folder / f"vp{k}_{tag}.txt", frequency,
               {f"v({blocks.Z_NODES[k]})": p["gm_a"] * path(p["phase_a"]) / y_z, f"i(vp{k})": -s * p["c_in_p"]})
        sign = 1 if swap_n_sign else -1
        _write(folder / f"vn{k}_{tag}.txt", frequency,
               {f"v({blocks.Z_NODES[k]})": sign * p["gm_a"] * path(p["phase_an"]) / y_z, f"i(vn{k})": -s * p["c_in_n"]})


def test_vdga_parameters_recover_a_known_vdga(tmp_path):
    _fixture_tables(tmp_path, "q3")
    found = blocks.vdga_parameters(tmp_path, 3, KNOWN["c"])
    for k in (1, 2):
        for name in ("gm_a", "c_z", "g_z", "r", "g_w", "c_w", "c_in_p", "c_in_n"):
            assert found[k][name] == pytest.approx(KNOWN[name], rel=0.01, abs=0), name
        # the gm of cell B is read at 100 kHz, where its own delay has not yet set in
        assert found[k]["gm_b"] == pytest.approx(KNOWN["gm_b"], rel=0.01, abs=0)
        omega = 2 * math.pi * blocks.REFERENCE_HZ
        for name in ("a", "an", "b"):
            tau = math.tan(KNOWN[f"phase_{name}"]) / omega
            assert found[k][f"tau_{name}"] == pytest.approx(tau, rel=0.02, abs=0), name


def test_a_given_lead_resistance_replaces_the_fitted_one(tmp_path):
    _fixture_tables(tmp_path, "q3")
    found = blocks.vdga_parameters(tmp_path, 3, KNOWN["c"], lead_ohm=KNOWN["r"])
    assert found[1]["r"] == KNOWN["r"]
    assert found[1]["c_z"] == pytest.approx(KNOWN["c_z"], rel=0.01, abs=0)
    found = blocks.vdga_parameters(tmp_path, 3, KNOWN["c"], lead_ohm=2 * KNOWN["r"])
    assert found[2]["r"] == 2 * KNOWN["r"]


def test_a_wrong_sign_on_the_n_path_fails(tmp_path):
    _fixture_tables(tmp_path, "q3", swap_n_sign=True)
    with pytest.raises(MeasurementError, match="half a turn|turns by"):
        blocks.vdga_parameters(tmp_path, 3, KNOWN["c"])


def test_loaded_vdgas_carry_the_filter_inputs_on_w(tmp_path):
    _fixture_tables(tmp_path, "q3")
    v1, v2 = blocks.loaded(blocks.vdga_parameters(tmp_path, 3, KNOWN["c"]))
    assert v1.c_w == pytest.approx(KNOWN["c_w"] + KNOWN["c_in_p"], rel=0.01, abs=0)
    assert v2.c_w == pytest.approx(KNOWN["c_w"] + 2 * KNOWN["c_in_n"], rel=0.01, abs=0)
    assert v1.tau_a > 0 > v1.tau_an


def test_missing_table_fails(tmp_path):
    _fixture_tables(tmp_path, "q3")
    (tmp_path / "iw2_q3.txt").unlink()
    with pytest.raises(MeasurementError):
        blocks.vdga_parameters(tmp_path, 3, KNOWN["c"])


def test_garbled_table_fails(tmp_path):
    _fixture_tables(tmp_path, "q3")
    (tmp_path / "vp1_q3.txt").write_text(f"frequency v({blocks.Z_NODES[1]}) v({blocks.Z_NODES[1]})\n1e5 nonsense 0\n")
    with pytest.raises(MeasurementError):
        blocks.vdga_parameters(tmp_path, 3, KNOWN["c"])


def test_capacitor_lines_take_the_mim_units_and_the_wiring_between_the_plates():
    lines = blocks.capacitor_lines(CASES / "vdga_caps.spice")
    assert [line.split()[0] for line in lines] == ["X41", "X42", "Cw0"]


def test_a_netlist_without_vdga_or_without_its_capacitor_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt ccva z w\nR1 z w 1k\n.ends ccva\n")
    with pytest.raises(MeasurementError):
        blocks.capacitor_lines(other)
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt vdga p n cap\nCw0 cap top 1e-13\n.ends vdga\n")
    with pytest.raises(MeasurementError):
        blocks.capacitor_lines(bare)


def test_the_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["model"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert blocks.main(["nothing"]) == 2


def test_dc_levels_read_what_the_control_lines_write(tmp_path):
    lines = blocks.dc_lines("dc.txt", {"z1": "v(xv1.xvdga.z)", "w2": "v(w2)"})
    assert lines == ["let level = 1000 * (v(xv1.xvdga.z) - v(vcm))", 'echo "z1 = $&level" > dc.txt',
                     "let level = 1000 * (v(w2) - v(vcm))", 'echo "w2 = $&level" >> dc.txt']
    (tmp_path / "dc.txt").write_text("z1 = -4.125\nw2 = 1.5\n")
    assert blocks.dc_levels(tmp_path, "dc.txt") == {"z1": -4.125, "w2": 1.5}


def test_missing_or_garbled_dc_levels_fail(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.dc_levels(tmp_path, "dc.txt")
    for text in ("z1 = \n", "z1 = nan\n", "", "z1 -4.1\n"):
        (tmp_path / "dc.txt").write_text(text)
        with pytest.raises(MeasurementError):
            blocks.dc_levels(tmp_path, "dc.txt")


def _instances(text):
    """Element names in netlist order, outside subcircuit definitions."""
    names, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        card = words[0].lower()
        depth += card == ".subckt"
        depth -= card == ".ends"
        if depth == 0 and not card.startswith("."):
            names.append(card)
    return names


def test_the_vdga_fixture_places_the_filters_devices_in_the_filters_order():
    # the same order makes a mismatch sample of the fixture draw the filter's devices of that seed
    root = Path(blocks.ROOT)
    filter_text = (root / "cells" / "biquad.spice").read_text()
    body = filter_text[filter_text.lower().index(".subckt biquad"):]
    filter_names = _instances(body.split("\n", 1)[1].split(".ends")[0])
    fixture_names = _instances((blocks.DECKS / "bias.inc").read_text() + (blocks.DECKS / "vdga.sp").read_text())
    assert {"xbank", "xclamp_bias", "xlead_bias", "xv1", "xv2", "xbuffer", "xcvcm"} <= set(fixture_names)
    assert [name for name in fixture_names if name in filter_names] == filter_names
