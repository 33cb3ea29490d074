#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then the real-number loop model around the logic."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from boatswain import bench, measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIOS = tuple(range(16, 25))
MONITOR_RATIOS = (16, 20, 24)
RELOCK_STEP = 2e-9
LOCK_CYCLES = measure.LOCK_CYCLES
WORKERS = 2
# Largest drift of one band from 25 C and 0.70 V over -40 to 125 C and 5 % of supply (the ring
# drift study at commit 3fa70d3, band 9 on transistors at tt: -40 C at 0.665 V and at 0.735 V),
# each ramped over DRIFT_US at N = 20
DRIFTS_PCT = (-6.84, 5.96)
# The measured drift may or may not step the band, depending on where the band puts VCTRL at
# lock, so two more runs drift 20 % either way, two to three times the reach from lock to a
# threshold, for the relock after a band step and the order of the steps.
STEP_DRIFTS_PCT = (-20.0, 20.0)
DRIFT_US = 40
DRIFT_RATIO = 20
# A step that keeps LOCK counts as a relock of zero once LOCK has stayed up for 512 REF cycles
# after it (2048 ns), the cap on the logic's relock hold-off after a step. That covers the PHOK
# run and more than two tracking windows, so a loss from either would have shown by then.
HELD_CYCLES = 512
# thresholds in a record may differ from the parameter file's by its six printed decimals
VWIN_TOLERANCE_V = 2e-6
# a guard against a hung simulator; every run also stops itself at a simulated time limit
RUN_TIMEOUT_S = 900

# record lines: tag, then the number of fields after it
RECORD_FIELDS = {"RUN": 2, "PARAMS": 1, "TRIM17": 1, "RESET": 1, "HANDOFF": 3, "RELEASE": 3,
                 "REF": 1, "DIV": 1, "LOCK": 1, "UNLOCK": 1, "CALFAIL": 1, "STEP": 2, "STOP": 1,
                 "STATE": 7, "FREQ": 5, "ASSERTIONS": 1, "END": 1, "VWIN": 2, "BAND": 2, "DRIFT": 3,
                 "VRANGE": 4}


# ----------------------------------------------------------------------------------------------
# record

def parse_record(text):
    """Read a model testbench record (times in ns) into seconds and arrays. A line that does not
    parse, a missing END or ASSERTIONS line, or an assertion count that disagrees with the
    ASSERTION lines raises."""
    record = {"ref": [], "div": [], "lock": [], "unlock": [], "step": [], "state": [], "freq": [],
              "assertion_lines": [], "calfail": [], "handoff": [], "band_change": []}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("ASSERTION "):
            record["assertion_lines"].append(line)
            continue
        fields = line.split()
        if fields[0] != "@" or len(fields) < 2 or fields[1] not in RECORD_FIELDS:
            raise measure.MeasurementError(f"record line {number}: unexpected {line!r}")
        tag, values = fields[1], fields[2:]
        if len(values) != RECORD_FIELDS[tag]:
            raise measure.MeasurementError(
                f"record line {number}: {tag} takes {RECORD_FIELDS[tag]} fields, got {len(values)}")
        if "end" in record:
            raise measure.MeasurementError(f"record line {number}: {tag} after END")
        try:
            if tag == "RUN":
                record["scenario"], record["ratio"] = values[0], int(values[1])
            elif tag == "PARAMS":
                record["params"] = values[0]
            elif tag == "TRIM17":
                record["trim17_pct"] = float(values[0])
            elif tag in ("RESET", "STOP", "END"):
                record[tag.lower()] = float(values[0]) * 1e-9
            elif tag in ("HANDOFF", "RELEASE"):
                record["handoff"].append((float(values[0]) * 1e-9, int(values[1]), int(values[2])))
            elif tag in ("REF", "DIV", "LOCK", "UNLOCK", "CALFAIL"):
                record[tag.lower()].append(float(values[0]) * 1e-9)
            elif tag == "STEP":
                record["step"].append((float(values[0]) * 1e-9, float(values[1])))
            elif tag == "STATE":
                record["state"].append({"t": float(values[0]) * 1e-9, "label": values[1],
                                        "band": int(values[2]), "trim": int(values[3]),
                                        "vctrl_v": float(values[4]), "vint_v": float(values[5]),
                                        "frequency_hz": float(values[6])})
            elif tag == "FREQ":
                record["freq"].append({"t": float(values[0]) * 1e-9, "count": int(values[1]),
                                       "f_read": float(values[2]), "f_model": float(values[3]),
                                       "label": values[4]})
            elif tag == "ASSERTIONS":
                record["assertions"] = int(values[0])
            elif tag == "VWIN":
                record["vwin_v"] = (float(values[0]), float(values[1]))
            elif tag == "BAND":
                record["band_change"].append((float(values[0]) * 1e-9, int(values[1])))
            elif tag == "DRIFT":
                record["drift"] = (float(values[0]) * 1e-9, float(values[1]) * 1e-9, float(values[2]))
            elif tag == "VRANGE":
                record["vctrl_range_v"] = (float(values[0]), float(values[1]))
                record["locked_range_v"] = (float(values[2]), float(values[3]))
        except ValueError as exc:
            raise measure.MeasurementError(f"record line {number}: {line!r} ({exc})") from exc

    for key in ("scenario", "assertions", "end"):
        if key not in record:
            raise measure.MeasurementError(f"record has no {key.upper()} line (truncated run?)")
    if record["assertions"] != len(record["assertion_lines"]):
        raise measure.MeasurementError(
            f"record counts {record['assertions']} assertions but prints {len(record['assertion_lines'])}")
    for key in ("ref", "div", "lock", "unlock", "calfail"):
        record[key] = np.array(record[key])

    # the hand-off that led to the first lock, or the last one
    if record["handoff"]:
        before = [h for h in record["handoff"] if not record["lock"].size or h[0] < record["lock"][0]]
        record["start"], record["band"], record["trim"] = (before or record["handoff"])[-1]
    return record


def segment(record, start, stop):
    """Phase error of the REF edges in [start, stop), each to its nearest DIV edge. REF edges
    within half a period of the record's end are left out, because their DIV edge may come
    after it."""
    end = record.get("stop", record["end"])
    ref = record["ref"]
    ref = ref[(ref >= start) & (ref < min(stop, end - T_REF / 2))]
    if ref.size < LOCK_CYCLES:
        raise measure.MeasurementError(
            f"{ref.size} REF edges between {start:.6g} s and {stop:.6g} s, {LOCK_CYCLES} needed")
    return measure.phase_errors(ref, record["div"], T_REF)


def lock_instant(t_ref, err):
    """The REF edge on which the phase error has stayed within 10 ps of its settled value for 16
    cycles."""
    first = measure.settle_time(t_ref, err)
    index = int(np.searchsorted(t_ref, first)) + LOCK_CYCLES - 1
    return float(t_ref[index])


def flags_at(record, t):
    """LOCK and CAL_FAIL at time t from the record's events. CAL_FAIL has no falling event, so
    it counts as high from its first rise."""
    rises = record["lock"][record["lock"] <= t]
    falls = record["unlock"][record["unlock"] <= t]
    lock = bool(rises.size) and (not falls.size or rises[-1] > falls[-1])
    return lock, bool(np.any(record["calfail"] <= t))


def end_lock(record, t_ref, err, label):
    """The acquisition lock definition at the end of a stretch, with LOCK and CAL_FAIL as they
    stand on its last REF edge."""
    try:
        return measure.acquisition_lock(err, *flags_at(record, t_ref[-1]))
    except measure.MeasurementError as exc:
        raise measure.MeasurementError(f"{label}: {exc}") from exc


def lock_checks(record, t_ref, err, t_from, label):
    """Assertion lines for a LOCK that rose in this stretch before the lock definition was met."""
    found = []
    t_lock = lock_instant(t_ref, err)
    risen = record["lock"][(record["lock"] >= t_from) & (record["lock"] <= t_ref[-1])]
    if risen.size and risen[0] < t_lock:
        found.append(f"ASSERTION {label}: LOCK at {risen[0] * 1e6:.4f} us before the phase error "
                     f"settled at {t_lock * 1e6:.4f} us")
    return found


# ----------------------------------------------------------------------------------------------
# build and run

def build_model(folder):
    """Compile the RTL, the model and its testbench into one Icarus image."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not (ROOT / "model/pll_model.sv").exists() or not (ROOT / "model/tb_model.sv").exists():
        raise spice.SimulationError("RTL or model sources missing")
    image = folder / "model.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_model", "-o", str(image)] + [str(p) for p in rtl + model]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "build.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not image.exists():
        raise spice.SimulationError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return image


def run(image, params_path, folder, name, **plusargs):
    """One model run; the log goes to folder/name.log and its record is returned."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cmd = ["vvp", "-n", str(pathlib.Path(image).resolve()), f"+params={pathlib.Path(params_path).resolve()}"]
    cmd += [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise spice.SimulationError(f"model run {name} timed out after {RUN_TIMEOUT_S} s") from exc
    log = folder / f"{name}.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or proc.stderr.strip():
        raise spice.SimulationError(f"model run {name} failed (status {proc.returncode}), see {log}")
    try:
        return parse_record(proc.stdout)
    except measure.MeasurementError as exc:
        raise measure.MeasurementError(f"model run {name}: {exc}") from exc


# folders whose image this process has built; an image left by an earlier run may be of older
# sources (the pump-reference case once ran a stale image, doc/notes/model-stale-image.md)
_BUILT = set()
_BUILD_LOCK = threading.Lock()


def model_image(folder):
    """The model's image in `folder`, built from the current sources once in this process."""
    folder = pathlib.Path(folder).resolve()
    with _BUILD_LOCK:
        if folder not in _BUILT:
            build_model(folder)
            _BUILT.add(folder)
    return folder / "model.vvp"


# ----------------------------------------------------------------------------------------------
# scenarios

def cold_figures(record):
    """Cold start from the record's reset, and the relock after each reference step."""
    if "reset" not in record or "start" not in record:
        raise measure.MeasurementError(f"N = {record['ratio']}: the logic never handed the loop over")
    steps = record["step"]
    ends = [t for t, _ in steps] + [math.inf]
    t_ref, err = segment(record, record["start"] + T_REF / 2, ends[0])
    ends_locked = [end_lock(record, t_ref, err, f"N = {record['ratio']} cold start")]
    again = [t for t, _, _ in record["handoff"] if record["lock"][0] < t < record.get("stop", record["end"])]
    if again:
        raise measure.MeasurementError(
            f"N = {record['ratio']}: the logic recalibrated at {again[0] * 1e6:.4f} us, so the codes were not kept")

    checks = lock_checks(record, t_ref, err, record["start"], f"N = {record['ratio']} cold start")
    locked = [s for s in record["state"] if s["label"] == "locked"]
    if not locked:
        raise measure.MeasurementError(f"N = {record['ratio']}: no locked state in the record")
    result = {"cold_start_us": (lock_instant(t_ref, err) - record["reset"]) * 1e6,
              "lock_us": (record["lock"][0] - record["reset"]) * 1e6,
              "band": record["band"], "trim": record["trim"],
              "vctrl_v": locked[0]["vctrl_v"], "vint_v": locked[0]["vint_v"],
              "t_ref": t_ref, "err": err, "relock_ns": [], "checks": checks, "ends_locked": ends_locked}

    # The first REF edge after a 2 ns step sits half a period from two DIV edges, so either
    # could be its nearest, and its DIV edge may fall in the next edge's half period. The relock
    # record starts two edges after the step and is timed from the step.
    for (t_shifted, step), t_next in zip(steps, ends[1:]):
        t_step = t_shifted - step
        label = f"N = {record['ratio']} relock from {step * 1e9:+.1f} ns"
        t_ref, err = segment(record, t_shifted + 1.5 * T_REF, t_next)
        ends_locked.append(end_lock(record, t_ref, err, label))
        result["relock_ns"].append((lock_instant(t_ref, err) - t_step) * 1e9)
        result["checks"] += lock_checks(record, t_ref, err, t_shifted, label)
    return result


def cold_start(params_path, folder, n):
    """Cold start at ratio n: reset to lock, with the codes, the locked voltages and the phase
    error record from hand-off."""
    folder = pathlib.Path(folder)
    record = run(model_image(folder), params_path, folder, f"cold_n{n}", scenario="cold", ratio=n)
    result = cold_figures(record)
    if record["assertions"] or result["checks"]:
        raise measure.MeasurementError(f"cold start at N = {n}: {record['assertions']} model assertions, "
                                       f"{len(result['checks'])} from the record")
    return {key: result[key] for key in ("cold_start_us", "band", "trim", "vctrl_v", "vint_v", "lock_us",
                                         "t_ref", "err")}


def start_run(params_path, folder, name, n, band, trim, vctrl_v, vint_v, cycles, align_cycle,
              step_s=0.0, step_cycle=-1, phase_s=0.0, align_ring=False):
    """The loop alone, started in hand-off at these codes and voltages."""
    return run(model_image(folder), params_path, folder, name, scenario="start", ratio=n, band=band,
               trim=trim, vctrl=f"{vctrl_v:.9g}", vint=f"{vint_v:.9g}", ref_step=f"{step_s:.9g}",
               step_cycle=step_cycle, cycles=cycles, align_cycle=align_cycle, phase=f"{phase_s:.9g}",
               align_ring=int(align_ring))


def step_response(params_path, folder, n, band, trim, vctrl_v, vint_v, step_s, step_cycle, cycles,
                  align_cycle):
    """Phase error after a reference step, from the same start as the loop bench's transistor run:
    the divider restarted to meet REF edge align_cycle, the reference delayed by step_s from REF
    edge step_cycle on."""
    record = start_run(params_path, folder, f"step_n{n}", n, band, trim, vctrl_v, vint_v, cycles,
                       align_cycle, step_s=step_s, step_cycle=step_cycle)
    if record["assertions"]:
        raise measure.MeasurementError(f"step response: {record['assertions']} model assertions")
    return segment(record, record["start"] + T_REF, math.inf)


def window_thresholds(params):
    """The window detector's thresholds (V) from its sweep in the characterisation."""
    try:
        low, high, vdd = (float(params[name]) for name in ("vwin_low_v", "vwin_high_v", "vdd_v"))
    except KeyError as exc:
        raise measure.MeasurementError(f"the characterisation gives no {exc.args[0]}") from exc
    except (TypeError, ValueError) as exc:
        raise measure.MeasurementError(f"window thresholds unreadable ({exc})") from exc
    if not all(math.isfinite(v) for v in (low, high, vdd)) or not 0 < low < high < vdd:
        raise measure.MeasurementError(f"window thresholds {low} and {high} V make no sense with vdd {vdd} V")
    return low, high


def drift_margin_pct(vctrl_range, window):
    """Least distance of VCTRL from the nearer of the window detector's thresholds, as a
    percentage of the distance between them. Negative once VCTRL has passed a threshold."""
    try:
        low, high = (float(v) for v in vctrl_range)
        edge_low, edge_high = (float(v) for v in window)
    except (TypeError, ValueError) as exc:
        raise measure.MeasurementError(f"VCTRL range {vctrl_range!r} or window {window!r} unreadable") from exc
    if not all(math.isfinite(v) for v in (low, high, edge_low, edge_high)) or low > high or edge_low >= edge_high:
        raise measure.MeasurementError(
            f"VCTRL range {low} to {high} V in the window {edge_low} to {edge_high} V makes no sense")
    return 100 * min(low - edge_low, edge_high - high) / (edge_high - edge_low)


def drift_figures(record, window):
    """Band steps, relocks, losses of LOCK away from a step and the window margin of one drift
    run, from its first LOCK on."""
    for key in ("drift", "vctrl_range_v", "vwin_v"):
        if key not in record:
            raise measure.MeasurementError(f"drift record has no {key} line (truncated run?)")
    if max(abs(a - b) for a, b in zip(record["vwin_v"], window)) > VWIN_TOLERANCE_V:
        raise measure.MeasurementError(f"the model ran with thresholds {record['vwin_v']} V, "
                                       f"the characterisation gives {tuple(window)} V")
    if record["lock"].size == 0:
        raise measure.MeasurementError("drift run: LOCK never rose")
    first = record["lock"][0]
    end = record["end"]
    unlock = record["unlock"]

    # the testbench prints UNLOCK and BAND only from the first LOCK on and starts the drift after
    # it, so anything earlier means the figures would miss part of the run
    if unlock.size and unlock[0] < first:
        raise measure.MeasurementError(f"drift run: UNLOCK at {unlock[0] * 1e9:.1f} ns before the first LOCK")
    if record["drift"][0] < first:
        raise measure.MeasurementError(f"drift run: the drift starts at {record['drift'][0] * 1e9:.1f} ns, "
                                       f"before the first LOCK at {first * 1e9:.1f} ns")

    # relock of every step, and the UNLOCK that each step owns
    handoffs = [(t, band) for t, band, _ in record["handoff"] if t > first]
    steps = [(t, band) for t, band in record["band_change"] if t > first]
    relock_ns = []
    owned = set()
    for k, (t_step, _) in enumerate(steps):
        later_steps = [t for t, _ in steps[k + 1:] if t > t_step]
        later_handoffs = [t for t, _ in handoffs if t > t_step]
        t_next = min(later_steps + later_handoffs + [end])
        # LOCK just before the step, since an UNLOCK at the step's own instant is the step's
        rises = record["lock"][record["lock"] < t_step]
        falls = unlock[unlock < t_step]
        held = not falls.size or rises[-1] > falls[-1]
        t_watch = min(t_step + HELD_CYCLES * T_REF, t_next)
        lost = np.flatnonzero((unlock >= t_step) & (unlock < t_watch) & held)
        # A held step cut short by the next step is judged up to it, because a later loss then
        # belongs to that step or counts as a loss away from a step. One cut short by a
        # recalibration never showed LOCK holding, so it has no relock.
        if held and not lost.size:
            if t_step + HELD_CYCLES * T_REF <= t_next or (later_steps and t_next == min(later_steps)):
                relock_ns.append(0.0)
            elif t_next == end:
                raise measure.MeasurementError(
                    f"drift run: band step at {t_step * 1e9:.1f} ns kept LOCK, but the record ends "
                    f"{(end - t_step) * 1e9:.1f} ns later, {HELD_CYCLES} REF cycles needed to show it held")
            else:
                relock_ns.append(math.inf)
            continue
        t_from = t_step
        if lost.size:
            owned.add(int(lost[0]))
            t_from = unlock[lost[0]]
        back = record["lock"][(record["lock"] > t_from) & (record["lock"] < t_next)]
        relock_ns.append((back[0] - t_step) * 1e9 if back.size else math.inf)
    losses = [float(t) for i, t in enumerate(unlock) if i not in owned]

    # a step moves the band by one from the last step or the last hand-off, and a step against
    # the one before it, with no hand-off between, is a reversal
    moves = []
    reversals = 0
    band = record["band"]
    last = 0
    for t, value, is_step in sorted([(t, b, True) for t, b in steps] + [(t, b, False) for t, b in handoffs]):
        if is_step:
            moves.append(value - band)
            reversals += int(last * moves[-1] < 0)
            last = moves[-1]
        else:
            last = 0
        band = value
    if any(abs(m) != 1 for m in moves):
        raise measure.MeasurementError(f"drift run: band moved {moves}, not by one at a time")
    return {"margin_pct": drift_margin_pct(record["vctrl_range_v"], window),
            "locked_margin_pct": drift_margin_pct(record["locked_range_v"], window), "steps": len(steps),
            "moves": moves, "reversals": reversals, "relock_ns": relock_ns,
            "losses": losses, "recalibrations": len(handoffs), "vctrl_range_v": record["vctrl_range_v"],
            "scale": record["drift"][2]}


def drift_label(pct, stepped):
    return ("slow" if pct < 0 else "fast") + ("_stepped" if stepped else "")


def drift_evaluate(runs, stepped, window):
    """Figure lines, informative figures and assertion lines of the drift runs, each set keyed by
    drift in percent: `runs` at the measured drift, which give the margin, and `stepped` past it.
    Every run gives its steps, relocks, reversals, recalibrations and losses of LOCK away from a
    band step. A stepped run without a band step raises an assertion, and when no stepped run took
    a step the relock figure is left out as well. Every loss away from a step also raises an
    assertion, so model_assertions holds it at zero."""
    lines = []
    info = {}
    assertions = []
    results = {pct: drift_figures(record, window) for pct, record in runs.items()}
    forced = {pct: drift_figures(record, window) for pct, record in stepped.items()}
    if not results or not forced:
        raise measure.MeasurementError("drift runs missing: measured drift and stepped drift both needed")
    lines.append(("band_drift_margin_pct", min(r["margin_pct"] for r in results.values())))
    info["band_drift_locked_margin_pct"] = min(r["locked_margin_pct"] for r in results.values())

    every = list(results.values()) + list(forced.values())
    relocks = [ns for r in every for ns in r["relock_ns"]]
    lines.append(("band_drift_steps_without_relock", sum(1 for ns in relocks if not math.isfinite(ns))))
    lines.append(("band_drift_recalibrations", sum(r["recalibrations"] for r in every)))
    lines.append(("band_drift_reversals", sum(r["reversals"] for r in every)))
    lines.append(("band_drift_losses_without_step", sum(len(r["losses"]) for r in every)))
    finite = [ns for ns in relocks if math.isfinite(ns)]
    if finite:
        lines.append(("band_drift_relock_worst_ns", max(finite)))
    for sets, stepped_set in ((results, False), (forced, True)):
        for pct, r in sorted(sets.items()):
            for t in r["losses"]:
                assertions.append(f"ASSERTION drift_{drift_label(pct, stepped_set)}: LOCK lost at "
                                  f"{t * 1e6:.4f} us away from a band step")
    for pct, r in sorted(forced.items()):
        if not r["steps"]:
            assertions.append(f"ASSERTION drift of {pct:+g} %: no band step, so no relock after one was measured")
    info["band_drift_steps"] = sum(r["steps"] for r in every)
    for sets, stepped_set in ((results, False), (forced, True)):
        for pct, r in sorted(sets.items()):
            label = drift_label(pct, stepped_set)
            info[f"band_drift_{label}_margin_pct"] = r["margin_pct"]
            info[f"band_drift_{label}_locked_margin_pct"] = r["locked_margin_pct"]
            info[f"band_drift_{label}_steps"] = r["steps"]
            info[f"band_drift_{label}_vctrl_min_v"], info[f"band_drift_{label}_vctrl_max_v"] = r["vctrl_range_v"]
    return lines, info, assertions


def drift_run(image, params_path, folder, pct, stepped=False):
    record = run(image, params_path, folder, f"drift_{drift_label(pct, stepped)}", scenario="cold",
                 ratio=DRIFT_RATIO, drift_pct=f"{pct:g}", drift_us=f"{DRIFT_US:g}")
    return pct, record


# ----------------------------------------------------------------------------------------------
# loop dynamics

def loop_gain(f, icp, kvco, r, c1, c2, n, t_ref):
    """Open-loop gain at f (Hz): pump current icp (A), oscillator gain kvco (Hz/V), R from VCTRL to
    VINT with C1 on VINT and C2 on VCTRL, divide ratio n, and the sampling delay e^(-s t_ref/2)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return icp * kvco * impedance / (n * s) * np.exp(-s * t_ref / 2)


def bandwidth_margin(icp, kvco, r, c1, c2, n, t_ref):
    """Unity-gain frequency (Hz) and phase margin (degrees) of loop_gain."""
    values = {"icp": icp, "kvco": kvco, "r": r, "c1": c1, "c2": c2, "n": n, "t_ref": t_ref}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError) as exc:
            raise measure.MeasurementError(f"{name}: not a number ({value!r})") from exc
        if not math.isfinite(number) or number < 0 or (number == 0 and name != "t_ref"):
            raise measure.MeasurementError(f"{name} must be positive, got {value!r}")

    def magnitude(f):
        return abs(loop_gain(f, icp, kvco, r, c1, c2, n, t_ref))

    low, high = 1e3, 1e11
    if not magnitude(low) > 1 > magnitude(high):
        raise measure.MeasurementError(
            f"loop gain does not cross unity between {low:.0e} and {high:.0e} Hz")
    # |L| falls monotonically for a type-II loop, so bisection on log f finds the one crossing
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    crossing = math.sqrt(low * high)
    delay_free = loop_gain(crossing, icp, kvco, r, c1, c2, n, 0.0)
    margin = math.degrees(np.angle(-delay_free)) - math.degrees(2 * np.pi * crossing * t_ref / 2)
    return crossing, margin


def locked_gains(params, band, trim, vctrl):
    """Pump current at TRIM and VCTRL (mean of UP and DN, piecewise linear in TRIM through the
    TRIM 0, 17 and 63 tables, as the model has it), and the band's slope at VCTRL."""
    grid = params["pump_grid_v"]
    currents = []
    for side in ("up", "dn"):
        tables = [np.interp(vctrl, grid, params[f"{side}_trim{t:02d}_a"]) for t in (0, 17, 63)]
        currents.append(np.interp(trim, (0, 17, 63), tables))
    icp = float(np.mean(currents))

    vgrid = params["vctrl_grid_v"]
    table = params[f"band{band:02d}_hz"]
    delta = 1e-3
    kvco = float((np.interp(vctrl + delta, vgrid, table) - np.interp(vctrl - delta, vgrid, table))
                 / (2 * delta))
    return icp, kvco


# ----------------------------------------------------------------------------------------------

def ratio_run(image, params_path, folder, n):
    record = run(image, params_path, folder, f"ratio_n{n}", scenario="cold", ratio=n, relock=1,
                 step_ns=f"{RELOCK_STEP * 1e9:g}", monitor=int(n in MONITOR_RATIOS))
    return n, record


def lock_end_figures(ends_locked):
    """The largest settled value and slope, by size with their sign, at the ends of the cold
    starts and relocks."""
    if not ends_locked:
        raise measure.MeasurementError("no lock in the records")
    offset = max((end["offset"] for end in ends_locked), key=abs)
    slope = max((end["slope"] for end in ends_locked), key=abs)
    return {"lock_end_offset_worst_ps": offset * 1e12, "lock_end_slope_worst_ps": slope * 1e12}


def monitor_errors(record):
    """Readout error of the settled window of each setting (the second of each pair)."""
    errors = []
    by_label = {}
    for reading in record["freq"]:
        by_label.setdefault(reading["label"], []).append(reading)
    for label, readings in by_label.items():
        if len(readings) != 2:
            raise measure.MeasurementError(f"N = {record['ratio']}: {len(readings)} readouts for {label}")
        reading = readings[1]
        if reading["f_model"] <= 0:
            raise measure.MeasurementError(f"N = {record['ratio']}: model frequency not positive ({label})")
        errors.append((label, reading["f_model"],
                       100 * abs(reading["f_read"] - reading["f_model"]) / reading["f_model"]))
    return errors


def evaluate(records, params):
    """Figure lines (name, value) judged by signoff, informative figures, and every assertion
    line, from one cold-start record per ratio."""
    lines = []
    info = {}
    assertions = []
    ends_locked = []
    for n in sorted(records):
        record = records[n]
        assertions += record["assertion_lines"]
        result = cold_figures(record)
        assertions += result["checks"]
        ends_locked += result["ends_locked"]
        if len(result["relock_ns"]) != 2:
            raise measure.MeasurementError(f"N = {n}: {len(result['relock_ns'])} relocks, 2 expected")
        lines.append(("cold_start_us", result["cold_start_us"]))
        lines += [("relock_ns", value) for value in result["relock_ns"]]
        icp, kvco = locked_gains(params, result["band"], result["trim"], result["vctrl_v"])
        crossing, margin = bandwidth_margin(icp, kvco, params["r_ohm"], params["c1_f"], params["c2_f"], n,
                                            T_REF)
        lines.append(("bandwidth_mhz", crossing / 1e6))
        lines.append(("phase_margin_deg", margin))
        info |= {f"band_n{n}": result["band"], f"trim_n{n}": result["trim"],
                 f"lock_us_n{n}": result["lock_us"], f"vctrl_n{n}_v": result["vctrl_v"],
                 f"icp_n{n}_ua": icp * 1e6, f"kvco_n{n}_ghz_per_v": kvco / 1e9,
                 f"relock_late_n{n}_ns": result["relock_ns"][0],
                 f"relock_early_n{n}_ns": result["relock_ns"][1]}
        if n in MONITOR_RATIOS:
            if not record["freq"]:
                raise measure.MeasurementError(f"N = {n}: no frequency readout in the record")
            for label, f_model, error in monitor_errors(record):
                lines.append(("monitor_error_pct", error))
                info[f"monitor_n{n}_{label}_ghz"] = f_model / 1e9

    info |= lock_end_figures(ends_locked)
    trim17 = [records[n]["trim17_pct"] for n in records if "trim17_pct" in records[n]]
    if trim17:
        info["trim17_interpolation_error_pct"] = trim17[0]
    info["model_assertions"] = len(assertions)
    return lines, info, assertions


def finish(lines, info, assertions):
    """Print the figures and the assertion lines. The count is printed as model_assertions, which
    the configuration's own row holds at 0: an exit status would throw away every other figure of
    the corner, so a planted fault that makes the loop ring could no longer move its own row."""
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    bench.print_figures(info)
    for line in assertions:
        print(line, file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--out")
    parser.add_argument("--params", help="an existing parameter file instead of the characterisation")
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    import characterise

    start = time.time()
    params_path = folder / "params.txt"
    if args.params:
        params = characterise.read_params(args.params)
        characterise.write_params(params, params_path, f"copied from {args.params}")
    else:
        params = characterise.characterise(corner, folder / "char")
        characterise.write_params(params, params_path)
    params = characterise.read_params(params_path)
    characterisation_wall = time.time() - start

    start_model = time.time()
    image = model_image(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        drifts = [pool.submit(drift_run, image, params_path, folder, pct) for pct in DRIFTS_PCT]
        stepped = [pool.submit(drift_run, image, params_path, folder, pct, True) for pct in STEP_DRIFTS_PCT]
        records = dict(pool.map(lambda n: ratio_run(image, params_path, folder, n), RATIOS))
        drift_records = dict(job.result() for job in drifts)
        stepped_records = dict(job.result() for job in stepped)

    lines, info, assertions = evaluate(records, params)
    drift_lines, drift_info, drift_assertions = drift_evaluate(drift_records, stepped_records,
                                                               window_thresholds(params))
    lines += drift_lines
    info |= drift_info
    for record in list(drift_records.values()) + list(stepped_records.values()):
        assertions += record["assertion_lines"]
    assertions += drift_assertions
    info["model_assertions"] = len(assertions)
    info["model_wall_min"] = (time.time() - start_model) / 60
    info["characterisation_wall_min"] = characterisation_wall / 60
    finish(lines, info, assertions)


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "model bench")
