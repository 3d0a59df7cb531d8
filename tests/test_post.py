# ----------------------------------------------------------------------------
# tests/test_post.py     bench post-processing on tables with known answers
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.model import step_wave
from quoin.post import closedloop, openloop, settling, slew, startup, thd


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
EDGE = 0.2e-6
PLACES = {"up_c": (-0.2, 0.2), "down_c": (0.2, -0.2), "up_h": (0.8, 1.2), "down_h": (1.2, 0.8),
          "up_l": (-1.2, -0.8), "down_l": (-0.8, -1.2), "up_t": (0.9, 1.3)}


def write_steps(folder, taus, skip=None):
    for place, (start, end) in PLACES.items():
        if place == skip:
            continue
        source = np.where(TIME < EDGE, start / 4, end / 4)
        output = np.where(TIME < EDGE, start, end - (end - start) * np.exp(-(TIME - EDGE) / taus[place]))
        write(folder / f"step_{place}.dat", TIME, output, source)


def test_settling_times_every_step_from_its_source_edge(tmp_path):
    tau = 40e-9
    write_steps(tmp_path, {place: tau for place in PLACES})
    figures = read_figures(settling(tmp_path))
    assert figures["step_down_h_mv"] == pytest.approx(400, rel=1e-3)
    # 0.1% of the step: tau ln(1000), about 276 ns
    assert figures["settle_up_c_ns"] == pytest.approx(tau * np.log(1000) * 1e9, rel=0.02)
    assert figures["settle_worst_ns"] == pytest.approx(tau * np.log(1000) * 1e9, rel=0.02)


@pytest.mark.parametrize("slow, fast", [("up_t", "down_c"), ("down_c", "up_t")])
def test_settling_reports_every_step_and_the_slowest_in_either_place(tmp_path, slow, fast):
    taus = {place: 30e-9 for place in PLACES}
    taus[slow] = 60e-9
    taus[fast] = 20e-9
    write_steps(tmp_path, taus)
    lines = settling(tmp_path)
    figures = read_figures(lines)
    every = [float(line.split(" = ")[1]) for line in lines if line.startswith("settle_ns = ")]
    assert len(every) == len(PLACES)
    assert max(every) == pytest.approx(60e-9 * np.log(1000) * 1e9, rel=0.02)
    assert min(every) == pytest.approx(20e-9 * np.log(1000) * 1e9, rel=0.02)
    assert figures["settle_worst_ns"] == pytest.approx(max(every))
    assert figures[f"settle_{slow}_ns"] == pytest.approx(max(every))
    assert figures[f"settle_{fast}_ns"] == pytest.approx(min(every))


def test_settling_without_a_source_step_fails(tmp_path):
    write_steps(tmp_path, {place: 40e-9 for place in PLACES})
    write(tmp_path / "step_up_h.dat", TIME, np.zeros_like(TIME), np.zeros_like(TIME))
    with pytest.raises(MeasureError, match="did not step"):
        settling(tmp_path)


def test_settling_with_a_step_missing_fails(tmp_path):
    write_steps(tmp_path, {place: 40e-9 for place in PLACES}, skip="down_l")
    with pytest.raises(MeasureError, match="missing"):
        settling(tmp_path)


def test_settling_with_a_garbled_table_fails(tmp_path):
    write_steps(tmp_path, {place: 40e-9 for place in PLACES})
    (tmp_path / "step_up_c.dat").write_text("0 -0.2 0 -0.05\n1e-9 nan 1e-9\n")
    with pytest.raises(MeasureError):
        settling(tmp_path)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

CLOSED = np.logspace(3, 9, 601)


def write_closed(folder, dampings, skip=None):
    for gain, damping in dampings.items():
        if gain == skip:
            continue
        s = 1j * CLOSED / 5e6
        write(folder / f"cl_g{gain}.dat", CLOSED, gain / (s * s + 2 * damping * s + 1))


def peak(damping):
    return -20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("peaky, flat", [(2, 8), (8, 2)])
def test_closedloop_reports_every_gain_in_either_order(tmp_path, peaky, flat):
    dampings = {1: 0.6, 2: 0.6, 4: 0.6, 8: 0.6}
    dampings[peaky] = 0.4
    dampings[flat] = 0.8
    write_closed(tmp_path, dampings)
    lines = closedloop(tmp_path)
    figures = read_figures(lines)
    every = [float(line.split(" = ")[1]) for line in lines if line.startswith("peaking_db = ")]
    assert len(every) == 4
    assert max(every) == pytest.approx(peak(0.4), abs=0.02)
    assert min(every) == 0.0
    assert figures[f"peaking_g{peaky}_db"] == pytest.approx(peak(0.4), abs=0.02)
    assert figures["peaking_g4_db"] == pytest.approx(peak(0.6), abs=0.02)
    assert figures[f"gain_g{peaky}"] == pytest.approx(peaky, rel=1e-3)
    # second order at 5 MHz: |H(1 MHz)| = 1 / |1 - 0.04 + 0.4 j damping|
    expected = 20 * np.log10(abs(1 - 0.04 + 0.4j * 0.8))
    assert figures[f"droop_g{flat}_db"] == pytest.approx(expected, abs=0.005)


def test_closedloop_with_a_gain_missing_fails(tmp_path):
    write_closed(tmp_path, {1: 0.6, 2: 0.6, 4: 0.6, 8: 0.6}, skip=4)
    with pytest.raises(MeasureError, match="missing"):
        closedloop(tmp_path)


def test_closedloop_with_a_garbled_table_fails(tmp_path):
    write_closed(tmp_path, {1: 0.6, 2: 0.6, 4: 0.6, 8: 0.6})
    (tmp_path / "cl_g2.dat").write_text("1e3 2.0 0.0\n1e4 two 0.0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        closedloop(tmp_path)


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


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

THD_TIME = np.linspace(0, 30e-6, 1501)


def sine(third_db, fifth_db=-200):
    phase = 2 * np.pi * 100e3 * THD_TIME
    return (np.sin(phase) + 10 ** (third_db / 20) * np.sin(3 * phase)
            + 10 ** (fifth_db / 20) * np.sin(5 * phase))


def test_thd_reads_a_known_third_harmonic(tmp_path):
    write(tmp_path / "thd_g1.dat", THD_TIME, sine(-84, -90))
    write(tmp_path / "thd_g8.dat", THD_TIME, sine(-95))
    figures = read_figures(thd(tmp_path))
    # -84 dB and -90 dB add to -83.03 dB
    assert figures["thd_g1_db"] == pytest.approx(-83.03, abs=0.05)
    assert figures["thd_g8_db"] == pytest.approx(-95, abs=0.05)
    assert figures["thd_db"] == pytest.approx(-83.03, abs=0.05)


@pytest.mark.parametrize("one, eight", [(-70, -90), (-90, -70)])
def test_thd_takes_the_worse_gain_in_either_order(tmp_path, one, eight):
    write(tmp_path / "thd_g1.dat", THD_TIME, sine(one))
    write(tmp_path / "thd_g8.dat", THD_TIME, sine(eight))
    assert read_figures(thd(tmp_path))["thd_db"] == pytest.approx(-70, abs=0.05)


def test_thd_with_a_gain_missing_fails(tmp_path):
    write(tmp_path / "thd_g1.dat", THD_TIME, sine(-90))
    with pytest.raises(MeasureError, match="missing"):
        thd(tmp_path)


def test_thd_with_a_garbled_table_fails(tmp_path):
    write(tmp_path / "thd_g1.dat", THD_TIME, sine(-90))
    (tmp_path / "thd_g8.dat").write_text("0 0.1\n1e-6 nonsense\n")
    with pytest.raises(MeasureError, match="unparsed"):
        thd(tmp_path)


def test_thd_with_a_short_record_fails(tmp_path):
    short = THD_TIME[THD_TIME < 15e-6]
    write(tmp_path / "thd_g1.dat", short, np.sin(2 * np.pi * 100e3 * short))
    write(tmp_path / "thd_g8.dat", THD_TIME, sine(-90))
    with pytest.raises(MeasureError, match="shorter"):
        thd(tmp_path)


# ----------------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------------

SLEW_TIME = np.arange(0, 1.7e-6 + 1e-12, 0.2e-9)
LOW, HIGH = -1.6, 1.5


def ramps(rise, fall):
    """Differential output of the step: down to LOW at 50 ns, up to HIGH at
    600 ns and down again at 1150 ns, each edge a ramp at the given rate."""
    out = np.zeros_like(SLEW_TIME)
    for start, level, target, rate in ((50e-9, 0.0, LOW, fall), (600e-9, LOW, HIGH, rise),
                                       (1150e-9, HIGH, LOW, fall)):
        after = SLEW_TIME >= start
        sign = np.sign(target - level)
        ramp = level + sign * rate * (SLEW_TIME[after] - start)
        out[after] = np.clip(ramp, min(level, target), max(level, target))
    return out


def write_step(folder, rise, fall):
    out = ramps(rise, fall)
    write(folder / "step.dat", SLEW_TIME, out, 0.9 + out / 2, 0.9 - out / 2)


@pytest.mark.parametrize("rise, fall", [(30e6, 20e6), (20e6, 30e6)])
def test_slew_takes_the_slower_edge_in_either_order(tmp_path, rise, fall):
    write_step(tmp_path, rise, fall)
    figures = read_figures(slew(tmp_path))
    assert figures["slew_rise_v_per_us"] == pytest.approx(rise / 1e6, rel=1e-3)
    assert figures["slew_fall_v_per_us"] == pytest.approx(fall / 1e6, rel=1e-3)
    assert figures["slew_v_per_us"] == pytest.approx(20, rel=1e-3)
    # each limit is the worse of the two outputs': outp at +0.75 V and outn
    # at +0.8 V from mid-supply at the top, outn at -0.75 V and outp at -0.8 V
    # at the bottom
    assert figures["swing_high_v"] == pytest.approx(0.9 + HIGH / 2)
    assert figures["swing_low_v"] == pytest.approx(0.9 - HIGH / 2)


def test_slew_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        slew(tmp_path)


def test_slew_with_a_garbled_table_fails(tmp_path):
    (tmp_path / "step.dat").write_text("0 0.1 0 0.9 0 0.9\n1e-9 nonsense 1e-9 0.9 1e-9 0.9\n")
    with pytest.raises(MeasureError):
        slew(tmp_path)


def test_slew_deck_holds_the_model_bench_step():
    deck = (Path(__file__).parent.parent / "benches" / "slew.sp").read_text().splitlines()
    sources = {line.split()[0]: line.split(None, 3)[3] for line in deck if line.startswith(("vtp ", "vtn "))}
    assert sources == {"vtp": step_wave(1), "vtn": step_wave(-1)}
