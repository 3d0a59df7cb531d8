# ----------------------------------------------------------------------------
# quoin/model.py     model bench: block fits and the model's loop
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.model

A command bench. It simulates the drawn core at the corner that signoff
sets, fits model/pga_amp.va to it, runs the fitted model in the openloop
topology and prints `name = value` figures. Everything is recomputed in
$SIGNOFF_DIR. fit.json there holds the fitted parameters for the sweeps.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from quoin import decks
from quoin.data import MeasureError, figure, read_table
from quoin.fit import (NAMES, dc_gains, fit_noise, fit_output_limit, fit_stages,
                       poles_and_zeros, slew_rate)
from quoin.loop import unity_gain_frequency

# first guesses, the Miller branch from the compensation netlist
START = {"gm1": 0.5e-3, "r1": 3e6, "c1": 0.3e-12, "tfold": 1e-9,
         "gm2": 2.5e-3, "r2": 15e3, "c2": 0.3e-12,
         "cc": 2.1e-12, "rz": 0.8e3, "cnm": 0.21e-12}

# fit band, to 2.5 times the unity-gain frequency; above it the fold
# nodes and the wiring add poles that the model leaves out
FIT_LOW = 10.0
FIT_HIGH = 100e6

# ideal resistors of the bench stay quiet in .noise
QUIET = "noisy=0"

# source common mode, the summing nodes at their highest
CM = 0.2

# The output stage's transfer, from a slow differential ramp of the source
# through the closed loop at gain 1, kept off the rails. A DC sweep needs
# gmin stepping at every point and, with the bias starved, jumps between
# solutions; the ramp follows the circuit's own path in a tenth of the time.
# 2.4 V differential in 10 us keeps the load and Miller currents near 1% of
# the output stage's (a 20 us ramp gives io2 within 0.1% at ss_cold). The
# tanh is fitted up to 1 V differential, where the THD comparison is made;
# the transistors compress faster than a tanh nearer the rails.
TRANSFER_SPAN = 1.2
TRANSFER_HOLD = 0.5e-6
TRANSFER_RAMP = 10e-6
OUTPUT_SPAN = 1.0

# passes of the large-signal correction, and the change between two passes
# of the model's step under which a further pass is not run
CALIBRATION_PASSES = 4
STALL_SLEW = 1e-3
STALL_LIMIT = 1e-3

# differential input steps: out to the low rail, up to the high rail, down again
STEP = 0.25
EDGES = (50e-9, 600e-9, 1150e-9)
STOP = 1.7e-6


def step_wave(sign):
    level = [0.0, -STEP, STEP, -STEP]
    points = [(0.0, 0.0)]
    for index, edge in enumerate(EDGES):
        points += [(edge, sign * level[index]), (edge + 1e-9, sign * level[index + 1])]
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def openloop_deck(header, netlist, amplifier, analyses, model, acp=0.5, acn=-0.5, quiet="",
                  options=decks.KLU):
    srcn = decks.SOURCE_FIXED.format(cm=CM)
    return decks.OPENLOOP.format(
        title="quoin-pga model bench", header=header, netlist=netlist, options=options,
        cm=CM, srcn=srcn, code0=0, code1=0, amplifier=amplifier, acp=acp, acn=acn,
        wavep=step_wave(1), waven=step_wave(-1), quiet=quiet,
        preamble=decks.preamble(model), analyses=analyses)


# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

AC_VECTORS = """\
let vin = v(corep) - v(coren)
let out = v(outp) - v(outn)
let iload = i(vsop) - i(vson)
let iin = -i(vtp)
"""

# one step for the transistors and the model, so that both see the same
# edge; with steps of at most 0.5 ns instead of 1 ns every figure at tt
# was the same but the slew rate, 0.001% apart
def step_analysis(table):
    return f"""\
tran 0.2n {STOP} 0 1n
let out = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
linearize out outp outn
wrdata {table} out outp outn
"""


BLOCK_ANALYSES = f"""\
ac dec 40 1 10g
{AC_VECTORS}let mid = v(midp) - v(midn)
wrdata drive_input.dat vin mid out iload iin
destroy
alter vtp acmag=0
alter vtn acmag=0
alter imp acmag=0.5
alter imn acmag=0.5
ac dec 40 1 10g
{AC_VECTORS}let mid = v(midp) - v(midn)
wrdata drive_mid.dat vin mid out iload
destroy
alter imp acmag=0
alter imn acmag=0
{step_analysis("step.dat")}"""

TRANSFER_ANALYSES = f"""\
tran 5n {TRANSFER_HOLD + TRANSFER_RAMP:.4g} 0 20n
let mid = v(midp) - v(midn)
let out = v(outp) - v(outn)
wrdata transfer.dat mid out
"""

NOISE_ANALYSES = """\
noise v(outp,outn) vtp dec 20 1 100meg
setplot noise1
wrdata noise_in.dat inoise_spectrum
"""

MODEL_ANALYSES = f"""\
ac dec 40 1 10g
let out = v(outp) - v(outn)
wrdata model_ac.dat out
destroy
{step_analysis("model_step.dat")}"""

# a 1 kOhm unit of the ladder against a noiseless 1 MOhm, for a 4kTR check
POLY_DECK = """\
* quoin-pga model bench: poly resistor noise
.include {header}
.include {netlist}
{sparse}

vbias top 0 dc 1 ac 1
xunit top bottom 0 sky130_fd_pr__res_high_po W=1.41 L=3.135
rdown bottom 0 1meg noisy=0

.control
set num_threads=1
op
let vbottom = v(bottom)
wrdata poly_op.dat vbottom
noise v(bottom) vbias lin 3 1k 3k
setplot noise1
wrdata poly_noise.dat onoise_spectrum
.endc
.end
"""

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Transistor benches
# ----------------------------------------------------------------------------

def _run_ac(run_dir, name, injected):
    columns = ["vin", "mid", "out", "iload"] + ([] if injected else ["iin"])
    frequency, vectors = read_table(Path(run_dir) / name, columns)
    return frequency, vectors


def measure_blocks(run_dir, header, netlist):
    """AC from the input and from the mid nodes, and the large steps."""
    amplifier = decks.TRANSISTOR + decks.INJECTION
    deck = openloop_deck(header, netlist, amplifier, BLOCK_ANALYSES, model=False)
    decks.run(Path(run_dir) / "blocks.sp", deck)
    return read_blocks(run_dir)


def read_blocks(run_dir):
    frequency, input_run = _run_ac(run_dir, "drive_input.dat", injected=False)
    mid_frequency, mid_run = _run_ac(run_dir, "drive_mid.dat", injected=True)
    if not np.array_equal(frequency, mid_frequency):
        raise MeasureError("blocks: the two AC runs have different sweeps")
    time, step = read_table(Path(run_dir) / "step.dat", ["out", "outp", "outn"])
    return frequency, input_run, mid_run, time, step


def ramp_wave(start, end):
    """Source level held at start, then ramped to end."""
    points = [(0.0, start), (TRANSFER_HOLD, start), (TRANSFER_HOLD + TRANSFER_RAMP, end)]
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def measure_transfer(run_dir, header, netlist):
    """Stage-1 output against the output along the closed loop's ramp."""
    low, high = CM - TRANSFER_SPAN / 2, CM + TRANSFER_SPAN / 2
    deck = decks.CLOSEDLOOP.format(
        title="quoin-pga model bench: output stage transfer", header=header, netlist=netlist,
        options=decks.KLU, cm=CM, sinep=ramp_wave(low, high), sinen=ramp_wave(high, low),
        quiet="", code0=0, code1=0, amplifier=decks.TRANSISTOR, preamble="",
        analyses=TRANSFER_ANALYSES)
    decks.run(Path(run_dir) / "transfer.sp", deck)
    return read_transfer(run_dir)


def read_transfer(run_dir):
    _, transfer = read_table(Path(run_dir) / "transfer.dat", ["mid", "out"])
    return transfer


def measure_noise(run_dir, header, netlist):
    """Input-referred differential noise of the core, from vtp alone."""
    deck = openloop_deck(header, netlist, decks.TRANSISTOR, NOISE_ANALYSES, model=False,
                         acp=1, acn=0, quiet=QUIET, options=decks.SPARSE)
    decks.run(Path(run_dir) / "noise.sp", deck)
    frequency, vectors = read_table(Path(run_dir) / "noise_in.dat", ["inoise"])
    return frequency, vectors["inoise"]


def poly_noise_ratio(run_dir, header, netlist, temperature):
    """Noise of a ladder unit over 4kTR; near 1 when the kit's poly is noisy."""
    decks.run(Path(run_dir) / "poly.sp", POLY_DECK.format(header=header, netlist=netlist, sparse=decks.SPARSE))
    _, op = read_table(Path(run_dir) / "poly_op.dat", ["vbottom"])
    _, noise = read_table(Path(run_dir) / "poly_noise.dat", ["onoise"])
    vbottom = float(op["vbottom"][0])
    resistance = 1e6 * (1 - vbottom) / vbottom
    parallel = resistance * 1e6 / (resistance + 1e6)
    expected = 4 * BOLTZMANN * (temperature + 273.15) * parallel
    return float(np.mean(noise["onoise"] ** 2) / expected)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def half_run(vectors, injected):
    """Half-differential quantities of one AC run."""
    return {"vi": vectors["vin"], "im": 0.5 if injected else 0.0,
            "v1": vectors["mid"] / 2, "vo": vectors["out"] / 2, "il": vectors["iload"] / 2}


def _level(time, signal, at):
    return float(np.interp(at, time, signal))


def step_figures(time, step):
    """Slew rates of the full edges and the outputs' limits."""
    out = step["out"]
    low_at, high_at = EDGES[1] - 5e-9, EDGES[2] - 5e-9
    low, high = _level(time, out, low_at), _level(time, out, high_at)
    rising = (time >= EDGES[1]) & (time < EDGES[2])
    falling = time >= EDGES[2]
    rise = slew_rate(time[rising], out[rising], low, high)
    fall = slew_rate(time[falling], out[falling], high, low)
    swing_high = min(_level(time, step["outp"], high_at), _level(time, step["outn"], low_at))
    swing_low = max(_level(time, step["outp"], low_at), _level(time, step["outn"], high_at))
    return {"slew_rise": rise, "slew_fall": fall, "swing_high": swing_high, "swing_low": swing_low}


def fit_corner(run_dir, header, netlist, vdd, temperature):
    """Fitted model parameters and the figures behind them."""
    frequency, input_run, mid_run, time, step = measure_blocks(run_dir, header, netlist)
    transfer = measure_transfer(run_dir, header, netlist)
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    runs = [{key: (value[band] if np.ndim(value) else value) for key, value in run.items()}
            for run in (half_run(input_run, False), half_run(mid_run, True))]
    fitted = fit_stages(frequency[band], runs, START)
    decks.note(f"fit residual {fitted['rms_residual']:.3g}")

    # load on each output, from the input-driven run at 1 kHz and 10 MHz
    load = input_run["iload"] / input_run["out"]
    omega = 2 * np.pi * frequency
    load_conductance = float(np.interp(1e3, frequency, load.real))
    load_capacitance = float(np.interp(10e6, frequency, load.imag / omega))

    # input capacitance of each summing-node input
    admittance = input_run["iin"] / (input_run["vin"] / 2)
    near = (frequency >= 1e5) & (frequency <= 1e7)
    cin = float(np.median(admittance.imag[near] / omega[near]))

    slews = step_figures(time, step)
    slew = min(slews["slew_rise"], slews["slew_fall"])

    noise_frequency, noise_density = measure_noise(run_dir, header, netlist)
    white, corner, exponent = fit_noise(noise_frequency, noise_density)

    parameters = {name: fitted[name] for name in NAMES}
    # Slewing steers the whole tail into one side's Miller and negative-Miller
    # pair, so the differential slew rate is itail / (cc - cnm).
    parameters["itail"] = slew * (fitted["cc"] - fitted["cnm"])
    parameters["io2"] = fit_output_limit(transfer["mid"] / 2, transfer["out"] / 2, fitted["gm2"],
                                         OUTPUT_SPAN / 2)
    parameters["cin"] = max(cin, 0.0)
    parameters["vhead"] = vdd - slews["swing_high"]
    parameters["vfoot"] = slews["swing_low"]
    parameters["svw"] = white ** 2
    parameters["fcorner"] = corner
    parameters["af"] = exponent

    measured = {"frequency": frequency, "out": input_run["out"],
                "load_conductance": load_conductance, "load_capacitance": load_capacitance,
                "slews": slews, "white": white, "corner": corner, "exponent": exponent,
                "residual": fitted["rms_residual"]}
    return parameters, measured


def calibrate(parameters, measured, model_slews):
    """Large-signal parameters corrected by the model's own steps.

    The fold pole, the output stage's current limit and the soft clamps leave
    the model's slew rate and limits a few percent and some tens of mV from
    the first estimate, so itail and the clamp levels are corrected by what
    the model showed.
    """
    target = measured["slews"]
    corrected = dict(parameters)
    corrected["itail"] *= (min(target["slew_rise"], target["slew_fall"])
                           / min(model_slews["slew_rise"], model_slews["slew_fall"]))
    corrected["vhead"] += model_slews["swing_high"] - target["swing_high"]
    corrected["vfoot"] -= model_slews["swing_low"] - target["swing_low"]
    return corrected


def settled(target, model_slews):
    """True when the model's slew is within 1% and its limits within 5 mV."""
    slew = min(target["slew_rise"], target["slew_fall"])
    model_slew = min(model_slews["slew_rise"], model_slews["slew_fall"])
    return (abs(model_slew / slew - 1) < 0.01
            and abs(model_slews["swing_high"] - target["swing_high"]) < 5e-3
            and abs(model_slews["swing_low"] - target["swing_low"]) < 5e-3)


def stalled(previous, current):
    """True when the model's step moved less than STALL_SLEW (relative) in
    slew and STALL_LIMIT (V) in each limit from one pass to the next.

    The lower limit of the fitted model has stayed some tens of mV above the
    transistors' through every pass at tt, so a correction that leaves the
    step where it was only moves vfoot, which the step does not feel.
    """
    slew = min(previous["slew_rise"], previous["slew_fall"])
    new_slew = min(current["slew_rise"], current["slew_fall"])
    return (abs(new_slew / slew - 1) < STALL_SLEW
            and abs(current["swing_high"] - previous["swing_high"]) < STALL_LIMIT
            and abs(current["swing_low"] - previous["swing_low"]) < STALL_LIMIT)


def calibrated(parameters, measured, run):
    """Parameters corrected until the model's step is settled or stalled, or
    CALIBRATION_PASSES corrections were made, and the model's run on them.

    run(parameters) returns the model's (frequency, out, step figures); the
    run that ends the corrections is the one returned, so no run repeats.
    """
    previous = None
    for _ in range(CALIBRATION_PASSES):
        result = run(parameters)
        model_slews = result[2]
        if settled(measured["slews"], model_slews) or (
                previous is not None and stalled(previous, model_slews)):
            return parameters, result
        previous = model_slews
        parameters = calibrate(parameters, measured, model_slews)
    return parameters, run(parameters)


# ----------------------------------------------------------------------------
# Model in the openloop topology
# ----------------------------------------------------------------------------

def model_loop(run_dir, header, netlist, parameters):
    deck = openloop_deck(header, netlist, decks.model_view(parameters), MODEL_ANALYSES, model=True)
    decks.run(Path(run_dir) / "model.sp", deck)
    frequency, vectors = read_table(Path(run_dir) / "model_ac.dat", ["out"])
    time, step = read_table(Path(run_dir) / "model_step.dat", ["out", "outp", "outn"])
    return frequency, vectors["out"], step_figures(time, step)


def figures(parameters, measured, model_ugb, model_slews, poly_ratio):
    """Figures of the transistors, the fit and the model, in print order."""
    frequency = measured["frequency"]
    transistor_ugb = unity_gain_frequency(frequency, measured["out"])
    gain1, gain2 = dc_gains(parameters, measured["load_conductance"])
    poles, zeros = poles_and_zeros(parameters, measured["load_conductance"],
                                   measured["load_capacitance"])
    slews = measured["slews"]
    lines = [
        figure("ugb_model_mhz", model_ugb / 1e6),
        figure("ugb_transistor_mhz", transistor_ugb / 1e6),
        figure("ugb_err_pct", 100 * abs(model_ugb - transistor_ugb) / transistor_ugb),
        figure("gain1_db", 20 * np.log10(gain1)),
        figure("gain2_db", 20 * np.log10(gain2)),
        figure("dc_gain_model_db", 20 * np.log10(gain1 * gain2)),
        figure("dc_gain_transistor_db", 20 * np.log10(abs(measured["out"][0]))),
        figure("gm1_ms", parameters["gm1"] * 1e3),
        figure("gm2_ms", parameters["gm2"] * 1e3),
        figure("cc_pf", parameters["cc"] * 1e12),
        figure("cnm_pf", parameters["cnm"] * 1e12),
        figure("rz_kohm", parameters["rz"] / 1e3),
        figure("cin_pf", parameters["cin"] * 1e12),
        figure("pole1_khz", poles[0].real / 1e3),
        figure("pole2_mhz", poles[1].real / 1e6),
        figure("zero_mhz", zeros[0].real / 1e6),
        figure("fold_pole_mhz", 1 / (2 * np.pi * parameters["tfold"]) / 1e6),
        figure("slew_v_per_us", min(slews["slew_rise"], slews["slew_fall"]) / 1e6),
        figure("slew_rise_v_per_us", slews["slew_rise"] / 1e6),
        figure("slew_fall_v_per_us", slews["slew_fall"] / 1e6),
        figure("slew_model_v_per_us", min(model_slews["slew_rise"], model_slews["slew_fall"]) / 1e6),
        figure("swing_high_v", slews["swing_high"]),
        figure("swing_low_v", slews["swing_low"]),
        figure("swing_model_high_v", model_slews["swing_high"]),
        figure("swing_model_low_v", model_slews["swing_low"]),
        figure("noise_white_nv_rthz", measured["white"] * 1e9),
        figure("flicker_corner_khz", measured["corner"] / 1e3),
        figure("flicker_exponent", measured["exponent"]),
        figure("poly_noise_ratio", poly_ratio),
        figure("fit_residual", measured["residual"]),
    ]
    return lines


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: run under signoff") from error


def main():
    run_dir, header, netlist, vdd, temperature = environment()
    # a missing model fails before the transistor runs, not after them
    decks.preamble(model=True)
    parameters, measured = fit_corner(run_dir, header, netlist, vdd, temperature)
    parameters, (frequency, out, model_slews) = calibrated(
        parameters, measured, lambda trial: model_loop(run_dir, header, netlist, trial))
    (run_dir / "fit.json").write_text(json.dumps(parameters, indent=2, sort_keys=True) + "\n")
    decks.note("fitted " + " ".join(f"{name}={value:.4g}" for name, value in sorted(parameters.items())))

    model_ugb = unity_gain_frequency(frequency, out)
    poly_ratio = poly_noise_ratio(run_dir, header, netlist, temperature)
    for line in figures(parameters, measured, model_ugb, model_slews, poly_ratio):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
