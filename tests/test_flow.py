from pathlib import Path

import pytest

from jamb_biquad import MeasurementError, flow

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_route_reads_the_last_pass():
    assert flow.route_violations(text("route_clean.log")) == (0, 0, 0)


def test_route_counts_are_the_last_ones():
    assert flow.route_violations(text("route_violations.log")) == (3, 2, 5)


def test_violations_add_drc_and_antenna_nets():
    result = flow.figures(CASES / "route_violations.log", CASES / "sta_clean.rpt")
    assert result["drc_violations"] == 3
    assert result["antenna_nets"] == 2
    assert result["antenna_pins"] == 5
    assert result["violations"] == 5


def test_slack_of_the_flow_run():
    result = flow.figures(CASES / "route_clean.log", CASES / "sta_clean.rpt")
    assert result["violations"] == 0
    assert result["slow_setup_slack_ns"] == pytest.approx(10.174)
    assert result["slow_slack_ns"] == pytest.approx(0.226)
    assert result["fast_hold_slack_ns"] == pytest.approx(0.106)
    assert result["fast_slack_ns"] == pytest.approx(0.106)


def test_worst_group_in_either_order():
    worst = flow.worst_slacks(text("sta_unequal.rpt"))
    assert worst["slow", "max"] == pytest.approx(4.125)
    assert worst["slow", "min"] == pytest.approx(0.226)
    assert worst["fast", "max"] == pytest.approx(-0.35)
    assert worst["fast", "min"] == pytest.approx(0.106)


def test_worst_of_setup_and_hold_in_either_order():
    result = flow.figures(CASES / "route_clean.log", CASES / "sta_unequal.rpt")
    assert result["slow_slack_ns"] == pytest.approx(0.226)
    assert result["fast_slack_ns"] == pytest.approx(-0.35)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        flow.figures(tmp_path / "5_2_route.log", CASES / "sta_clean.rpt")
    with pytest.raises(MeasurementError, match="missing"):
        flow.figures(CASES / "route_clean.log", tmp_path / "sta_checks.rpt")


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 0.", "Number of violations = none."),
    ("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign", "Found many net violations.\nDesign"),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Found 0 pin violations.\nDesign", "Found 0 pins.\nDesign"),
])
def test_garbled_route_log_fails(old, new):
    route = text("route_clean.log")
    assert old in route
    with pytest.raises(MeasurementError):
        flow.route_violations(route.replace(old, new))


def test_antenna_lines_before_routing_fail():
    route = text("route_clean.log").replace("[INFO DRT-0199]   Number of violations = 0.\n", "")
    route += "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(MeasurementError, match="before the end"):
        flow.route_violations(route)


@pytest.mark.parametrize("tag", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(tag):
    route = "\n".join(line for line in text("route_clean.log").splitlines() if tag not in line)
    with pytest.raises(MeasurementError, match=tag):
        flow.route_violations(route)


@pytest.mark.parametrize("old, new", [
    ("section fast min", "section fast hold"),
    ("clk                                    10.174", "clk                                     INF"),
    ("clk                                    10.174", "clk 10.174 ns"),
    ("asynchronous                            0.629\nclk                                     0.106", "No paths found."),
    ("section slow min", "section slow max"),
])
def test_garbled_slack_report_fails(old, new):
    report = text("sta_clean.rpt")
    assert old in report
    with pytest.raises(MeasurementError):
        flow.worst_slacks(report.replace(old, new))


def test_slack_report_without_a_section_fails():
    report = text("sta_clean.rpt").split("section fast min")[0]
    with pytest.raises(MeasurementError, match="fast min"):
        flow.worst_slacks(report)


def test_empty_section_fails():
    report = text("sta_clean.rpt").split("section fast min")[0] + "section fast min\n"
    with pytest.raises(MeasurementError, match="no path group"):
        flow.worst_slacks(report)


def test_command_prints_figures(capsys):
    assert flow.main([str(CASES / "route_clean.log"), str(CASES / "sta_unequal.rpt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "slow_slack_ns = 0.226" in lines
    assert "fast_slack_ns = -0.35" in lines


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    assert flow.main([str(CASES / "route_clean.log"), str(tmp_path / "sta_checks.rpt")]) == 1
    assert capsys.readouterr().out == ""
