# ----------------------------------------------------------------------------
# quoin/post.py     figures of the benches from their wrdata tables
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.post BENCH [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR. Prints `name = value` lines and exits
non-zero when a figure cannot be measured.
"""

import os
import sys
from pathlib import Path

import numpy as np

from quoin.data import MeasureError, figure, read_table
from quoin.loop import (crossing_count, dc_gain_db, phase_margin,
                        tian_loop_gain, unity_gain_frequency)
from quoin.settle import settling_time


def worst(values):
    """Lowest of named values, with its name; raises on an empty set."""
    if not values:
        raise MeasureError("nothing to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def tian_margin(run_dir, probe):
    """Phase margin and crossing of one Tian probe.

    The deck writes PROBE_v.dat from the voltage-injection run and
    PROBE_i.dat from the current-injection run, one complex vector each.
    """
    frequency, voltage_run = read_table(Path(run_dir) / f"{probe}_v.dat", ["fwdv"])
    current_frequency, current_run = read_table(Path(run_dir) / f"{probe}_i.dat", ["fwdi"])
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError(f"{probe}: the two runs have different sweeps")
    loop = tian_loop_gain(voltage_run["fwdv"], current_run["fwdi"])
    margin, crossing = phase_margin(frequency, loop)
    return margin, crossing, dc_gain_db(frequency, loop), crossing_count(frequency, loop)


def openloop(run_dir):
    lines = []
    gains = {}
    for extreme in ("high", "low"):
        frequency, vectors = read_table(Path(run_dir) / f"ol_{extreme}.dat", ["ad"])
        gains[extreme] = dc_gain_db(frequency, vectors["ad"])
        lines.append(figure(f"dc_gain_{extreme}_db", gains[extreme]))
        if extreme == "high":
            ugb = unity_gain_frequency(frequency, vectors["ad"])
    lines.append(figure("dc_gain_db", worst(gains)[1]))
    lines.append(figure("ugb_mhz", ugb / 1e6))
    return lines


def stability(run_dir):
    margin, crossing, loop_db, count = tian_margin(run_dir, "dm_g1")
    return [figure("pm_diff_deg", margin), figure("fc_diff_mhz", crossing / 1e6),
            figure("loop_dc_db", loop_db), figure("crossings", count)]


def loops(run_dir):
    """Differential margins at gains 2, 4, 8 and both common-mode loops.

    A common-mode loop whose margin cannot be taken is reported on stderr
    and pm_cm_deg is then left out, so that the row reads as not measured
    rather than as the worst of the loops that could be measured.
    """
    lines = []
    differential = {}
    common = {}
    unmeasured = []
    for code in (2, 4, 8):
        margin, crossing, _, _ = tian_margin(run_dir, f"dm_g{code}")
        differential[code] = margin
        lines.append(figure(f"pm_dm_g{code}_deg", margin))
    for code in (1, 2, 4, 8):
        for loop in ("cmfb2", "cmfb1"):
            try:
                margin, crossing, _, _ = tian_margin(run_dir, f"{loop}_g{code}")
            except MeasureError as error:
                unmeasured.append(f"{loop}_g{code}: {error}")
                continue
            common[f"{loop}_g{code}"] = margin
            lines.append(figure(f"pm_{loop}_g{code}_deg", margin))
            lines.append(figure(f"fc_{loop}_g{code}_mhz", crossing / 1e6))
    lines.append(figure("pm_gains_deg", worst(differential)[1]))
    if unmeasured:
        for text in unmeasured:
            print(f"post loops: no margin for {text}", file=sys.stderr)
    else:
        lines.append(figure("pm_cm_deg", worst(common)[1]))
    return lines


def settling(run_dir):
    """0.1% settling of the differential output after the source step.

    The step instant is where the source EMF crosses the middle of its
    step, so the deck and this code share no constant.
    """
    time, vectors = read_table(Path(run_dir) / "step.dat", ["vd", "vi"])
    source = vectors["vi"]
    middle = (source[0] + source[-1]) / 2
    crossed = np.nonzero((source[:-1] - middle) * (source[1:] - middle) <= 0)[0]
    if crossed.size == 0 or abs(source[-1] - source[0]) <= 0:
        raise MeasureError("settling: the source did not step")
    step_time = float(time[crossed[0]])
    output_step = abs(vectors["vd"][-1] - vectors["vd"][0])
    band = 1e-3 * output_step
    return [figure("output_step_mv", output_step * 1e3),
            figure("settle_ns", settling_time(time, vectors["vd"], step_time, band) * 1e9)]


def startup(run_dir):
    """Longest time after a supply ramp until bias and outputs have settled.

    Settled means the bias node within 1% of its final voltage and the
    output common mode and differential within 5 mV of their final values.
    The start-up kick gate must end below 100 mV, so that the start-up
    circuit is off once the bias runs.
    The DC sweep from 0 V must end on a supply current of at least half the
    settled transient's, or the circuit rested in its zero-current state.
    """
    ramps = {"10n": 10e-9, "1u": 1e-6, "1m": 1e-3}
    longest = 0.0
    lines = []
    for name, ramp_end in ramps.items():
        time, vectors = read_table(Path(run_dir) / f"ramp_{name}.dat", ["vocm", "bias", "vod", "isupply", "kick"])
        settled_current = vectors["isupply"][-1]
        if time[-1] <= ramp_end:
            raise MeasureError(f"startup: ramp {name} ends after the record")
        times = []
        for vector, band in (("vocm", 5e-3), ("vod", 5e-3), ("bias", None)):
            signal = vectors[vector]
            band = band if band is not None else 0.01 * abs(signal[-1])
            after = time >= ramp_end
            outside = np.nonzero(after & (np.abs(signal - signal[-1]) > band))[0]
            tail = time >= time[-1] - 0.05 * (time[-1] - ramp_end)
            if np.max(np.abs(signal[tail] - signal[-1])) > band:
                raise MeasureError(f"startup: {vector} not settled after ramp {name}")
            times.append(0.0 if outside.size == 0 else time[outside[-1]] - ramp_end)
        start = max(times)
        if vectors["kick"][-1] > 0.1:
            raise MeasureError(f"startup: the start-up circuit is still on after ramp {name}")
        lines.append(figure(f"start_{name}_us", start * 1e6))
        lines.append(figure(f"kick_{name}_mv", vectors["kick"][-1] * 1e3))
        longest = max(longest, start)
    supply, vectors = read_table(Path(run_dir) / "sweep.dat", ["isupply"])
    lines.append(figure("sweep_end_ma", vectors["isupply"][-1] * 1e3))
    if vectors["isupply"][-1] < 0.5 * settled_current:
        raise MeasureError("startup: the DC sweep ends in the zero-current state")
    lines.append(figure("start_us", longest * 1e6))
    return lines


BENCHES = {"openloop": openloop, "startup": startup, "stability": stability, "loops": loops, "settling": settling}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    run_dir = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("post: no run folder", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[1]](run_dir)
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
