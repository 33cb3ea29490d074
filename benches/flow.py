#!/usr/bin/env python3
"""Flow bench: the control logic through the kit's OpenROAD flow, then its routed timing."""
import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure  # noqa: E402

PLATFORM = "asap7"
NICKNAME = "boatswain_ctrl"
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
DERATE_PCT = 5
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# ORFS targets in order
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")


class FlowError(RuntimeError):
    pass


# route violations

def drc_report_count(text):
    """Violations listed in a detailed-route DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def route_log_count(text):
    """The violation count of the last detailed-route iteration in its log."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise measure.MeasurementError("the detailed-route log gives no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise measure.MeasurementError(f"unreadable violation count '{last}' in the detailed-route log")
    return int(last)


def route_violations(report_path, log_path):
    """The final route's violations, from its DRC report, checked against its log."""
    for path in (report_path, log_path):
        if not path.is_file():
            raise measure.MeasurementError(f"missing {path}")
    listed = drc_report_count(report_path.read_text(errors="replace"))
    logged = route_log_count(log_path.read_text(errors="replace"))
    if listed != logged:
        raise measure.MeasurementError(
            f"{report_path.name} lists {listed} violations but the route log ends with {logged}")
    return listed


# slack

def timing_figures(text):
    """Time unit, derate and the slack of every check and corner from the timing script's lines."""
    units = re.findall(r"^flow_time_unit\s+(\S+)\s*$", text, re.MULTILINE)
    if units != ["ps"]:
        raise measure.MeasurementError(f"expected one time unit of ps, got {units}")
    derates = re.findall(r"^flow_derate_pct\s+(\S+)\s*$", text, re.MULTILINE)
    if len(derates) != 1:
        raise measure.MeasurementError(f"expected one derate line, got {len(derates)}")
    derate = _finite(derates[0], "derate")

    slack_ps = {}
    for line in text.splitlines():
        if not line.startswith("flow_slack"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CHECKS or fields[2] not in CORNERS:
            raise measure.MeasurementError(f"unreadable slack line '{line}'")
        key = (fields[1], fields[2])
        if key in slack_ps:
            raise measure.MeasurementError(f"{fields[1]} slack at {fields[2]} given twice")
        slack_ps[key] = _finite(fields[3], f"{fields[1]} slack at {fields[2]}")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack_ps]
    if missing:
        raise measure.MeasurementError(f"no slack for {', '.join(missing)}")
    return derate, slack_ps


def _finite(text, name):
    try:
        value = float(text)
    except ValueError as exc:
        raise measure.MeasurementError(f"{name}: '{text}' is not a number") from exc
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{name}: {text} is not finite")
    return value


def slack_figures(derate, slack_ps):
    """Worst setup and hold slack over the corners in ns, with each corner's as extra figures."""
    figures = {}
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = min(slack_ps[check, corner] for corner in CORNERS) / 1000
    figures["derate_pct"] = derate
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack_ps[check, corner] / 1000
    return figures


# flow

def make_command(folder, target, *extra):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"FLOW_ROOT={ROOT}",
            f"WORK_HOME={folder}", "NUM_CORES=1", target, *extra]


def run_stage(folder, name, command, log):
    """Run one step; returns its wall and CPU minutes."""
    start = time.monotonic()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"{name} exited with {result.returncode}, see {log}")
    cpu = (cpu_end.ru_utime - cpu_start.ru_utime) + (cpu_end.ru_stime - cpu_start.ru_stime)
    return (time.monotonic() - start) / 60, cpu / 60


def run_flow(folder):
    # make would take an earlier run's files as up to date
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    figures = {}
    logs = folder / "logs" / PLATFORM / NICKNAME / "base"
    reports = folder / "reports" / PLATFORM / NICKNAME / "base"
    times = {}
    for stage in STAGES:
        times[stage] = run_stage(folder, stage, make_command(folder, stage), folder / f"{stage}.log")

    timing_log = folder / "timing.log"
    times["timing"] = run_stage(
        folder, "timing", make_command(folder, "run", f"RUN_SCRIPT={TIMING_SCRIPT}",
                                       f"FLOW_DERATE={DERATE_PCT}", "RUN_LOG_NAME_STEM=timing"),
        timing_log)

    figures["route_violations"] = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    figures.update(slack_figures(*timing_figures(timing_log.read_text(errors="replace"))))
    for stage, (wall, cpu) in times.items():
        figures[f"{stage}_wall_min"] = wall
        figures[f"{stage}_cpu_min"] = cpu
    figures["flow_wall_min"] = sum(wall for wall, _ in times.values())
    figures["flow_cpu_min"] = sum(cpu for _, cpu in times.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench.print_figures(run_flow(folder), digits=4)


def run():
    try:
        bench.run_main(main, "flow bench")
    except FlowError as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # At the lower priority the flow started late and ended the sign-off run of 78adbea's
    # specification check, so it runs at the normal priority.
    run()
