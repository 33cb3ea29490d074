#!/usr/bin/env python3
"""Ring bench: bias, V-to-I, ring and buffer over every band and the whole control range."""
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure, spice  # noqa: E402

BANDS = list(range(16))
GROUPS = [BANDS[0::2], BANDS[1::2]]
# One ngspice run covers every band, because signoff counts one core for each bench and a second
# run would repeat the bias start.
WORKERS = 1
# A band's frequency depends on the path to it by up to 0.1%, so the one run takes the even bands
# and then the odd ones. Every band but band 1 follows the same band at the same control level as
# in its half of GROUPS, and the even half ends at 0 V, where band 1 starts.
ORDER = GROUPS[0] + GROUPS[1]
# (method, maximum step), tried in turn while a run stops on "timestep too small": TSPC nets of
# the divider at ff_cold can stall ngspice while the ring is still slow. The bench starts at the
# loop runs' 5 ps, which reads every band 0.03 to 0.5 % slower than 3 ps (most at the top band,
# 22 steps a period at 9 GHz) and takes a third off the bench's time (doc/notes/ring-bench-step.md).
NUMERICS = (("trap", "5p"), ("trap", "3p"), ("trap", "2p"), ("gear", "2p"))

# schedule (s); the bias's enable at 2 ns and the divider's reset release at 3 ns are in the deck
T_BIAS = 52e-9
T_BAND = 0.3e-9
T_SETTLE = 0.65e-9
T_EDGE = 25e-12
T_CTRL_EDGE = 100e-12
MIN_EDGES = 3
# A band far slower than its place suggests (a wiring fault, or a corner off the table) gets too
# few edges in its window; it is measured again with windows this many times longer.
LONG_WINDOWS = 3

# Windows hold five periods of each band at zero control at typical, so at least three whole
# periods where the ring runs slowest (about 0.7 of typical at ss_hot and the slow and cold
# crossing).
PERIODS = 5
F_ZERO_GHZ = (2.67, 7.06)

# supplies in the order that benches/ring.sp writes their currents, after CLKOUT, VSP and VSN
SUPPLIES = ["bias", "v2i", "ring", "vcobuf", "loads"]
VCO_BLOCKS = ["bias", "v2i", "ring", "vcobuf"]
COLUMNS = 3 + len(SUPPLIES)

# ring reference over temperature, the DC temperature sweeps of benches/ring_reference.sp
IRING_TEMPS = (-40, 25, 125)

# ring reference with threshold mismatch
# ASAP7 has no mismatch model, so each seed sets delvtrand on every transistor of the bias block by
# hand. One fin at 20 nm gets the pump bench's 15 mV sigma, and a device of n fins and length L gets
# 15 mV / sqrt(n L / 20 nm), so that the wide pair and the long mirrors average as their fins and
# gates do.
MISMATCH_SEEDS = tuple(range(1, 21))
SIGMA_VT_FIN = 0.015
MISMATCH_BLOCKS = ("bias",)
# a vector element as ngspice prints it, "iring[13] = 1.1e-04"
PRINTED = re.compile(r"^([a-z_]+)\[\d+\]\s*=\s*(\S+)$", re.IGNORECASE)
DEVICE_SIZE = re.compile(r"\bnfin=(\d+)\s+l=(\d+(?:\.\d+)?)n\b", re.IGNORECASE)

# Pushing comes from two short runs of one band at mid control with every supply moved. The
# reference's filter holds IRING for microseconds after a supply step, so a step inside the long
# run would miss the reference's share. The two runs do not settle alike, so the window waits
# until IRING has settled to 0.1 % (doc/notes/ring-pushing-window.md). Times are from the deck's
# start, and the enable rises at 2 ns.
PUSH_BAND = 8
PUSH_STEP = 0.01
T_PUSH_START = 56e-9
T_PUSH_STOP = 60e-9


# the levels that judge the range and overlap (0.15 V, vdd - 0.15 V) and the reach (mid supply)
LEVEL_LOW, LEVEL_MID, LEVEL_HIGH = 1, 3, 5


def control_levels(vdd):
    return [0.0, 0.15, 0.25, vdd / 2, 0.45, vdd - 0.15, vdd]


def window(band):
    low, high = F_ZERO_GHZ
    return PERIODS / (low * (high / low) ** (band / 15) * 1e9)


def schedule(bands, levels, stretch=1):
    """Measurement windows in order: (band, level index, start, stop); the control steps
    through its levels up and down in turn so that no step crosses the whole range; `stretch`
    makes every window that many times longer."""
    windows = []
    t = T_BIAS
    for k, band in enumerate(bands):
        order = range(len(levels)) if k % 2 == 0 else range(len(levels) - 1, -1, -1)
        t += T_BAND
        for index in order:
            t += T_SETTLE
            windows.append((band, index, t, t + stretch * window(band)))
            t += stretch * window(band)
    return windows, t


def deck(corner, folder, bands, levels, stretch=1, numerics=NUMERICS[0]):
    """benches/ring.sp for `bands` in turn, each over the control levels, at the given numerics;
    also returns the measurement windows, the stop time and the data columns."""
    windows, t_stop = schedule(bands, levels, stretch)
    vdd = corner.vdd

    # control voltage and band bits, changed at the start of each settling interval
    vctrl_changes, band_changes = [], []
    for band, index, start, _ in windows:
        vctrl_changes.append((start - T_SETTLE, levels[index]))
    for k, band in enumerate(bands):
        first = next(w for w in windows if w[0] == band)
        band_changes.append((first[2] - T_SETTLE - T_BAND, band))
    first_level = levels[windows[0][1]]
    bits = {}
    for bit in range(4):
        changes = [(t, vdd * ((band >> bit) & 1)) for t, band in band_changes]
        bits[f"band{bit}"] = spice.pwl(spice.stepped(0.0, changes, T_EDGE))

    method, max_step = numerics
    text = spice.bench_deck("ring", corner, folder, vdd=f"{vdd:.6g}", **bits,
                            vctrl=spice.pwl(spice.stepped(first_level, vctrl_changes, T_CTRL_EDGE)),
                            t_stop=f"{t_stop:.6g}", method=method, max_step=max_step)
    return text, windows, t_stop, COLUMNS


def window_rows(t, clkout, vsp, vsn, supply_currents, windows, levels, vdd):
    """Frequency at CLKOUT, mean VSP and VSN and mean supply currents of every window;
    supply_currents maps a block to the current its supply delivers."""
    rising = measure.edges(t, clkout, vdd / 2, "rise")
    rows = []
    for band, index, start, stop in windows:
        inside = rising[(rising >= start) & (rising <= stop)]
        if inside.size < MIN_EDGES:
            raise measure.MeasurementError(
                f"band {band}, VCTRL {levels[index]:.3f} V: {inside.size} CLKOUT edges in the window")
        span = (t >= inside[0]) & (t <= inside[-1])
        currents = {name: measure.average_power(t, current, 1.0, inside[0], inside[-1])
                    for name, current in supply_currents.items()}
        rows.append({"band": band, "vctrl_v": levels[index],
                     "vsp_v": float(np.mean(vsp[span])), "vsn_v": float(np.mean(vsn[span])),
                     "f_ghz": measure.frequency(inside) / 1e9, "currents": currents})
    return rows


def short_bands(t, clkout, windows, vdd):
    """Bands with a window that holds fewer than MIN_EDGES rising CLKOUT edges."""
    rising = measure.edges(t, clkout, vdd / 2, "rise")
    return sorted({band for band, _, start, stop in windows
                   if np.count_nonzero((rising >= start) & (rising <= stop)) < MIN_EDGES})


def simulate(corner, folder, bands, levels, stretch=1):
    """Rows of window_rows for `bands`; bands too slow for their windows are run again, once,
    with windows LONG_WINDOWS times longer, and fail if still too slow."""
    numerics = spice.run_ladder(
        lambda numerics: deck(corner, folder, bands, levels, stretch, numerics)[0],
        NUMERICS, folder, "ring")
    _, windows, t_stop, columns = deck(corner, folder, bands, levels, stretch, numerics)
    data = spice.read_table(folder / "ring.txt", columns)
    if data[-1, 0] < t_stop - 1e-12:
        raise spice.SimulationError(f"{folder}: data end at {data[-1, 0]:.6g} s, before {t_stop:.6g} s")
    t, clkout = data[:, 0], data[:, 1]
    supplies = {name: -data[:, 4 + k] for k, name in enumerate(SUPPLIES)}
    slow = short_bands(t, clkout, windows, corner.vdd) if stretch == 1 else []
    kept = [w for w in windows if w[0] not in slow]
    rows = window_rows(t, clkout, data[:, 2], data[:, 3], supplies, kept, levels, corner.vdd)
    if slow:
        print(f"{folder.name}: bands {slow} gave fewer than {MIN_EDGES} edges in a window; "
              f"measured again with windows {LONG_WINDOWS} times longer", file=sys.stderr)
        rows += simulate(corner, folder / "long", slow, levels, LONG_WINDOWS)
    return rows


def iring_deck(corner, folder, netlist=None):
    """benches/ring_reference.sp: the bias with the V-to-I as IRING's load, swept in temperature to
    each of IRING_TEMPS; `netlist` replaces the corner's cell netlist."""
    extra = {"netlist": str(netlist)} if netlist else {}
    return spice.bench_deck("ring_reference", corner, folder, vdd=corner.vdd, vctrl=corner.vdd / 2,
                            **extra)


def mismatch_netlist(source, target, seed, blocks=MISMATCH_BLOCKS):
    """Copy of the cell netlist with a seeded delvtrand on every transistor of `blocks`, its sigma
    scaled by the device's fins and length. A transistor of those blocks without both fails, and
    so does a netlist without them."""
    rng = np.random.default_rng(seed)

    def offset(body):
        size = DEVICE_SIZE.search(body)
        if not size:
            raise measure.MeasurementError(f"no fin count and length in nm: {body.strip()!r}")
        return rng.normal(0.0, SIGMA_VT_FIN / math.sqrt(int(size.group(1)) * float(size.group(2)) / 20))

    spice.with_instance_offsets(source, target, blocks, offset)
    return target


def drift_pct(current):
    """A current's range over IRING_TEMPS (highest less lowest) in percent of its 25 C value."""
    values = [current.get(t) for t in IRING_TEMPS]
    if any(v is None or not np.isfinite(v) or v <= 0 for v in values):
        raise measure.MeasurementError(f"a current at {list(IRING_TEMPS)} C must be positive, got {current}")
    return (max(values) - min(values)) / current[25] * 100


def seed_figures(by_seed):
    """Spread of the seeds' IRING at 25 C (standard deviation, lowest and highest, in percent of
    their mean) and the worst drift_pct of any seed."""
    if len(by_seed) < 2:
        raise measure.MeasurementError(f"{len(by_seed)} mismatch seeds, at least 2 needed")
    drifts = {seed: drift_pct(iring) for seed, iring in by_seed.items()}
    at_25 = np.array([iring[25] for iring in by_seed.values()])
    mean = float(np.mean(at_25))
    worst = max(drifts, key=drifts.get)
    return {"iring_seeds": len(by_seed),
            "iring_seeds_25_sigma_pct": float(np.std(at_25, ddof=1)) / mean * 100,
            "iring_seeds_25_low_pct": (float(np.min(at_25)) / mean - 1) * 100,
            "iring_seeds_25_high_pct": (float(np.max(at_25)) / mean - 1) * 100,
            "iring_seeds_drift_worst_pct": drifts[worst],
            "iring_seeds_drift_worst_seed": worst}


def iring_with_seeds(corner, folder, seeds=MISMATCH_SEEDS):
    """IRING at IRING_TEMPS for each seed of threshold mismatch in the bias block, one run at a
    time."""
    corner.deck_fields(folder)
    by_seed = {}
    for seed in seeds:
        sub = folder / f"seed{seed}"
        sub.mkdir(parents=True, exist_ok=True)
        netlist = mismatch_netlist(corner.netlist, sub / "cells_mismatch.spice", seed)
        by_seed[seed] = iring_from_log(spice.run(iring_deck(corner, sub, netlist), sub, "iring"))
    return by_seed


def currents_from_log(text, vector="iring"):
    """A current (A) at each of IRING_TEMPS from the log of iring_deck, which prints each point's
    temperature (temp_c) and then its currents: every point must give its temperature and the
    vector once, positive."""
    temps, currents = [], []
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in ("temp_c", vector):
            continue
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise measure.MeasurementError(f"unreadable line {line!r}") from exc
        if match.group(1) == "temp_c":
            temps.append(value)
        elif len(currents) < len(temps):
            currents.append(value)
        else:
            raise measure.MeasurementError(f"{vector} printed twice or before its temperature: {line!r}")
    if len(temps) != len(IRING_TEMPS) or len(currents) != len(IRING_TEMPS):
        raise measure.MeasurementError(
            f"{len(temps)} temperatures and {len(currents)} {vector} values, "
            f"expected {len(IRING_TEMPS)} of each")
    if any(abs(t - want) > 1e-6 for t, want in zip(temps, IRING_TEMPS)):
        raise measure.MeasurementError(f"operating points at {temps} C, expected {list(IRING_TEMPS)}")
    if not all(np.isfinite(currents)) or any(i <= 0 for i in currents):
        raise measure.MeasurementError(f"{vector} must be positive, got {currents}")
    return dict(zip(IRING_TEMPS, currents))


def iring_from_log(text):
    """IRING (A) at each of IRING_TEMPS from the log of iring_deck."""
    return currents_from_log(text, "iring")


def fixed_band_deck(corner, folder, band, supply, vctrl, t_stop, name, numerics=NUMERICS[0]):
    """benches/ring_band.sp: one band at a fixed VCTRL with every supply ramped to `supply`, CLKOUT
    written to `name`.txt. Used for the pushing here and by benches/ring_drift.py."""
    method, max_step = numerics
    bits = {f"band{bit}": f"{supply * ((band >> bit) & 1):.6g}" for bit in range(4)}
    return spice.bench_deck("ring_band", corner, folder, band=band, vctrl=f"{vctrl:.6g}",
                            supply=f"{supply:.6g}", **bits, t_stop=f"{t_stop:.6g}", method=method,
                            max_step=max_step, name=name)


def push_deck(corner, folder, supply, vctrl, numerics=NUMERICS[0]):
    return fixed_band_deck(corner, folder, PUSH_BAND, supply, vctrl, T_PUSH_STOP, "push", numerics)


def push_frequency(t, clkout, supply):
    """Frequency at CLKOUT over the pushing window."""
    rising = measure.edges(t, clkout, supply / 2, "rise")
    inside = rising[(rising >= T_PUSH_START) & (rising <= T_PUSH_STOP)]
    if inside.size < MIN_EDGES:
        raise measure.MeasurementError(f"supply {supply:.4f} V: {inside.size} CLKOUT edges in the pushing window")
    return measure.frequency(inside)


def pushing_ghz_per_v(f_low_supply, f_high_supply, step):
    """Slope of frequency against supply from runs at vdd - step and vdd + step."""
    for name, value in (("f_low_supply", f_low_supply), ("f_high_supply", f_high_supply), ("step", step)):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasurementError(f"{name} must be positive, got {value}")
    return (f_high_supply - f_low_supply) / (2 * step) / 1e9


def iring_figures(corner, folder):
    """IRING at IRING_TEMPS, its drift over them, and the same with each mismatch seed."""
    log = spice.run(iring_deck(corner, folder / "iring"), folder / "iring", "iring")
    iring = iring_from_log(log)
    figures = {f"iring_{'m' if t < 0 else ''}{abs(t)}_ua": i * 1e6 for t, i in iring.items()}
    figures["iring_drift_pct"] = drift_pct(iring)
    for name in ("ibn", "ibp"):
        current = currents_from_log(log, name)
        figures.update({f"{name}_{'m' if t < 0 else ''}{abs(t)}_ua": i * 1e6 for t, i in current.items()})
        figures[f"{name}_drift_pct"] = drift_pct(current)
    by_seed = iring_with_seeds(corner, folder / "iring_seeds")
    figures.update(seed_figures(by_seed))
    with open(folder / "iring_seeds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed"] + [f"iring_{t}c_ua" for t in IRING_TEMPS] + ["drift_pct"])
        for seed, values in by_seed.items():
            writer.writerow([seed] + [f"{values[t] * 1e6:.4f}" for t in IRING_TEMPS]
                            + [f"{drift_pct(values):.4f}"])
    return figures


def reference_figures(corner, folder):
    """IRING figures and the supply pushing of PUSH_BAND at mid control."""
    figures = iring_figures(corner, folder)

    frequencies = []
    for sign in (-1, 1):
        supply = corner.vdd + sign * PUSH_STEP
        sub = folder / f"push_{'low' if sign < 0 else 'high'}"
        spice.run_ladder(lambda numerics: push_deck(corner, sub, supply, corner.vdd / 2, numerics),
                         NUMERICS, sub, "push")
        data = spice.read_table(sub / "push.txt", 1)
        if data[-1, 0] < T_PUSH_STOP - 1e-12:
            raise spice.SimulationError(f"{sub}: data end at {data[-1, 0]:.6g} s, before {T_PUSH_STOP:.6g} s")
        frequencies.append(push_frequency(data[:, 0], data[:, 1], supply))
    figures["pushing_band"] = PUSH_BAND
    figures["pushing_f_ghz"] = (frequencies[0] + frequencies[1]) / 2e9
    figures["pushing_ghz_per_v"] = pushing_ghz_per_v(frequencies[0], frequencies[1], PUSH_STEP)
    return figures


def summary(rows, levels):
    """Rows by (band, VCTRL) and the bench's figures: range, overlap and reach of every band."""
    table = {(row["band"], row["vctrl_v"]): row for row in rows}
    missing = [(b, v) for b in BANDS for v in levels if (b, v) not in table]
    if missing:
        raise measure.MeasurementError(f"no measurement for band and VCTRL {missing[:4]}")

    def column(level):
        return np.array([table[(b, level)]["f_ghz"] for b in BANDS])

    f_low, f_mid, f_high = column(levels[LEVEL_LOW]), column(levels[LEVEL_MID]), column(levels[LEVEL_HIGH])
    overlap, _ = measure.band_overlap_pct(f_low, f_high)
    reach = measure.band_reach(f_low, f_mid, f_high)
    figures = {"fmin_ghz": float(np.min(f_low)), "fmax_ghz": float(np.max(f_high)),
               "overlap_pct": overlap, "reach_margin_pct": reach["margin_pct"]}
    for b in BANDS:
        figures[f"band_{b:02d}_mid_ghz"] = float(f_mid[b])
        figures[f"band_{b:02d}_reach_up_pct"] = float(reach["reach_up_pct"][b])
        figures[f"band_{b:02d}_reach_down_pct"] = float(reach["reach_down_pct"][b])
    return table, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out")
    parser.add_argument("--reference-only", action="store_true",
                        help="only the ring reference's operating points, nominal and seeded")
    args = parser.parse_args()
    corner = spice.Corner(args.corner, args.wire)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/ring" / corner.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    if args.reference_only:
        bench.print_figures(iring_figures(corner, folder))
        return

    levels = control_levels(corner.vdd)
    corner.deck_fields(folder)
    size = len(ORDER) // WORKERS
    groups = [ORDER[k * size:(k + 1) * size] for k in range(WORKERS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(simulate, corner, folder / f"bands_{group[0]:02d}_{group[-1]:02d}", group, levels)
                for group in groups]
        rows = [row for job in jobs for row in job.result()]

    table, figures = summary(rows, levels)

    with open(folder / "ring_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "vsp_v", "vsn_v", "f_ghz", "vco_supply_ua"])
        for b in BANDS:
            for level in levels:
                row = table[(b, level)]
                supply = sum(row["currents"][name] for name in VCO_BLOCKS)
                writer.writerow([b, f"{level:.4f}", f"{row['vsp_v']:.4f}", f"{row['vsn_v']:.4f}",
                                 f"{row['f_ghz']:.4f}", f"{supply * 1e6:.2f}"])

    print(f"ring bench at {corner.name}, wire {corner.wire:g}: frequency (GHz) at CLKOUT by band and VCTRL")
    print("band " + " ".join(f"{level:7.3f}" for level in levels))
    for b in BANDS:
        print(f"{b:4d} " + " ".join(f"{table[(b, level)]['f_ghz']:7.3f}" for level in levels))

    # block power at the mid-control point nearest 5 GHz
    nearest = min((table[(b, levels[LEVEL_MID])] for b in BANDS), key=lambda row: abs(row["f_ghz"] - 5.0))
    figures["power_band"] = nearest["band"]
    figures["power_f_ghz"] = nearest["f_ghz"]
    for name in SUPPLIES:
        figures[f"power_{name}_uw"] = nearest["currents"][name] * corner.vdd * 1e6
    extra = time.time()
    figures.update(reference_figures(corner, folder))
    figures["ring_bench_reference_s"] = time.time() - extra
    figures["ring_bench_wall_s"] = time.time() - start
    bench.print_figures(figures)


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "ring bench")
