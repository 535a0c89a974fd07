import numpy as np
import pytest

from biquads import write_table
from jamb_biquad import MeasurementError, tables


def test_complex_columns_are_joined(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, [1e3, 1e4, 1e5], {"v(out)": np.array([1 + 2j, 3 - 1j, 0.5j]), "v(in)": np.array([1.0, 1.0, 1.0])})
    columns = tables.read(path)
    assert np.allclose(columns["v(out)"], [1 + 2j, 3 - 1j, 0.5j])
    assert np.allclose(columns["v(in)"], 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tables.read(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out)\n1e3 1.0\n1e4 banana\n1e5 0.5\n")
    with pytest.raises(MeasurementError):
        tables.read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out) v(out)\n1e3 1.0 0.0\n1e4 0.9\n1e5 0.5 0.1\n")
    with pytest.raises(MeasurementError):
        tables.read(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, [1e3, 1e4, 1e5], {"v(in)": np.array([1.0, 1.0, 1.0])})
    with pytest.raises(MeasurementError):
        tables.column(tables.read(path), "v(out)")


def test_read_figures_of_print_and_echo_lines(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("r_ohm = 3.3729594302e+02\n\nservo_ua = -1.14e2\n  gm_ms=0.77\n")
    assert tables.read_figures(path) == {"r_ohm": pytest.approx(337.29594302, abs=0), "servo_ua": -114.0, "gm_ms": 0.77}


@pytest.mark.parametrize("text, message", [("r_ohm 337\n", "unreadable"), ("r ohm = 337\n", "unreadable"),
                                           ("r_ohm = three\n", "not a number")])
def test_read_figures_refuses_garbled_lines(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        tables.read_figures(path)


def test_read_figures_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        tables.read_figures(tmp_path / "figures.txt")
