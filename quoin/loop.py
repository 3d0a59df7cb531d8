# ----------------------------------------------------------------------------
# quoin/loop.py     loop gain, crossings and margins
# ----------------------------------------------------------------------------

import numpy as np

from quoin.data import MeasureError


def tian_loop_gain(forward_voltage, forward_current):
    """Loop gain from the two injections of Tian's method.

    forward_voltage is the voltage on the loop's input side of the probe in
    the run with 1 V injected in series and no current. forward_current is
    the current that flows through the series source into that side in the
    run with 1 A injected at the node and no voltage. With Tv and Ti the
    voltage and current return ratios, 1 / (1 + T) = 1 / (1 + Tv) +
    1 / (1 + Ti), and the two terms are exactly these two quantities.
    """
    forward_voltage = np.asarray(forward_voltage, dtype=complex)
    forward_current = np.asarray(forward_current, dtype=complex)
    if forward_voltage.shape != forward_current.shape or forward_voltage.size == 0:
        raise MeasureError("loop gain: the two runs differ in length or are empty")
    total = forward_voltage + forward_current
    if np.any(total == 0):
        raise MeasureError("loop gain: probe reads zero")
    return 1.0 / total - 1.0


def _crossings(frequency, magnitude_db, level):
    """Frequencies where magnitude_db crosses level, interpolated in log f."""
    above = magnitude_db >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = magnitude_db[index], magnitude_db[index + 1]
        share = (level - low) / (high - low)
        log_f = np.log10(frequency[index]) + share * (
            np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        found.append((index, share, 10 ** log_f))
    return found


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != response.shape:
        raise MeasureError("sweep: frequency and response must be equal vectors of 3 or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("sweep: frequency must rise and be positive")
    if not np.all(np.isfinite(response)):
        raise MeasureError("sweep: non-finite response")
    return frequency, response


def unwrapped_phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def last_crossing(frequency, response):
    """Frequency of the last 0 dB crossing of |response|, and its index."""
    frequency, response = _check_sweep(frequency, response)
    magnitude_db = 20 * np.log10(np.abs(response))
    found = _crossings(frequency, magnitude_db, 0.0)
    if not found:
        if magnitude_db[0] < 0:
            raise MeasureError("no 0 dB crossing: the loop gain is below 1 from the start")
        raise MeasureError("no 0 dB crossing within the sweep")
    if magnitude_db[-1] >= 0:
        raise MeasureError("loop gain still above 0 dB at the end of the sweep")
    return found[-1]


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the last 0 dB crossing, and that frequency.

    loop_gain is T, the gain around the loop, positive at DC for negative
    feedback (the sign convention of Tian's method). The margin is
    180 + phase(T) with the phase unwrapped from the lowest frequency, where
    a healthy loop starts near 0 degrees.
    """
    frequency, loop_gain = _check_sweep(frequency, loop_gain)
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: not negative feedback")
    index, share, crossing = last_crossing(frequency, loop_gain)
    phase = unwrapped_phase_deg(loop_gain)
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + at_crossing, crossing


def crossing_count(frequency, response):
    frequency, response = _check_sweep(frequency, response)
    return len(_crossings(frequency, 20 * np.log10(np.abs(response)), 0.0))


def dc_gain_db(frequency, response):
    """Gain at the lowest frequency of the sweep, in dB."""
    frequency, response = _check_sweep(frequency, response)
    return float(20 * np.log10(np.abs(response[0])))


def unity_gain_frequency(frequency, response):
    """Last 0 dB crossing of an open-loop response."""
    return last_crossing(frequency, response)[2]


def peaking_db(frequency, response):
    """Rise of |response| above its lowest-frequency value, in dB.

    Zero for a response that never rises above its start. The sweep must
    fall 3 dB below its start before it ends, or a peak beyond the sweep
    could be missed.
    """
    frequency, response = _check_sweep(frequency, response)
    magnitude_db = 20 * np.log10(np.abs(response))
    if magnitude_db[-1] > magnitude_db[0] - 3.0:
        raise MeasureError("peaking: the response has not fallen 3 dB by the end of the sweep")
    return float(max(np.max(magnitude_db) - magnitude_db[0], 0.0))


def droop_db(frequency, response, at):
    """Loss of |response| at frequency `at` below its lowest-frequency
    value, in dB (positive for a drop), interpolated on log frequency."""
    frequency, response = _check_sweep(frequency, response)
    if not frequency[0] < at <= frequency[-1]:
        raise MeasureError(f"droop: {at:g} Hz lies outside the sweep")
    magnitude_db = 20 * np.log10(np.abs(response))
    level = np.interp(np.log10(at), np.log10(frequency), magnitude_db)
    return float(magnitude_db[0] - level)


def bandwidth_3db(frequency, response):
    """Last frequency at which |response| crosses 3 dB below its start."""
    frequency, response = _check_sweep(frequency, response)
    magnitude_db = 20 * np.log10(np.abs(response))
    found = _crossings(frequency, magnitude_db, magnitude_db[0] - 3.0)
    if not found or magnitude_db[-1] >= magnitude_db[0] - 3.0:
        raise MeasureError("bandwidth: the response has not fallen 3 dB by the end of the sweep")
    return found[-1][2]
