# ----------------------------------------------------------------------------
# tests/test_settle.py     settling time extraction
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.settle import last_exit, settling_time

TIME = np.linspace(0, 2e-6, 20001)
STEP = 100e-9
TAU = 50e-9


def exponential(height, tau=TAU):
    return np.where(TIME < STEP, 0.0, height * (1 - np.exp(-(TIME - STEP) / tau)))


def test_rising_step_settles_at_tau_log_ratio():
    # 0.4 V into a 0.4 mV band takes tau ln(1000)
    assert settling_time(TIME, exponential(0.4), STEP, 0.4e-3) == pytest.approx(TAU * np.log(1000), rel=0.01)


def test_falling_step_gives_the_same_time():
    assert settling_time(TIME, 0.9 - exponential(0.4), STEP, 0.4e-3) == pytest.approx(TAU * np.log(1000), rel=0.01)


def test_a_factor_of_two_in_tau_is_seen():
    slow = settling_time(TIME, exponential(0.4, 2 * TAU), STEP, 0.4e-3)
    assert slow == pytest.approx(2 * TAU * np.log(1000), rel=0.01)


def test_ringing_is_timed_at_its_last_exit():
    ring = exponential(0.4) + np.where(TIME < STEP, 0, 0.05 * np.exp(-(TIME - STEP) / 100e-9)
                                        * np.sin(2 * np.pi * 20e6 * (TIME - STEP)))
    time = settling_time(TIME, ring, STEP, 0.4e-3)
    # the ring's envelope reaches 0.4 mV after 100 ns ln(125), near 483 ns
    assert 430e-9 < time < 500e-9


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(TIME, exponential(0.4, 1e-6), STEP, 0.4e-3)


def test_flat_record_and_bad_inputs_fail():
    with pytest.raises(MeasureError, match="did not step"):
        settling_time(TIME, np.zeros_like(TIME), STEP, 0.4e-3)
    with pytest.raises(MeasureError):
        settling_time(TIME, exponential(0.4)[:-1], STEP, 0.4e-3)
    with pytest.raises(MeasureError):
        settling_time(TIME, exponential(0.4), 5e-6, 0.4e-3)


def test_last_exit_is_zero_for_a_signal_already_settled():
    settled = np.full_like(TIME, 0.9)
    assert last_exit(TIME, settled, STEP, 5e-3) == 0.0


def test_last_exit_times_a_rise_from_its_start():
    # 0.9 V rising with tau reaches 5 mV of its end after tau ln(180)
    rise = np.where(TIME < STEP, 0.0, 0.9 * (1 - np.exp(-(TIME - STEP) / TAU)))
    assert last_exit(TIME, rise, STEP, 5e-3) == pytest.approx(TAU * np.log(180), rel=0.01)
