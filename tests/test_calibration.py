# ----------------------------------------------------------------------------
# tests/test_calibration.py     the model's large-signal corrections
# ----------------------------------------------------------------------------

import pytest

from quoin.model import CALIBRATION_PASSES, calibrated, stalled

TARGET = {"slew_rise": 30e6, "slew_fall": 28e6, "swing_high": 1.75, "swing_low": 0.021}


def step(slew, high, low):
    return {"slew_rise": slew * 1.05, "slew_fall": slew, "swing_high": high, "swing_low": low}


class Model:
    """A model whose slew follows itail and whose limits follow the clamps,
    the lower one no further down than floor; it counts its runs."""

    def __init__(self, floor):
        self.floor = floor
        self.runs = []

    def __call__(self, parameters):
        figures = step(parameters["itail"] * 0.5e12, 1.8 - parameters["vhead"],
                       max(parameters["vfoot"], self.floor))
        self.runs.append(dict(parameters))
        return "frequency", "out", figures


START = {"itail": 50e-6, "vhead": 0.08, "vfoot": 0.021}
MEASURED = {"slews": TARGET}


def test_same_step_is_stalled():
    assert stalled(step(28e6, 1.75, 0.04), step(28e6, 1.75, 0.04))


@pytest.mark.parametrize("first, second", [
    (step(28e6, 1.75, 0.04), step(28.1e6, 1.75, 0.04)),
    (step(28e6, 1.75, 0.04), step(28e6, 1.752, 0.04)),
    (step(28e6, 1.75, 0.04), step(28e6, 1.75, 0.042)),
])
def test_a_step_that_moved_is_not_stalled(first, second):
    assert not stalled(first, second)
    assert not stalled(second, first)


def test_stuck_lower_limit_stops_after_the_pass_that_changed_nothing():
    model = Model(floor=0.04)
    parameters, result = calibrated(dict(START), MEASURED, model)
    assert len(model.runs) == 3
    assert model.runs[-1] == parameters
    assert result[2]["slew_fall"] == pytest.approx(28e6)
    assert result[2]["swing_high"] == pytest.approx(1.75)
    assert result[2]["swing_low"] == pytest.approx(0.04)


def test_a_model_that_follows_settles_without_a_repeated_run():
    model = Model(floor=-1.0)
    parameters, result = calibrated(dict(START), MEASURED, model)
    assert len(model.runs) == 2
    assert model.runs[-1] == parameters
    assert result[2]["swing_low"] == pytest.approx(0.021)


def test_corrections_end_after_the_last_pass():
    class Drifting(Model):
        def __call__(self, parameters):
            frequency, out, figures = super().__call__(parameters)
            figures["swing_low"] = 0.04 + 0.01 * len(self.runs)
            return frequency, out, figures

    model = Drifting(floor=0.04)
    parameters, _ = calibrated(dict(START), MEASURED, model)
    assert len(model.runs) == CALIBRATION_PASSES + 1
    assert model.runs[-1] == parameters
