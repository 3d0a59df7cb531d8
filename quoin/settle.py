# ----------------------------------------------------------------------------
# quoin/settle.py     settling time of a step response
# ----------------------------------------------------------------------------

import numpy as np

from quoin.data import MeasureError


def _check_record(time, signal, start_time, band):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("settling: time and signal must be equal vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("settling: time must not fall")
    if not (time[0] <= start_time < time[-1]):
        raise MeasureError("settling: start outside the record")
    if band <= 0:
        raise MeasureError("settling: band must be positive")
    return time, signal


def final_value(time, signal, start_time, band, flat=1.0, tail=0.05):
    """Mean over the last tail share of the record after start_time.

    Raises when the record still moves by more than flat * band there.
    """
    time, signal = _check_record(time, signal, start_time, band)
    if not (0 < flat <= 1 and 0 < tail < 1):
        raise MeasureError("settling: flat and tail must be shares")
    last = time >= time[-1] - tail * (time[-1] - start_time)
    final = float(np.mean(signal[last]))
    if np.max(np.abs(signal[last] - final)) > flat * band:
        raise MeasureError("settling: not settled at the end of the record")
    return final


def _exit_after(time, signal, start_time, band, final):
    outside = np.nonzero((time >= start_time) & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(signal[last] - final) * band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = signal[last], signal[last + 1]
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(crossing - start_time)


def last_exit(time, signal, start_time, band):
    """Time after start_time at which signal last leaves final +- band.

    Zero when it never leaves the band after start_time. The exit is
    interpolated between the two samples around it.
    """
    final = final_value(time, signal, start_time, band)
    time, signal = _check_record(time, signal, start_time, band)
    return _exit_after(time, signal, start_time, band, final)


def settling_time(time, signal, step_time, band):
    """Time from step_time until a stepped signal last leaves final +- band.

    Raises when the record ends outside the band or the signal never moved.
    """
    final = final_value(time, signal, step_time, band)
    time, signal = _check_record(time, signal, step_time, band)
    before = signal[max(np.searchsorted(time, step_time) - 1, 0)]
    if abs(final - before) <= band:
        raise MeasureError("settling: the output did not step")
    return _exit_after(time, signal, step_time, band, final)


def band_settling(time, signal, start_time, band, flat=0.2, tail=0.2):
    """Time from start_time until signal last leaves final +- band, with
    band fixed in volts.

    The record must rest within band of its first value up to start_time,
    so that a start given after the signal moved raises, and must end flat
    within flat * band over its last tail share after start_time.
    """
    final = final_value(time, signal, start_time, band, flat, tail)
    time, signal = _check_record(time, signal, start_time, band)
    before = signal[time <= start_time]
    if np.max(np.abs(before - before[0])) > band:
        raise MeasureError("settling: the signal moved before the start")
    if abs(final - before[0]) <= band:
        raise MeasureError("settling: the signal did not step")
    return _exit_after(time, signal, start_time, band, final)
