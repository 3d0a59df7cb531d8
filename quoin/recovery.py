# ----------------------------------------------------------------------------
# quoin/recovery.py     overdrive recovery from the recovery bench's tables
# ----------------------------------------------------------------------------

"""Run by `python3 -m quoin.post recovery` after the recovery bench."""

from pathlib import Path

import numpy as np

from quoin.data import MeasureError, figure, read_table
from quoin.settle import settling_time

POLARITIES = ("pos", "neg")
COLUMNS = ["vd", "vcm", "vi", "pinp", "pinn"]


def overdrive_end(time, source):
    """Instant at which the EMF last crosses the middle of its range, the
    return edge of the overdrive pulse."""
    middle = (np.max(source) + np.min(source)) / 2
    if np.max(source) - np.min(source) < 1e-6:
        raise MeasureError("recovery: the source did not move")
    crossed = np.nonzero((source[:-1] - middle) * (source[1:] - middle) <= 0)[0]
    if crossed.size < 2:
        raise MeasureError("recovery: the source holds no pulse")
    return float(time[crossed[-1]])


def recovery(time, vectors, band_share):
    """Time from the end of the overdrive until the differential output
    last leaves its final value +- band_share of the step back, and the
    output at that end."""
    end = overdrive_end(time, vectors["vi"])
    differential = vectors["vd"]
    clipped = float(np.interp(end, time, differential))
    final = float(np.mean(differential[time >= time[-1] - 0.05 * (time[-1] - end)]))
    if abs(clipped) < 2 * abs(final) or abs(clipped - final) < 1e-3:
        raise MeasureError("recovery: the output was not overdriven")
    band = band_share * abs(clipped - final)
    return settling_time(time, differential, end, band), clipped


def common_mode_excursion(time, vectors):
    """Largest distance of the output common mode from its starting value."""
    common = vectors["vcm"]
    return float(np.max(np.abs(common - common[0])))


def measure(run_dir):
    lines = []
    worst = {"recovery_ns": 0.0, "recovery_1pct_ns": 0.0, "vocm_excursion_mv": 0.0}
    pins = []
    for polarity in POLARITIES:
        time, vectors = read_table(Path(run_dir) / f"rec_{polarity}.dat", COLUMNS)
        fine, clipped = recovery(time, vectors, 1e-3)
        coarse, _ = recovery(time, vectors, 1e-2)
        excursion = common_mode_excursion(time, vectors)
        lines += [figure(f"clip_{polarity}_v", clipped),
                  figure(f"recovery_{polarity}_ns", fine * 1e9),
                  figure(f"recovery_1pct_{polarity}_ns", coarse * 1e9),
                  figure(f"vocm_excursion_{polarity}_mv", excursion * 1e3)]
        worst["recovery_ns"] = max(worst["recovery_ns"], fine * 1e9)
        worst["recovery_1pct_ns"] = max(worst["recovery_1pct_ns"], coarse * 1e9)
        worst["vocm_excursion_mv"] = max(worst["vocm_excursion_mv"], excursion * 1e3)
        pins += [vectors["pinp"], vectors["pinn"]]
    lines += [figure("pin_min_v", float(min(np.min(pin) for pin in pins))),
              figure("pin_max_v", float(max(np.max(pin) for pin in pins)))]
    lines += [figure(name, value) for name, value in worst.items()]
    return lines
