# ----------------------------------------------------------------------------
# tests/cases/make_stability_two_pole.py     writes a Tian probe table
# ----------------------------------------------------------------------------

"""Writes stability_two_pole/dm_g1_v.dat and dm_g1_i.dat as ngspice's wrdata
would, for a
loop of 1000 with poles at 10 kHz and 20 MHz behind 2 kOhm into 5 kOhm.
The loaded loop gain is 1000 x 5 / 7, and its margin is near 65.6 degrees."""

from pathlib import Path

import numpy as np

frequency = np.logspace(0, 10, 401)
amplifier = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 2e7)) * 7 / 5
output_impedance, input_impedance = 2e3, 5e3
denominator = (1 + amplifier) * input_impedance + output_impedance
forward_voltage = input_impedance / denominator
forward_current = output_impedance / denominator
folder = Path(__file__).parent / "stability_two_pole"
for run, vector in (("v", forward_voltage), ("i", forward_current)):
    rows = np.column_stack([frequency, vector.real, vector.imag])
    np.savetxt(folder / f"dm_g1_{run}.dat", rows, fmt="%.12e")
