from pathlib import Path

import pytest

from jamb_biquad import MeasurementError, cascodes

CASES = Path(__file__).parent / "cases"
DRAWN = (CASES / "vdga_cell_a.spice").read_text()


def test_drawn_cascodes_found_by_their_nets():
    found = cascodes.cascodes(DRAWN)
    assert found == {"mn5": ("x200", "nfet"), "mn6": ("x93", "nfet"), "mp5": ("x237", "pfet"), "mp6": ("x104", "pfet")}


def test_schematic_cell_a_named_by_instance():
    text = ".subckt vdga p n cap w wf vcm glead gp gn iba ibb ibbx ibc ibcx vdd vss\nxa p n z iba vdd vss ag_cell_a\n.ends vdga\n"
    assert cascodes.cascodes(text)["mp6"] == ("xa.xmp6", "pfet")


def test_missing_cascode_fails():
    with pytest.raises(MeasurementError, match="0 devices .* mp5"):
        cascodes.cascodes(DRAWN.replace("X237 xa_dp1", "X237 xa_dp9"))


def test_doubled_cascode_fails():
    doubled = DRAWN.replace("Cw319", "X300 z xa_spa xa_dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2\nCw319")
    with pytest.raises(MeasurementError, match="2 devices .* mn6"):
        cascodes.cascodes(doubled)


def test_no_vdga_fails():
    with pytest.raises(MeasurementError, match="no vdga"):
        cascodes.cascodes(".subckt ag_cell inp inn out ib vdd vss\n.ends\n")


def _margins(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def _values():
    values = {name: 100.0 + k for k, name in enumerate(cascodes.expected())}
    values["a2_mn6_mv"] = 4.8
    values["a1_mp6_mv"] = 6.0
    values["cell_a_mn6_lo_mv"] = -81.0
    values["cell_a_mp6_hi_mv"] = -20.0
    return values


def test_least_margins(tmp_path):
    _margins(tmp_path / "margins.txt", _values())
    figures = cascodes.read_margins(tmp_path / "margins.txt")
    assert figures["filter_least_mv"] == pytest.approx(4.8, abs=0)
    assert figures["cell_a_least_mv"] == pytest.approx(-81.0, abs=0)
    assert figures["z1_mv"] == pytest.approx(_values()["z1_mv"], abs=0)


def test_least_margin_in_either_order(tmp_path):
    values = _values()
    values["a2_mn6_mv"], values["a1_mp6_mv"] = 6.0, 4.8
    values["cell_a_mn6_lo_mv"], values["cell_a_mp6_hi_mv"] = -20.0, -81.0
    _margins(tmp_path / "margins.txt", values)
    figures = cascodes.read_margins(tmp_path / "margins.txt")
    assert figures["filter_least_mv"] == pytest.approx(4.8, abs=0)
    assert figures["cell_a_least_mv"] == pytest.approx(-81.0, abs=0)


def test_missing_margin_fails(tmp_path):
    values = _values()
    del values["a1_mn5_mv"]
    _margins(tmp_path / "margins.txt", values)
    with pytest.raises(MeasurementError, match="a1_mn5_mv"):
        cascodes.read_margins(tmp_path / "margins.txt")


def test_garbled_margin_fails(tmp_path):
    values = _values()
    values["cell_a_mp5_mid_mv"] = "nan"
    _margins(tmp_path / "margins.txt", values)
    with pytest.raises(MeasurementError, match="cell_a_mp5_mid_mv"):
        cascodes.read_margins(tmp_path / "margins.txt")
    (tmp_path / "margins.txt").write_text("a1_mn5_mv 12\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        cascodes.read_margins(tmp_path / "margins.txt")


def test_no_margins_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        cascodes.read_margins(tmp_path / "margins.txt")
