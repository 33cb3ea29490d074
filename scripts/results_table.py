#!/usr/bin/env python3
"""Results by row and corner, with each row's worst margin, from a sign-off run's values.csv."""
import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import study  # noqa: E402
from boatswain.measure import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"

# where each bench's figures come from
SOURCE = {
    "ring": "transistors, ring bench, without mismatch",
    "ring_seeds": "transistors, seeded ring bench, 15 mV sigma threshold mismatch on every device",
    "divider": "transistors, divider bench",
    "loop": "transistors, loop bench",
    "model": "model bench: the real-number model with this corner's block parameters",
    "pfdcp": ("transistors, pfdcp bench, worst of 20 seeds with 15 mV sigma threshold mismatch on every "
              "device of the detector and pump"),
    "logic": "RTL testbench around the model with the tt parameter file",
    "noise": "noise bench: sensitivities simulated on transistors, device noise from .noise (an estimate)",
    "flow": "the logic through the kit's OpenROAD flow, routed, slow and fast Liberty",
}
SOURCE_BY_ROW = {
    "acquisition_lock": "loop bench settling run: ring and dividers modelled in phase, other blocks transistors",
    "lock_typical": "loop bench transistor run, every block transistors",
    "lock": "loop bench transistor run, every block transistors",
    "model_agreement": "loop bench: transistor run against the model started from its state",
}
# a row whose name alone does not say which figure it is
ROW_TEXT = {
    "bandwidth": "bandwidth (open-loop unity gain)",
}


def read_values(path):
    """{row: {where: [values]}} from values.csv, every value kept in its order; a line without a
    number fails."""
    rows = {}
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path} line {number}: no number in {record['value']!r}")
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number}: {value} is not finite")
            rows.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    if not rows:
        raise MeasurementError(f"{path}: no values")
    return rows


def limit_text(spec):
    bound = []
    if "min" in spec:
        bound.append(f">= {spec['min']}")
    if "max" in spec:
        bound.append(f"<= {spec['max']}")
    text = " and ".join(bound) or "printed"
    return text + " (stretch)" * bool(spec.get("stretch"))


def worst_margin(row, found):
    """(margin, where) of the value nearest its limit, or None for a row with no limit or value."""
    if row is None or not found:
        return None
    where = min(found, key=lambda key: min(row.margin(value) for value in found[key]))
    return min(row.margin(value) for value in found[where]), where


def corner_text(row, values):
    """The worst of a corner's values for a row with a limit, else their range."""
    if not values:
        return ""
    if row is not None:
        worst = min(values, key=row.margin)
        return f"{worst:.4g}" + (f" (worst of {len(values)})" if len(values) > 1 else "")
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(values, run_name, root=ROOT):
    paths = [pathlib.Path(root) / study.LIMITS, pathlib.Path(root) / study.CONFIG]
    specs = [spec for path in paths for spec in tomllib.loads(path.read_text()).get("spec", [])]
    limited = {row.name: row for row in study.read_rows(paths)}
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | unit | worst margin | source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for spec in specs:
        name = spec["name"]
        found = values.get(name, {})
        cells = []
        for corner in CORNERS:
            here = [corner_text(limited.get(name), values) for where, values in found.items()
                    if where.split()[0] == corner]
            cells.append(", ".join(here))
        margin = worst_margin(limited.get(name), found)
        margin_text = "" if margin is None else f"{margin[0]:.3g} at {margin[1]}"
        source = SOURCE_BY_ROW.get(name, SOURCE.get(spec["figure"].split(".")[0], "not built"))
        lines.append(f"| {ROW_TEXT.get(name, name)} | {limit_text(spec)} | " + " | ".join(cells) +
                     f" | {spec.get('unit', '')} | {margin_text} | {source} |")
    return (f"Every figure below comes from {run_name}. A blank cell was not measured, and "
            "signoff/pending says why. Where a bench prints a row's figure several times at one corner "
            "(once a ratio, say), the cell gives the worst of them. The margin is the distance "
            "inside the limit of the value nearest it, in the row's unit, negative outside.\n\n" + "\n".join(lines) + "\n")


def write_results(text, target, run_name):
    pathlib.Path(target).write_text(
        f"<!-- Generated by scripts/results_table.py from {run_name}; do not edit. -->\n"
        "# Results by row and corner\n\n" + text)


def write_into(text, target):
    """Replace the part of `target` between the results markers."""
    page = pathlib.Path(target).read_text()
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise MeasurementError(f"{target}: no single pair of results markers")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    pathlib.Path(target).write_text(head + BEGIN + "\n\n" + text + "\n" + END + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("target", help="results page to write (doc/results.md)")
    parser.add_argument("run_name", help="the run, as the page names it")
    parser.add_argument("--into", help="a page whose results markers get the same table")
    args = parser.parse_args()
    try:
        text = table(read_values(args.values), args.run_name)
        write_results(text, args.target, args.run_name)
        if args.into:
            write_into(text, args.into)
    except MeasurementError as exc:
        sys.exit(f"results_table: {exc}")


if __name__ == "__main__":
    main()
