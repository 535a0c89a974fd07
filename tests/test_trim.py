import pytest

from jamb_biquad import CircuitFailure, MeasurementError, trim

HEADER = """.lib /kit/sky130.lib.spice ff
.option seed=7
.temp 85
.param vdd=3.6
.param vlogic=1.98
.param other=1
"""


def test_floor_header_sets_the_test_floor_and_keeps_the_rest():
    floor = trim.floor_header(HEADER)
    assert ".temp 27\n" in floor and ".temp 85" not in floor
    assert ".param vdd=3.3\n" in floor and ".param vlogic=1.8\n" in floor
    assert ".lib /kit/sky130.lib.spice ff" in floor and ".option seed=7" in floor and ".param other=1" in floor


@pytest.mark.parametrize("missing", [".temp 85\n", ".param vdd=3.6\n", ".param vlogic=1.98\n"])
def test_floor_header_fails_on_a_missing_line(missing):
    with pytest.raises(MeasurementError):
        trim.floor_header(HEADER.replace(missing, ""))


def test_floor_header_fails_on_a_doubled_line():
    with pytest.raises(MeasurementError):
        trim.floor_header(HEADER + ".temp 27\n")


def _q(code):
    # 1/Q linear in the code, Q = 2 at code 6.4
    return 1 / (0.5 + 0.02 * (code - 6.4))


def test_bracket_of_a_linear_inverse_q():
    assert trim.trim_bracket((3, _q(3)), (11, _q(11))) == (6, 7)
    assert trim.trim_bracket((11, _q(11)), (3, _q(3))) == (6, 7)


def test_bracket_holds_the_code_range():
    assert trim.trim_bracket((3, 1.5), (11, 1.2)) == (0, 1)
    assert trim.trim_bracket((3, 4.0), (11, 3.0)) == (14, 15)


def test_bracket_refuses_q_that_rises_with_the_code():
    with pytest.raises(CircuitFailure):
        trim.trim_bracket((3, _q(11)), (11, _q(3)))


@pytest.mark.parametrize("first, second", [((3, 2.0), (3, 2.1)), ((3, float("nan")), (11, 2.0)), ((3, -1.0), (11, 2.0))])
def test_bracket_refuses_garbled_input(first, second):
    with pytest.raises(MeasurementError):
        trim.trim_bracket(first, second)


def test_nearest_code_in_either_order():
    assert trim.nearest({6: 2.04, 7: 1.97}) == 7
    assert trim.nearest({7: 2.04, 6: 1.97}) == 6
    assert trim.nearest({6: 1.98, 7: 2.02}) == 6
    with pytest.raises(MeasurementError):
        trim.nearest({})


def test_furthest_from_two_in_either_order():
    assert trim.furthest([2.1, 1.85, 2.0]) == 1.85
    assert trim.furthest([1.85, 2.2, 2.0]) == 2.2
    with pytest.raises(MeasurementError):
        trim.furthest([2.0, float("nan")])
    with pytest.raises(MeasurementError):
        trim.furthest([])
