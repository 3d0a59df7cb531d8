# ----------------------------------------------------------------------------
# tests/test_gainchange.py     gain-change settling on records with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.gainchange import CHANGES, change_name, code_edge, measure
from quoin.post import main

TIME = np.linspace(0, 3e-6, 6001)
EDGE = 200e-9
RISE = 1e-9
HIGH = 1.8
EMF = 0.15
TAU = 60e-9
CODES = {1: 0, 2: 1, 4: 2, 8: 3}


def pin(before, after):
    return HIGH * np.interp(TIME, [0, EDGE, EDGE + RISE, 1], [before, before, after, after])


def record(old, new, tau=TAU):
    # output at the old gain until the middle of the code edge, then
    # exponential to the new gain
    middle = EDGE + RISE / 2
    start, end = EMF * old, EMF * new
    output = np.where(TIME < middle, start, end + (start - end) * np.exp(-(TIME - middle) / tau))
    bits = [(CODES[old] >> bit & 1, CODES[new] >> bit & 1) for bit in (0, 1)]
    return output, pin(*bits[0]), pin(*bits[1])


def write(folder, old, new, vectors):
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(folder / f"gc_{change_name(old, new)}.dat", np.column_stack(columns), fmt="%.12e")


def write_all(folder, taus=None):
    taus = taus or {}
    for old, new in CHANGES:
        write(folder, old, new, record(old, new, taus.get((old, new), TAU)))


def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def expected_ns(old, new, tau=TAU):
    # from the 50% point, tau ln(step / 0.5 mV)
    return tau * np.log(EMF * abs(new - old) / 0.5e-3) * 1e9


def test_every_change_is_timed_from_its_code_edge(tmp_path):
    write_all(tmp_path, {(1, 8): 2 * TAU})
    found = figures(measure(tmp_path))
    assert found["gc_1to2_ns"][0] == pytest.approx(expected_ns(1, 2), rel=0.01)
    assert found["gc_8to1_ns"][0] == pytest.approx(expected_ns(8, 1), rel=0.01)
    assert found["gc_1to8_ns"][0] == pytest.approx(expected_ns(1, 8, 2 * TAU), rel=0.01)
    assert len(found["gc_ns"]) == 12
    assert found["gc_worst_ns"][0] == pytest.approx(expected_ns(1, 8, 2 * TAU), rel=0.01)


def test_worst_is_taken_in_either_order(tmp_path):
    write_all(tmp_path, {(1, 2): 1.5 * TAU, (8, 4): 1.2 * TAU})
    found = figures(measure(tmp_path))
    assert found["gc_worst_ns"][0] == pytest.approx(found["gc_1to2_ns"][0])
    write_all(tmp_path, {(1, 2): 1.2 * TAU, (8, 4): 1.5 * TAU})
    found = figures(measure(tmp_path))
    assert found["gc_worst_ns"][0] == pytest.approx(found["gc_8to4_ns"][0])
    assert found["gc_worst_ns"][0] > found["gc_1to2_ns"][0]


def test_late_overshoot_is_timed_at_its_last_exit(tmp_path):
    write_all(tmp_path)
    output, pin0, pin1 = record(2, 4)
    bump = 3e-3 * np.exp(-((TIME - 1e-6) / 50e-9) ** 2)
    write(tmp_path, 2, 4, (output + bump, pin0, pin1))
    found = figures(measure(tmp_path))
    # the bump leaves the 0.5 mV band at 1 us + 50 ns sqrt(ln 6)
    expected = (1e-6 + 50e-9 * np.sqrt(np.log(6)) - EDGE - RISE / 2) * 1e9
    assert found["gc_2to4_ns"][0] == pytest.approx(expected, rel=0.005)


def test_code_edge_is_the_middle_of_the_pin_edge():
    _, pin0, pin1 = record(1, 8)
    assert code_edge(TIME, [pin0, pin1], 1, 8) == pytest.approx(EDGE + RISE / 2, abs=1e-12)


def test_edge_in_the_wrong_direction_fails():
    # pins of 2 to 1 (gain0 falling) read as the change 1 to 2
    _, pin0, pin1 = record(2, 1)
    with pytest.raises(MeasureError, match="other way"):
        code_edge(TIME, [pin0, pin1], 1, 2)
    # pins of 1 to 2 read as 1 to 4: gain0 moves where gain1 should
    _, pin0, pin1 = record(1, 2)
    with pytest.raises(MeasureError):
        code_edge(TIME, [pin0, pin1], 1, 4)


def test_output_that_moved_before_the_edge_fails(tmp_path):
    write_all(tmp_path)
    output, pin0, pin1 = record(4, 1)
    late = pin(0, 0), HIGH * np.interp(TIME, [0, EDGE + 150e-9, EDGE + 151e-9, 1], [1, 1, 0, 0])
    write(tmp_path, 4, 1, (output, *late))
    with pytest.raises(MeasureError, match="moved before the start"):
        measure(tmp_path)


def test_output_at_the_wrong_gain_fails(tmp_path):
    write_all(tmp_path)
    output, pin0, pin1 = record(1, 4)
    write(tmp_path, 1, 8, (output, *record(1, 8)[1:]))
    with pytest.raises(MeasureError, match="new gain"):
        measure(tmp_path)


def test_tail_that_still_moves_fails(tmp_path):
    write_all(tmp_path)
    output, pin0, pin1 = record(8, 2, tau=600e-9)
    write(tmp_path, 8, 2, (output, pin0, pin1))
    with pytest.raises(MeasureError, match="not settled"):
        measure(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    write_all(tmp_path)
    (tmp_path / "gc_4to8.dat").unlink()
    assert main(["post", "gainchange", str(tmp_path)]) == 1
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path)
    write_all(tmp_path)
    (tmp_path / "gc_2to1.dat").write_text("0 0.3 0 0\n1e-9 x 1e-9 0\n")
    assert main(["post", "gainchange", str(tmp_path)]) == 1
