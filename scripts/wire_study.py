#!/usr/bin/env python3
"""Every bench at wire = 2 next to the same benches at wire = 1: the margin of every figure that has a row."""
import argparse
import csv
import datetime
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import study  # noqa: E402
from boatswain.measure import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
BENCHES = {"ring": CORNERS, "divider": CORNERS, "pfdcp": CORNERS, "model": CORNERS,
           "loop": ("tt",), "noise": CORNERS}
WIRES = (1.0, 2.0)


def case_name(bench, corner, wire):
    return f"{bench}_{corner}_wire{wire:g}"


def all_cases(folder, corners, wires):
    cases = []
    # the doubled loads first, because the wire = 1 side may come from a sign-off report
    for wire in sorted(wires, reverse=True):
        for bench, names in BENCHES.items():
            for corner in names:
                name = case_name(bench, corner, wire)
                cases.append(study.signoff_case(name, bench, corner,
                                                corners[corner] | {"wire": wire}, folder / name))
    return cases


def chosen(cases, only):
    """The cases named, or those that match every kind of word given: `model,tt,wire2` is the
    model at tt at wire 2, and `ring,divider` both benches at every corner and wire."""
    words = {word for word in only.replace(",", " ").split() if word}
    if not words:
        return cases
    kinds = [{case.bench for case in cases}, {case.corner for case in cases},
             {f"wire{case.conditions['wire']:g}" for case in cases}]
    names = {case.name for case in cases}
    unknown = words - names - set().union(*kinds)
    if unknown:
        raise SystemExit(f"unknown case, bench, corner or wire: {', '.join(sorted(unknown))}")
    picked = []
    for case in cases:
        tags = (case.bench, case.corner, f"wire{case.conditions['wire']:g}")
        given = [(tag, kind & words) for tag, kind in zip(tags, kinds) if kind & words]
        if case.name in words or (given and all(tag in group for tag, group in given)):
            picked.append(case)
    return picked


def values_records(path, run, rows, corners):
    """Records of the wire = 1 figures of a sign-off report's values.csv (row, where, value, ...),
    the values of each row at its corner alone, filed under the row's figure."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no file {path}")
    by_name = {row.name: row for row in rows}
    records = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise MeasurementError(f"{path}: columns {reader.fieldnames}, row, where and value needed")
        source = {}
        for line in reader:
            row = by_name.get(line["row"])
            if row is None or row.bench not in BENCHES or line["where"] not in BENCHES[row.bench]:
                continue
            name = case_name(row.bench, line["where"], 1.0)
            record = records.setdefault(name, {
                "case": name, "bench": row.bench, "corner": line["where"],
                "conditions": corners[line["where"]] | {"wire": 1.0}, "qualifiers": [""],
                "quantities": [], "figures": {}, "failed": "", "run": run})
            try:
                value = float(line["value"])
            except ValueError as exc:
                raise MeasurementError(f"{path}: row {line['row']} at {line['where']}: "
                                       f"{line['value']!r} is not a number") from exc
            # rows that share a figure repeat its values, so the first row's are kept
            if source.setdefault((name, row.quantity), row.name) != row.name:
                continue
            record["figures"].setdefault(row.quantity, []).append(value)
    return records


def write_table(folder, rows, corners, extra=None):
    records = study.load_records(folder) | (extra or {})
    runs = study.Runs()
    lines = []
    failures = []
    for bench, names in BENCHES.items():
        for corner in names:
            sides = [records.get(case_name(bench, corner, wire)) for wire in WIRES]
            if not any(sides):
                continue
            found = []
            for side in sides:
                found.append({(row.quantity, row.minimum, row.maximum): (value, margin, count)
                              for _, row, value, margin, count
                              in (study.figure_rows(side, rows) if side else [])})
                if side and side["failed"]:
                    failures.append(f"{side['case']} ({runs.label(side['run'])}): {side['failed']}")
            labels = [runs.label(side["run"]) if side else "" for side in sides]
            wire2 = {(row.quantity, row.minimum, row.maximum): row.name for row in
                     study.applicable(rows, bench, corner, corners[corner] | {"wire": 2.0})}
            for row in study.applicable(rows, bench, corner, corners[corner] | {"wire": 1.0}):
                key = (row.quantity, row.minimum, row.maximum)
                names = row.name if wire2.get(key, row.name) == row.name else wire2[key]
                cells = [corner, bench, f"{row.quantity} ({names})", row.limit_text()]
                for side, label, figures in zip(sides, labels, found):
                    if side and key in figures:
                        value, margin, count = figures[key]
                        shown = study.number(value) + (f" (worst of {count})" if count > 1 else "")
                        cells += [shown, study.number(margin), label]
                    else:
                        cells += ["no value" if side else "not run", "", label]
                lines.append(cells)
    written = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = ["corner", "bench", "figure (rows)", "limit", "wire 1", "margin", "run",
              "wire 2", "margin", "run"]
    text = (f"Wire study, table written {written}\n\n" + study.markdown(header, lines)
            + "\n" + runs.legend() + "\n")
    if failures:
        text += "\nFailed runs:\n\n" + "\n".join(f"- {line}" for line in failures) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="",
                        help="cases, benches, corners or wire1/wire2, with commas between them")
    parser.add_argument("--slots", type=int, default=2, help="simulators at once")
    parser.add_argument("--wire1-values",
                        help="take the wire = 1 figures from this sign-off report's values.csv")
    parser.add_argument("--wire1-run", help="the name of that sign-off run, for the table")
    parser.add_argument("--out", default=str(ROOT / "build/wire_study"))
    parser.add_argument("--table", action="store_true",
                        help="write the table from the kept records and run nothing")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    rows = study.project_rows()
    corners = study.corner_table()

    extra = {}
    wires = WIRES
    if args.wire1_values:
        if not args.wire1_run:
            raise SystemExit("--wire1-values needs --wire1-run, the name of the run it comes from")
        extra = values_records(args.wire1_values, {"name": args.wire1_run}, rows, corners)
        wires = (2.0,)

    records = {}
    if not args.table:
        cases = chosen(all_cases(folder, corners, wires), args.only)
        records = study.run_cases(cases, args.slots, rows,
                                  on_done=lambda record: write_table(folder, rows, corners, extra))
    print(write_table(folder, rows, corners, extra))
    return 1 if any(record["failed"] for record in records.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
