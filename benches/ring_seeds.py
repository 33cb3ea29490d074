#!/usr/bin/env python3
"""Ring range and band overlap with threshold mismatch, seed by seed."""
import argparse
import csv
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure, spice  # noqa: E402

# the ring bench's bands, numerics ladder, edges, band frequencies and window rules
sys.path.insert(0, str(ROOT / "benches"))
from ring import (BANDS, LEVEL_HIGH, LEVEL_LOW, LONG_WINDOWS, MIN_EDGES, NUMERICS,  # noqa: E402
                  T_CTRL_EDGE, T_EDGE, window)
from ring import control_levels as ring_levels  # noqa: E402

# ASAP7 has no mismatch model, so every transistor instance of these blocks gets its own
# delvtrand at the specification's 15 mV sigma, whatever its fins or length.
SEEDS = tuple(range(1, 21))
SIGMA_VT = 0.015
BLOCKS = ("bias", "v2i", "ring", "vcobuf")

# schedule (s)
T_FIRST_BAND = 2e-9
T_BAND = 0.3e-9
T_SETTLE = 0.5e-9
# A seed can run the slowest bands at a third of typical, so bands short of edges are run again
# alone, with windows LONG_WINDOWS times longer and then LONG_WINDOWS times longer again.
RERUNS = 2

LOW, HIGH = 0, 1
COLUMNS = 1


def control_levels(vdd):
    """The two levels at which the ring bench judges range and overlap (0.15 V and vdd - 0.15 V)."""
    levels = ring_levels(vdd)
    return levels[LEVEL_LOW], levels[LEVEL_HIGH]


def schedule(bands=BANDS, stretch=1):
    """Windows (band, level index, start, stop), band changes (time, band), control changes
    (time, level index) and the stop time for `bands` in turn. The control alternates its order
    from band to band, so every band change holds the level it was at."""
    windows, band_changes, control_changes = [], [], []
    t = T_FIRST_BAND
    for k, band in enumerate(bands):
        band_changes.append((t, band))
        t += T_BAND
        for index in ((LOW, HIGH) if k % 2 == 0 else (HIGH, LOW)):
            control_changes.append((t, index))
            t += T_SETTLE
            length = stretch * window(band)
            windows.append((band, index, t, t + length))
            t += length
    return windows, band_changes, control_changes, t


def deck(corner, folder, netlist=None, bands=BANDS, stretch=1, numerics=NUMERICS[0]):
    """benches/ring_seeds.sp with the schedule of `bands` filled in, and its windows and stop time;
    `netlist` replaces the corner's cell netlist."""
    windows, band_changes, control_changes, t_stop = schedule(bands, stretch)
    vdd = corner.vdd
    levels = control_levels(vdd)

    # The operating point is solved at band 15 and the top of the control window, because at
    # ff_cold the one at band 0 and 0.15 V did not converge; the first band follows at T_FIRST_BAND.
    bits = {}
    for bit in range(4):
        changes = [(t, vdd * ((band >> bit) & 1)) for t, band in band_changes]
        bits[f"band{bit}"] = spice.pwl(spice.stepped(vdd * ((BANDS[-1] >> bit) & 1), changes, T_EDGE))
    vctrl = spice.pwl(spice.stepped(levels[HIGH],
                                    [(t, levels[index]) for t, index in control_changes], T_CTRL_EDGE))

    method, max_step = numerics
    extra = {"netlist": str(netlist)} if netlist else {}
    text = spice.bench_deck("ring_seeds", corner, folder, vdd=f"{vdd:.6g}", **bits, vctrl=vctrl,
                            t_stop=f"{t_stop:.6g}", method=method, max_step=max_step, **extra)
    return text, windows, t_stop


def read_run(folder, t_stop):
    """Time and CLKOUT of a finished run; data that stop short of `t_stop` raise."""
    data = spice.read_table(pathlib.Path(folder) / "ring_seeds.txt", COLUMNS)
    if data[-1, 0] < t_stop - 1e-12:
        raise spice.SimulationError(f"{folder}: data end at {data[-1, 0]:.6g} s, before {t_stop:.6g} s")
    return data[:, 0], data[:, 1]


def edge_counts(t, clkout, windows, vdd):
    rising = measure.edges(t, clkout, vdd / 2, "rise")
    return [(span, rising[(rising >= span[2]) & (rising <= span[3])]) for span in windows]


def short_windows(t, clkout, windows, vdd):
    """(band, level index) of every window with fewer than MIN_EDGES rising CLKOUT edges."""
    return [(w[0], w[1]) for w, inside in edge_counts(t, clkout, windows, vdd) if inside.size < MIN_EDGES]


def window_frequencies(t, clkout, windows, vdd):
    """Frequency (GHz) at CLKOUT in every window, by (band, level index)."""
    frequencies = {}
    for (band, index, start, stop), inside in edge_counts(t, clkout, windows, vdd):
        if inside.size < MIN_EDGES:
            raise measure.MeasurementError(
                f"band {band}, {('low', 'high')[index]} control: {inside.size} CLKOUT edges in "
                f"{(stop - start) * 1e9:.3g} ns")
        frequencies[(band, index)] = measure.frequency(inside) / 1e9
    return frequencies


def run_windows(corner, folder, netlist, bands, stretch):
    """One run over `bands`; its time, CLKOUT and windows."""
    numerics = spice.run_ladder(
        lambda numerics: deck(corner, folder, netlist, bands, stretch, numerics)[0],
        NUMERICS, folder, "ring_seeds")
    _, windows, t_stop = deck(corner, folder, netlist, bands, stretch, numerics)
    t, clkout = read_run(folder, t_stop)
    return t, clkout, windows


def simulate(corner, folder, netlist=None):
    """Window frequencies of one netlist, and the windows where the ring stopped. Bands with a
    window short of edges are run again alone, up to RERUNS times, each time with windows
    LONG_WINDOWS times longer. A window still short after that holds a stopped ring: fewer than
    MIN_EDGES edges in it means a frequency below MIN_EDGES over its length, which stands as its
    frequency, and the window is listed."""
    frequencies, bands, stretch = {}, list(BANDS), 1
    for attempt in range(RERUNS + 1):
        where = folder if attempt == 0 else folder / f"long{attempt}"
        t, clkout, windows = run_windows(corner, where, netlist, bands, stretch)
        short = short_windows(t, clkout, windows, corner.vdd)
        slow = sorted({band for band, _ in short})
        measured = [w for w in windows if w[0] not in slow or attempt == RERUNS and w[:2] not in short]
        frequencies.update(window_frequencies(t, clkout, measured, corner.vdd))
        if not slow:
            return frequencies, []
        if attempt < RERUNS:
            stretch *= LONG_WINDOWS
            print(f"{folder.name}: fewer than {MIN_EDGES} edges in bands {slow}; run again with "
                  f"windows {stretch} times longer", file=sys.stderr)
        bands = slow
    for band, index, start, stop in windows:
        if (band, index) in short:
            frequencies[(band, index)] = MIN_EDGES / (stop - start) / 1e9
    print(f"{folder.name}: the ring stopped in {short}", file=sys.stderr)
    return frequencies, short


def band_columns(frequencies):
    """Frequencies at the low and the high control level, band by band."""
    missing = [(band, index) for band in BANDS for index in (LOW, HIGH) if (band, index) not in frequencies]
    if missing:
        raise measure.MeasurementError(f"no measurement for band and level {missing[:4]}")
    columns = [np.array([frequencies[(band, index)] for band in BANDS]) for index in (LOW, HIGH)]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise measure.MeasurementError("a band frequency is not finite")
    return columns


def seed_figures(frequencies, stopped=()):
    """Range, the least overlap of adjacent bands and the count of windows where the ring stopped,
    and the lower band of the least overlap's pair."""
    f_low, f_high = band_columns(frequencies)
    overlap, pair = measure.band_overlap_pct(f_low, f_high)
    return {"fmin_ghz": float(np.min(f_low)), "fmax_ghz": float(np.max(f_high)),
            "overlap_pct": overlap, "stopped_windows": len(stopped)}, pair


def spread_figures(by_seed):
    """Count of seeds, and the spread of band 0 at the low level and of band 15 at the high level:
    one sigma in percent of the seeds' mean, and the lowest and highest."""
    if len(by_seed) < 2:
        raise measure.MeasurementError(f"{len(by_seed)} mismatch seeds, at least 2 needed")
    figures = {"seeds": len(by_seed)}
    for name, band, index in (("band00_low", BANDS[0], LOW), ("band15_high", BANDS[-1], HIGH)):
        values = np.array([band_columns(frequencies)[index][band] for frequencies in by_seed.values()])
        figures[f"{name}_sigma_pct"] = float(np.std(values, ddof=1) / np.mean(values) * 100)
        figures[f"{name}_lowest_ghz"] = float(np.min(values))
        figures[f"{name}_highest_ghz"] = float(np.max(values))
    return figures


def mismatch_netlist(source, target, seed, blocks=BLOCKS):
    """Copy of the cell netlist with a seeded delvtrand on every transistor instance of `blocks`."""
    rng = np.random.default_rng(seed)
    spice.with_instance_offsets(source, target, blocks, lambda body: rng.normal(0.0, SIGMA_VT))
    return target


def write_table(path, runs):
    """Every run's band frequencies at both levels, a row each; `runs` maps a seed to them."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed"] + [f"band{band:02d}_{level}_ghz" for band in BANDS for level in ("low", "high")])
        for seed, frequencies in runs.items():
            f_low, f_high = band_columns(frequencies)
            writer.writerow([seed] + [f"{f:.4f}" for band in BANDS for f in (f_low[band], f_high[band])])


def run_seeds(corner, folder, seeds=SEEDS):
    """simulate()'s frequencies and stopped windows by seed, and the reason for every seed that
    could not be measured. A seed that fails does not stop the others, so that one run names every
    failing seed."""
    by_seed, failed = {}, {}
    for seed in seeds:
        sub = folder / f"seed{seed:02d}"
        sub.mkdir(parents=True, exist_ok=True)
        try:
            netlist = mismatch_netlist(corner.netlist, sub / "cells_mismatch.spice", seed)
            by_seed[seed] = simulate(corner, sub, netlist)
        except (spice.SimulationError, measure.MeasurementError) as exc:
            failed[seed] = str(exc)
            print(f"seed {seed}: {exc}", file=sys.stderr)
    return by_seed, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out")
    args = parser.parse_args()
    corner = spice.Corner(args.corner, args.wire)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/ring_seeds" / corner.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner.deck_fields(folder)

    nominal = simulate(corner, folder / "nominal")
    by_seed, failed = run_seeds(corner, folder)
    write_table(folder / "ring_seeds.csv",
                {"nominal": nominal[0], **{seed: run[0] for seed, run in by_seed.items()}})

    print(f"ring seeds at {corner.name}, wire {corner.wire:g}: range (GHz) and least band overlap (%)")
    print("seed   fmin   fmax  overlap  pair  stopped")
    results = {}
    for seed in SEEDS:
        if seed in failed:
            print(f"{seed:4d}  not measured")
            continue
        results[seed] = seed_figures(*by_seed[seed])
        figures, pair = results[seed]
        print(f"{seed:4d} {figures['fmin_ghz']:6.3f} {figures['fmax_ghz']:6.3f} "
              f"{figures['overlap_pct']:8.2f}  {pair}-{pair + 1}  {figures['stopped_windows']}")
    if failed:
        raise measure.MeasurementError(
            f"{len(failed)} of {len(SEEDS)} seeds not measured: "
            + "; ".join(f"seed {seed}: {reason}" for seed, reason in failed.items()))

    # every seed under the same names, so that each is judged
    for figures, _ in results.values():
        bench.print_figures(figures)
    worst = min(results, key=lambda seed: results[seed][0]["overlap_pct"])
    figures = spread_figures({seed: run[0] for seed, run in by_seed.items()})
    figures["overlap_worst_seed"] = worst
    figures["overlap_worst_band"] = results[worst][1]
    nominal_figures, _ = seed_figures(*nominal)
    figures.update({f"nominal_{name}": value for name, value in nominal_figures.items()})
    bench.print_figures(figures)


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "ring seeds bench")
