import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vdga_tails  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "vdga_tails.spice").read_text()


def test_every_unit_and_role_found():
    found = vdga_tails.find(CASE)
    assert len(found) == 5 * 7
    assert found[("b", "mn10")] == (["x14"], "nfet")
    assert found[("cx", "mp9")][1] == "pfet"


def test_fingers_on_net_pieces_summed():
    names, kind = vdga_tails.find(CASE)[("a", "mp8")]
    assert sorted(names) == ["x1", "x2"]
    assert kind == "pfet"
    assert "x1" not in vdga_tails.find(CASE)[("a", "mp9")][0]


def test_currents_summed_in_control():
    text = vdga_tails.control({("a", "mp8"): (["x1", "x2"], "pfet")})
    assert "@m.xdut.x1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.x2.msky130_fd_pr__pfet_g5v0d10v5[id]" in text
    assert 'echo "a_mp8_ua = $&a_mp8_ua" >> tails.txt' in text


def test_missing_device_fails():
    with pytest.raises(vdga_tails.TailsError, match="cx's mn9"):
        vdga_tails.find(CASE.replace("xccva_xcx_snb ibcx", "xccva_xcx_snc ibcx"))


def test_no_vdga_fails():
    with pytest.raises(vdga_tails.TailsError, match="no vdga"):
        vdga_tails.find(".subckt ag_cell inp inn out ib vdd vss\n.ends\n")


def _write(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def _values():
    values = {f"{unit}_{role}_ua": 80.0 for unit in vdga_tails.UNITS for role in vdga_tails.ROLES}
    values["a_mp8_ua"], values["a_mp9_ua"] = 100.0, 110.0
    values["b_mn8_ua"], values["b_mn9_ua"] = 82.0, 80.0
    return values


def test_split_in_percent(tmp_path):
    _write(tmp_path / "tails.txt", _values())
    result = vdga_tails.figures(tmp_path / "tails.txt")
    assert result["a_p_split_pct"] == pytest.approx(10.0, abs=1e-9)
    assert result["b_n_split_pct"] == pytest.approx(2.5, abs=1e-9)
    assert result["c_p_split_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["a_mp9_ua"] == pytest.approx(110.0, abs=0)


def test_split_in_either_order(tmp_path):
    values = _values()
    values["a_mp8_ua"], values["a_mp9_ua"] = 110.0, 100.0
    _write(tmp_path / "tails.txt", values)
    assert vdga_tails.figures(tmp_path / "tails.txt")["a_p_split_pct"] == pytest.approx(10.0, abs=1e-9)


def test_missing_current_fails(tmp_path):
    values = _values()
    del values["bx_mn10_ua"]
    _write(tmp_path / "tails.txt", values)
    with pytest.raises(vdga_tails.TailsError, match="bx_mn10_ua"):
        vdga_tails.figures(tmp_path / "tails.txt")


@pytest.mark.parametrize("value", ["nan", "-3.0", "0", "abc"])
def test_bad_current_fails(tmp_path, value):
    values = _values()
    values["c_mp7_ua"] = value
    _write(tmp_path / "tails.txt", values)
    with pytest.raises(vdga_tails.TailsError):
        vdga_tails.figures(tmp_path / "tails.txt")


def test_garbled_or_absent_file_fails(tmp_path):
    (tmp_path / "tails.txt").write_text("a_mp7_ua 80\n")
    with pytest.raises(vdga_tails.TailsError, match="unreadable"):
        vdga_tails.figures(tmp_path / "tails.txt")
    with pytest.raises(vdga_tails.TailsError, match="missing"):
        vdga_tails.figures(tmp_path / "absent.txt")
