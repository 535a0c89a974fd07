from pathlib import Path

import pytest

from jamb_biquad import CircuitFailure, MeasurementError, spicelog

CASES = Path(__file__).resolve().parent / "cases"


def test_fallback_to_a_transient_operating_point_is_found():
    lines = spicelog.fallback_lines((CASES / "op_fallback.log").read_text())
    assert "Warning: source stepping failed" in lines
    assert "Note: Transient op started" in lines


def test_gmin_stepping_that_completes_is_no_fallback():
    assert spicelog.fallback_lines((CASES / "op_clean.log").read_text()) == []


def test_source_stepping_that_completes_is_no_fallback():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert spicelog.fallback_lines(text) == []


def test_fallback_fails_the_run(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    with pytest.raises(CircuitFailure, match="source stepping failed"):
        spicelog.check_operating_point(tmp_path)


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_clean.log").read_text())
    spicelog.check_operating_point(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spicelog.check_operating_point(tmp_path)
