# ----------------------------------------------------------------------------
# tests/test_recovery.py     overdrive recovery on records with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.post import main
from quoin.recovery import measure

TIME = np.linspace(0, 2.5e-6, 5001)
END = 1.2e-6
TAU = 40e-9


def pulse(rest, peak):
    # EMF at rest, at peak from 0.2 us to END with 2 ns edges
    return rest + (peak - rest) * np.interp(TIME, [0, 0.2e-6, 0.202e-6, END, END + 2e-9, 1], [0, 0, 1, 1, 0, 0])


def record(sign, tau=TAU, bump=0.012):
    # output clipped at 1.7 V until the middle of the return edge, then
    # exponential to 0.4 V
    middle = END + 1e-9
    output = np.where(TIME < 0.21e-6, 0.4, 1.7)
    after = TIME >= middle
    output[after] = 0.4 + 1.3 * np.exp(-(TIME[after] - middle) / tau)
    common = 0.9 + bump * np.exp(-((TIME - 1.3e-6) / 50e-9) ** 2)
    source = pulse(0.05, 0.6)
    pins = 0.1 + source / 2
    return sign * output, common, sign * source, pins, 0.2 - pins


def write(folder, polarity, vectors):
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(folder / f"rec_{polarity}.dat", np.column_stack(columns), fmt="%.12e")


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_recovery_of_an_exponential_return(tmp_path):
    write(tmp_path, "pos", record(1))
    write(tmp_path, "neg", record(-1, tau=30e-9, bump=0.02))
    found = figures(measure(tmp_path))
    # 0.1% of the 1.3 V step back is tau ln 1000, 1% is tau ln 100
    assert found["recovery_pos_ns"] == pytest.approx(40 * np.log(1000), rel=0.02)
    assert found["recovery_1pct_pos_ns"] == pytest.approx(40 * np.log(100), rel=0.02)
    assert found["recovery_neg_ns"] == pytest.approx(30 * np.log(1000), rel=0.02)
    assert found["recovery_ns"] == pytest.approx(found["recovery_pos_ns"])
    assert found["clip_pos_v"] == pytest.approx(1.7, abs=0.01)
    assert found["clip_neg_v"] == pytest.approx(-1.7, abs=0.01)
    assert found["vocm_excursion_pos_mv"] == pytest.approx(12, rel=0.01)
    assert found["vocm_excursion_mv"] == pytest.approx(20, rel=0.01)


def test_worst_is_taken_in_either_order(tmp_path):
    write(tmp_path, "pos", record(1, tau=30e-9))
    write(tmp_path, "neg", record(-1, tau=40e-9))
    found = figures(measure(tmp_path))
    assert found["recovery_ns"] == pytest.approx(found["recovery_neg_ns"])
    assert found["recovery_ns"] > found["recovery_pos_ns"]


def test_output_that_never_clipped_fails(tmp_path):
    output, common, source, pinp, pinn = record(1)
    write(tmp_path, "pos", (np.full_like(TIME, 0.4), common, source, pinp, pinn))
    write(tmp_path, "neg", record(-1))
    with pytest.raises(MeasureError, match="not overdriven"):
        measure(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    write(tmp_path, "pos", record(1))
    assert main(["post", "recovery", str(tmp_path)]) == 1
    (tmp_path / "rec_neg.dat").write_text("0 1 0 1\n1e-9 x 1e-9 1\n")
    assert main(["post", "recovery", str(tmp_path)]) == 1
