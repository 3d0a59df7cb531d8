# ----------------------------------------------------------------------------
# tests/test_spectrum.py     THD of sine records with known harmonics
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError
from quoin.spectrum import harmonics, thd_db

FREQUENCY = 1e6


def record(parts, periods=8, points_per_period=400, offset=0.3, phase=0.4):
    time = np.linspace(0, periods / FREQUENCY, periods * points_per_period + 1)
    signal = offset + sum(amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + order * phase)
                          for order, amplitude in parts.items())
    return time, signal


def test_known_harmonics():
    time, signal = record({1: 1.0, 2: 1e-2, 3: 1e-3})
    expected = 10 * np.log10(1e-4 + 1e-6)
    assert thd_db(time, signal, FREQUENCY, periods=4) == pytest.approx(expected, abs=0.05)


def test_amplitudes_and_fundamental():
    time, signal = record({1: 0.8, 5: 8e-4})
    amplitudes = harmonics(time, signal, FREQUENCY, periods=4)
    assert amplitudes[0] == pytest.approx(0.8, rel=1e-3)
    assert amplitudes[4] == pytest.approx(8e-4, rel=1e-2)
    assert thd_db(time, signal, FREQUENCY, periods=4) == pytest.approx(-60.0, abs=0.1)


def test_uneven_time_steps():
    time, signal = record({1: 1.0, 3: 3e-3})
    keep = np.sort(np.random.default_rng(1).choice(time.size, time.size // 2, replace=False))
    keep = np.union1d(keep, [0, time.size - 1])
    assert thd_db(time[keep], signal[keep], FREQUENCY, periods=4) == pytest.approx(
        20 * np.log10(3e-3), abs=0.3)


def test_short_record_fails():
    time, signal = record({1: 1.0, 2: 1e-2}, periods=2)
    with pytest.raises(MeasureError):
        thd_db(time, signal, FREQUENCY, periods=4)


def test_broken_record_fails():
    time, signal = record({1: 1.0, 2: 1e-2})
    signal[10] = np.nan
    with pytest.raises(MeasureError):
        thd_db(time, signal, FREQUENCY, periods=4)
    with pytest.raises(MeasureError):
        thd_db(time[::-1], signal, FREQUENCY, periods=4)
