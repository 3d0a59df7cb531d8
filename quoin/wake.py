# ----------------------------------------------------------------------------
# quoin/wake.py     wake-up time after power-down
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from quoin.data import MeasureError, read_table
from quoin.settle import final_value, last_exit

# bands of the wake-up, differential and common mode
DIFFERENTIAL_BAND = 0.5e-3
COMMON_BAND = 2e-3

# a woken amplifier must end this close to its intended differential output
TARGET_TOLERANCE = 0.02

# the start-up's kick gate must be below this once the outputs have settled
KICK_LIMIT = 0.1


def falling_edge(time, signal):
    """Instant of the last fall of signal through the middle of its range."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("wake: time and pd must be equal vectors")
    middle = (np.max(signal) + np.min(signal)) / 2
    if np.max(signal) - np.min(signal) <= 0:
        raise MeasureError("wake: pd never moves")
    falls = np.nonzero((signal[:-1] > middle) & (signal[1:] <= middle))[0]
    if falls.size == 0:
        raise MeasureError("wake: pd never falls")
    k = falls[-1]
    return float(time[k] + (middle - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def wake_time(time, differential, common, start_time,
              differential_band=DIFFERENTIAL_BAND, common_band=COMMON_BAND):
    """Time from start_time until both the differential output and the
    common mode have last left their bands around their final values.

    Returns the time and the name of the signal that set it. Raises when
    either signal is still outside its band at the end of the record.
    """
    times = {"differential": last_exit(time, differential, start_time, differential_band),
             "common": last_exit(time, common, start_time, common_band)}
    name = max(times, key=lambda key: times[key])
    return times[name], name


def measure(path, target):
    """Figures of one wake_CASE.dat table: time, differential, common mode,
    pd and the kick gate.

    The wake starts where pd last falls. The differential output must end
    within TARGET_TOLERANCE of target, or the amplifier did not wake, and
    the kick gate must stay below KICK_LIMIT from the settled instant on.
    """
    time, vectors = read_table(Path(path), ["vd", "vc", "pd", "kick"])
    start = falling_edge(time, vectors["pd"])
    wake, name = wake_time(time, vectors["vd"], vectors["vc"], start)
    final = final_value(time, vectors["vd"], start, DIFFERENTIAL_BAND)
    if abs(final - target) > TARGET_TOLERANCE * abs(target):
        raise MeasureError(f"wake: {Path(path).name} ends at {final:.4f} V differential, not near {target} V")
    after = time >= start + wake
    kick = float(np.max(vectors["kick"][after]))
    if kick >= KICK_LIMIT:
        raise MeasureError(f"wake: the start-up is still on in {Path(path).name} ({kick * 1e3:.1f} mV)")
    return {"wake": wake, "set_by": name, "final": final,
            "common": final_value(time, vectors["vc"], start, COMMON_BAND), "kick": kick}
