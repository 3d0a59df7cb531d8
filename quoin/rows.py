# ----------------------------------------------------------------------------
# quoin/rows.py     datasheet table from a sign-off run's values
# ----------------------------------------------------------------------------

"""Usage: python3 -m quoin.rows [--readme FILE] RUN VALUES_CSV CONFIG [VALUES_CSV CONFIG ...]

Reads the rows of each configuration (with its included limits) and the
values.csv that `signoff run` left for it in build/signoff/NAME/spec, and
prints the datasheet's table of rows as reStructuredText, headed by a
comment that names the run (RUN, free text). With --readme, the main rows
are also typed out as a Markdown table between the markers README_BEGIN
and README_END in FILE.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

from quoin.data import MeasureError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

# the README's short table
MAIN_ROWS = ("dc_gain", "ugb", "pm_diff", "pm_cm", "swing_high", "swing_low", "settling", "top_settling",
             "offset", "iq", "function", "thd_g1", "thd_g8", "idd_pd_tt", "idd_pd", "wake", "gainchange")
README_BEGIN = "<!-- rows: typed out by quoin/rows.py (make rows) -->"
README_END = "<!-- end of rows -->"

# what each bench simulates
BASIS = {
    "model": "model",
    "logic": "RTL",
    "flow":  "routed",
    "nmc":   "extracted",
}


def load_rows(config):
    """Every [[spec]] of a configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            rows += load_rows(Path(name))
    return rows + list(data.get("spec", []))


def read_values(path):
    """Values by row, as (corner, where, value) tuples."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise MeasureError(f"{path}:{number}: unparsed value {record['value']!r}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value")
            where = record["where"] or ""
            corner = where.split()[0] if where.split() else ""
            values.setdefault(record["row"], []).append((corner, where, value))
    return values


def margin(row, value):
    """Distance from the nearer bound, negative when the value misses it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise MeasureError(f"{row['name']}: no bound")
    return min(distances)


def worst(row, entries):
    """The entry nearest to or furthest past the row's bound."""
    if not entries:
        raise MeasureError(f"{row['name']}: no values")
    return min(entries, key=lambda entry: margin(row, entry[2]))


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def table(rows, values, pending=()):
    """Lines of a list-table: row, limit, worst and where, typical, basis, status."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where",
             "     - Typical (tt)", "     - Basis", "     - Status"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        basis = BASIS.get(bench, "extracted")
        entries = values.get(row["name"], [])
        if entries:
            corner, where, value = worst(row, entries)
            typical = [entry for entry in entries if entry[0] == "tt"]
            typical_text = number(worst(row, typical)[2]) if typical and not row.get("samples") else ""
            met = margin(row, value) >= 0
            status = "met" if met else "unmet"
            worst_text = number(value)
        else:
            where, worst_text, typical_text = "", "", ""
            status = "not measured"
        if row.get("stretch"):
            status += " (stretch)"
        elif row["name"] in pending:
            status += ", open in signoff/pending"
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}", f"     - {worst_text}",
                  f"     - {where}", f"     - {typical_text}", f"     - {basis}", f"     - {status}"]
    return lines


def summary(rows, values, pending=()):
    """One (row, limit, worst, where, basis, status) tuple of text for each main row."""
    by_name = {row["name"]: row for row in rows}
    absent = [name for name in MAIN_ROWS if name not in by_name]
    if absent:
        raise MeasureError(f"main rows not in the configurations: {', '.join(absent)}")
    lines = []
    for name in MAIN_ROWS:
        row = by_name[name]
        basis = BASIS.get(row["figure"].split(".")[0], "extracted")
        entries = values.get(name, [])
        if not entries:
            raise MeasureError(f"{name}: no values")
        _, where, value = worst(row, entries)
        status = "met" if margin(row, value) >= 0 else "unmet"
        if name in pending:
            status += ", pending"
        lines.append((name, limit_text(row), number(value), where, basis, status))
    return lines


def readme_table(rows, values, run, pending=()):
    """The README's Markdown table of the main rows, headed by the run."""
    lines = [README_BEGIN, "", f"From {run}:", "",
             "| Row | Limit | Worst | Where | Basis | Status |",
             "|-----|-------|-------|-------|-------|--------|"]
    lines += [f"| {' | '.join(fields)} |" for fields in summary(rows, values, pending)]
    return lines + ["", README_END]


def replace_block(text, block):
    """text with the lines from README_BEGIN to README_END replaced by block."""
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin:
        raise MeasureError("README: no rows markers")
    return text[:begin] + "\n".join(block) + text[end + len(README_END):]


def pending_rows(path):
    """Row names that signoff/pending lists as NAME:spec:ROW."""
    path = Path(path)
    if not path.is_file():
        return set()
    names = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def main(argv):
    readme = None
    if argv[:1] == ["--readme"]:
        if len(argv) < 2:
            print(__doc__, file=sys.stderr)
            return 2
        readme, argv = Path(argv[1]), argv[2:]
    if len(argv) < 3 or len(argv) % 2 == 0:
        print(__doc__, file=sys.stderr)
        return 2
    run, pairs = argv[0], argv[1:]
    rows, values = [], {}
    for values_path, config in zip(pairs[0::2], pairs[1::2]):
        rows += load_rows(config)
        values.update(read_values(values_path))
    pending = pending_rows("signoff/pending")
    if readme is not None:
        if not readme.is_file():
            raise MeasureError(f"{readme}: missing")
        readme.write_text(replace_block(readme.read_text(), readme_table(rows, values, run, pending)))
    lines = [f".. generated by quoin/rows.py (make rows) from {' and '.join(pairs[0::2])}",
             f".. run: {run}", ""]
    print("\n".join(lines + table(rows, values, pending)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"rows: {error}", file=sys.stderr)
        sys.exit(1)
