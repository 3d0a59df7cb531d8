# ----------------------------------------------------------------------------
# tests/test_sweep.py     corner summary of the THD sweep
# ----------------------------------------------------------------------------

import pytest

from quoin.sweep import CORNERS, main, worst_rows


def table(values):
    return {(corner, 1, 1e5, 1.0): value for corner, value in zip(CORNERS, values)}


def test_worst_corner_is_the_highest_thd():
    rows = worst_rows(table([-90, -70, -85, -95, -80]))
    assert rows == [[1, "100000", "1", "-90.00", "-70.00", "ss_hot"]]


@pytest.mark.parametrize("values, corner", [([-90, -95, -85, -95, -60], "ff_hot"),
                                            ([-60, -95, -85, -95, -90], "tt")])
def test_worst_corner_in_either_place(values, corner):
    assert worst_rows(table(values))[0][5] == corner


def test_a_failed_corner_makes_the_point_failed():
    rows = worst_rows(table([-90, None, -85, -95, -80]))
    assert rows[0][3:] == ["-90.00", "failed", "failed"]


def test_a_missing_corner_makes_the_point_failed():
    values = table([-90, -70, -85, -95, -80])
    del values[("ff_cold", 1, 1e5, 1.0)]
    assert worst_rows(values)[0][4:] == ["failed", "failed"]


@pytest.mark.parametrize("arguments", [[], ["thd", "thd"], ["distortion"], ["noise", "bogus"]])
def test_unknown_or_repeated_sweeps_are_refused(arguments):
    assert main(arguments) == 2
