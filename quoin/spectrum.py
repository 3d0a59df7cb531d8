# ----------------------------------------------------------------------------
# quoin/spectrum.py     harmonic distortion of a sine record
# ----------------------------------------------------------------------------

import numpy as np

from quoin.data import MeasureError


def harmonics(time, signal, frequency, periods, count=10):
    """Amplitudes of the fundamental and its harmonics 2..count.

    The last `periods` whole periods of the record are resampled at 64 points
    per period of the highest harmonic and transformed at once, so that every
    harmonic falls on a bin. Returns a vector of count amplitudes, the
    fundamental first.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasureError("thd: time and signal must be equal vectors of 16 or more points")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise MeasureError("thd: time must rise and the signal must be finite")
    if frequency <= 0 or periods < 1 or int(periods) != periods or count < 2:
        raise MeasureError("thd: a positive frequency, whole periods and 2 or more harmonics are needed")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError("thd: the record is shorter than the periods asked for")
    points = int(periods) * 64 * count
    grid = start + np.arange(points) * span / points
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / points
    bins = np.arange(1, count + 1) * int(periods)
    return np.abs(spectrum[bins])


def thd_db(time, signal, frequency, periods, count=10):
    """Total harmonic distortion in dB, harmonics 2..count over the fundamental."""
    amplitudes = harmonics(time, signal, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasureError("thd: no fundamental")
    distortion = np.sum(amplitudes[1:] ** 2)
    if distortion <= 0:
        raise MeasureError("thd: no harmonic above zero; the record is too clean to measure")
    return float(10 * np.log10(distortion / amplitudes[0] ** 2))
