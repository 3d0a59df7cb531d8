# ----------------------------------------------------------------------------
# tests/test_loop.py     loop gain, crossing and margin extraction
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from quoin.data import MeasureError
from quoin.loop import (bandwidth_3db, crossing_count, dc_gain_db, droop_db, peaking_db,
                        phase_margin, tian_loop_gain, unity_gain_frequency)

SWEEP = np.logspace(0, 10, 501)


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def exact_margin(function, low, high):
    """Margin at the highest crossing found by root search on a dense grid."""
    grid = np.logspace(np.log10(low), np.log10(high), 20001)
    level = np.log10(np.abs(function(grid)))
    edges = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    roots = [brentq(lambda f: np.log10(abs(function(f))), grid[i], grid[i + 1], xtol=1e-6)
             for i in edges]
    crossing = roots[-1]
    phase = np.degrees(np.unwrap(np.angle(function(np.append(grid[grid < crossing], crossing)))))
    return 180 + phase[-1], crossing, len(roots)


# ----------------------------------------------------------------------------
# Two-pole loop with a known answer
# ----------------------------------------------------------------------------

def test_two_pole_margin_matches_hand_result():
    # A0 = 1000, poles at 10 kHz and 20 MHz: fc near 9.1 MHz and PM near 65.6 degrees
    loop = two_pole(1000, 1e4, 2e7)
    margin, crossing = phase_margin(SWEEP, loop(SWEEP))
    expected_margin, expected_crossing, _ = exact_margin(loop, 1, 1e10)
    hand = 180 - np.degrees(np.arctan(expected_crossing / 1e4) + np.arctan(expected_crossing / 2e7))
    assert expected_margin == pytest.approx(hand, abs=1e-3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 64.5 < margin < 66.5


def test_margin_catches_a_factor_of_two_in_the_second_pole():
    near = phase_margin(SWEEP, two_pole(1000, 1e4, 2e7)(SWEEP))[0]
    far = phase_margin(SWEEP, two_pole(1000, 1e4, 4e7)(SWEEP))[0]
    assert far - near > 10


def test_unity_gain_frequency_of_a_single_pole():
    # 80 dB with a 1 kHz pole crosses at 10 MHz
    response = 1e4 / (1 + 1j * SWEEP / 1e3)
    assert unity_gain_frequency(SWEEP, response) == pytest.approx(1e7, rel=0.01)
    assert dc_gain_db(SWEEP, response) == pytest.approx(80, abs=0.01)


# ----------------------------------------------------------------------------
# Peaking loop that crosses 0 dB three times
# ----------------------------------------------------------------------------

def peaking(f):
    # two-pole loop times a resonance at 60 MHz with a Q of 30
    resonance = 1 / (1 - (f / 6e7) ** 2 + 1j * f / (30 * 6e7))
    return two_pole(300, 1e5, 2e7)(f) * resonance * (1 + 1j * f / 3e8)


def test_margin_is_taken_at_the_last_crossing():
    margin, crossing = phase_margin(SWEEP, peaking(SWEEP))
    expected_margin, expected_crossing, count = exact_margin(peaking, 1, 1e10)
    assert count == 3
    assert crossing_count(SWEEP, peaking(SWEEP)) == 3
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    first = brentq(lambda f: np.log10(abs(peaking(f))), 1e6, 3e7)
    assert crossing > 2 * first


# ----------------------------------------------------------------------------
# Tian's combination on a loaded loop with a known answer
# ----------------------------------------------------------------------------

def test_tian_recovers_the_loaded_loop_gain():
    # amplifier gain a(s) behind an output impedance, driving an input
    # impedance: the loaded loop gain is a Zin / (Zin + Zout)
    amplifier = two_pole(2000, 1e4, 5e7)(SWEEP)
    output_impedance = 2e3 + 0 * SWEEP
    input_impedance = 1 / (1 / 5e3 + 1j * 2 * np.pi * SWEEP * 1e-12)
    denominator = (1 + amplifier) * input_impedance + output_impedance
    forward_voltage = input_impedance / denominator
    forward_current = output_impedance / denominator
    expected = amplifier * input_impedance / (input_impedance + output_impedance)
    loop = tian_loop_gain(forward_voltage, forward_current)
    assert np.allclose(loop, expected, rtol=1e-9)
    swapped_sign = tian_loop_gain(forward_voltage, -forward_current)
    assert not np.allclose(swapped_sign, expected, rtol=1e-2)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_loop_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="no 0 dB crossing"):
        phase_margin(SWEEP, two_pole(0.5, 1e4, 2e7)(SWEEP))


def test_loop_still_above_unity_at_the_end_fails():
    with pytest.raises(MeasureError):
        phase_margin(SWEEP[:200], two_pole(1000, 1e4, 2e7)(SWEEP[:200]))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(SWEEP, -two_pole(1000, 1e4, 2e7)(SWEEP))


def test_garbled_sweeps_fail():
    with pytest.raises(MeasureError):
        phase_margin(SWEEP[::-1], two_pole(1000, 1e4, 2e7)(SWEEP[::-1]))
    with pytest.raises(MeasureError):
        phase_margin(SWEEP, np.full(SWEEP.shape, np.nan))
    with pytest.raises(MeasureError):
        tian_loop_gain(np.ones(3), np.ones(4))


# ----------------------------------------------------------------------------
# Closed-loop peaking and bandwidth
# ----------------------------------------------------------------------------

CLOSED = np.logspace(3, 9, 601)


def second_order(gain, natural, damping):
    s = 1j * CLOSED / natural
    return gain / (s * s + 2 * damping * s + 1)


@pytest.mark.parametrize("damping", [0.3, 0.5])
def test_peaking_of_a_second_order_response(damping):
    # peak of 1 / (2 zeta sqrt(1 - zeta^2)) above the DC gain
    exact = -20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2))
    assert peaking_db(CLOSED, second_order(4.0, 5e6, damping)) == pytest.approx(exact, abs=0.02)


def test_a_flat_response_has_no_peaking():
    assert peaking_db(CLOSED, second_order(8.0, 5e6, 0.9)) == 0.0
    assert peaking_db(CLOSED, 2.0 / (1 + 1j * CLOSED / 3e6)) == 0.0


def test_bandwidth_of_a_maximally_flat_response():
    assert bandwidth_3db(CLOSED, second_order(2.0, 5e6, 1 / np.sqrt(2))) == pytest.approx(5e6, rel=0.005)
    assert bandwidth_3db(CLOSED, 2.0 / (1 + 1j * CLOSED / 3e6)) == pytest.approx(3e6, rel=0.005)


def test_a_response_that_has_not_rolled_off_fails():
    with pytest.raises(MeasureError, match="3 dB"):
        peaking_db(CLOSED, second_order(1.0, 1e10, 0.5))
    with pytest.raises(MeasureError, match="3 dB"):
        bandwidth_3db(CLOSED, second_order(1.0, 1e10, 0.5))


# ----------------------------------------------------------------------------
# In-band droop
# ----------------------------------------------------------------------------

def test_droop_of_a_single_pole():
    frequency = np.logspace(3, 9, 601)
    response = 4 / (1 + 1j * frequency / 2e6)
    assert droop_db(frequency, response, 1e6) == pytest.approx(10 * np.log10(1.25), abs=0.005)


def test_droop_of_a_rising_response_is_negative():
    frequency = np.logspace(3, 9, 601)
    response = (1 + 1j * frequency / 2e6) / (1 + 1j * frequency / 2e8)
    assert droop_db(frequency, response, 1e6) < -0.9


def test_droop_outside_the_sweep_fails():
    frequency = np.logspace(3, 5, 201)
    with pytest.raises(MeasureError):
        droop_db(frequency, 1 / (1 + 1j * frequency / 2e6), 1e6)
