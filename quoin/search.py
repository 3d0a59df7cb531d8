# ----------------------------------------------------------------------------
# quoin/search.py     smallest passing value by bisection
# ----------------------------------------------------------------------------

import math

from quoin.data import MeasureError


def smallest_passing(passes, low, high, steps):
    """Smallest value in [low, high] for which passes(value) holds.

    The search halves the bracket in log scale exactly `steps` times, so its
    cost is fixed and the result lies within a factor
    (high / low) ** (1 / 2 ** steps) above the edge. passes must be false
    below one edge and true above it. high must pass, and low must fail;
    low is tried only if every midpoint passed. Returns the lowest value
    seen to pass and the trials as (value, passed) pairs in order.
    """
    if not (0 < low < high) or steps < 1:
        raise MeasureError(f"search: bad bracket {low!r} to {high!r} or step count {steps!r}")
    trials = []

    def trial(value):
        passed = bool(passes(value))
        trials.append((value, passed))
        return passed

    if not trial(high):
        raise MeasureError(f"search: the top of the bracket, {high:g}, does not pass")

    failing, passing = low, high
    low_seen_failing = False
    for _ in range(steps):
        middle = math.sqrt(failing * passing)
        if trial(middle):
            passing = middle
        else:
            failing = middle
            low_seen_failing = True

    if not low_seen_failing and trial(low):
        raise MeasureError(f"search: the bottom of the bracket, {low:g}, passes already")
    return passing, trials
