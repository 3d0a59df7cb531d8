# ----------------------------------------------------------------------------
# tests/test_post.py     bench post-processing on tables with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.post import openloop, settling, startup


def write(path, x, *vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            columns += [x, vector.real, vector.imag]
        else:
            columns += [x, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def read_figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 10, 401)


def single_pole(gain_db, pole):
    return 10 ** (gain_db / 20) / (1 + 1j * FREQUENCY / pole)


@pytest.mark.parametrize("high_db, low_db", [(80, 74), (74, 80)])
def test_openloop_takes_the_lower_extreme_in_either_order(tmp_path, high_db, low_db):
    write(tmp_path / "ol_high.dat", FREQUENCY, single_pole(high_db, 4e3))
    write(tmp_path / "ol_low.dat", FREQUENCY, single_pole(low_db, 4e3))
    figures = read_figures(openloop(tmp_path))
    assert figures["dc_gain_db"] == pytest.approx(74, abs=0.01)
    # the gain-1 extreme crosses at its DC gain times the pole
    assert figures["ugb_mhz"] == pytest.approx(10 ** (high_db / 20) * 4e3 / 1e6, rel=0.01)


def test_openloop_without_its_low_extreme_fails(tmp_path):
    write(tmp_path / "ol_high.dat", FREQUENCY, single_pole(80, 4e3))
    with pytest.raises(MeasureError, match="missing"):
        openloop(tmp_path)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 2e-6, 8001)


def test_settling_times_the_output_from_the_source_edge(tmp_path):
    tau = 40e-9
    source = np.where(TIME < 1e-6, -0.05, 0.05)
    output = np.where(TIME < 1e-6, -0.2, 0.2 - 0.4 * np.exp(-(TIME - 1e-6) / tau))
    write(tmp_path / "step.dat", TIME, output, source)
    figures = read_figures(settling(tmp_path))
    assert figures["output_step_mv"] == pytest.approx(400, rel=1e-3)
    # 0.1% of the step: tau ln(1000), about 276 ns
    assert figures["settle_ns"] == pytest.approx(tau * np.log(1000) * 1e9, rel=0.02)


def test_settling_without_a_source_step_fails(tmp_path):
    write(tmp_path / "step.dat", TIME, np.zeros_like(TIME), np.zeros_like(TIME))
    with pytest.raises(MeasureError):
        settling(tmp_path)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

RAMPS = {"10n": 10e-9, "1u": 1e-6, "1m": 1e-3}


def write_ramps(folder, taus, kick_end=0.004, sweep_end=0.8e-3):
    for name, ramp_end in RAMPS.items():
        time = np.linspace(0, ramp_end + 40e-6, 4001)
        rise = 1 - np.exp(-np.clip(time - ramp_end, 0, None) / taus[name])
        vocm = 0.9 * rise
        bias = 0.7 * rise
        vod = 0.0 * rise
        supply = 0.8e-3 * rise
        kick = np.full_like(time, kick_end)
        write(folder / f"ramp_{name}.dat", time, vocm, bias, vod, supply, kick)
    supply_sweep = np.linspace(0, 1.8, 181)
    write(folder / "sweep.dat", supply_sweep, np.linspace(0, sweep_end, 181))


@pytest.mark.parametrize("slow", ["10n", "1m"])
def test_startup_takes_the_longest_ramp_in_either_place(tmp_path, slow):
    taus = {name: 0.2e-6 for name in RAMPS}
    taus[slow] = 1e-6
    write_ramps(tmp_path, taus)
    figures = read_figures(startup(tmp_path))
    # the output common mode reaches 5 mV of 0.9 V after tau ln(180)
    assert figures["start_us"] == pytest.approx(1e-6 * np.log(0.9 / 5e-3) * 1e6, rel=0.02)


def test_startup_fails_when_the_kick_stays_on(tmp_path):
    write_ramps(tmp_path, {name: 0.2e-6 for name in RAMPS}, kick_end=0.9)
    with pytest.raises(MeasureError, match="still on"):
        startup(tmp_path)


def test_startup_fails_when_the_sweep_rests_at_zero_current(tmp_path):
    write_ramps(tmp_path, {name: 0.2e-6 for name in RAMPS}, sweep_end=20e-6)
    with pytest.raises(MeasureError, match="zero-current"):
        startup(tmp_path)
