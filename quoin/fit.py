# ----------------------------------------------------------------------------
# quoin/fit.py     model parameters from the block benches
# ----------------------------------------------------------------------------

"""Fits of the two-stage model in model/pga_amp.va.

The model's half circuit has v1 the half-differential mid voltage, vo the
half-differential output, vi the differential input, im the
half-differential current injected into the mid nodes and il the
half-differential current that the core delivers into the outputs' load:

    stage 1   gm1 vi / 2 / (1 + s tfold) + (g1 + s c1) v1 + Yc (v1 - vo) + s cnm (v1 + vo) = im
    stage 2   gm2 v1 + (g2 + s c2) vo + Yc (vo - v1) + s cnm (vo + v1) + il = 0

with Yc = s cc / (1 + s rz cc) and tfold the time constant of the fold
nodes. The fit matches v1 and vo of the model, driven by the measured vi
and im into the measured load, to the measured ones in log magnitude and
phase.

One run driven at the input cannot set the admittance level of stage 1:
gm1, g1, c1, cc, 1/rz and cnm scaled together fit it as well. A second
run with a known current into the mid nodes fixes that level.
"""

import numpy as np
from scipy.optimize import least_squares

from quoin.data import MeasureError

NAMES = ("gm1", "r1", "c1", "tfold", "gm2", "r2", "c2", "cc", "rz", "cnm")


def miller_admittance(s, cc, rz):
    return s * cc / (1 + s * rz * cc)


def stage_voltages(frequency, parameters, load, vi=1.0, im=0.0):
    """v1, vo and il of the model for a differential input vi and a mid current im.

    load is the admittance that one output sees, as an array over
    frequency or a function of s.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    p = parameters
    yc = miller_admittance(s, p["cc"], p["rz"])
    ycnm = s * p["cnm"]
    yl = load(s) if callable(load) else np.asarray(load)
    a11 = 1 / p["r1"] + s * p["c1"] + yc + ycnm
    a12 = ycnm - yc
    a21 = p["gm2"] - yc + ycnm
    a22 = 1 / p["r2"] + s * p["c2"] + yc + ycnm + yl
    b1 = im - p["gm1"] * vi / 2 / (1 + s * p["tfold"])
    det = a11 * a22 - a12 * a21
    v1 = b1 * a22 / det
    vo = -a21 * b1 / det
    return v1, vo, yl * vo


def _check(frequency, runs):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 10:
        raise MeasureError("fit: at least 10 frequencies are needed")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("fit: frequency must rise and be positive")
    if not runs:
        raise MeasureError("fit: no runs")
    checked = []
    for run in runs:
        vectors = {}
        for name in ("vi", "im", "v1", "vo", "il"):
            if name not in run:
                raise MeasureError(f"fit: run lacks {name}")
            vector = np.broadcast_to(np.asarray(run[name], dtype=complex), frequency.shape)
            if not np.all(np.isfinite(vector)):
                raise MeasureError(f"fit: {name} is not finite")
            vectors[name] = vector
        if np.any(vectors["v1"] == 0) or np.any(vectors["vo"] == 0):
            raise MeasureError("fit: a run reads zero at a node")
        checked.append(vectors)
    return frequency, checked


def fit_stages(frequency, runs, start):
    """Fit gm1, r1, c1, tfold, gm2, r2, c2, cc, rz and cnm to block-bench runs.

    runs is a list of dicts of vi, im, v1, vo and il, at least one of them
    with a mid current. start holds a first guess of every parameter.
    Raises MeasureError when the data are malformed or the fit does not
    converge.
    """
    frequency, runs = _check(frequency, runs)
    if not any(np.any(run["im"] != 0) for run in runs):
        raise MeasureError("fit: no run injects a mid current, so the level of stage 1 is not set")
    load = runs[0]["il"] / runs[0]["vo"]

    def residual(x):
        parameters = dict(zip(NAMES, np.exp(x)))
        parts = []
        for run in runs:
            v1, vo, _ = stage_voltages(frequency, parameters, load, run["vi"], run["im"])
            parts += [np.log(v1 / run["v1"]), np.log(vo / run["vo"])]
        error = np.concatenate(parts)
        # phase wrapped into +-pi, so that a start one turn off still descends
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    x0 = np.log([start[name] for name in NAMES])
    found = least_squares(residual, x0, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not found.success:
        raise MeasureError(f"fit: no convergence ({found.message})")
    parameters = dict(zip(NAMES, np.exp(found.x)))
    parameters["rms_residual"] = float(np.sqrt(np.mean(found.fun ** 2)))
    return parameters


# ----------------------------------------------------------------------------
# Poles and zero
# ----------------------------------------------------------------------------

def poles_and_zeros(parameters, load_conductance, load_capacitance):
    """Poles and zeros, in Hz, of the differential gain with an RC load.

    A pole or zero at s = -2 pi f is returned as f, so that a left-half-plane
    root is positive. The Miller branch's own root, 1 / (rz cc), cancels and
    is taken out, and the fold nodes' pole 1 / tfold is left to the caller.
    Both lists are sorted by magnitude.
    """
    p = parameters
    poly = np.polynomial.Polynomial
    # s in units of 1 Mrad/s keeps the coefficients within a few decades
    unit = 1e6
    a = poly([1, unit * p["rz"] * p["cc"]])
    s = poly([0, unit])
    a11 = a * (1 / p["r1"] + s * (p["c1"] + p["cnm"])) + s * p["cc"]
    a12 = a * s * p["cnm"] - s * p["cc"]
    a21 = a * (p["gm2"] + s * p["cnm"]) - s * p["cc"]
    a22 = a * (1 / p["r2"] + load_conductance
               + s * (p["c2"] + load_capacitance + p["cnm"])) + s * p["cc"]
    denominator = (a11 * a22 - a12 * a21) // a
    poles = -unit * denominator.roots() / (2 * np.pi)
    zeros = -unit * a21.roots() / (2 * np.pi)
    order = lambda roots: sorted(roots, key=abs)
    return order(poles), order(zeros)


def dc_gains(parameters, load_conductance):
    """Stage gains at DC, the second with the load on the output."""
    p = parameters
    first = p["gm1"] * p["r1"]
    second = p["gm2"] / (1 / p["r2"] + load_conductance)
    return first, second


# ----------------------------------------------------------------------------
# Output stage at large signal
# ----------------------------------------------------------------------------

def fit_output_limit(v1, vo, gm2, span):
    """Current limit io2 of the output stage from its DC transfer.

    The model's stage 2 gives vo = -io2 tanh(gm2 v1 / io2) / g per side. v1
    and vo are half-differential, and the points with |vo| up to span are
    used. The gain g / gm2 at the origin and the offset of v1 are fitted
    alongside, so that only the curvature sets io2.
    """
    v1 = np.asarray(v1, dtype=float)
    vo = np.asarray(vo, dtype=float)
    if v1.shape != vo.shape or v1.size < 10:
        raise MeasureError("output limit: v1 and vo must be equal vectors of 10 or more points")
    used = np.abs(vo) <= span
    if np.count_nonzero(used) < 10 or np.ptp(vo[used]) < span:
        raise MeasureError("output limit: the sweep does not cover the span")
    v1, vo = v1[used], vo[used]
    slope = np.polyfit(v1, vo, 1)[0]
    if slope >= 0:
        raise MeasureError("output limit: the output stage does not invert")

    def residual(x):
        gain, limit, offset = -np.exp(x[0]), np.exp(x[1]), x[2]
        return (vo - gain * limit / gm2 * np.tanh(gm2 * (v1 - offset) / limit)) / span

    start = [np.log(-slope), np.log(gm2 * np.max(np.abs(v1))), 0.0]
    found = least_squares(residual, start)
    if not found.success:
        raise MeasureError(f"output limit: no convergence ({found.message})")
    return float(np.exp(found.x[1]))


# ----------------------------------------------------------------------------
# Slew and noise
# ----------------------------------------------------------------------------

def slew_rate(time, signal, start, end):
    """Mean slope between 20% and 80% of a step from level start to end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise MeasureError("slew: time and signal must be equal vectors")
    step = end - start
    if abs(step) <= 0:
        raise MeasureError("slew: the step has no height")
    progress = (signal - start) / step
    crossed = []
    for level in (0.2, 0.8):
        above = np.nonzero(progress >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"slew: the step never crosses {level:.0%}")
        index = above[0]
        share = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossed.append(time[index - 1] + share * (time[index] - time[index - 1]))
    if crossed[1] <= crossed[0]:
        raise MeasureError("slew: 80% reached before 20%")
    return abs(0.6 * step / (crossed[1] - crossed[0]))


def fit_noise(frequency, density, low=10.0, high=10e6):
    """White density, flicker corner and flicker exponent of a noise density.

    The model is density^2 = white^2 (1 + (corner / f)^exponent), fitted in
    log magnitude over low..high. density is in V/sqrt(Hz). Returns white in
    V/sqrt(Hz), the corner in Hz and the exponent.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape:
        raise MeasureError("noise: frequency and density differ in length")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise MeasureError("noise: fewer than 5 points in the band")
    if np.any(density[band] <= 0) or not np.all(np.isfinite(density[band])):
        raise MeasureError("noise: density must be positive and finite")
    f = frequency[band]
    power = density[band] ** 2

    def residual(x):
        white, corner, exponent = np.exp(x[0]), np.exp(x[1]), x[2]
        return np.log(white * (1 + (corner / f) ** exponent)) - np.log(power)

    start = [np.log(np.min(power)), np.log(np.sqrt(low * high)), 1.0]
    found = least_squares(residual, start, bounds=([-np.inf, np.log(low / 100), 0.3],
                                                   [np.inf, np.log(high * 100), 2.0]))
    if not found.success:
        raise MeasureError(f"noise: no convergence ({found.message})")
    return float(np.sqrt(np.exp(found.x[0]))), float(np.exp(found.x[1])), float(found.x[2])
