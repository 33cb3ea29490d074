"""Shared parts of the design studies run outside sign-off: cases, figures, limits and tables."""
import dataclasses
import datetime
import json
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import time
import tomllib

from boatswain.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
LIMITS = "signoff/pll.limits.toml"
CONDITIONS = ("temp", "vdd", "wire", "rscale", "cscale")
DESIGN_PATHS = ("spice", "benches", "boatswain", "model", "rtl", "signoff")

# simulators each bench keeps busy at once
WEIGHTS = {"ring": 1, "divider": 1, "pfdcp": 2, "model": 2, "loop": 2, "noise": 1}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# figures

def parse_figures(text):
    """{name: [values]} of every `name = value` line. A line of that shape whose value is not one
    finite number raises, so that a garbled figure is never read as missing or zero."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise MeasurementError(f"line {number}: {name} has no number ({line.strip()!r})")
        figures.setdefault(name, []).append(float(word))
    return figures


# specification rows

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Distance inside the limit, negative outside; the nearer bound where there are two."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise MeasurementError(f"row {self.name} has no limit")
        return min(margins)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f">= {self.minimum:g}{unit}"
        else:
            text = f"<= {self.maximum:g}{unit}"
        return text + " (stretch)" * self.stretch


def read_rows(paths):
    """Every [[spec]] row with a limit, from the limits file and the configuration's own rows."""
    rows = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise MeasurementError(f"no file {path}")
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            if "min" not in entry and "max" not in entry:
                continue
            if "figure" not in entry or "." not in entry["figure"]:
                raise MeasurementError(f"{path}: row {entry.get('name')} has no BENCH.NAME figure")
            at = tuple(sorted((key, float(value)) for key, value in entry.get("at", {}).items()))
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), bool(entry.get("stretch", False)),
                            tuple(entry.get("corners", ())), at))
    if not rows:
        raise MeasurementError("no specification row with a limit")
    return rows


def project_rows(root=ROOT):
    return read_rows([pathlib.Path(root) / LIMITS, pathlib.Path(root) / CONFIG])


def corner_table(root=ROOT):
    limits = tomllib.loads((pathlib.Path(root) / LIMITS).read_text())
    table = {}
    for corner in limits["corner"]:
        params = corner.get("params", {})
        table[corner["name"]] = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"]),
                                 "wire": 1.0, "rscale": float(params["rscale"]),
                                 "cscale": float(params["cscale"])}
    return table


def applicable(rows, bench, corner, conditions, quantities=()):
    """The rows that hold `bench` at this corner and these conditions, one for each figure and
    limit: rows with the same limit on the same figure are merged under both names, and stay
    binding if any of them is. `quantities` narrows them to those figures."""
    merged = {}
    for row in rows:
        if row.bench != bench or (quantities and row.quantity not in quantities):
            continue
        if row.corners and corner not in row.corners:
            continue
        if any(not math.isclose(conditions.get(key, math.nan), value, abs_tol=1e-9)
               for key, value in row.at):
            continue
        key = (row.figure, row.minimum, row.maximum)
        if key in merged:
            old = merged[key]
            row = dataclasses.replace(old, name=f"{old.name}, {row.name}",
                                      stretch=old.stretch and row.stretch)
        merged[key] = row
    return list(merged.values())


def worst(row, values):
    """The value with the least margin, and that margin."""
    if not values:
        raise MeasurementError(f"no value for {row.figure}")
    value = min(values, key=row.margin)
    return value, row.margin(value)


def missing(figures, rows, qualifiers=("",)):
    """Figures that the rows need and the run did not print, under each qualifier."""
    names = []
    for qualifier in qualifiers:
        for row in rows:
            name = f"{qualifier}.{row.quantity}" if qualifier else row.quantity
            if name not in figures and name not in names:
                names.append(name)
    return names


# runs

def run_name(root=ROOT):
    """Commit, date, and the design files that differ from the commit, if any."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    files = changed_files(git("status", "--porcelain", "--untracked-files=no", "--",
                              *DESIGN_PATHS))
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"commit": commit, "date": date, "changed": files}


def changed_files(porcelain):
    """Paths of `git status --porcelain`: two status letters, a space, then the path."""
    return [line[3:] for line in porcelain.splitlines() if len(line) > 3]


def run_label(run):
    if "name" in run:
        return run["name"]
    text = f"commit {run['commit']}, {run['date']}"
    if run["changed"]:
        text += ", with local changes to " + ", ".join(run["changed"])
    return text


@dataclasses.dataclass
class Case:
    name: str
    bench: str
    corner: str
    conditions: dict
    command: list
    folder: pathlib.Path
    minutes: float
    weight: int = 1
    # the log that holds the figures; None for the command's own output
    figure_log: str = None
    qualifiers: tuple = ("",)
    # the figures judged, by name; empty for every figure that has a row
    quantities: tuple = ()
    through_signoff: bool = True
    note: str = ""


def bench_minutes(bench, root=ROOT):
    config = tomllib.loads((pathlib.Path(root) / CONFIG).read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return float(entry.get("minutes", 30))
    raise MeasurementError(f"no bench {bench} in {CONFIG}")


def signoff_case(name, bench, corner, conditions, folder, root=ROOT):
    """A bench run by `signoff sim` at one point. Every condition is given explicitly, so the
    rows that carry their own `at` (crossing and wire rows) fold into the same single run."""
    folder = pathlib.Path(folder)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(folder / "signoff")]
    for key in CONDITIONS:
        command += ["--at", f"{key}={conditions[key]:g}"]
    return Case(name, bench, corner, dict(conditions), command, folder,
                bench_minutes(bench, root), WEIGHTS.get(bench, 2))


def command_logs(case):
    return sorted((case.folder / "signoff" / "spec" / case.bench).glob("*/command.log"))


def environment():
    """The caller's environment with this Python first on PATH, so that benches started by
    signoff find the same packages."""
    env = dict(os.environ)
    env["PATH"] = str(pathlib.Path(sys.executable).parent) + os.pathsep + env.get("PATH", "")
    return env


def tail(text, lines=3):
    kept = [line.strip() for line in text.splitlines() if line.strip()]
    return " / ".join(kept[-lines:])[-400:] or "no output"


def judge_case(case, status, output, rows):
    """The case's record from its finished process: status is the exit code, or "timeout"."""
    record = {"case": case.name, "bench": case.bench, "corner": case.corner,
              "conditions": case.conditions, "qualifiers": list(case.qualifiers),
              "quantities": list(case.quantities), "figures": {}, "failed": "",
              "note": case.note}
    if status == "timeout":
        record["failed"] = f"timed out after {case.minutes * 1.25 + 5:.0f} minutes"
        return record
    text = output
    if case.through_signoff:
        if status not in (0, 1):
            record["failed"] = f"signoff exited {status}: {tail(output)}"
            return record
        logs = command_logs(case)
        if len(logs) != 1:
            record["failed"] = f"signoff ran {len(logs)} bench runs, one expected: {tail(output)}"
            return record
        text = logs[0].read_text(errors="replace")
        unmeasured = [line.split(":", 1)[1].strip() for line in output.splitlines()
                      if line.startswith("row ") and ", not measured:" in line]
        if unmeasured:
            record["failed"] = unmeasured[0]
    elif status != 0:
        said = [line.strip() for line in output.splitlines() if " failed: " in line]
        record["failed"] = f"exited {status}: {said[-1] if said else tail(output)}"
    try:
        record["figures"] = parse_figures(text)
    except MeasurementError as exc:
        record["failed"] = record["failed"] or str(exc)
        return record
    needed = applicable(rows, case.bench, case.corner, case.conditions, case.quantities)
    absent = missing(record["figures"], needed, case.qualifiers)
    if absent and not record["failed"]:
        record["failed"] = f"no figure {', '.join(absent)}: {tail(text)}"
    return record


def run_cases(cases, slots, rows, root=ROOT, on_done=None):
    """Run the cases, as many at once as their weights fit into `slots` simulators, in the
    given order where they fit; return their records."""
    pending = list(cases)
    running = {}
    records = {}
    env = environment()
    while pending or running:
        used = sum(min(case.weight, slots) for case, _, _, _ in running.values())
        for case in list(pending):
            if used + min(case.weight, slots) > slots:
                continue
            case.folder.mkdir(parents=True, exist_ok=True)
            log = open(case.folder / "run.log", "w")
            run = run_name(root)
            print(f"{datetime.datetime.now():%H:%M} start {case.name}: {' '.join(case.command)}",
                  flush=True)
            process = subprocess.Popen(case.command, cwd=root, env=env, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True)
            running[process.pid] = (case, process, log, (time.time(), run))
            pending.remove(case)
            used += min(case.weight, slots)
        time.sleep(2)
        for pid, (case, process, log, (started, run)) in list(running.items()):
            status = process.poll()
            if status is None and time.time() - started > (case.minutes * 1.25 + 5) * 60:
                os.killpg(pid, signal.SIGKILL)
                process.wait()
                status = "timeout"
            if status is None:
                continue
            log.close()
            output = (case.folder / "run.log").read_text(errors="replace")
            record = judge_case(case, status, output, rows)
            record["run"] = run
            record["minutes"] = round((time.time() - started) / 60, 1)
            (case.folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
            records[case.name] = record
            del running[pid]
            print(f"{datetime.datetime.now():%H:%M} done {case.name} in {record['minutes']} min"
                  + (f": FAILED {record['failed']}" if record["failed"] else ""), flush=True)
            if on_done:
                on_done(record)
    return records


def load_records(folder):
    """Every case record kept under folder/*/record.json, by case name."""
    records = {}
    for path in sorted(pathlib.Path(folder).glob("*/record.json")):
        record = json.loads(path.read_text())
        records[record["case"]] = record
    return records


# tables

def markdown(header, lines):
    def cell(value):
        return str(value).replace("|", r"\|")

    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(value) for value in line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def number(value):
    return f"{value:.4g}"


class Runs:
    """Short labels (r1, r2, ...) for the runs that a table quotes, in order of first use."""

    def __init__(self):
        self.labels = {}

    def label(self, run):
        key = json.dumps(run, sort_keys=True)
        if key not in self.labels:
            self.labels[key] = (f"r{len(self.labels) + 1}", run)
        return self.labels[key][0]

    def legend(self):
        return "\n".join(f"- {label}: {run_label(run)}" for label, run in self.labels.values())


def figure_rows(record, rows):
    """(qualifier, row, worst value, margin, count) for every applicable row whose figure the
    record holds."""
    found = []
    needed = applicable(rows, record["bench"], record["corner"], record["conditions"],
                        record.get("quantities", ()))
    for qualifier in record.get("qualifiers", [""]):
        for row in needed:
            name = f"{qualifier}.{row.quantity}" if qualifier else row.quantity
            values = record["figures"].get(name)
            if values:
                value, margin = worst(row, values)
                found.append((qualifier, row, value, margin, len(values)))
    return found
