# ----------------------------------------------------------------------------
# tests/test_fit.py     model fits on responses with known parameters
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.fit import (NAMES, dc_gains, fit_noise, fit_output_limit, fit_stages, poles_and_zeros,
                       slew_rate, stage_voltages)
from quoin.model import ramp_wave, read_blocks, read_transfer

TRUE = {"gm1": 0.53e-3, "r1": 2.6e6, "c1": 0.6e-12, "tfold": 1.2e-9,
        "gm2": 3.0e-3, "r2": 12e3, "c2": 1.1e-12,
        "cc": 2.0e-12, "rz": 1.0e3, "cnm": 0.14e-12}
FREQUENCY = np.logspace(1, 8, 281)


def load(s):
    return 1 / 10e3 + s * 2e-12


def runs(parameters):
    found = []
    for vi, im in ((1.0, 0.0), (0.0, 0.5)):
        v1, vo, il = stage_voltages(FREQUENCY, parameters, load, vi, im)
        found.append({"vi": vi, "im": im, "v1": v1, "vo": vo, "il": il})
    return found


def start():
    # every first guess 40% off, alternately high and low
    return {name: TRUE[name] * (1.4 if index % 2 else 0.6) for index, name in enumerate(NAMES)}


def test_fit_recovers_known_parameters():
    fitted = fit_stages(FREQUENCY, runs(TRUE), start())
    for name in NAMES:
        assert fitted[name] == pytest.approx(TRUE[name], rel=0.03), name


def test_fit_follows_a_changed_circuit():
    changed = dict(TRUE, gm1=TRUE["gm1"] / 2, rz=TRUE["rz"] * 2)
    fitted = fit_stages(FREQUENCY, runs(changed), start())
    assert fitted["gm1"] == pytest.approx(changed["gm1"], rel=0.03)
    assert fitted["rz"] == pytest.approx(changed["rz"], rel=0.03)


def test_fit_needs_a_mid_current():
    with pytest.raises(MeasureError):
        fit_stages(FREQUENCY, runs(TRUE)[:1], start())


def test_fit_rejects_broken_data():
    broken = runs(TRUE)
    broken[0]["vo"] = broken[0]["vo"].copy()
    broken[0]["vo"][5] = np.nan
    with pytest.raises(MeasureError):
        fit_stages(FREQUENCY, broken, start())
    with pytest.raises(MeasureError):
        fit_stages(FREQUENCY[::-1], runs(TRUE), start())


def test_poles_and_zero_of_a_plain_miller_amplifier():
    # a small nulling resistor and no negative Miller: the textbook two poles
    # and the right-half-plane zero gm2 / (cc (1 - gm2 rz))
    plain = dict(TRUE, rz=10.0, cnm=0.0, tfold=0.0)
    load_conductance, load_capacitance = 1e-4, 2e-12
    poles, zeros = poles_and_zeros(plain, load_conductance, load_capacitance)
    first, second = dc_gains(plain, load_conductance)
    output = 1 / (1 / plain["r2"] + load_conductance)
    # open-circuit time constants, with the Miller multiplication of cc
    constant = (plain["r1"] * (plain["c1"] + plain["cc"] * (1 + second))
                + output * (plain["c2"] + load_capacitance + plain["cc"]))
    assert poles[0] == pytest.approx(1 / (2 * np.pi * constant), rel=0.01)
    # the two poles add up to b1 / b2 of the denominator 1 + b1 s + b2 s^2
    load_total = plain["c2"] + load_capacitance
    b1 = constant
    b2 = plain["r1"] * output * (plain["c1"] * load_total + plain["cc"] * (plain["c1"] + load_total))
    assert poles[1] == pytest.approx(b1 / b2 / (2 * np.pi) - poles[0], rel=0.02)
    zero = plain["gm2"] / (2 * np.pi * plain["cc"] * (1 - plain["gm2"] * plain["rz"]))
    assert zeros[0] == pytest.approx(-zero, rel=0.01)
    assert first == pytest.approx(plain["gm1"] * plain["r1"])
    assert second == pytest.approx(plain["gm2"] * output)


def test_nulling_resistor_moves_the_zero_left():
    _, zeros = poles_and_zeros(TRUE, 1e-4, 2e-12)
    assert zeros[0] > 0


def test_poles_match_the_response():
    poles, _ = poles_and_zeros(dict(TRUE, tfold=0.0), 1e-4, 2e-12)
    _, vo, _ = stage_voltages(FREQUENCY, dict(TRUE, tfold=0.0), load)
    gain = np.abs(2 * vo)
    at_pole = np.interp(poles[0].real, FREQUENCY, gain)
    assert at_pole == pytest.approx(gain[0] / np.sqrt(2), rel=0.03)


def test_slew_rate_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.clip(-1.5 + 30e6 * (time - 0.1e-6), -1.5, 1.5)
    assert slew_rate(time, signal, -1.5, 1.5) == pytest.approx(30e6, rel=1e-3)
    assert slew_rate(time, -signal, 1.5, -1.5) == pytest.approx(30e6, rel=1e-3)
    with pytest.raises(MeasureError):
        slew_rate(time, np.zeros_like(time), -1.5, 1.5)


def test_output_limit_fit():
    gm2, conductance, limit = 3e-3, 1.8e-4, 0.35e-3
    v1 = np.linspace(-0.08, 0.08, 161)
    vo = -limit / conductance * np.tanh(gm2 * (v1 - 2e-3) / limit)
    assert fit_output_limit(v1, vo, gm2, 0.7) == pytest.approx(limit, rel=0.01)
    assert fit_output_limit(v1, vo, gm2, 0.7) != pytest.approx(2 * limit, rel=0.1)
    with pytest.raises(MeasureError):
        fit_output_limit(v1, -vo, gm2, 0.7)
    with pytest.raises(MeasureError):
        fit_output_limit(v1[:20], vo[:20], gm2, 0.7)


def test_noise_fit():
    frequency = np.logspace(0, 8, 161)
    density = 16e-9 * np.sqrt(1 + (70e3 / frequency) ** 0.85)
    white, corner, exponent = fit_noise(frequency, density)
    assert white == pytest.approx(16e-9, rel=0.01)
    assert corner == pytest.approx(70e3, rel=0.03)
    assert exponent == pytest.approx(0.85, rel=0.02)


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def good_rows(vectors):
    rows = []
    for frequency in (1.0, 10.0, 100.0):
        row = []
        for index in range(vectors):
            row += [frequency, 1.0 + index, 0.5]
        rows.append(row)
    return rows


def test_block_tables_read(tmp_path):
    write_table(tmp_path / "drive_input.dat", good_rows(5))
    write_table(tmp_path / "drive_mid.dat", good_rows(4))
    write_table(tmp_path / "step.dat", [[t, 0.1, t, 1.0, t, 0.9] for t in (0.0, 1e-9, 2e-9)])
    frequency, input_run, mid_run, time, step = read_blocks(tmp_path)
    assert frequency.tolist() == [1.0, 10.0, 100.0]
    assert input_run["iin"][0] == 5.0 + 0.5j


def test_transfer_table_read(tmp_path):
    write_table(tmp_path / "transfer.dat", [[t, -v / 16, t, v] for t, v in ((0.0, 0.1), (1e-9, 0.3))])
    transfer = read_transfer(tmp_path)
    assert transfer["mid"].tolist() == pytest.approx([-0.1 / 16, -0.3 / 16])
    assert transfer["out"].tolist() == pytest.approx([0.1, 0.3])
    with pytest.raises(MeasureError):
        read_transfer(tmp_path / "missing")


def test_ramp_wave_holds_then_ramps():
    wave = ramp_wave(-0.4, 0.8)
    assert wave == "pwl(0 -0.4 5e-07 -0.4 1.05e-05 0.8)"


def test_missing_block_table_fails(tmp_path):
    write_table(tmp_path / "drive_input.dat", good_rows(5))
    with pytest.raises(MeasureError):
        read_blocks(tmp_path)


def test_garbled_block_table_fails(tmp_path):
    write_table(tmp_path / "drive_input.dat", good_rows(5))
    write_table(tmp_path / "drive_mid.dat", good_rows(4))
    with open(tmp_path / "drive_mid.dat", "a") as table:
        table.write("1.0e3 nan 0.5 garbled\n")
    with pytest.raises(MeasureError):
        read_blocks(tmp_path)
    write_table(tmp_path / "drive_mid.dat", good_rows(3))
    with pytest.raises(MeasureError):
        read_blocks(tmp_path)
