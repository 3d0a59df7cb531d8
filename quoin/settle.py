# ----------------------------------------------------------------------------
# quoin/settle.py     settling time of a step response
# ----------------------------------------------------------------------------

import numpy as np

from quoin.data import MeasureError


def settling_time(time, signal, step_time, band, final_window=None):
    """Time from step_time until signal last leaves final +- band.

    The final value is the mean over the last final_window seconds (default
    the last 5% of the record). Raises when the record ends outside the band
    or when the signal never moves.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("settling: time and signal must be equal vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("settling: time must not fall")
    if not (time[0] <= step_time < time[-1]):
        raise MeasureError("settling: step outside the record")
    if band <= 0:
        raise MeasureError("settling: band must be positive")
    if final_window is None:
        final_window = 0.05 * (time[-1] - step_time)
    tail = time >= time[-1] - final_window
    final = float(np.mean(signal[tail]))
    if np.max(np.abs(signal[tail] - final)) > band:
        raise MeasureError("settling: not settled at the end of the record")
    after = time >= step_time
    start = signal[np.searchsorted(time, step_time) - 1] if np.searchsorted(time, step_time) > 0 else signal[0]
    if abs(final - start) <= band:
        raise MeasureError("settling: the output did not step")
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last exit from the band
    edge = final + np.sign(signal[last] - final) * band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = signal[last], signal[last + 1]
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(crossing - step_time)
