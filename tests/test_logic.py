import shutil
from pathlib import Path

import pytest

from jamb_biquad import MeasurementError, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


def test_clean_bench_known_answer():
    assert logic.summary(log("logic_clean.log")) == {"checks": 744, "failures": 0, "unknown_outputs": 0}


def test_swapped_q_codes_count_as_failures():
    assert logic.summary(log("logic_swapped.log")) == {"checks": 744, "failures": 149, "unknown_outputs": 0}


def test_synchronous_reset_leaves_unknown_outputs():
    assert logic.summary(log("logic_sync_reset.log")) == {"checks": 744, "failures": 14, "unknown_outputs": 12}


@pytest.mark.parametrize("text", [
    "",
    "checks = 744\nfailures = 0\n",
    "checks = 744\nunknown_outputs = 0\n",
    "checks = 744\nfailures = x\nunknown_outputs = 0\n",
    "checks = 744\nfailures = -3\nunknown_outputs = 0\n",
    "checks = 744\nfailures = 1.5\nunknown_outputs = 0\n",
    "checks = 744\nfailures = 0\nfailures = 2\nunknown_outputs = 0\n",
    "checks = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(MeasurementError):
        logic.summary(text)


def test_fatal_bench_has_no_summary():
    with pytest.raises(MeasurementError, match="no summary line"):
        logic.summary(log("logic_fatal.log"))


def test_figures_printed_as_counted(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run_bench", lambda folder: logic.summary(log("logic_swapped.log")))
    assert logic.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["checks = 744", "failures = 149", "unknown_outputs = 0"]


# the runner on a copy of the sources with one part broken

def sources(path):
    for part in (*logic.RTL, logic.BENCH, logic.CODE_LINES, "benches/codes.inc"):
        (path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, path / part)
    run = path / "run"
    run.mkdir()
    return run


def test_compile_error_fails(tmp_path, capsys):
    run = sources(tmp_path)
    with (tmp_path / "rtl/biquad_ctrl.sv").open("a") as rtl:
        rtl.write("module broken (\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        logic.run_bench(run, root=tmp_path)


def test_short_code_table_stops_vvp(tmp_path):
    run = sources(tmp_path)
    deck = tmp_path / logic.CODE_LINES
    deck.write_text(deck.read_text().replace("foreach q 0 1 2 3 4 5 6 7", "foreach q 0 1 2 3 4 5 6"))
    with pytest.raises(MeasurementError, match="vvp failed(.|\n)*Q code 7 is missing"):
        logic.run_bench(run, root=tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    run = sources(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(MeasurementError, match="not installed"):
        logic.run_bench(run, root=tmp_path)


def test_command_exits_non_zero_on_failure(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise MeasurementError("vvp failed with exit status 1")
    monkeypatch.setattr(logic, "run_bench", broken)
    assert logic.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
