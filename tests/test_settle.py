# ----------------------------------------------------------------------------
# tests/test_settle.py     settling time extraction
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.settle import band_settling, last_exit, settling_time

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


# ----------------------------------------------------------------------------
# Fixed band with an explicit start
# ----------------------------------------------------------------------------

def gain_step(tau=TAU, before=0.15, after=1.2):
    return np.where(TIME < STEP, before, after + (before - after) * np.exp(-(TIME - STEP) / tau))


def test_band_settling_of_an_exponential():
    # 1.05 V into 0.5 mV takes tau ln(2100), 382 ns at 50 ns
    assert band_settling(TIME, gain_step(), STEP, 0.5e-3) == pytest.approx(TAU * np.log(2100), rel=0.005)
    assert band_settling(TIME, gain_step(2 * TAU), STEP, 0.5e-3) == pytest.approx(2 * TAU * np.log(2100), rel=0.005)
    assert band_settling(TIME, gain_step(after=-0.9), STEP, 0.5e-3) == pytest.approx(TAU * np.log(2100), rel=0.005)


def test_band_settling_takes_the_last_exit_of_an_overshoot():
    # a 2 mV bump centred 500 ns after the step leaves the 0.5 mV band
    # at 500 ns + 60 ns sqrt(ln 4)
    bump = 2e-3 * np.exp(-((TIME - STEP - 500e-9) / 60e-9) ** 2)
    expected = 500e-9 + 60e-9 * np.sqrt(np.log(4))
    assert band_settling(TIME, gain_step() + bump, STEP, 0.5e-3) == pytest.approx(expected, rel=0.005)


def test_band_settling_refuses_a_start_after_the_signal_moved():
    with pytest.raises(MeasureError, match="moved before the start"):
        band_settling(TIME, gain_step(), STEP + 100e-9, 0.5e-3)


def test_band_settling_refuses_a_tail_that_still_moves():
    # a 0.3 mV ramp over the last 400 ns stays inside the band but is not
    # flat within a fifth of it
    drift = 0.3e-3 * np.clip((TIME - 1.6e-6) / 400e-9, 0, 1)
    with pytest.raises(MeasureError, match="not settled"):
        band_settling(TIME, gain_step() + drift, STEP, 0.5e-3)


def test_band_settling_refuses_a_signal_that_did_not_step():
    with pytest.raises(MeasureError, match="did not step"):
        band_settling(TIME, gain_step(after=0.1502), STEP, 0.5e-3)
