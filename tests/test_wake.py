# ----------------------------------------------------------------------------
# test_wake.py     wake-up time after power-down
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.wake import falling_edge, measure, wake_time

START = 2e-6
END = 12e-6


def record(differential_tau=0.2e-6, common_tau=0.1e-6, step=1e-9):
    """pd high until START, then a differential output rising to 0.8 V and a
    common mode falling from 1.6 V to 0.9 V, each exponentially."""
    time = np.arange(0.0, END + step / 2, step)
    after = np.clip(time - START, 0.0, None)
    pd = np.where(time < START, 1.8, 0.0)
    differential = np.where(time < START, 0.0, 0.8 * (1 - np.exp(-after / differential_tau)))
    common = np.where(time < START, 1.6, 0.9 + 0.7 * np.exp(-after / common_tau))
    kick = np.where((time > START) & (time < START + 0.1e-6), 1.0, 0.005)
    return time, differential, common, pd, kick


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_known_exponentials():
    time, differential, common, pd, _ = record()
    start = falling_edge(time, pd)
    assert start == pytest.approx(START, abs=1e-9)
    wake, name = wake_time(time, differential, common, start)
    assert name == "differential"
    assert wake == pytest.approx(0.2e-6 * math.log(0.8 / 0.5e-3), rel=0.01)


def test_either_band_sets_the_time():
    # the differential sets it above; here a slow common mode does
    time, differential, common, pd, _ = record(differential_tau=0.1e-6, common_tau=0.3e-6)
    wake, name = wake_time(time, differential, common, START)
    assert name == "common"
    assert wake == pytest.approx(0.3e-6 * math.log(0.7 / 2e-3), rel=0.01)
    # the same record with the two bands swapped judges each against the other's band
    wake, name = wake_time(time, common, differential, START, differential_band=2e-3, common_band=0.5e-3)
    assert name == "differential"
    assert wake == pytest.approx(0.3e-6 * math.log(0.7 / 2e-3), rel=0.01)


def test_late_exit_counts():
    time, differential, common, pd, _ = record()
    blip = (time > START + 3e-6) & (time < START + 3.1e-6)
    differential = differential + np.where(blip, 1e-3, 0.0)
    wake, name = wake_time(time, differential, common, START)
    assert name == "differential"
    assert wake == pytest.approx(3.1e-6, abs=2e-9)


def test_common_band_is_2_mv_not_0_5():
    # settles into 2 mV at 0.3 ln(700/2) us and into 0.5 mV 0.42 us later
    time, differential, common, pd, _ = record(differential_tau=0.05e-6, common_tau=0.3e-6)
    wake, _ = wake_time(time, differential, common, START)
    assert wake == pytest.approx(0.3e-6 * math.log(0.7 / 2e-3), rel=0.01)


def test_not_settled_at_the_end_raises():
    time, differential, common, pd, _ = record(common_tau=5e-6)
    with pytest.raises(MeasureError, match="not settled"):
        wake_time(time, differential, common, START)


def test_measure_from_file(tmp_path):
    time, differential, common, pd, kick = record()
    path = write(tmp_path / "wake_g1.dat", time, differential, common, pd, kick)
    figures = measure(path, 0.8)
    assert figures["wake"] == pytest.approx(0.2e-6 * math.log(0.8 / 0.5e-3), rel=0.01)
    assert figures["final"] == pytest.approx(0.8, abs=1e-4)
    assert figures["common"] == pytest.approx(0.9, abs=1e-4)
    assert figures["kick"] == pytest.approx(0.005)


def test_measure_takes_the_last_fall_of_pd(tmp_path):
    time, differential, common, pd, kick = record()
    pd = np.where(time < 0.5e-6, 0.0, pd)
    figures = measure(write(tmp_path / "wake.dat", time, differential, common, pd, kick), 0.8)
    assert figures["wake"] == pytest.approx(0.2e-6 * math.log(0.8 / 0.5e-3), rel=0.01)


def test_asleep_amplifier_raises(tmp_path):
    time, differential, common, pd, kick = record()
    path = write(tmp_path / "wake.dat", time, 0.5 * differential, common, pd, kick)
    with pytest.raises(MeasureError, match="not near"):
        measure(path, 0.8)


def test_kick_left_on_raises(tmp_path):
    time, differential, common, pd, kick = record()
    path = write(tmp_path / "wake.dat", time, differential, common, pd, np.where(time > START, 0.3, 0.0))
    with pytest.raises(MeasureError, match="still on"):
        measure(path, 0.8)


def test_pd_that_never_falls_raises(tmp_path):
    time, differential, common, pd, kick = record()
    path = write(tmp_path / "wake.dat", time, differential, common, np.where(time < START, 0.0, 1.8), kick)
    with pytest.raises(MeasureError, match="never falls"):
        measure(path, 0.8)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path / "absent.dat", 0.8)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 0 0.9 0 1.8 0 0\n1e-9 0.2 1e-9 nine 1e-9 1.8 1e-9 0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure(garbled, 0.8)
    short = tmp_path / "short.dat"
    short.write_text("0 0.1 0 0.9\n1e-9 0.2 1e-9 0.9\n")
    with pytest.raises(MeasureError, match="columns"):
        measure(short, 0.8)
