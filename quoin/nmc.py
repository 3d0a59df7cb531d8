# ----------------------------------------------------------------------------
# quoin/nmc.py     negative-Miller bandwidth against a retuned reference
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.nmc
       python3 -m quoin.nmc sweep RUN_DIR CSV

Without arguments this is the nmc command bench. It simulates the amplifier
that $SIGNOFF_NETLIST holds at the corner of $SIGNOFF_HEADER, then removes
the Cnm pair and retunes Cc to the smallest value that meets both margins
of the design, and prints bw_ratio, the ratio of the two unity-gain
frequencies, with the figures of both. Work folders go under $SIGNOFF_DIR.

With `sweep`, RUN_DIR is the folder of an nmc bench run, whose header and
netlist are reused. Cnm is stepped with Cc retuned at each step, and Cc is
stepped at Cnm = 0 and at the design's Cnm. The points go to CSV.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quoin.data import MeasureError, figure, read_table
from quoin.loop import unity_gain_frequency
from quoin.post import tian_margin
from quoin.search import smallest_passing

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
CORE_CELLS = ("pga_core", "pga_comp")
UNIT_AREA = 100.0

# Cc search of make nmc, as a factor on the design's Cc, wide enough for
# every Cnm that it steps
CC_LOW     = 0.5
CC_HIGH    = 1.6
CC_STEPS   = 7

# Cc search of the bench, for the reference without Cnm. In common mode Cnm
# adds to Cc, so the design's Cc alone falls short of the design's
# common-mode margin and the bracket starts there; the reference read
# 1.042 to 1.059 times the design's Cc at the five corners in the CI run
# of 205edc7. Five steps leave it within 0.82% above the edge, against
# 0.91% for the wide search.
REFERENCE_LOW   = 1.0
REFERENCE_HIGH  = 1.3
REFERENCE_STEPS = 5

# make nmc points
SWEEP_CNM_UNITS = (0, 0.5, 1, 1.5, 2, 3)
SWEEP_CC_SCALES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4)
SWEEP_WORKERS   = 2

COMMON_MODE_PROBES = [f"{loop}_g{gain}" for gain in (1, 2, 4, 8) for loop in ("cmfb2", "cmfb1")]


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Compensation units of a netlist
# ----------------------------------------------------------------------------

class Compensation:
    """The Cc and Cnm units of a netlist, found by the nodes they join.

    Cnm units join midp to outn or midn to outp. Cc units join midp or midn
    to any node but the outputs and the rails (the nulling resistor's end).
    Both the drawn core's extracted netlist, where the units sit in pga_core,
    and the schematic, where they sit in pga_comp, are read.
    """

    def __init__(self, text):
        self.lines = text.splitlines()
        self.units = {("cc", "p"): [], ("cc", "n"): [], ("cnm", "p"): [], ("cnm", "n"): []}
        cell = None
        for number, line in enumerate(self.lines):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                cell = words[1].lower()
                continue
            if keyword == ".ends":
                cell = None
                continue
            if cell not in CORE_CELLS or not keyword.startswith("x") or MIM not in (w.lower() for w in words):
                continue
            kind = self._classify(words[1].lower(), words[2].lower())
            if kind:
                self._width(number)
                self.units[kind].append(number)

        for kind in ("cc", "cnm"):
            plus, minus = len(self.units[(kind, "p")]), len(self.units[(kind, "n")])
            if plus == 0 or plus != minus:
                raise MeasureError(f"netlist: {plus} and {minus} {kind} units on the two sides")
        self.cc_units = self._area("cc") / UNIT_AREA
        self.cnm_units = self._area("cnm") / UNIT_AREA

    @staticmethod
    def _classify(first, second):
        nodes = {first, second}
        if nodes == {"midp", "outn"}:
            return ("cnm", "p")
        if nodes == {"midn", "outp"}:
            return ("cnm", "n")
        others = nodes - {"midp", "midn"}
        if len(others) != 1 or others & {"outp", "outn", "vss", "vdd", "0"}:
            return None
        return ("cc", "p") if "midp" in nodes else ("cc", "n")

    def _parameter(self, number, name):
        found = re.findall(rf"(?i)(?<![\w.]){name}\s*=\s*([^\s]+)", self.lines[number])
        if len(found) != 1:
            raise MeasureError(f"netlist line {number + 1}: no single {name}= in {self.lines[number]!r}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasureError(f"netlist line {number + 1}: unparsed {name}={found[0]}") from error
        if not value > 0:
            raise MeasureError(f"netlist line {number + 1}: {name}={found[0]}")
        return value

    def _width(self, number):
        multiple = re.findall(r"(?i)(?<![\w.])(?:m|mult)\s*=\s*([^\s]+)", self.lines[number])
        if any(value not in ("1", "1.0") for value in multiple):
            raise MeasureError(f"netlist line {number + 1}: a multiplied unit is not handled")
        return self._parameter(number, "w")

    def _area(self, kind):
        """Area of one side's units in um2, taken from the p side."""
        return sum(self._width(n) * self._parameter(n, "l") for n in self.units[(kind, "p")])

    def variant(self, cc_scale, cnm_units):
        """Netlist text with every Cc unit's W scaled by cc_scale and the Cnm
        units' W scaled to cnm_units a side; cnm_units = 0 removes them."""
        if not cc_scale > 0 or cnm_units < 0:
            raise MeasureError(f"variant: bad Cc scale {cc_scale!r} or Cnm {cnm_units!r}")
        lines = list(self.lines)
        cnm_scale = cnm_units / self.cnm_units
        for (kind, _), numbers in self.units.items():
            for number in numbers:
                if kind == "cnm" and cnm_units == 0:
                    lines[number] = "* Cnm removed: " + lines[number]
                    continue
                scale = cc_scale if kind == "cc" else cnm_scale
                width = self._width(number) * scale
                lines[number] = re.sub(r"(?i)(?<![\w.])w\s*=\s*[^\s]+", f"w={width:.6g}", lines[number])
        return "\n".join(lines) + "\n"

    def instance_paths(self, kind):
        """ngspice paths of the capacitors inside one side's units, from the
        top-level instance xcore."""
        lines = self.lines
        comp_instance = None
        cell = None
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
            elif words[0].lower() == ".ends":
                cell = None
            elif cell == "pga_core" and words[-1].lower() == "pga_comp":
                comp_instance = words[0].lower()
        paths = []
        for number in self.units[(kind, "p")]:
            name = lines[number].split()[0].lower()
            inside = self._cell_of(number)
            prefix = "xcore." if inside == "pga_core" else f"xcore.{comp_instance}."
            paths.append(f"@c.{prefix}{name}.c1[capacitance]")
        return paths

    def _cell_of(self, number):
        for line in reversed(self.lines[:number]):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                return words[1].lower()
        return None


# ----------------------------------------------------------------------------
# Bench decks on one netlist
# ----------------------------------------------------------------------------

def bench_deck(bench, header, netlist, extra_control=(), settings=None):
    """benches/BENCH.sp with the corner header and the given netlist in
    place of the cells, extra lines at the end of its control block, and
    each control variable of settings given a new value on its own
    `set NAME = VALUE` line, which must be there."""
    settings = dict(settings or {})
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if target.startswith("cells/"):
                continue
            line = f".include {ROOT / target}"
        if words and words[0].lower() == ".endc":
            deck.extend(extra_control)
        if len(words) == 4 and words[0] == "set" and words[2] == "=" and words[1] in settings:
            line = f"set {words[1]} = {settings.pop(words[1])}"
        deck.append(line)
    if settings:
        raise MeasureError(f"{bench}.sp: no line sets {', '.join(sorted(settings))}")
    return "\n".join(deck) + "\n"


class Amplifier:
    """One netlist variant, simulated in a folder of its own."""

    def __init__(self, folder, header, netlist_text, compensation):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(netlist_text)
        self.compensation = compensation
        self._cache = {}

    def _run(self, bench, extra_control=(), settings=None):
        (self.folder / f"{bench}.sp").write_text(
            bench_deck(bench, self.header, self.netlist, extra_control, settings))
        with open(self.folder / f"{bench}.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = (self.folder / f"{bench}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()]
        if result.returncode != 0 or bad:
            raise MeasureError(f"{self.folder.name}/{bench}: ngspice failed "
                               f"(exit {result.returncode}): {bad[:1]}")
        return text

    def _once(self, name, function):
        if name not in self._cache:
            self._cache[name] = function()
        return self._cache[name]

    def differential_margin(self):
        def measure():
            self._run("stability")
            return tian_margin(self.folder, "dm_g1")[0]
        return self._once("pm_diff", measure)

    def common_mode_margin(self):
        """Worst margin of both common-mode loops at every gain, from the
        loops bench without its differential probes."""
        def measure():
            self._run("loops", settings={"probe_dm": 0})
            return min(tian_margin(self.folder, probe)[0] for probe in COMMON_MODE_PROBES)
        return self._once("pm_cm", measure)

    def unity_gain_and_cc(self):
        """Open-loop unity-gain frequency and the Cc of one side in F."""
        def measure():
            paths = self.compensation.instance_paths("cc")
            total = " + ".join(paths)
            text = self._run("openloop", [f"let cc_side = {total}", 'echo "cc_side = $&cc_side"'])
            found = re.findall(r"^cc_side = (\S+)", text, re.MULTILINE)
            if len(found) != 1:
                raise MeasureError(f"{self.folder.name}/openloop: Cc not printed")
            frequency, vectors = read_table(self.folder / "ol_high.dat", ["ad"])
            return unity_gain_frequency(frequency, vectors["ad"]), float(found[0])
        return self._once("ugb", measure)


# ----------------------------------------------------------------------------
# Retuned reference
# ----------------------------------------------------------------------------

def retune(folder, header, compensation, cnm_units, pm_diff, pm_cm,
           bracket=(CC_LOW, CC_HIGH, CC_STEPS)):
    """Amplifier with Cnm at cnm_units a side and the smallest Cc that
    meets both margins, found on the design's Cc scaled over the bracket
    (low, high, steps)."""
    folder = Path(folder)
    tried = {}

    def meets(scale):
        index = len(tried) + 1
        amplifier = Amplifier(folder / f"step_{index:02d}", header,
                              compensation.variant(scale, cnm_units), compensation)
        tried[scale] = amplifier
        differential = amplifier.differential_margin()
        passed = differential >= pm_diff
        common = None
        if passed:
            common = amplifier.common_mode_margin()
            passed = common >= pm_cm
        log(f"nmc: Cnm {cnm_units:g} Cc x{scale:.4f}: pm_diff {differential:.2f}"
            + (f" pm_cm {common:.2f}" if common is not None else "")
            + (" meets" if passed else " short"))
        return passed

    scale, trials = smallest_passing(meets, *bracket)
    return scale, tried[scale], len(trials)


def bench():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and run_dir):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    for source, copy in ((header, "header.spice"), (netlist, "netlist.spice")):
        if Path(source).resolve() != (Path(run_dir) / copy).resolve():
            shutil.copyfile(source, Path(run_dir) / copy)
    compensation = Compensation(Path(netlist).read_text())
    log(f"nmc: Cc {compensation.cc_units:g} units, Cnm {compensation.cnm_units:g} units a side")

    design = Amplifier(Path(run_dir) / "design", header, compensation.variant(1.0, compensation.cnm_units),
                       compensation)
    ugb, cc = design.unity_gain_and_cc()
    pm_diff, pm_cm = design.differential_margin(), design.common_mode_margin()
    lines = [figure("ugb_mhz", ugb / 1e6), figure("pm_diff_deg", pm_diff), figure("pm_cm_deg", pm_cm),
             figure("cc_pf", cc * 1e12), figure("cnm_units", compensation.cnm_units)]

    scale, reference, steps = retune(Path(run_dir) / "reference", header, compensation, 0, pm_diff, pm_cm,
                                     (REFERENCE_LOW, REFERENCE_HIGH, REFERENCE_STEPS))
    ref_ugb, ref_cc = reference.unity_gain_and_cc()
    lines += [figure("ref_ugb_mhz", ref_ugb / 1e6),
              figure("ref_pm_diff_deg", reference.differential_margin()),
              figure("ref_pm_cm_deg", reference.common_mode_margin()),
              figure("ref_cc_pf", ref_cc * 1e12),
              figure("ref_cc_units", compensation.cc_units * scale),
              figure("search_steps", steps),
              figure("bw_ratio", ugb / ref_ugb)]
    return lines


# ----------------------------------------------------------------------------
# make nmc
# ----------------------------------------------------------------------------

CSV_COLUMNS = ("series", "cnm_units", "cc_units", "cc_pf", "ugb_mhz", "pm_diff_deg", "pm_cm_deg", "status")


def sweep_point(series, folder, header, compensation, cnm_units, cc_scale=None, targets=None):
    """One CSV row; a point that cannot be simulated or measured is written
    as failed."""
    try:
        if cc_scale is None:
            cc_scale, amplifier, _ = retune(folder, header, compensation, cnm_units, *targets)
        else:
            amplifier = Amplifier(folder, header, compensation.variant(cc_scale, cnm_units), compensation)
        ugb, cc = amplifier.unity_gain_and_cc()
        values = (cnm_units, compensation.cc_units * cc_scale, cc * 1e12, ugb / 1e6,
                  amplifier.differential_margin(), amplifier.common_mode_margin())
        return [series] + [f"{value:.5g}" for value in values] + ["ok"]
    except MeasureError as error:
        log(f"nmc sweep: {series} Cnm {cnm_units:g} failed: {error}")
        cc_text = "" if cc_scale is None else f"{compensation.cc_units * cc_scale:.5g}"
        return [series, f"{cnm_units:g}", cc_text, "", "", "", "", "failed"]


def sweep(run_dir, csv_path):
    run_dir = Path(run_dir).resolve()
    header = run_dir / "header.spice"
    netlist = run_dir / "netlist.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: missing; run the nmc bench first")
    compensation = Compensation(netlist.read_text())
    work = run_dir / "sweep"

    design = Amplifier(work / "design", header, compensation.variant(1.0, compensation.cnm_units), compensation)
    targets = (design.differential_margin(), design.common_mode_margin())
    log(f"nmc sweep: targets pm_diff {targets[0]:.2f}, pm_cm {targets[1]:.2f}")

    jobs = []
    for cnm in SWEEP_CNM_UNITS:
        jobs.append(("retuned", work / f"retuned_cnm{cnm:g}", cnm, None))
    for cnm in (0, compensation.cnm_units):
        for scale in SWEEP_CC_SCALES:
            jobs.append((f"cc_cnm{cnm:g}", work / f"cc_cnm{cnm:g}_x{scale:g}", cnm, scale))
    with ThreadPoolExecutor(max_workers=SWEEP_WORKERS) as pool:
        rows = list(pool.map(lambda job: sweep_point(job[0], job[1], header, compensation, job[2], job[3],
                                                     targets), jobs))

    text = [f"# make nmc: extracted pga_core at {run_dir.name} from {run_dir.relative_to(ROOT)}; "
            f"retuned rows meet pm_diff {targets[0]:.2f} deg and pm_cm {targets[1]:.2f} deg "
            f"(the design at Cnm {compensation.cnm_units:g} unit a side)",
            ",".join(CSV_COLUMNS)]
    text += [",".join(row) for row in rows]
    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    Path(csv_path).write_text("\n".join(text) + "\n")
    failed = sum(row[-1] == "failed" for row in rows)
    log(f"nmc sweep: {len(rows)} points, {failed} failed, written to {csv_path}")
    return failed


def main(argv):
    try:
        if len(argv) == 1:
            print("\n".join(bench()))
            return 0
        if len(argv) == 4 and argv[1] == "sweep":
            return 1 if sweep(argv[2], argv[3]) else 0
    except MeasureError as error:
        log(f"nmc: {error}")
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
