#!/usr/bin/env python3
"""Phase step of the ring when its band changes in lock, against a copy that keeps its band."""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure, spice  # noqa: E402

# the ring bench's numerics ladder, band bit edge and fewest edges for a frequency
sys.path.insert(0, str(ROOT / "benches"))
from ring import MIN_EDGES, NUMERICS, T_EDGE  # noqa: E402

# (name, band before, band after, VCTRL as a share of vdd): the steps that the window detector's
# flags call for, up from 5/7 of vdd and down from 2/7. Band 7 to 8 moves every bank.
STEPS = (("up", 7, 8, 5 / 7), ("down", 8, 7, 2 / 7))

# The enable rises at 2 ns. The step waits until the ring reference has settled to 0.1 %, which
# takes up to 54.8 ns after the enable (ss_hot), because a reference still settling bends both
# copies' frequency over the fit.
T_STEP = 57e-9
T_STOP = 62e-9
# The fit of both copies starts this long after the step, once the switched banks have settled
# (about 1.5 ns at ss_hot, where the holds charge the banks switched out).
T_SETTLE = 2e-9
# window before the step where both copies must still agree, and the off banks are read
T_BEFORE = 2e-9
# Both copies share every time step, so before the step their edges differ only by rounding.
AGREEMENT_PS = 0.05
# Edges are numbered by count, so every edge interval from T_BEFORE before the step to the end
# must stay within this fraction of its copy's fitted period. A runt or a missing crossing moves
# an interval by half a period or more. A band step moves one by at most the band spacing (10 %)
# and its phase step (0.25 UI with floating bank nodes).
INTERVAL_SPREAD = 0.4
NODES = ["ring_kept", "ring_stepped", "b0", "b1", "b2", "b3"]


def bits(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(4)]


def deck(corner, folder, band_from, band_to, vctrl, numerics=NUMERICS[0]):
    """benches/ring_step.sp: the stepped copy moves from band_from to band_to at T_STEP."""
    vdd = corner.vdd
    method, max_step = numerics
    fields = {}
    for bit, (before, after) in enumerate(zip(bits(band_from, vdd), bits(band_to, vdd))):
        fields[f"band{bit}_from"] = f"{before:.6g}"
        fields[f"band{bit}_step"] = spice.pwl([(0.0, 0.0), (5e-11, before), (T_STEP, before),
                                               (T_STEP + T_EDGE, after)])
    return spice.bench_deck("ring_step", corner, folder, band_from=band_from, band_to=band_to,
                            t_step=f"{T_STEP:.6g}", vdd=f"{vdd:.6g}", vctrl=f"{vctrl:.6g}",
                            t_stop=f"{T_STOP:.6g}", method=method, max_step=max_step, **fields)


def phase_step(t, kept, stepped, vdd, t_step, t_settle, t_stop, t_before):
    """Phase of the stepped copy against the kept one at the middle of the band bits' edge.
    Both copies' rising edges from t_step - t_before are numbered alike; each copy's edges from
    t_step + t_settle to t_stop are fitted with a line in the edge number and taken back to the
    step. Returns the step in ps (later edges positive) and in unit intervals of the kept
    copy's period, the frequencies after the step, the copies' largest difference before it and
    the largest departure of an edge interval from its copy's period. An interval more than
    INTERVAL_SPREAD of the period away (a runt or a missing crossing) raises."""
    start = t_step - t_before
    edges = {}
    for name, v in (("kept", kept), ("stepped", stepped)):
        rising = measure.edges(t, v, vdd / 2, "rise")
        edges[name] = rising[(rising >= start) & (rising <= t_stop)]
    before = {name: e[e < t_step] for name, e in edges.items()}
    if min(e.size for e in before.values()) < MIN_EDGES or before["kept"].size != before["stepped"].size:
        raise measure.MeasurementError(
            f"{before['kept'].size} and {before['stepped'].size} edges before the step")
    agreement = float(np.max(np.abs(before["kept"] - before["stepped"])))
    if agreement > AGREEMENT_PS * 1e-12:
        raise measure.MeasurementError(
            f"the copies differ by {agreement * 1e12:.3g} ps before the step")

    tau = t_step + T_EDGE / 2
    fits = {}
    for name, e in edges.items():
        number = np.arange(e.size, dtype=float)
        late = e >= t_step + t_settle
        if np.count_nonzero(late) < MIN_EDGES:
            raise measure.MeasurementError(f"{np.count_nonzero(late)} {name} edges after the step")
        period, offset = np.polyfit(number[late], e[late], 1)
        fits[name] = ((tau - offset) / period, period)

    # Interval check
    spread = 0.0
    for name, e in edges.items():
        period = fits[name][1]
        departure = np.abs(np.diff(e) / period - 1)
        worst = int(np.argmax(departure))
        if departure[worst] > INTERVAL_SPREAD:
            raise measure.MeasurementError(
                f"{name} edge interval of {(e[worst + 1] - e[worst]) * 1e12:.4g} ps at "
                f"{e[worst + 1] * 1e9:.4f} ns against a period of {period * 1e12:.4g} ps "
                "(a runt or a missing crossing)")
        spread = max(spread, float(departure[worst]))

    (phase_kept, period_kept), (phase_stepped, period_stepped) = fits["kept"], fits["stepped"]
    lead = phase_stepped - phase_kept
    return {"phase_step_ps": -lead * period_kept * 1e12, "phase_step_ui": -lead,
            "f_kept_ghz": 1e-9 / period_kept, "f_stepped_ghz": 1e-9 / period_stepped,
            "agreement_ps": agreement * 1e12, "interval_spread": spread}


def bank_nodes(t, nodes, t_step, t_before):
    """Least and mean voltage of each bank node of the stepped copy's first stage before the step."""
    inside = (t >= t_step - t_before) & (t < t_step)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("no samples before the step")
    return {f"b{k}": (float(np.min(v[inside])), float(np.mean(v[inside]))) for k, v in enumerate(nodes)}


def bench_corner(name=None, wire=None, temp=None):
    """The corner from signoff's environment or the corner table, as in the other benches, with
    `temp` in place of the table's temperature. Under signoff the header sets the temperature, so
    a `temp` there raises."""
    corner = spice.Corner(name, wire)
    if temp is not None:
        if corner.under_signoff:
            raise spice.SimulationError(
                f"--temp {temp:g} under signoff, whose corner header sets {corner.temp:g} C")
        corner.temp = temp
    return corner


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a row of the corner table; without it, signoff's corner "
                        "(SIGNOFF_TEMP, SIGNOFF_VDD and its header) or else tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--temp", type=float,
                        help="a temperature other than the corner table's (C); refused under "
                        "signoff, where the corner header sets the temperature")
    parser.add_argument("--out")
    args = parser.parse_args()
    corner = bench_corner(args.corner, args.wire, args.temp)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/ring_step" / corner.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, band_from, band_to, share in STEPS:
        sub = folder / name
        vctrl = share * corner.vdd
        spice.run_ladder(lambda numerics: deck(corner, sub, band_from, band_to, vctrl, numerics),
                         NUMERICS, sub, "step", nice=5)
        data = spice.read_table(sub / "step.txt", len(NODES))
        if data[-1, 0] < T_STOP - 1e-12:
            raise spice.SimulationError(f"{sub}: data end at {data[-1, 0]:.6g} s, before {T_STOP:.6g} s")
        t = data[:, 0]
        step = phase_step(t, data[:, 1], data[:, 2], corner.vdd, T_STEP, T_SETTLE, T_STOP, T_BEFORE)
        for key, value in step.items():
            figures[f"{name}_{key}"] = value
        for node, (least, mean) in bank_nodes(t, data[:, 3:].T, T_STEP, T_BEFORE).items():
            figures[f"{name}_{node}_min_v"] = least
            figures[f"{name}_{node}_mean_v"] = mean
    print(f"ring band step at {corner.name}, {corner.temp:g} C, wire {corner.wire:g}: "
          f"{', '.join(f'{n} {a} to {b} at {s * corner.vdd:.3f} V' for n, a, b, s in STEPS)}")
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run_main(main, "ring step")
