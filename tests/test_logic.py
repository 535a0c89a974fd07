import shutil
from pathlib import Path

import pytest

from jamb_biquad import MeasurementError, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


def test_clean_bench_known_answer():
    assert logic.summary(log("logic_clean.log")) == {"checks": 850, "failures": 0, "unknown_outputs": 0}


def test_swapped_q_codes_count_as_failures():
    assert logic.summary(log("logic_swapped.log")) == {"checks": 850, "failures": 149, "unknown_outputs": 0}


def test_synchronous_reset_leaves_unknown_outputs():
    assert logic.summary(log("logic_sync_reset.log")) == {"checks": 850, "failures": 20, "unknown_outputs": 16}


@pytest.mark.parametrize("text", [
    "",
    "checks = 850\nfailures = 0\n",
    "checks = 850\nunknown_outputs = 0\n",
    "checks = 850\nfailures = x\nunknown_outputs = 0\n",
    "checks = 850\nfailures = -3\nunknown_outputs = 0\n",
    "checks = 850\nfailures = 1.5\nunknown_outputs = 0\n",
    "checks = 850\nfailures = 0\nfailures = 2\nunknown_outputs = 0\n",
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
    assert capsys.readouterr().out.splitlines() == ["checks = 850", "failures = 149", "unknown_outputs = 0"]


# the runner on a copy of the sources with one part broken

def sources(path):
    for part in (*logic.RTL, logic.BENCH, logic.CODE_LINES, "benches/codes.inc"):
        (path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, path / part)
    run = path / "run"
    run.mkdir()
    return run


def test_bench_makes_its_run_folder(tmp_path):
    sources(tmp_path)
    figures = logic.run_bench(tmp_path / "new" / "run", root=tmp_path)
    assert figures == {"checks": 850, "failures": 0, "unknown_outputs": 0}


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


def test_short_trim_sweep_stops_vvp(tmp_path):
    run = sources(tmp_path)
    deck = tmp_path / logic.CODE_LINES
    text = deck.read_text()
    assert "foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" in text
    deck.write_text(text.replace("14 15", "14"))
    with pytest.raises(MeasurementError, match="vvp failed(.|\n)*lead trim code 15 is missing"):
        logic.run_bench(run, root=tmp_path)


def test_reset_line_without_trim_stops_vvp(tmp_path):
    run = sources(tmp_path)
    deck = tmp_path / logic.CODE_LINES
    text = deck.read_text()
    assert " trim $&v(reset_trim)" in text
    deck.write_text(text.replace(" trim $&v(reset_trim)", ""))
    with pytest.raises(MeasurementError, match="vvp failed(.|\n)*not understood: reset f0 "):
        logic.run_bench(run, root=tmp_path)


def test_code_table_without_typical_trim_fails(tmp_path):
    run = sources(tmp_path)
    table = tmp_path / "benches/codes.inc"
    text = table.read_text()
    assert ".param lead_trim_typical = " in text
    table.write_text("\n".join(line for line in text.splitlines()
                               if not line.startswith(".param lead_trim_typical")).replace("{lead_trim_typical}", "6"))
    with pytest.raises(MeasurementError, match="ngspice on the code table failed"):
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
