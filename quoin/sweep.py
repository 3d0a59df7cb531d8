# ----------------------------------------------------------------------------
# quoin/sweep.py     closed-loop THD and noise sweeps on the model
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.sweep thd|noise [thd|noise]

Each sweep runs at every corner. The model bench is first run under
signoff at every corner, which fits the model there, and that run's
header, netlist and fitted parameters are copied into build/sweep/fit;
sweeps named together share those fits. The results go to doc/results as CSV, with the corner in the
first column. A point whose simulation or measurement fails is written
with status failed.
"""

import csv
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quoin import decks
from quoin.data import MeasureError, read_table
from quoin.spectrum import thd_db

CONFIG = "signoff/quoin_pga.toml"
RESULTS = decks.ROOT / "doc" / "results"
BUILD = decks.ROOT / "build" / "sweep"
FITS = BUILD / "fit"

GAINS = (1, 2, 4, 8)
CM = 0.1
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

# THD grid: nominal differential output peak, EMF peak times the gain
THD_FREQUENCIES = (10e3, 100e3, 1e6, 4e6)
THD_AMPLITUDES = (0.2, 0.5, 1.0, 1.4, 1.7)
THD_PERIODS = 2
SETTLE_TIME = 2e-6
STEPS_PER_PERIOD = 500

# points of the whole circuit against the model at two corners
COMPARE_CORNERS = ("tt", "ss_hot")
COMPARE_POINTS = ((1, 1e6, 1.0), (8, 1e6, 1.0), (1, 4e6, 0.5))

# noise band and sweep
NOISE_LOW = 10.0
NOISE_HIGH = 10e6
NOISE_SWEEP = "dec 20 10 100meg"

# closer tolerances than the header's, for harmonics 80 dB down
THD_OPTIONS = ".options klu reltol=1e-6 abstol=1e-13 vntol=1e-9"

# The kit's models are read in HSPICE compatibility mode, as under signoff,
# and wrdata keeps 10 digits for harmonics far below the fundamental.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"


# ----------------------------------------------------------------------------
# Fit at a corner
# ----------------------------------------------------------------------------

def fitted_corner(corner, folder):
    """Run the model bench at corner and keep its header, netlist and fit."""
    out = BUILD / "fits" / corner
    decks.note(f"== signoff sim {CONFIG} model --corner {corner} --out {out}")
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)],
                            cwd=decks.ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    run_dir = out / "spec" / "model" / corner
    sources = {name: run_dir / name for name in ("header.spice", "cells.spice", "fit.json")}
    if result.returncode != 0 or not all(path.is_file() for path in sources.values()):
        raise MeasureError(f"model bench at {corner} failed; see {run_dir}/command.log")
    folder.mkdir(parents=True, exist_ok=True)
    for name, path in sources.items():
        shutil.copyfile(path, folder / name)
    figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    return json.loads((folder / "fit.json").read_text()), figures


def fit_every_corner():
    """The model fitted at every corner, two at a time; None where it failed."""
    def fit(corner):
        return guarded(lambda: fitted_corner(corner, FITS / corner)[0])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CORNERS, pool.map(fit, CORNERS)))


def point_folder(parent, name):
    folder = parent / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def closedloop_deck(fit_folder, amplifier, analyses, gain, options="", sinep="", sinen="",
                    quiet="", model=True):
    code0, code1 = decks.CODES[gain]
    return decks.CLOSEDLOOP.format(
        title="quoin-pga sweep", header=fit_folder / "header.spice",
        netlist=fit_folder / "cells.spice", options=options, cm=CM, sinep=sinep, sinen=sinen,
        quiet=quiet, code0=code0, code1=code1, amplifier=amplifier,
        preamble=decks.preamble(model), analyses=analyses)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def thd_point(fit_folder, folder, amplifier, gain, frequency, amplitude, model=True):
    """THD in dB of the differential output for one sine from the EMF."""
    emf = amplitude / gain
    period = 1 / frequency
    stop = (settle_periods(frequency) + THD_PERIODS) * period
    step = period / STEPS_PER_PERIOD
    analyses = (f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                "let out = v(outp) - v(outn)\n"
                "wrdata thd.dat out\n")
    deck = closedloop_deck(fit_folder, amplifier, analyses, gain, options=THD_OPTIONS,
                           sinep=f"sin({CM} {emf / 2:.6g} {frequency:.6g})",
                           sinen=f"sin({CM} {emf / 2:.6g} {frequency:.6g} 0 0 180)", model=model)
    decks.run(folder / "thd.sp", deck)
    time_points, vectors = read_table(folder / "thd.dat", ["out"])
    return thd_db(time_points, vectors["out"], frequency, THD_PERIODS)


def shown(value):
    return "failed" if value is None else f"{value:.2f}"


def settle_periods(frequency):
    """Whole periods before the record, at least one and at least SETTLE_TIME."""
    return max(1, int(np.ceil(SETTLE_TIME * frequency)))


def guarded(function, *arguments, **keywords):
    """A point's value, or None with the reason on stderr."""
    try:
        return function(*arguments, **keywords)
    except (MeasureError, OSError, ValueError) as error:
        decks.note(f"failed: {error}")
        return None


def sweep_thd(fits):
    started = time.monotonic()

    jobs = [(corner, gain, frequency, amplitude) for corner in CORNERS for gain in GAINS
            for frequency in THD_FREQUENCIES for amplitude in THD_AMPLITUDES]

    def run(job):
        corner, gain, frequency, amplitude = job
        if fits[corner] is None:
            return None
        folder = point_folder(BUILD / "thd" / "points",
                              f"{corner}_g{gain}_f{frequency:.0f}_a{amplitude:g}")
        return guarded(thd_point, FITS / corner, folder, decks.model_view(fits[corner]),
                       gain, frequency, amplitude)

    with ThreadPoolExecutor(max_workers=2) as pool:
        values = dict(zip(jobs, pool.map(run, jobs)))
    rows = [[corner, gain, f"{frequency:.6g}", f"{amplitude:g}",
             "" if value is None else f"{value:.2f}", "failed" if value is None else "ok"]
            for (corner, gain, frequency, amplitude), value in values.items()]
    write_csv(RESULTS / "thd.csv",
              ["generated by make thd (quoin/sweep.py): model fitted at each corner, closed loop "
               "with the same pga_ladder and pga_decoder views as the model bench, rated load, "
               "1 kOhm sources",
               f"THD of harmonics 2 to 10 over {THD_PERIODS} periods after {SETTLE_TIME * 1e6:g} us "
               f"or one period; input common mode {CM} V; amplitude_vpd is the nominal "
               "differential output peak (EMF peak times the gain)"],
              ["corner", "gain", "frequency_hz", "amplitude_vpd", "thd_db", "status"], rows)
    write_csv(RESULTS / "thd_worst.csv",
              ["generated by make thd (quoin/sweep.py): each point at tt and at its worst corner, "
               "from thd.csv; a point that failed at any corner reads failed"],
              ["gain", "frequency_hz", "amplitude_vpd", "thd_tt_db", "thd_worst_db", "worst_corner"],
              worst_rows(values))
    failed = sum(value is None for value in values.values())
    decks.note(f"thd sweep: {len(rows)} points, {failed} failed, {time.monotonic() - started:.0f} s")

    compare_jobs = [(corner, point, view) for corner in COMPARE_CORNERS
                    for point in COMPARE_POINTS for view in ("model", "transistor")]

    def run_compare(job):
        corner, (gain, frequency, amplitude), view = job
        if fits[corner] is None:
            return None
        name = f"{corner}_g{gain}_f{frequency:.0f}_a{amplitude:g}_{view}"
        folder = point_folder(BUILD / "thd" / "compare", name)
        model = view == "model"
        amplifier = decks.model_view(fits[corner]) if model else decks.TRANSISTOR
        return guarded(thd_point, FITS / corner, folder, amplifier, gain, frequency,
                       amplitude, model=model)

    with ThreadPoolExecutor(max_workers=2) as pool:
        compare_values = dict(zip(compare_jobs, pool.map(run_compare, compare_jobs)))
    compare = [[corner, gain, f"{frequency:.6g}", f"{amplitude:g}",
                shown(compare_values[(corner, (gain, frequency, amplitude), "model")]),
                shown(compare_values[(corner, (gain, frequency, amplitude), "transistor")])]
               for corner in COMPARE_CORNERS for gain, frequency, amplitude in COMPARE_POINTS]
    write_csv(RESULTS / "thd_compare.csv",
              ["generated by make thd (quoin/sweep.py): the model fitted at each corner against "
               "the whole circuit, with the views of the model bench",
               "same closed loop, source and load for both; a figure that could not be measured reads failed"],
              ["corner", "gain", "frequency_hz", "amplitude_vpd", "thd_model_db", "thd_transistor_db"],
              compare)
    decks.note(f"make thd: {time.monotonic() - started:.0f} s")
    return 0 if failed == 0 else 1


def worst_rows(values):
    """For each gain, frequency and amplitude: tt's THD and the highest of the
    corners with its corner. values maps (corner, gain, frequency,
    amplitude) to a THD in dB or None."""
    points = sorted({key[1:] for key in values})
    rows = []
    for gain, frequency, amplitude in points:
        by_corner = {corner: values.get((corner, gain, frequency, amplitude)) for corner in CORNERS}
        if any(value is None for value in by_corner.values()):
            rows.append([gain, f"{frequency:.6g}", f"{amplitude:g}", shown(by_corner["tt"]),
                         "failed", "failed"])
            continue
        corner = max(by_corner, key=by_corner.get)
        rows.append([gain, f"{frequency:.6g}", f"{amplitude:g}", shown(by_corner["tt"]),
                     shown(by_corner[corner]), corner])
    return rows


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_ANALYSES = f"""\
ac {NOISE_SWEEP}
let h = v(outp) - v(outn)
wrdata noise_ac.dat h
noise v(outp,outn) vsrcp {NOISE_SWEEP}
setplot noise1
wrdata noise_out.dat onoise_spectrum
"""

CHECK_ANALYSES = f"""\
ac {NOISE_SWEEP}
let h = v(outp) - v(outn)
wrdata check_ac.dat h
"""


def integrated(frequency, density, low, high):
    """rms of a density over low..high, trapezoids on the log-spaced sweep."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise MeasureError("noise: the band holds fewer than 3 points")
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


def noise_gain(fit_folder, folder, amplifier, gain):
    """Output and input-referred densities and band totals at one gain.

    The noise deck takes Sparse, since KLU breaks .noise. Its own AC run is
    checked against KLU's, because Sparse has solved the model's decks
    wrongly under ngbehavior=hs.
    """
    deck = closedloop_deck(fit_folder, amplifier, NOISE_ANALYSES, gain, options=decks.SPARSE,
                           quiet="noisy=0")
    decks.run(folder / "noise.sp", deck)
    deck = closedloop_deck(fit_folder, amplifier, CHECK_ANALYSES, gain, options=decks.KLU)
    decks.run(folder / "check.sp", deck)
    frequency, ac = read_table(folder / "noise_ac.dat", ["h"])
    check_frequency, check = read_table(folder / "check_ac.dat", ["h"])
    noise_frequency, noise = read_table(folder / "noise_out.dat", ["onoise"])
    if not (np.array_equal(frequency, check_frequency) and np.allclose(frequency, noise_frequency)):
        raise MeasureError("noise: the sweeps differ")
    if np.max(np.abs(ac["h"] / check["h"] - 1)) > 0.01:
        raise MeasureError("noise: the default solver's AC differs from KLU's by more than 1%")
    output = noise["onoise"]
    referred = output / np.abs(ac["h"])
    output_rms = integrated(frequency, output, NOISE_LOW, NOISE_HIGH)
    return frequency, output, referred, output_rms, output_rms / abs(ac["h"][0])


def sweep_noise(fits):
    started = time.monotonic()
    jobs = [(corner, gain) for corner in CORNERS for gain in GAINS]

    def run(job):
        corner, gain = job
        if fits[corner] is None:
            return None
        folder = point_folder(BUILD / "noise" / "points", f"{corner}_g{gain}")
        return guarded(noise_gain, FITS / corner, folder, decks.model_view(fits[corner]), gain)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, jobs))

    density_rows, total_rows = [], []
    for (corner, gain), result in zip(jobs, results):
        if result is None:
            total_rows.append([corner, gain, f"{NOISE_LOW:g}", f"{NOISE_HIGH:g}", "failed", "failed"])
            continue
        frequency, output, referred, output_rms, input_rms = result
        # every other point of the 20 a decade sweep
        for index in range(0, frequency.size, 2):
            density_rows.append([corner, gain, f"{frequency[index]:.6g}", f"{output[index] * 1e9:.4g}",
                                 f"{referred[index] * 1e9:.4g}"])
        total_rows.append([corner, gain, f"{NOISE_LOW:g}", f"{NOISE_HIGH:g}",
                           f"{output_rms * 1e6:.4g}", f"{input_rms * 1e6:.4g}"])
    comment = ("generated by make noise (quoin/sweep.py): .noise on the model fitted at each corner, "
               "closed loop with the same pga_ladder and pga_decoder views as the model bench; "
               "source and load resistors noiseless")
    write_csv(RESULTS / "noise.csv",
              [comment, "input_nv_rthz is the output density over the gain from the differential EMF"],
              ["corner", "gain", "frequency_hz", "output_nv_rthz", "input_nv_rthz"], density_rows)
    write_csv(RESULTS / "noise_total.csv",
              [comment, "output_uv_rms integrates the output density over the band; "
               "input_uv_rms is that over the DC gain"],
              ["corner", "gain", "band_low_hz", "band_high_hz", "output_uv_rms", "input_uv_rms"], total_rows)
    decks.note(f"make noise: {time.monotonic() - started:.0f} s")
    return 0 if all(result is not None for result in results) else 1


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_csv(path, comments, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as table:
        for comment in comments:
            table.write(f"# {comment}\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    decks.note(f"wrote {path.relative_to(decks.ROOT)}")


def main(arguments):
    sweeps = {"thd": sweep_thd, "noise": sweep_noise}
    if not arguments or len(set(arguments)) != len(arguments) or not set(arguments) <= set(sweeps):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        fits = fit_every_corner()
        codes = [sweeps[name](fits) for name in arguments]
    except (MeasureError, OSError) as error:
        decks.note(f"sweep {' '.join(arguments)}: {error}")
        return 1
    return max(codes)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
