#!/usr/bin/env python3
"""Phase-frequency detector and charge pump bench: pump curves, reset pulse, phase window,
net charge against phase offset and the static phase error with threshold mismatch."""
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure, spice  # noqa: E402
from boatswain.measure import MeasurementError  # noqa: E402

T_REF = 4e-9
REF_DELAY = 1.5e-9
EDGE = 25e-12
TRIM_NOMINAL = 17
CURVE_TRIMS = (17, 0, 63)
LOCKED_TRIMS = (0, 17, 63)
CURVE_PULSE = 1e-9
WINDOW_MARGIN = 0.15
SWEEP_OFFSETS_PS = (-20, -15, -10, -5, 0, 5, 10, 15, 20)
PHOK_OFFSETS_PS = tuple(range(25, 125, 5))
SEEDS = tuple(range(1, 21))
SIGMA_VT = 0.015
SEARCH_OFFSETS_PS = (-16, -6, 6, 16)
WIDE_OFFSETS_PS = (40, 80, 160)
MAX_STEPS = ("5p", "2p", "1p")
DETECTOR_VECTORS = ("v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(phok)")
# Each control source has 100 Ohm in series, which stops a step of it collapsing at ff_cold.
# The locked points hold VCTRL still, so they use 10 Ohm: at 142 uA, 100 Ohm would set the UP
# and DN pulses 28 mV apart on VCTRL, where either source may be near triode.
STEP_SOURCE_OHMS = 100
LOCKED_SOURCE_OHMS = 10
# Two ngspice runs at a time, because one would take about 28 minutes at tt.
WORKERS = 2


# ----------------------------------------------------------------------------------------------
# measurements

def cycle_charges(t, q, bounds):
    """Charge in each interval between consecutive bounds, from the cumulative charge q(t)."""
    t = np.asarray(t, dtype=float)
    q = np.asarray(q, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if t.ndim != 1 or t.size < 2 or q.shape != t.shape:
        raise MeasurementError("t and q must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(q)) and np.all(np.isfinite(bounds))):
        raise MeasurementError("non-finite time, charge or bound")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("t is not strictly increasing")
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasurementError("bounds must be at least 2 increasing times")
    # the linearised record can stop a rounding error short of the stop time
    slack = 1e-6 * (t[-1] - t[0])
    if bounds[0] < t[0] - slack or bounds[-1] > t[-1] + slack:
        raise MeasurementError(
            f"bounds [{bounds[0]:.4g}, {bounds[-1]:.4g}] s reach outside the record "
            f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    return np.diff(np.interp(bounds, t, q))


def worst_mismatch_pct(vctrl, up, dn, low, high):
    """Largest |UP - DN| over their mean, in percent, for vctrl within [low, high].
    Returns (percent, vctrl where it occurs)."""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if vctrl.ndim != 1 or vctrl.size == 0 or up.shape != vctrl.shape or dn.shape != vctrl.shape:
        raise MeasurementError("vctrl, up and dn must be 1-D arrays of one length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("non-finite pump current or voltage")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not np.any(inside):
        raise MeasurementError(f"no point inside the window [{low}, {high}] V")
    mean = (up[inside] + dn[inside]) / 2
    if np.any(mean <= 0):
        raise MeasurementError("pump current is not positive inside the window")
    pct = 100 * np.abs(up[inside] - dn[inside]) / mean
    worst = int(np.argmax(pct))
    return float(pct[worst]), float(vctrl[inside][worst])


def zero_crossing(offsets, charges):
    """Offset where the net charge crosses zero, by linear interpolation between the two
    points that bracket it nearest to zero offset; raises when no pair brackets zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or charges.shape != offsets.shape:
        raise MeasurementError("offsets and charges must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("non-finite offset or charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("repeated offset")
    exact = np.flatnonzero(charges == 0)
    found = [float(offsets[k]) for k in exact]
    for k in range(offsets.size - 1):
        if charges[k] * charges[k + 1] < 0:
            fraction = charges[k] / (charges[k] - charges[k + 1])
            found.append(float(offsets[k] + fraction * (offsets[k + 1] - offsets[k])))
    if not found:
        raise MeasurementError("net charge does not change sign over the offsets")
    return min(found, key=abs)


def phase_window(offsets, flags):
    """Largest offset of each sign, reached from zero through flagged offsets only.
    Returns (largest positive, largest negative magnitude); zero offset must be flagged."""
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.size == 0 or flags.shape != offsets.shape:
        raise MeasurementError("offsets and flags must be 1-D arrays of one length")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("non-finite offset")
    if flags.dtype != bool:
        raise MeasurementError("flags must be booleans")
    if np.unique(offsets).size != offsets.size:
        raise MeasurementError("repeated offset")
    zero = np.flatnonzero(offsets == 0)
    if zero.size == 0 or not flags[zero[0]]:
        raise MeasurementError("the flag is not set at zero offset")
    result = []
    for sign in (1, -1):
        side = np.flatnonzero(sign * offsets > 0)
        side = side[np.argsort(sign * offsets[side])]
        reach = 0.0
        for k in side:
            if not flags[k]:
                break
            reach = abs(float(offsets[k]))
        else:
            raise MeasurementError(f"the flag is still set at the last offset of sign {sign:+d}")
        result.append(reach)
    return result[0], result[1]


def worst_of_trims(results):
    """The worst of {trim: (percent, vctrl)}; returns (percent, vctrl, trim)."""
    if not results:
        raise MeasurementError("no trim results")
    checked = {}
    for trim, pair in results.items():
        try:
            percent, vctrl = (float(x) for x in pair)
        except (TypeError, ValueError) as exc:
            raise MeasurementError(f"garbled result at TRIM {trim}: {pair!r}") from exc
        if not (np.isfinite(percent) and np.isfinite(vctrl)) or percent < 0:
            raise MeasurementError(f"garbled result at TRIM {trim}: {pair!r}")
        checked[trim] = (percent, vctrl)
    trim = max(checked, key=lambda k: checked[k][0])
    return checked[trim][0], checked[trim][1], trim


def worst_magnitude(values):
    """Largest magnitude of a list of figures and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value")
    worst = int(np.argmax(np.abs(values)))
    return float(abs(values[worst])), worst


def pulse_width(t, v, level, start, stop):
    """Width of the first pulse of v above level that rises inside [start, stop)."""
    rises = measure.edges(t, v, level, "rise")
    falls = measure.edges(t, v, level, "fall")
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size == 0:
        raise MeasurementError(f"no pulse rises in [{start:.4g}, {stop:.4g}] s")
    later = falls[falls > inside[0]]
    if later.size == 0:
        raise MeasurementError(f"the pulse rising at {inside[0]:.4g} s never falls")
    return float(later[0] - inside[0])


# ----------------------------------------------------------------------------------------------
# decks

def ref_time(cycle):
    return cycle * T_REF + REF_DELAY


def clock_pwl(times, vdd):
    return spice.pwl(spice.clock(times, vdd, EDGE, T_REF / 2), ".6e", ".4g")


def level_pwl(steps, ramp=100e-12):
    """Piecewise-constant source: (time, value) pairs, each reached by a short ramp."""
    points = [(0.0, steps[0][1])]
    for t, value in steps[1:]:
        points += [(t, points[-1][1]), (t + ramp, value)]
    return spice.pwl(points, ".6e", ".6g")


def bench_deck(corner, folder, title, offsets_ps, trim, vctrl, vint=None, up2=None, dn2=None,
               netlist=None, vectors=DETECTOR_VECTORS, grid="2p", max_step="5p",
               source_ohms=STEP_SOURCE_OHMS):
    """benches/pfdcp.sp: the PFD driving the pump, REF and DIV through 1 kOhm; cycle n has DIV
    offset offsets_ps[n]. vctrl is a number or a PWL text for the source that holds VCTRL; VINT
    follows it unless vint is given. `netlist` replaces the corner's cell netlist."""
    vdd = corner.vdd
    cycles = len(offsets_ps)
    t_stop = cycles * T_REF
    ref = clock_pwl([ref_time(n) for n in range(cycles)], vdd)
    div = clock_pwl([ref_time(n) + o * 1e-12 for n, o in enumerate(offsets_ps)], vdd)
    trims = {f"trim{k}": vdd * ((trim >> k) & 1) for k in range(6)}
    replaced = {} if netlist is None else {"netlist": netlist}
    text = spice.bench_deck("pfdcp", corner, folder, **replaced, title=title, vdd=vdd, ref=ref,
                            div=div, **trims, up2=up2 or 0, dn2=dn2 or 0, vctrl=vctrl,
                            vint=vctrl if vint is None else vint, source_ohms=source_ohms,
                            grid=grid, t_stop=f"{t_stop:.6e}", max_step=max_step,
                            vectors=" ".join(vectors))
    return text, t_stop


def simulate(corner, folder, title, offsets_ps, trim, vctrl, steps=MAX_STEPS, **options):
    """Run one bench deck; a run that stops on a collapsed time step is repeated with a
    smaller maximum step (a flop sampling at the edge of the phase window can need 2 ps)."""
    folder = pathlib.Path(folder)
    _, t_stop = bench_deck(corner, folder, title, offsets_ps, trim, vctrl, max_step=steps[0], **options)
    spice.run_ladder(lambda max_step: bench_deck(corner, folder, title, offsets_ps, trim, vctrl,
                                                 max_step=max_step, **options)[0],
                     steps, folder, title)
    vectors = options.get("vectors", DETECTOR_VECTORS)
    data = spice.read_table(folder / "data.txt", 4 + len(vectors))
    if data[-1, 0] < t_stop * (1 - 1e-6):
        raise spice.SimulationError(f"{title}: data end at {data[-1, 0]:.4g} s, before {t_stop:.4g} s")
    return data


def mismatch_netlist(source, target, seed, blocks=("pfd", "cp")):
    """Copy of the cell netlist with a seeded delvtrand on every transistor of the blocks."""
    # ASAP7 has no mismatch model, so the threshold offsets are set by hand on every device,
    # drawn from a Gaussian of 15 mV sigma in netlist order. The bias block stays nominal.
    rng = np.random.default_rng(seed)
    spice.with_instance_offsets(source, target, blocks, lambda body: rng.normal(0.0, SIGMA_VT))
    return target


# ----------------------------------------------------------------------------------------------
# runs

def curve_points(vdd):
    grid = list(np.round(np.arange(0.0, vdd + 1e-9, 0.05), 4))
    extra = [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN, vdd]
    return sorted(set(round(v, 4) for v in grid + extra))


def window_points(vdd):
    return [v for v in curve_points(vdd) if WINDOW_MARGIN - 1e-9 <= v <= vdd - WINDOW_MARGIN + 1e-9]


def pulse_currents(charge, first):
    """UP and DN currents from a zero-offset cycle, a DN pulse and an UP pulse from `first`."""
    q0, q_dn, q_up = charge[first], charge[first + 1], charge[first + 2]
    return (q_up - q0) / CURVE_PULSE, -(q_dn - q0) / CURVE_PULSE


def run_curves(corner, folder, trim, coarse):
    """Pump currents against VCTRL with VINT held at mid supply, as in a relock kick: at each
    voltage a zero-offset cycle, a 1 ns DN pulse and a 1 ns UP pulse; the current is the
    extra charge over the pulse width."""
    vdd = corner.vdd
    points = curve_points(vdd)
    pulse_ps = CURVE_PULSE * 1e12
    offsets = [0]
    steps = [(0.0, points[0])]
    for k, v in enumerate(points):
        if k:
            steps.append((len(offsets) * T_REF, v))
        # DN first, so that consecutive DIV pulses never overlap
        offsets += [0, -pulse_ps, pulse_ps]
    coarse_start = len(offsets)
    if coarse:
        # coarse pair last, VCTRL back at mid supply: 3 cycles UP2, 1 idle, 3 cycles DN2
        steps.append((coarse_start * T_REF, vdd / 2))
        offsets += [0] * 8
    cycles = len(offsets)
    up2 = dn2 = None
    if coarse:
        t_up = (coarse_start + 1) * T_REF
        t_dn = (coarse_start + 5) * T_REF
        up2 = level_pwl([(0.0, 0.0), (t_up, vdd), (t_up + 3 * T_REF, 0.0)], ramp=EDGE)
        dn2 = level_pwl([(0.0, 0.0), (t_dn, vdd), (t_dn + 3 * T_REF, 0.0)], ramp=EDGE)
    data = simulate(corner, folder, f"curves_trim{trim}", offsets, trim, level_pwl(steps),
                    vint=vdd / 2, up2=up2, dn2=dn2, vectors=("v(up)",), grid="10p")
    t, qct, qint = data[:, 0], data[:, 1], data[:, 2]
    charge = cycle_charges(t, qct, np.arange(cycles + 1) * T_REF)
    rows = [(v, *pulse_currents(charge, 1 + 3 * k)) for k, v in enumerate(points)]
    result = {"rows": rows}
    if coarse:
        def mean_current(start, stop):
            return float(np.diff(np.interp([start, stop], t, qint))[0] / (stop - start))
        result["i2_up"] = mean_current((coarse_start + 2) * T_REF, (coarse_start + 4) * T_REF)
        result["i2_dn"] = -mean_current((coarse_start + 6) * T_REF, (coarse_start + 8) * T_REF)
    return result


def run_tracking(corner, folder, vctrl, trim):
    """UP and DN currents locked at one control voltage (VCTRL = VINT)."""
    pulse_ps = CURVE_PULSE * 1e12
    offsets = [0, 0, -pulse_ps, pulse_ps]
    data = simulate(corner, folder, "tracking", offsets, trim, vctrl,
                    vectors=("v(up)",), grid="10p", source_ohms=LOCKED_SOURCE_OHMS)
    charge = cycle_charges(data[:, 0], data[:, 1], np.arange(len(offsets) + 1) * T_REF)
    return (vctrl, *pulse_currents(charge, 1))


def phase_offsets():
    warm = [0, 0, 0]
    window = []
    for o in PHOK_OFFSETS_PS:
        window += [o, -o]
    return warm, list(SWEEP_OFFSETS_PS), window


def run_detector(corner, folder):
    """Nominal run at TRIM 17 with VCTRL at mid supply: reset pulse, phase window, charge
    against offset and power."""
    vdd = corner.vdd
    warm, sweep, window = phase_offsets()
    offsets = warm + sweep + window
    data = simulate(corner, folder, "detector", offsets, TRIM_NOMINAL, vdd / 2, steps=MAX_STEPS[1:])
    t, qct, qpfd, qcp = data[:, 0], data[:, 1], data[:, 3], data[:, 4]
    up, upb, dn, dnb, phok = (data[:, 5 + k] for k in range(5))
    bounds = np.arange(len(offsets) + 1) * T_REF
    charge = cycle_charges(t, qct, bounds)

    # Reset pulse from the last warm-up cycle, both edges together. Each side is timed
    # where its complementary pair crosses, the moment its current is steered.
    n = len(warm) - 1
    start, stop = n * T_REF, (n + 1) * T_REF
    widths = [pulse_width(t, up - upb, 0.0, start, stop), pulse_width(t, dn - dnb, 0.0, start, stop)]

    # PHOK at the REF falling edge of its own cycle
    sample = np.array([ref_time(n) + T_REF / 2 for n in range(len(offsets))])
    flags = np.interp(sample, t, phok) > vdd / 2
    first = len(warm)
    window_offsets = np.array(offsets[first:], dtype=float)
    positive, negative = phase_window(window_offsets, flags[first:])

    # PHOK must settle within 1.5 ns of the REF edge of its cycle
    settle = 0.0
    for direction in ("rise", "fall"):
        try:
            changes = measure.edges(t, phok, vdd / 2, direction)
        except MeasurementError:
            continue
        for when in changes[changes > bounds[first]]:
            cycle = int(when // T_REF)
            settle = max(settle, when - ref_time(cycle))

    sweep_range = slice(first, first + len(sweep))
    static = zero_crossing(np.array(sweep, dtype=float), charge[sweep_range])
    p_start, p_stop = bounds[first], bounds[first + len(sweep)]
    power_pfd = vdd * float(np.diff(np.interp([p_start, p_stop], t, qpfd))[0]) / (p_stop - p_start)
    power_cp = vdd * float(np.diff(np.interp([p_start, p_stop], t, qcp))[0]) / (p_stop - p_start)
    if power_pfd <= 0 or power_cp <= 0:
        raise MeasurementError("supply power is not positive (current sign reversed?)")
    return {
        "reset_pulse_ps": 1e12 * sum(widths) / 2,
        "reset_up_ps": 1e12 * widths[0],
        "reset_dn_ps": 1e12 * widths[1],
        "phok_lag_ps": positive,
        "phok_lead_ps": negative,
        "static_nominal_ps": static,
        "phok_settle_ps": 1e12 * settle,
        "pfd_power_uw": 1e6 * power_pfd,
        "cp_power_uw": 1e6 * power_cp,
        "offsets": offsets, "charge": charge, "flags": flags,
    }


def run_seed(corner, folder, seed):
    """Zero-charge search with seeded threshold mismatch on every device of pfd and cp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner.deck_fields(folder)
    netlist = mismatch_netlist(corner.netlist, folder / "cells_mismatch.spice", seed)
    offsets = list(SEARCH_OFFSETS_PS)
    for attempt in range(2):
        cycles = [0, 0] + offsets
        data = simulate(corner, folder, f"seed{seed}_{attempt}", cycles, TRIM_NOMINAL,
                        corner.vdd / 2, netlist=netlist, vectors=("v(phok)",), grid="10p")
        charge = cycle_charges(data[:, 0], data[:, 1], np.arange(len(cycles) + 1) * T_REF)[2:]
        try:
            return zero_crossing(offsets, charge)
        except MeasurementError:
            if attempt:
                raise
            side = 1 if charge.mean() < 0 else -1
            offsets = sorted(set(offsets + [side * o for o in WIDE_OFFSETS_PS]))
    raise MeasurementError("unreachable")


# ----------------------------------------------------------------------------------------------

def write_curves(path, curves, tracking, vdd):
    """Kick curves (VINT at mid supply) for every trim, then the locked points of every trim."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trim", "vint_v", "vctrl_v", "up_ua", "dn_ua"])
        for trim in CURVE_TRIMS:
            for v, up, dn in curves[trim]["rows"]:
                writer.writerow([trim, f"{vdd / 2:.4f}", f"{v:.4f}", f"{up * 1e6:.4f}", f"{dn * 1e6:.4f}"])
        for trim in LOCKED_TRIMS:
            for v, up, dn in tracking[trim]:
                writer.writerow([trim, f"{v:.4f}", f"{v:.4f}", f"{up * 1e6:.4f}", f"{dn * 1e6:.4f}"])


def write_charge(path, detector):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "charge_fc", "phok"])
        for o, q, f in zip(detector["offsets"], detector["charge"], detector["flags"]):
            writer.writerow([o, f"{q * 1e15:.5f}", int(f)])


def run_jobs(corner, jobs):
    """Run the jobs on WORKERS threads (one ngspice each); the first failure cancels the rest."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(job[0], corner, *job[1:]): name for name, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except Exception:
                for other in futures:
                    other.cancel()
                raise
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; under signoff the corner comes from $SIGNOFF_*")
    parser.add_argument("--out", help="run folder (default build/pfdcp/<corner>)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of mismatch seeds")
    args = parser.parse_args(argv)

    corner = spice.Corner(args.corner)
    default = os.environ.get("SIGNOFF_DIR") if corner.under_signoff else None
    folder = pathlib.Path(args.out or default or ROOT / "build" / "pfdcp" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # the corner header and cell netlist are written once, before the workers share them
    corner.deck_fields(folder)
    jobs = {"detector": (run_detector, folder / "detector")}
    for trim in CURVE_TRIMS:
        jobs[f"curves{trim}"] = (run_curves, folder / f"curves_trim{trim}", trim, trim == TRIM_NOMINAL)
    points = window_points(corner.vdd)
    for trim in LOCKED_TRIMS:
        for k, v in enumerate(points):
            jobs[f"tracking{trim}_{k}"] = (run_tracking, folder / f"tracking_trim{trim}_{k}", v, trim)
    for seed in SEEDS[:args.seeds]:
        jobs[f"seed{seed}"] = (run_seed, folder / f"seed{seed}", seed)
    results = run_jobs(corner, jobs)

    detector = results["detector"]
    curves = {trim: results[f"curves{trim}"] for trim in CURVE_TRIMS}
    tracking = {trim: [results[f"tracking{trim}_{k}"] for k in range(len(points))]
                for trim in LOCKED_TRIMS}
    static = [results[f"seed{seed}"] for seed in SEEDS[:args.seeds]]

    vdd = corner.vdd
    write_curves(folder / "pump_curves.csv", curves, tracking, vdd)
    write_charge(folder / "charge_vs_offset.csv", detector)
    locked = {}
    for trim in LOCKED_TRIMS:
        v, up, dn = (np.array(column) for column in zip(*tracking[trim]))
        locked[trim] = worst_mismatch_pct(v, up, dn, WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    mismatch, at, at_trim = worst_of_trims(locked)
    kv, kup, kdn = (np.array(column) for column in zip(*curves[TRIM_NOMINAL]["rows"]))
    kick, _ = worst_mismatch_pct(kv, kup, kdn, WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    icp = float(np.interp(vdd / 2, kv, (kup + kdn) / 2))
    spread = {}
    for trim in (0, 63):
        tv, tup, tdn = (np.array(column) for column in zip(*curves[trim]["rows"]))
        spread[trim] = float(np.interp(vdd / 2, tv, (tup + tdn) / 2))
    worst, index = worst_magnitude(static) if static else (math.nan, -1)

    figures = {
        "up_down_mismatch_pct": mismatch,
        **{f"up_down_mismatch_trim{trim}_pct": locked[trim][0] for trim in LOCKED_TRIMS},
        "kick_mismatch_pct": kick,
        "icp_ua": icp * 1e6,
        "icp_trim0_ua": spread[0] * 1e6,
        "icp_trim63_ua": spread[63] * 1e6,
        "i2_ua": (curves[TRIM_NOMINAL]["i2_up"] + curves[TRIM_NOMINAL]["i2_dn"]) / 2 * 1e6,
        "i2_up_ua": curves[TRIM_NOMINAL]["i2_up"] * 1e6,
        "i2_dn_ua": curves[TRIM_NOMINAL]["i2_dn"] * 1e6,
        "reset_pulse_ps": detector["reset_pulse_ps"],
        "phok_window_ps": min(detector["phok_lag_ps"], detector["phok_lead_ps"]),
        "phok_lag_ps": detector["phok_lag_ps"],
        "phok_lead_ps": detector["phok_lead_ps"],
        "phok_settle_ps": detector["phok_settle_ps"],
        "static_phase_error_nominal_ps": detector["static_nominal_ps"],
        "static_phase_error_ps": worst,
        "pfd_power_uw": detector["pfd_power_uw"],
        "cp_power_uw": detector["cp_power_uw"],
    }
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# pfdcp at {corner.name}: mismatch worst at TRIM {at_trim}, {at:.3f} V, static phase "
          f"error worst at seed {SEEDS[index] if index >= 0 else '-'}, {time.time() - started:.0f} s "
          f"wall, {children.ru_utime + children.ru_stime:.0f} s simulator CPU")
    for seed, value in zip(SEEDS, static):
        print(f"# seed {seed}: {value:+.2f} ps")
    bench.print_figures(figures, digits=4)


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "pfdcp bench")
