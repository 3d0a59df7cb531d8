# ----------------------------------------------------------------------------
# quoin/plots.py     datasheet plots from bench runs and sweeps
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.plots RUNS RESULTS OUT

RUNS is the folder of `signoff sim` runs (build/signoff), RESULTS holds the
recorded sweeps (doc/results) and OUT gets the PNG files and their index.
Every plot whose data is there is drawn. A missing or garbled input is
named on stderr and makes the exit status non-zero.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from quoin.data import MeasureError, read_table  # noqa: E402
from quoin.loop import unity_gain_frequency, unwrapped_phase_deg  # noqa: E402
from quoin.post import SETTLING_STEPS  # noqa: E402
from quoin.wake import falling_edge  # noqa: E402

DPI = 100
SIZE = (7.0, 4.6)
GAINS = (1, 2, 4, 8)
EXTRACTED = "transistors, every leaf extracted"
LAYOUT = "../pga_core_layout.png"


def run_folder(runs, bench, corner="tt"):
    return Path(runs) / f"quoin_pga.sim.{bench}" / "spec" / bench / corner


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Recorded sweeps
# ----------------------------------------------------------------------------

def read_csv(path, columns):
    """Rows of a results CSV as dicts of strings. Lines that begin with #
    are comments; the first other line names the columns, which must
    include `columns`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty")
    reader = csv.DictReader(lines)
    absent = [name for name in columns if name not in (reader.fieldnames or [])]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    rows = list(reader)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def number(row, name, path):
    try:
        value = float(row[name])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {name} {row[name]!r} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def comment(path):
    """First line of a results CSV without its #, for a plot's caption."""
    first = Path(path).read_text().splitlines()[0]
    return first[1:].strip() if first.startswith("#") else ""


def at_corner(rows, path, corner="tt"):
    """The rows of one corner of a table swept at every corner."""
    chosen = [row for row in rows if row["corner"].strip() == corner]
    if not chosen:
        raise MeasureError(f"{path}: no row at {corner}")
    return chosen


def plot_noise(path, out):
    """Noise density at the output and referred to the input, every gain, at tt."""
    rows = at_corner(read_csv(path, ("corner", "gain", "frequency_hz", "output_nv_rthz", "input_nv_rthz")),
                     path)
    figure, (output_axis, input_axis) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for gain in sorted({number(row, "gain", path) for row in rows}):
        chosen = sorted((row for row in rows if number(row, "gain", path) == gain),
                        key=lambda row: number(row, "frequency_hz", path))
        frequency = [number(row, "frequency_hz", path) for row in chosen]
        output_axis.loglog(frequency, [number(row, "output_nv_rthz", path) for row in chosen],
                           label=f"gain {gain:g}")
        input_axis.loglog(frequency, [number(row, "input_nv_rthz", path) for row in chosen],
                          label=f"gain {gain:g}")
    output_axis.set_ylabel("output noise (nV/rtHz)")
    input_axis.set_ylabel("input-referred noise (nV/rtHz)")
    for axis in (output_axis, input_axis):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Noise density, make noise, model fitted at tt", fontsize=10)
    save(figure, out)
    return comment(path) or f"noise density from {Path(path).name}"


def plot_thd(path, out):
    """THD against amplitude at tt, one curve for each gain and frequency;
    failed points are left out and counted in the caption."""
    rows = at_corner(read_csv(path, ("corner", "gain", "frequency_hz", "amplitude_vpd", "thd_db", "status")),
                     path)
    good = [row for row in rows if row["status"].strip() != "failed"]
    failed = len(rows) - len(good)
    if not good:
        raise MeasureError(f"{path}: every point failed")
    gains = sorted({number(row, "gain", path) for row in good})
    frequencies = sorted({number(row, "frequency_hz", path) for row in good})
    figure, axes = plt.subplots(1, len(gains), figsize=(SIZE[0] * 1.3, SIZE[1]), sharey=True, squeeze=False)
    for axis, gain in zip(axes[0], gains):
        for frequency in frequencies:
            chosen = sorted((row for row in good if number(row, "gain", path) == gain
                             and number(row, "frequency_hz", path) == frequency),
                            key=lambda row: number(row, "amplitude_vpd", path))
            if chosen:
                axis.plot([number(row, "amplitude_vpd", path) for row in chosen],
                          [number(row, "thd_db", path) for row in chosen], marker="o", markersize=3,
                          label=f"{frequency / 1e3:g} kHz")
        axis.set_title(f"gain {gain:g}", fontsize=9)
        axis.set_xlabel("output (V peak, diff.)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("THD (dB)")
    axes[0][-1].legend(fontsize=7)
    figure.suptitle("THD against amplitude, make thd, model fitted at tt"
                    + (f", {failed} failed points left out" if failed else ""), fontsize=10)
    save(figure, out)
    return comment(path) or f"THD from {Path(path).name}"


def plot_nmc(path, out):
    """Retuned unity-gain frequency against Cnm, and unity-gain frequency
    against the gain-1 margin as Cc is stepped with and without the pair."""
    rows = read_csv(path, ("series", "cnm_units", "cc_units", "ugb_mhz", "pm_diff_deg", "pm_cm_deg", "status"))
    good = [row for row in rows if row["status"].strip() == "ok"]
    failed = [row for row in rows if row["status"].strip() != "ok"]
    retuned = sorted((row for row in good if row["series"] == "retuned"),
                     key=lambda row: number(row, "cnm_units", path))
    if not retuned:
        raise MeasureError(f"{path}: no retuned point")
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(10.5, 4.2))

    cnm = [number(row, "cnm_units", path) for row in retuned]
    left.plot(cnm, [number(row, "ugb_mhz", path) for row in retuned], marker="o")
    for row in retuned:
        left.annotate(f"Cc {number(row, 'cc_units', path):.1f}",
                      (number(row, "cnm_units", path), number(row, "ugb_mhz", path)),
                      textcoords="offset points", xytext=(4, -12), fontsize=7)
    for row in failed:
        if row["series"] == "retuned":
            left.axvline(float(row["cnm_units"]), color="red", linestyle=":", linewidth=1)
    left.set_xlabel("Cnm a side (units of 0.21 pF)")
    left.set_ylabel("open-loop unity-gain frequency (MHz)")
    left.set_title("Cc retuned to both margins of the design", fontsize=9)

    for axis, margin, text in ((middle, "pm_diff_deg", "differential margin at gain 1 (deg)"),
                               (right, "pm_cm_deg", "common-mode margin, worst loop (deg)")):
        for series in sorted({row["series"] for row in good if row["series"] != "retuned"}):
            chosen = sorted((row for row in good if row["series"] == series),
                            key=lambda row: number(row, "cc_units", path))
            axis.plot([number(row, margin, path) for row in chosen],
                      [number(row, "ugb_mhz", path) for row in chosen], marker="o", markersize=3,
                      label=f"Cc stepped, Cnm {number(chosen[0], 'cnm_units', path):g}")
        axis.plot([number(row, margin, path) for row in retuned],
                  [number(row, "ugb_mhz", path) for row in retuned], linestyle="none", marker="s",
                  markerfacecolor="none", color="black", label="retuned points")
        axis.set_xlabel(text)
        axis.set_title("bandwidth against margin", fontsize=9)
        axis.legend(fontsize=7)
    for axis in (left, middle, right):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Negative-Miller sweep (make nmc), nmc bench code at tt, {EXTRACTED}"
                    + (f"\n{len(failed)} failed points" if failed else ""), fontsize=10)
    save(figure, out)
    return comment(path)


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def plot_openloop(runs, out):
    folder = run_folder(runs, "openloop")
    frequency, vectors = read_table(folder / "ol_high.dat", ["ad"])
    response = vectors["ad"]
    crossing = unity_gain_frequency(frequency, response)
    phase = unwrapped_phase_deg(response)
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    gain_axis.semilogx(frequency, 20 * np.log10(np.abs(response)))
    gain_axis.axhline(0, color="gray", linewidth=0.8)
    gain_axis.axvline(crossing, color="red", linestyle="--", linewidth=1)
    gain_axis.annotate(f"last 0 dB crossing {crossing / 1e6:.1f} MHz", (crossing, 0),
                       textcoords="offset points", xytext=(6, 12), fontsize=8, color="red")
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.semilogx(frequency, phase)
    phase_axis.axvline(crossing, color="red", linestyle="--", linewidth=1)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.set_title(f"Open-loop differential gain, 2 pF and 10 kOhm a side\nopenloop bench at tt, {EXTRACTED}",
                        fontsize=9)
    save(figure, out)
    return f"openloop bench at tt (ol_high.dat, gain-1 code, 0.2 V input common mode), {EXTRACTED}"


def plot_closedloop(runs, out):
    folder = run_folder(runs, "closedloop")
    figure, axis = plt.subplots(figsize=SIZE)
    for gain in GAINS:
        frequency, vectors = read_table(folder / f"cl_g{gain}.dat", ["h"])
        axis.semilogx(frequency, 20 * np.log10(np.abs(vectors["h"])), label=f"gain {gain}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the source EMF (dB)")
    axis.set_ylim(-30, 25)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Closed-loop response from the EMF behind 1 kOhm\nclosedloop bench at tt, {EXTRACTED}",
                   fontsize=9)
    save(figure, out)
    return f"closedloop bench at tt (cl_g1.dat to cl_g8.dat), {EXTRACTED}"


def plot_settling(runs, out):
    folder = run_folder(runs, "settling")
    time, vectors = read_table(folder / f"step_{SETTLING_STEPS[0]}.dat", ["vd", "vi"])
    output = vectors["vd"]
    final = float(np.mean(output[-20:]))
    band = 1e-3 * abs(final - output[0])
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    whole.plot(time * 1e9, output)
    whole.set_ylabel("differential output (V)")
    zoom.plot(time * 1e9, (output - final) * 1e3)
    for edge in (-band, band):
        zoom.axhline(edge * 1e3, color="red", linestyle="--", linewidth=0.8)
    zoom.set_ylim(-4 * band * 1e3, 4 * band * 1e3)
    zoom.set_ylabel("error (mV), 0.1% band dashed")
    zoom.set_xlabel("time (ns)")
    for axis in (whole, zoom):
        axis.grid(True, alpha=0.3)
    whole.set_title(f"0.4 V output step at gain 4 (step_{SETTLING_STEPS[0]})\nsettling bench at tt, {EXTRACTED}",
                    fontsize=9)
    save(figure, out)
    return f"settling bench at tt (step_{SETTLING_STEPS[0]}.dat), {EXTRACTED}"


def plot_recovery(runs, out):
    folder = run_folder(runs, "recovery")
    figure, (differential, common) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for polarity, label in (("pos", "positive overdrive"), ("neg", "negative overdrive")):
        time, vectors = read_table(folder / f"rec_{polarity}.dat", ["vd", "vcm", "vi", "pinp", "pinn"])
        differential.plot(time * 1e6, vectors["vd"], label=label)
        common.plot(time * 1e6, vectors["vcm"] * 1e3, label=label)
    differential.set_ylabel("differential output (V)")
    common.set_ylabel("output common mode (mV)")
    common.set_xlabel("time (us)")
    for axis in (differential, common):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    differential.set_title(f"Overdrive recovery at gain 8, 0.6 V EMF from 0.2 to 1.2 us\n"
                           f"recovery bench at tt, {EXTRACTED}", fontsize=9)
    save(figure, out)
    return f"recovery bench at tt (rec_pos.dat, rec_neg.dat), {EXTRACTED}"


def plot_wake(runs, out):
    """One wake-up from power-down at tt and at ss_hot, gain 1 with 0.2 V
    input common mode, against the time from the fall of pd."""
    folders = {"tt": run_folder(runs, "powerdown"), "ss_hot": Path(runs) / "quoin_pga.sim.powerdown_ss_hot"
               / "spec" / "powerdown" / "ss_hot"}
    figure, (differential, common) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, folder in folders.items():
        time, vectors = read_table(folder / "wake_g1.dat", ["vd", "vc", "pd", "kick"])
        start = falling_edge(time, vectors["pd"])
        after = time >= start - 0.2e-6
        differential.plot((time[after] - start) * 1e6, vectors["vd"][after], label=corner)
        common.plot((time[after] - start) * 1e6, vectors["vc"][after], label=corner)
    differential.set_ylabel("differential output (V)")
    common.set_ylabel("output common mode (V)")
    common.set_xlabel("time from the fall of pd (us)")
    for axis in (differential, common):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    differential.set_title(f"Wake-up at gain 1, 0.2 V input common mode, after 100 us in power-down\n"
                           f"powerdown bench at tt and ss_hot, {EXTRACTED}", fontsize=9)
    save(figure, out)
    return f"powerdown bench at tt and ss_hot (wake_g1.dat), {EXTRACTED}"


# ----------------------------------------------------------------------------
# All plots and their index
# ----------------------------------------------------------------------------

def make_all(runs, results, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plots = [
        ("openloop.png", "Open-loop gain and phase", lambda path: plot_openloop(runs, path)),
        ("closedloop.png", "Closed-loop response from the EMF", lambda path: plot_closedloop(runs, path)),
        ("settling.png", "Step response at gain 4", lambda path: plot_settling(runs, path)),
        ("noise.png", "Noise density", lambda path: plot_noise(Path(results) / "noise.csv", path)),
        ("thd.png", "THD against amplitude", lambda path: plot_thd(Path(results) / "thd.csv", path)),
        ("nmc.png", "Negative-Miller sweep", lambda path: plot_nmc(Path(results) / "nmc.csv", path)),
        ("recovery.png", "Overdrive recovery at gain 8", lambda path: plot_recovery(runs, path)),
        ("wake.png", "Wake-up from power-down", lambda path: plot_wake(runs, path)),
    ]
    index = ["# Plots", "",
             "This page and the plots beside it are written by quoin/plots.py (`make plots`).", "",
             "The table below names each plot and the run it comes from.", "",
             "| Plot | Run |", "|------|-----|"]
    missing = []
    for name, title, draw in plots:
        try:
            caption = draw(out / name)
        except MeasureError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            missing.append(name)
            index.append(f"| {title} | not drawn: {error} |")
            continue
        index.append(f"| [{title}]({name}) | {caption} |")
    index.append(f"| [Drawn core]({LAYOUT}) | layout/render.py from build/gds/pga_core.gds |")
    (out / "README.md").write_text("\n".join(index) + "\n")
    return missing


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    missing = make_all(*argv[1:])
    if missing:
        print(f"plots: {len(missing)} plot(s) not drawn: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
