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
from quoin.gainchange import measure as gainchange
from quoin.loop import (bandwidth_3db, crossing_count, dc_gain_db, droop_db, peaking_db,
                        phase_margin, tian_loop_gain, unity_gain_frequency)
from quoin.model import step_figures
from quoin.recovery import measure as recovery
from quoin.settle import last_exit, settling_time
from quoin.spectrum import thd_db
from quoin.wake import measure as wake


# the thd deck's sine and its record
THD_FREQUENCY = 100e3
THD_PERIODS = 2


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
    """DC gain at both summing-node extremes, the lower of the two, and the
    unity-gain frequency of the gain-1 extreme."""
    lines = []
    gains = {}
    responses = {}
    for extreme in ("high", "low"):
        frequency, vectors = read_table(Path(run_dir) / f"ol_{extreme}.dat", ["ad"])
        responses[extreme] = (frequency, vectors["ad"])
        gains[extreme] = dc_gain_db(frequency, vectors["ad"])
        lines.append(figure(f"dc_gain_{extreme}_db", gains[extreme]))
    lines.append(figure("dc_gain_db", worst(gains)[1]))
    lines.append(figure("ugb_mhz", unity_gain_frequency(*responses["high"]) / 1e6))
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


# steps of the settling bench, named by direction and place
SETTLING_STEPS = ("up_c", "down_c", "up_h", "down_h", "up_l", "down_l", "up_t")


def step_settling(path):
    """Output step and 0.1% settling time of one step_PLACE.dat table.

    The step instant is where the source EMF crosses the middle of its
    step, so the deck and this code share no constant.
    """
    time, vectors = read_table(path, ["vd", "vi"])
    source = vectors["vi"]
    if abs(source[-1] - source[0]) < 1e-6:
        raise MeasureError(f"settling: the source did not step in {Path(path).name}")
    middle = (source[0] + source[-1]) / 2
    crossed = np.nonzero((source[:-1] - middle) * (source[1:] - middle) <= 0)[0]
    step_time = float(time[crossed[0]])
    output_step = abs(vectors["vd"][-1] - vectors["vd"][0])
    band = 1e-3 * output_step
    return output_step, settling_time(time, vectors["vd"], step_time, band)


def settling(run_dir):
    """0.1% settling of every output step, by place, and the worst.

    settle_ns is printed once for each step, so that a row on it holds
    every step, and settle_worst_ns is the longest.
    """
    lines = []
    times = {}
    for place in SETTLING_STEPS:
        output_step, time = step_settling(Path(run_dir) / f"step_{place}.dat")
        times[place] = time
        lines.append(figure(f"step_{place}_mv", output_step * 1e3))
        lines.append(figure(f"settle_{place}_ns", time * 1e9))
    for place in SETTLING_STEPS:
        lines.append(figure("settle_ns", times[place] * 1e9))
    lines.append(figure("settle_worst_ns", max(times.values()) * 1e9))
    return lines


def closedloop(run_dir):
    """Peaking and bandwidth of the response from the EMF at every code.

    peaking_db is printed once for each gain, so that a row on it holds
    every gain. droop_gN_db is the loss at 1 MHz, inside every gain's band.
    Peaking is rounded to 0.001 dB, so that a flat response
    reads 0 rather than a rounding residue.
    """
    lines = []
    for gain in (1, 2, 4, 8):
        frequency, vectors = read_table(Path(run_dir) / f"cl_g{gain}.dat", ["h"])
        response = vectors["h"]
        peaking = round(peaking_db(frequency, response), 3)
        lines.append(figure(f"gain_g{gain}", abs(response[0])))
        lines.append(figure(f"peaking_g{gain}_db", peaking))
        lines.append(figure(f"f3db_g{gain}_mhz", bandwidth_3db(frequency, response) / 1e6))
        lines.append(figure(f"droop_g{gain}_db", droop_db(frequency, response, 1e6)))
        lines.append(figure("peaking_db", peaking))
    return lines


def startup(run_dir):
    """Longest time after a supply ramp until bias and outputs have settled.

    Settled means the bias node within 1% of its final voltage and the
    output common mode and differential within 5 mV of their final values.
    After each ramp the start-up kick gate must sit below 100 mV, so that
    the start-up circuit is off. The DC sweep from 0 V must end on at least
    half the supply current of the settled transient, or the circuit rested
    in its zero-current state.
    """
    ramps = {"10n": 10e-9, "1u": 1e-6, "1m": 1e-3}
    longest = 0.0
    lines = []
    for name, ramp_end in ramps.items():
        time, vectors = read_table(Path(run_dir) / f"ramp_{name}.dat",
                                   ["vocm", "bias", "vod", "isupply", "kick"])
        settled_current = vectors["isupply"][-1]
        bands = {"vocm": 5e-3, "vod": 5e-3, "bias": 0.01 * abs(vectors["bias"][-1])}
        try:
            start = max(last_exit(time, vectors[signal], ramp_end, band) for signal, band in bands.items())
        except MeasureError as error:
            raise MeasureError(f"startup: after ramp {name}: {error}") from error
        if vectors["kick"][-1] > 0.1:
            raise MeasureError(f"startup: the start-up circuit is still on after ramp {name}")
        lines.append(figure(f"start_{name}_us", start * 1e6))
        lines.append(figure(f"kick_{name}_mv", vectors["kick"][-1] * 1e3))
        longest = max(longest, start)
    _, vectors = read_table(Path(run_dir) / "sweep.dat", ["isupply"])
    lines.append(figure("sweep_end_ma", vectors["isupply"][-1] * 1e3))
    if vectors["isupply"][-1] < 0.5 * settled_current:
        raise MeasureError("startup: the DC sweep ends in the zero-current state")
    lines.append(figure("start_us", longest * 1e6))
    return lines


def thd(run_dir):
    """THD of the differential output at gains 1 and 8, and the worse of the two.

    The deck records one settling period and two measured periods of a
    100 kHz sine for each gain in thd_gN.dat.
    """
    lines = []
    values = {}
    for gain in (1, 8):
        time, vectors = read_table(Path(run_dir) / f"thd_g{gain}.dat", ["out"])
        values[gain] = thd_db(time, vectors["out"], THD_FREQUENCY, THD_PERIODS)
        lines.append(figure(f"thd_g{gain}_db", values[gain]))
    lines.append(figure("thd_db", max(values.values())))
    return lines


# the powerdown deck's cases and the differential output that each wakes to
WAKE_CASES = ("g1", "g8")
WAKE_OUTPUT = 0.8


def powerdown(run_dir):
    """Wake-up time of each case, from pd falling until the differential
    output is within 0.5 mV and the common mode within 2 mV of their final
    values, and the worst.

    wake_us is printed once for each case, so that a row on it holds both.
    """
    lines = []
    times = {}
    for case in WAKE_CASES:
        figures = wake(Path(run_dir) / f"wake_{case}.dat", WAKE_OUTPUT)
        times[case] = figures["wake"]
        lines.append(figure(f"wake_{case}_us", figures["wake"] * 1e6))
        lines.append(figure(f"vod_{case}_v", figures["final"]))
        lines.append(figure(f"vocm_{case}_v", figures["common"]))
        lines.append(figure(f"kick_{case}_mv", figures["kick"] * 1e3))
        print(f"post powerdown: {case} settled last in its {figures['set_by']} band", file=sys.stderr)
    for case in WAKE_CASES:
        lines.append(figure("wake_us", times[case] * 1e6))
    lines.append(figure("wake_worst_us", max(times.values()) * 1e6))
    return lines


def slew(run_dir):
    """Differential slew rate, the lower of the rising and the falling edge,
    and the outputs' limits, from the model bench's step (step.dat), read as
    the model bench reads it."""
    time, step = read_table(Path(run_dir) / "step.dat", ["out", "outp", "outn"])
    figures = step_figures(time, step)
    return [figure("slew_v_per_us", min(figures["slew_rise"], figures["slew_fall"]) / 1e6),
            figure("slew_rise_v_per_us", figures["slew_rise"] / 1e6),
            figure("slew_fall_v_per_us", figures["slew_fall"] / 1e6),
            figure("swing_high_v", figures["swing_high"]),
            figure("swing_low_v", figures["swing_low"])]


BENCHES = {"openloop": openloop, "startup": startup, "stability": stability, "loops": loops,
           "settling": settling, "closedloop": closedloop, "recovery": recovery, "thd": thd,
           "powerdown": powerdown, "gainchange": gainchange, "slew": slew}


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
