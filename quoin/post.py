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
    """Phase margin and crossing of one Tian probe written as PROBE.dat."""
    frequency, vectors = read_table(Path(run_dir) / f"{probe}.dat", ["fwdv", "fwdi"])
    loop = tian_loop_gain(vectors["fwdv"], vectors["fwdi"])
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
    lines = []
    differential = {}
    common = {}
    for code in (2, 4, 8):
        margin, crossing, _, _ = tian_margin(run_dir, f"dm_g{code}")
        differential[code] = margin
        lines.append(figure(f"pm_dm_g{code}_deg", margin))
    for code in (1, 2, 4, 8):
        for loop in ("cmfb2", "cmfb1"):
            margin, crossing, _, _ = tian_margin(run_dir, f"{loop}_g{code}")
            common[f"{loop}_g{code}"] = margin
            lines.append(figure(f"pm_{loop}_g{code}_deg", margin))
            lines.append(figure(f"fc_{loop}_g{code}_mhz", crossing / 1e6))
    lines.append(figure("pm_gains_deg", worst(differential)[1]))
    lines.append(figure("pm_cm_deg", worst(common)[1]))
    return lines


def settling(run_dir):
    time, vectors = read_table(Path(run_dir) / "step.dat", ["vd"])
    step_time = float((Path(run_dir) / "step_time.txt").read_text().split()[0]) \
        if (Path(run_dir) / "step_time.txt").is_file() else None
    if step_time is None:
        raise MeasureError("settling: step_time.txt missing")
    band = 0.4e-3
    rise = settling_time(time, vectors["vd"], step_time, band)
    return [figure("settle_ns", rise * 1e9)]


BENCHES = {"openloop": openloop, "stability": stability, "loops": loops, "settling": settling}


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
