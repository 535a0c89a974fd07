import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_add_up():
    result = run(CASE)
    assert result.returncode == 0
    merged = devices(result.stdout)
    assert len(merged) == 2
    first = params(merged[0])
    assert merged[0][1:5] == ["a", "g", "b", "vss"]
    assert float(first["w"]) == pytest.approx(6)
    assert first["nf"] == "2"
    # the swapped finger's source diffusion joins the drain side
    assert float(first["ad"]) == pytest.approx(1.25)
    assert float(first["as"]) == pytest.approx(2.5)
    assert float(first["pd"]) == pytest.approx(5)
    assert float(first["ps"]) == pytest.approx(10)


def test_other_length_and_capacitors_stay():
    result = run(CASE)
    merged = devices(result.stdout)
    assert params(merged[1])["l"] == "1"
    assert float(params(merged[1])["w"]) == pytest.approx(3)
    assert "C0 a vss 1.5f" in result.stdout


def test_missing_or_empty_input_fails(tmp_path):
    assert run(tmp_path / "missing.spice").returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run(empty).returncode != 0
    capacitors = tmp_path / "caps.spice"
    capacitors.write_text(".subckt x a b\nC0 a b 1f\n.ends\n")
    assert run(capacitors).returncode != 0


def test_scaled_values_add_up(tmp_path):
    path = tmp_path / "scaled.spice"
    path.write_text(".subckt cell a b g vss\n"
                    "X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5k pd=2k as=0.5 ps=1 w=10 l=0.5\n"
                    "X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=500 pd=1meg as=2 ps=3 w=10 l=0.5\n"
                    ".ends\n")
    result = run(path)
    assert result.returncode == 0
    merged = params(devices(result.stdout)[0])
    assert float(merged["ad"]) == pytest.approx(2000, abs=0)
    assert float(merged["pd"]) == pytest.approx(1.002e6, abs=0)
    assert float(merged["w"]) == pytest.approx(20, abs=0)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt cell a b g vss\n"
                    "X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5q as=0.5 w=10 l=0.5\n"
                    ".ends\n")
    assert run(path).returncode != 0
