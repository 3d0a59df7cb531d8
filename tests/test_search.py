# ----------------------------------------------------------------------------
# tests/test_search.py     bisection for the smallest passing value
# ----------------------------------------------------------------------------

import pytest

from quoin.data import MeasureError
from quoin.search import smallest_passing


def test_lands_just_above_a_known_edge():
    value, trials = smallest_passing(lambda x: x >= 3.7, 1.0, 10.0, 12)
    assert 3.7 <= value <= 3.7 * 10 ** (1 / 2 ** 12)
    assert len(trials) == 13
    assert trials[0] == (10.0, True)


def test_edge_on_a_monotonic_curve():
    # margin rising with capacitance, 60 degrees reached at exactly 2.5
    margin = lambda c: 90 - 75 / c
    value, _ = smallest_passing(lambda c: margin(c) >= 60, 0.5, 8.0, 10)
    assert value == pytest.approx(2.5, rel=0.005)
    assert value >= 2.5


def test_step_count_is_fixed_by_the_caller():
    _, trials = smallest_passing(lambda x: x >= 2, 1.0, 4.0, 5)
    assert len(trials) == 6


def test_top_that_fails_is_an_error():
    with pytest.raises(MeasureError, match="top"):
        smallest_passing(lambda x: x >= 20, 1.0, 10.0, 8)


def test_bottom_that_passes_is_an_error():
    with pytest.raises(MeasureError, match="bottom"):
        smallest_passing(lambda x: x >= 0.5, 1.0, 10.0, 8)


def test_bad_bracket_is_an_error():
    with pytest.raises(MeasureError):
        smallest_passing(lambda x: True, 10.0, 1.0, 8)
    with pytest.raises(MeasureError):
        smallest_passing(lambda x: True, 1.0, 10.0, 0)


def test_a_failing_measurement_is_not_caught():
    def broken(_):
        raise MeasureError("no crossing")
    with pytest.raises(MeasureError, match="no crossing"):
        smallest_passing(broken, 1.0, 10.0, 8)
