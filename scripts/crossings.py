#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings of the corner ranges, and the pump-reference case."""
import argparse
import datetime
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from boatswain import bench, spice, study  # noqa: E402
from boatswain.measure import MeasurementError  # noqa: E402

# crossing: base corner and the conditions that move away from it
CROSSINGS = {
    "slow_cold": ("ss_hot", {"temp": -40.0}),
    "fast_hot": ("ff_cold", {"temp": 125.0, "vdd": 0.665}),
    "slow_low_passives": ("ss_hot", {"rscale": 0.8, "cscale": 0.9}),
    "fast_high_passives": ("ff_cold", {"rscale": 1.2, "cscale": 1.1}),
}
# The divider's cells hold no resistor or capacitor, so its passive crossings would repeat its
# corner runs.
BLOCKS = {
    "divider": ("slow_cold", "fast_hot"),
    "model": tuple(CROSSINGS),
    "ring": tuple(CROSSINGS),
    "pfdcp": tuple(CROSSINGS),
}

# pump reference: trimmed at one temperature end, run at the other
EXTREMES = {"slow": "ss_hot", "fast": "ff_cold"}
ENDS = {"cold": -40.0, "hot": 125.0}
LOCK_FIGURES = ("bandwidth_mhz", "phase_margin_deg")


def crossing_cases(folder, corners):
    cases = []
    for block, names in BLOCKS.items():
        for name in names:
            base, changes = CROSSINGS[name]
            conditions = corners[base] | changes
            cases.append(study.signoff_case(f"{block}_{name}", block, base, conditions,
                                            folder / f"{block}_{name}"))
    return cases


def pump_reference_cases(folder, corners, workers):
    cases = []
    for extreme, base in EXTREMES.items():
        name = f"pump_reference_{extreme}"
        command = [sys.executable, str(ROOT / "scripts/crossings.py"), "--pump-reference", extreme,
                   "--workers", str(workers), "--out", str(folder / name)]
        cases.append(study.Case(name, "model", base, dict(corners[base]), command, folder / name,
                                minutes=60, weight=workers,
                                qualifiers=tuple(f"trim_{end}" for end in ENDS),
                                quantities=LOCK_FIGURES, through_signoff=False))
    return cases


def block_of(case):
    return "pump_reference" if case.name.startswith("pump_reference") else case.bench


def chosen(cases, only):
    """The cases named, or of the blocks or crossings named; the pump-reference cases, which
    run the model, go by the block name pump_reference."""
    words = {word for word in only.replace(",", " ").split() if word}
    if not words:
        return cases

    def tags(case):
        block = block_of(case)
        return {case.name, block, case.name.removeprefix(block + "_")}

    unknown = words - set().union(*(tags(case) for case in cases))
    if unknown:
        raise SystemExit(f"unknown case or block: {', '.join(sorted(unknown))}")
    return [case for case in cases if words & tags(case)]


# pump reference

def control_for(params, band, frequency):
    """VCTRL at which the band's curve reaches `frequency`, by linear interpolation on its first
    crossing; a band that never reaches it raises."""
    grid = params["vctrl_grid_v"]
    curve = params[f"band{band:02d}_hz"]
    for k in range(grid.size - 1):
        low, high = curve[k], curve[k + 1]
        if not (low > 0 and high > 0):
            continue
        if (low - frequency) * (high - frequency) <= 0 and high != low:
            return float(grid[k] + (frequency - low) / (high - low) * (grid[k + 1] - grid[k]))
    running = curve[curve > 0]
    span = (f"{running.min() / 1e9:.3f} to {running.max() / 1e9:.3f} GHz" if running.size
            else "no oscillating point")
    raise MeasurementError(f"band {band} spans {span}, {frequency / 1e9:.3g} GHz needed")


def pump_reference(extreme, folder, workers, given=None):
    """Characterise both temperature ends (or read the parameter files `given` for them), cold
    start every ratio at each end, and print the locked bandwidth and phase margin of those
    codes with the other end's parameters."""
    import characterise
    import model

    folder = pathlib.Path(folder).resolve()
    base = EXTREMES[extreme]
    paths, params = {}, {}
    for end, temp in ENDS.items():
        if given and given.get(end):
            paths[end] = pathlib.Path(given[end]).resolve()
            params[end] = characterise.read_params(paths[end])
            continue
        corner = spice.Corner(base)
        corner.temp = temp
        corner.name = f"{base}_at_{temp:g}C"
        measured = characterise.characterise(corner, folder / f"char_{end}", workers)
        paths[end] = characterise.write_params(
            measured, folder / f"params_{end}.txt",
            f"scripts/crossings.py --pump-reference {extreme}: {base} at {temp:g} C")
        params[end] = characterise.read_params(paths[end])

    # A ratio whose cold start or band fails is reported at the end, after the others' figures.
    problems = []
    starts = {end: {} for end in ENDS}
    for end in ENDS:
        for n in model.RATIOS:
            try:
                starts[end][n] = model.cold_start(paths[end], folder / f"model_{end}", n)
            except MeasurementError as exc:
                problems.append(f"cold start at {ENDS[end]:g} C: {exc}")

    figures = {}
    for trim_end, run_end in (("cold", "hot"), ("hot", "cold")):
        label = f"trim_{trim_end}"
        there = params[run_end]
        for n in sorted(starts[trim_end]):
            start = starts[trim_end][n]
            band, trim = start["band"], start["trim"]
            try:
                vctrl = control_for(there, band, n * model.F_REF)
            except MeasurementError as exc:
                problems.append(f"trimmed at {ENDS[trim_end]:g} C, run at {ENDS[run_end]:g} C, "
                                f"N = {n}: {exc}")
                continue
            icp, kvco = model.locked_gains(there, band, trim, vctrl)
            crossing, margin = model.bandwidth_margin(icp, kvco, there["r_ohm"], there["c1_f"],
                                                      there["c2_f"], n, model.T_REF)
            figures.setdefault(f"{label}.bandwidth_mhz", []).append(crossing / 1e6)
            figures.setdefault(f"{label}.phase_margin_deg", []).append(margin)
            here_icp, _ = model.locked_gains(params[trim_end], band, trim, start["vctrl_v"])
            figures.setdefault(f"{label}.info", []).append(
                (n, band, trim, start["vctrl_v"], vctrl, here_icp * 1e6, icp * 1e6, kvco / 1e9))

    for name, values in figures.items():
        if name.endswith(".info"):
            continue
        for value in values:
            print(f"{name} = {value:.6g}")
    for name, values in figures.items():
        if not name.endswith(".info"):
            continue
        label = name.removesuffix(".info")
        for n, band, trim, vctrl_here, vctrl, icp_here, icp, kvco in values:
            bench.print_figures({f"{label}.band_n{n}": band, f"{label}.trim_n{n}": trim,
                                 f"{label}.vctrl_trimmed_n{n}_v": vctrl_here,
                                 f"{label}.vctrl_run_n{n}_v": vctrl,
                                 f"{label}.icp_trimmed_n{n}_ua": icp_here,
                                 f"{label}.icp_run_n{n}_ua": icp,
                                 f"{label}.kvco_run_n{n}_ghz_per_v": kvco})
    if problems:
        raise MeasurementError("; ".join(problems))


def reuse(cases):
    for case in cases:
        if case.through_signoff:
            continue
        files = [case.folder / f"params_{end}.txt" for end in ENDS]
        earlier = case.folder / "record.json"
        if not all(path.is_file() for path in files) or not earlier.is_file():
            raise SystemExit(f"{case.name}: no parameter files and record of an earlier run")
        run = json.loads(earlier.read_text())["run"]
        case.command += ["--params-cold", str(files[0]), "--params-hot", str(files[1])]
        case.note = f"parameter files characterised in the run of {study.run_label(run)}"


# table

def write_table(folder, rows):
    records = study.load_records(folder)
    runs = study.Runs()
    lines = []
    for name in sorted(records, key=lambda case: (records[case]["bench"], case)):
        record = records[name]
        label = runs.label(record["run"])
        for qualifier, row, value, margin, count in study.figure_rows(record, rows):
            where = name
            if qualifier:
                trim_end = qualifier.removeprefix("trim_")
                run_end = next(end for end in ENDS if end != trim_end)
                where += f", trimmed at {ENDS[trim_end]:g} C, run at {ENDS[run_end]:g} C"
            shown = study.number(value) + (f" (worst of {count})" if count > 1 else "")
            lines.append([where, record["bench"], f"{row.quantity} ({row.name})", shown,
                          row.limit_text(), "pass" if margin >= 0 else "miss", label])
        if record["failed"]:
            lines.append([name, record["bench"], "", "", "", f"failed: {record['failed']}", label])
    notes = [f"- {name}: {record['note']}" for name, record in sorted(records.items())
             if record.get("note")]
    commits = sorted({record["run"]["commit"] for record in records.values()})
    written = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = (f"Crossings of commit {', '.join(commits) or 'none'}, table written {written}\n\n"
            + study.markdown(["case", "block", "figure", "value", "limit", "pass/miss", "run"],
                             lines)
            + "\n" + runs.legend() + "\n")
    if notes:
        text += "\n" + "\n".join(notes) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="",
                        help="cases or blocks, with commas between them (default every case)")
    parser.add_argument("--slots", type=int, default=2, help="simulators at once")
    parser.add_argument("--workers", type=int, default=2,
                        help="simulators of each pump-reference characterisation")
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--reuse-params", action="store_true",
                        help="pump reference: take the parameter files that an earlier run of "
                             "the case left in its folder instead of characterising again")
    parser.add_argument("--table", action="store_true",
                        help="write the table from the kept records and run nothing")
    parser.add_argument("--pump-reference", choices=sorted(EXTREMES),
                        help="run one pump-reference case in this process")
    parser.add_argument("--params-cold", help="pump reference: this parameter file for -40 C")
    parser.add_argument("--params-hot", help="pump reference: this parameter file for 125 C")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()

    if args.pump_reference:
        given = {"cold": args.params_cold, "hot": args.params_hot}
        bench.run_main(lambda: pump_reference(args.pump_reference, folder, args.workers, given),
                       "pump reference")
        return 0

    rows = study.project_rows()
    if not args.table:
        corners = study.corner_table()
        cases = chosen(crossing_cases(folder, corners)
                       + pump_reference_cases(folder, corners, args.workers), args.only)
        if args.reuse_params:
            reuse(cases)
        records = study.run_cases(cases, args.slots, rows,
                                  on_done=lambda record: write_table(folder, rows))
    else:
        records = {}
    print(write_table(folder, rows))
    return 1 if any(record["failed"] for record in records.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
