#!/usr/bin/env python3
"""Divider bench: the 2/3 chain at every ratio, the prescaler and the output buffer."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, measure, spice  # noqa: E402

RATIOS = tuple(range(16, 25))
LATENCY_RATIOS = (16, 20, 24)
DIVIDER_GHZ = (4.0, 5.0, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0)
# the prescaler's top lies above band 15 at the top of the control window at ff_cold, 12 GHz
PRESCALER_GHZ = (4.0, 5.0, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0)
# The sweep runs these steps first and the fine steps above only between the highest coarse step
# that passed and the first that failed, for every ratio, so it reports the same step as a sweep
# of every fine step would.
DIVIDER_COARSE_GHZ = (4.0, 5.0, 6.0, 9.0)
PRESCALER_COARSE_GHZ = (4.0, 5.0, 6.0, 9.0, 12.0, 14.0)
LOW_GHZ = (3.0, 2.0, 1.5, 1.0, 0.7, 0.5, 0.3)
LOW_RATIOS = (16, 24)
POWER_GHZ = 6.0

# crossings of the corner ranges, run once outside sign-off: process, vdd, temp, rscale, cscale
CROSSINGS = {"ss_cold": ("ss", 0.665, -40.0, 1.2, 1.1),
             "ff_hot": ("ff", 0.665, 125.0, 0.8, 0.9)}

EDGE = 20e-12
START = 100e-12
RAMP = 50e-12
WARMUP_CYCLES = 4
RELEASE_PHASE = 0.4
LATENCY_GUESS = 14
PRESCALER_CYCLES = 32
TAIL_CYCLES = 3
# ASAP7 TSPC nodes at ff_cold stall ngspice at a 4 ps step, so runs start at 3 ps and fall
# back to smaller steps and then to gear on "timestep too small"
NUMERICS = (("trap", "3p"), ("trap", "2p"), ("gear", "2p"))
PERIOD_TOLERANCE = 0.03
# signoff counts one core for each bench
WORKERS = 1


class BenchError(RuntimeError):
    pass


# edge counting

def division_counts(input_edges, output_edges):
    """Input edges in each interval (output edge k, output edge k + 1]."""
    inputs = measure._increasing(input_edges, "input_edges", 2)
    outputs = measure._increasing(output_edges, "output_edges", 2)
    if inputs[0] >= outputs[0] or inputs[-1] < outputs[-1]:
        raise measure.MeasurementError(
            f"the input edges [{inputs[0]:.6g}, {inputs[-1]:.6g}] s do not cover the output "
            f"edges [{outputs[0]:.6g}, {outputs[-1]:.6g}] s")
    counts = np.diff(np.searchsorted(inputs, outputs, side="right"))
    return counts.astype(int)


def interval_periods(input_edges, output_edges, tolerance=PERIOD_TOLERANCE):
    """The input period that every output interval saw, or NaN where the period changed inside it.

    Interval k is timed by the input edges from the last one at or before output edge k to the
    last one at or before output edge k + 1."""
    inputs = measure._increasing(input_edges, "input_edges", 2)
    outputs = measure._increasing(output_edges, "output_edges", 2)
    first = np.searchsorted(inputs, outputs, side="right") - 1
    if first[0] < 0:
        raise measure.MeasurementError("an output edge comes before the first input edge")
    periods = np.full(outputs.size - 1, np.nan)
    for k in range(outputs.size - 1):
        steps = np.diff(inputs[first[k]:first[k + 1] + 1])
        if steps.size and np.all(np.abs(steps / np.median(steps) - 1) <= tolerance):
            periods[k] = float(np.median(steps))
    return periods


def check_steps(input_edges, output_edges, ratio, frequencies_ghz, tolerance=PERIOD_TOLERANCE):
    """For each swept frequency: True when every output interval timed wholly at it counts
    `ratio` input edges, False when one does not or none was timed at it."""
    counts = division_counts(input_edges, output_edges)
    periods = interval_periods(input_edges, output_edges, tolerance)
    result = {}
    for f in frequencies_ghz:
        at_f = np.abs(periods * f * 1e9 - 1) <= tolerance
        result[f] = bool(np.any(at_f) and np.all(counts[at_f] == ratio))
    return result


def highest_passing(passed):
    """Highest frequency reached from the lowest one without a failure, 0 if the lowest fails."""
    if not passed:
        raise measure.MeasurementError("no swept frequency")
    best = 0.0
    for f in sorted(passed):
        if not passed[f]:
            break
        best = f
    return best


def lowest_passing(passed):
    """Lowest frequency reached from the highest one without a failure, NaN if the highest fails."""
    if not passed:
        raise measure.MeasurementError("no swept frequency")
    best = float("nan")
    for f in sorted(passed, reverse=True):
        if not passed[f]:
            break
        best = f
    return best


def fine_steps(results, fine):
    """Steps of a second sweep after a coarse one: every fine step between the highest passing
    and the first failing coarse step of each result, led by the highest coarse step below them
    at which every result passed. Empty when no result failed above a passing step."""
    if not results or any(set(passed) != set(results[0]) for passed in results):
        raise measure.MeasurementError("coarse results missing or swept at different steps")
    gaps = set()
    for passed in results:
        top = highest_passing(passed)
        failed = [f for f in sorted(passed) if f > top]
        if top and failed:
            gaps.update(f for f in fine if top < f < failed[0])
    if not gaps:
        return ()
    below = [f for f in results[0] if f < min(gaps) and all(passed[f] for passed in results)]
    lead = (max(below),) if below else ()
    return lead + tuple(sorted(gaps))


def merged(coarse, fine):
    """Pass marks of both sweeps; the second decides where both ran a step."""
    result = dict(coarse)
    result.update(fine or {})
    return result


def reset_latency(input_edges, output_edges, release):
    """Input edges after the reset release up to and including the one that the first output
    edge follows."""
    inputs = measure._increasing(input_edges, "input_edges", 1)
    outputs = measure._increasing(output_edges, "output_edges", 1)
    release = measure._scalar(release, "release")
    after = outputs[outputs > release]
    if after.size == 0:
        raise measure.MeasurementError("no output edge after the reset release")
    if inputs[0] > release or inputs[-1] < after[0]:
        raise measure.MeasurementError(
            "the input edges do not cover the reset release and the first output edge")
    counted = np.searchsorted(inputs, [release, after[0]], side="right")
    return int(counted[1] - counted[0])


# stimulus

def clock_points(periods, vdd, start=START):
    """Source points for the given cycle periods; the driver inverts, so each cycle begins with
    a falling source edge and CIN rises with it."""
    points = [(0.0, 0.0), (RAMP, vdd)]
    t = start
    starts = []
    for period in periods:
        starts.append(t)
        points += [(t, vdd), (t + EDGE, 0.0), (t + period / 2, 0.0), (t + period / 2 + EDGE, vdd)]
        t += period
    points.append((t, vdd))
    return points, np.array(starts), t


def pwl(points):
    return spice.pwl(points, ".6e", ".4g")


def divider_schedule(ratio, frequencies, latency):
    """Cycle periods: warm-up and reset latency at the first frequency, then `ratio` cycles at
    each frequency, aligned so that every output interval lies within one frequency."""
    first = 1 / (frequencies[0] * 1e9)
    periods = [first] * (WARMUP_CYCLES + latency)
    for f in frequencies:
        periods += [1 / (f * 1e9)] * ratio
    periods += [1 / (frequencies[-1] * 1e9)] * TAIL_CYCLES
    return periods


def divider_deck(corner, folder, ratio, frequencies, latency, release_phase=RELEASE_PHASE,
                 name=None, numerics=NUMERICS[0]):
    """benches/divider.sp at ratio N over the frequencies; also returns the reset release and
    the stop time."""
    name = name or f"divider_n{ratio}"
    vdd = corner.vdd
    periods = divider_schedule(ratio, frequencies, latency)
    points, starts, tstop = clock_points(periods, vdd)
    release = starts[WARMUP_CYCLES] + release_phase * periods[WARMUP_CYCLES]
    bits = {f"p{k}": vdd if ((ratio - 16) >> k) & 1 else 0.0 for k in range(4)}
    method, max_step = numerics
    text = spice.bench_deck("divider", corner, folder, vdd=vdd, clock=pwl(points), **bits,
                            release_start=f"{release - EDGE / 2:.6e}",
                            release_stop=f"{release + EDGE / 2:.6e}", t_stop=f"{tstop:.6e}",
                            method=method, max_step=max_step, name=name)
    return text, release, tstop


def prescaler_schedule(frequencies):
    periods = [1 / (frequencies[0] * 1e9)] * (2 * PRESCALER_CYCLES)
    for f in frequencies:
        periods += [1 / (f * 1e9)] * PRESCALER_CYCLES
    periods += [1 / (frequencies[-1] * 1e9)] * (8 + TAIL_CYCLES)
    return periods


def prescaler_deck(corner, folder, frequencies, name, numerics=NUMERICS[0]):
    """benches/prescaler.sp over the frequencies; also returns the stop time."""
    points, _, tstop = clock_points(prescaler_schedule(frequencies), corner.vdd)
    method, max_step = numerics
    text = spice.bench_deck("prescaler", corner, folder, vdd=corner.vdd, clock=pwl(points),
                            t_stop=f"{tstop:.6e}", method=method, max_step=max_step, name=name)
    return text, tstop


# runs

def simulate(make_deck, folder, name):
    """Run the deck make_deck(numerics) at the first numerics that finish; the last failure is
    raised."""
    return spice.run_ladder(make_deck, NUMERICS, folder, name)


def rising_edges(t, v, vdd):
    """Rising edges at half the supply once the clock has started; the supply ramp before
    it can carry an output up with it."""
    edges = measure.edges(t, v, vdd / 2)
    return edges[edges > START]


def load(folder, name, columns, tstop):
    data = spice.read_table(folder / f"{name}.dat", columns)
    if data[-1, 0] < tstop * 0.999:
        raise BenchError(f"{name}: the data stop at {data[-1, 0]:.4g} s, before {tstop:.4g} s")
    return data


def run_divider(corner, folder, ratio, frequencies, latency, release_phase=RELEASE_PHASE,
                name=None):
    name = name or f"divider_n{ratio}"

    def deck(numerics=NUMERICS[0]):
        return divider_deck(corner, folder, ratio, frequencies, latency, release_phase, name, numerics)

    _, release, tstop = deck()
    simulate(lambda numerics: deck(numerics)[0], folder, name)
    data = load(folder, name, 3, tstop)
    t = data[:, 0]
    cin = rising_edges(t, data[:, 1], corner.vdd)
    div = rising_edges(t, data[:, 2], corner.vdd)
    div = div[div < cin[-1]]
    measured = reset_latency(cin, div, release)
    result = {"ratio": ratio, "latency": measured, "release": release}
    if measured != latency:
        return result
    result["passed"] = check_steps(cin, div, ratio, frequencies)
    if POWER_GHZ in frequencies:
        periods = interval_periods(cin, div)
        at = np.flatnonzero(np.abs(periods * POWER_GHZ * 1e9 - 1) <= PERIOD_TOLERANCE)
        if at.size:
            k = at[0]
            result["power_uw"] = measure.average_power(t, -data[:, 3], corner.vdd,
                                                       div[k], div[k + 1]) * 1e6
    return result


def divider_ratio(corner, folder, ratio, frequencies, release_phase=RELEASE_PHASE, name=None,
                  guess=None):
    """One ratio over the sweep; a second run when the reset latency differs from the guess.

    `guess` holds the latency to try first under "latency" and is updated with the one measured,
    so that later ratios at the same corner start from it."""
    guess = guess if guess is not None else {}
    result = run_divider(corner, folder, ratio, frequencies, guess.get("latency", LATENCY_GUESS),
                         release_phase, name)
    if "passed" not in result:
        result = run_divider(corner, folder, ratio, frequencies, result["latency"], release_phase,
                             name)
    if "passed" not in result:
        raise BenchError(f"N = {ratio}: the reset latency moved between runs")
    guess["latency"] = result["latency"]
    return result


def settled(input_edges, output_edges, cycles=PRESCALER_CYCLES):
    """Output edges after the first `cycles` input edges.

    The prescaler has no reset and powers up in any state, so its first interval can hold
    anything from 1 to 8 input edges; the warm-up of the schedule leaves `cycles` more at the
    first frequency to be counted."""
    inputs = measure._increasing(input_edges, "input_edges", cycles + 1)
    outputs = measure._increasing(output_edges, "output_edges", 2)
    return outputs[outputs > inputs[cycles - 1]]


def run_prescaler(corner, folder, frequencies, name="prescaler"):
    _, tstop = prescaler_deck(corner, folder, frequencies, name)
    simulate(lambda numerics: prescaler_deck(corner, folder, frequencies, name, numerics)[0],
             folder, name)
    data = load(folder, name, 6, tstop)
    t = data[:, 0]
    vdd = corner.vdd
    ckpre = rising_edges(t, data[:, 1], vdd)
    clk8 = rising_edges(t, data[:, 2], vdd)
    ckout = rising_edges(t, data[:, 3], vdd)
    clkout = rising_edges(t, data[:, 4], vdd)
    # an output edge that the last input edge starts closes no interval
    clk8 = settled(ckpre, clk8[clk8 < ckpre[-1]])
    clkout = settled(ckout, clkout[clkout < ckout[-1]])
    result = {"passed": check_steps(ckpre, clk8, 8, frequencies),
              "outbuf_passed": check_steps(ckout, clkout, 1, frequencies)}
    if POWER_GHZ in frequencies:
        periods = interval_periods(ckpre, clk8)
        k = np.flatnonzero(np.abs(periods * POWER_GHZ * 1e9 - 1) <= PERIOD_TOLERANCE)[0]
        result["prescaler_power_uw"] = measure.average_power(
            t, -data[:, 5], vdd, clk8[k], clk8[k + 1]) * 1e6
        result["outbuf_power_uw"] = measure.average_power(
            t, -data[:, 6], vdd, clk8[k], clk8[k + 1]) * 1e6
    return result


def crossing(name, wire=None):
    process, vdd, temp, rscale, cscale = CROSSINGS[name]
    corner = spice.Corner("tt", wire=wire)
    corner.name, corner.process, corner.vdd, corner.temp = name, process, vdd, temp
    corner.rscale, corner.cscale = rscale, cscale
    return corner


def run_sweep(corner, folder, ratios, frequencies, prescaler_steps, release_phase, suffix=""):
    """Every ratio over `frequencies` and the prescaler over `prescaler_steps`; an empty
    sequence skips its part."""
    # every ratio leaves reset with the same latency, so the first one measured is the next guess
    guess = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        if frequencies:
            jobs = {pool.submit(divider_ratio, corner, folder, n, frequencies, release_phase,
                                f"divider_n{n}{suffix}", guess): n
                    for n in sorted(ratios, reverse=True)}
        prescaler = None
        if prescaler_steps:
            prescaler = pool.submit(run_prescaler, corner, folder, prescaler_steps,
                                    f"prescaler{suffix}")
        results = {jobs[job]: job.result() for job in concurrent.futures.as_completed(jobs)}
        pre = prescaler.result() if prescaler else None
    return results, pre


def sweep(corner, folder, low=False, steps=None, ratios=None, release_phase=RELEASE_PHASE):
    ratios = tuple(ratios or (LOW_RATIOS if low else RATIOS))
    refine = not low and not steps
    if low:
        frequencies = prescaler_steps = LOW_GHZ
    elif steps:
        frequencies = prescaler_steps = tuple(steps)
    else:
        frequencies, prescaler_steps = DIVIDER_COARSE_GHZ, PRESCALER_COARSE_GHZ
    figures = {}
    # the corner's header and cell netlist are written once, before the workers share them
    corner.deck_fields(folder)
    results, pre = run_sweep(corner, folder, ratios, frequencies, prescaler_steps, release_phase,
                             "_low" if low else "")

    if refine:
        passed = {f: all(results[n]["passed"][f] for n in ratios) for f in frequencies}
        divider_fine = fine_steps([passed], DIVIDER_GHZ)
        prescaler_fine = fine_steps([pre["passed"], pre["outbuf_passed"]], PRESCALER_GHZ)
        if divider_fine or prescaler_fine:
            print(f"{folder.name}: a coarse step failed; fine steps {list(divider_fine)} GHz for "
                  f"every ratio and {list(prescaler_fine)} GHz for the prescaler", file=sys.stderr)
            again, pre_again = run_sweep(corner, folder, ratios, divider_fine, prescaler_fine,
                                         release_phase, "_fine")
            for n in ratios:
                if n in again:
                    results[n]["passed"] = merged(results[n]["passed"], again[n]["passed"])
            if pre_again:
                for key in ("passed", "outbuf_passed"):
                    pre[key] = merged(pre[key], pre_again[key])

    swept = sorted(results[ratios[0]]["passed"])
    passed = {f: all(results[n]["passed"][f] for n in ratios) for f in swept}
    if low:
        figures["fmin_ghz"] = lowest_passing(passed)
        figures["prescaler_fmin_ghz"] = lowest_passing(pre["passed"])
    else:
        figures["fmax_ghz"] = highest_passing(passed)
        figures["prescaler_fmax_ghz"] = highest_passing(pre["passed"])
        figures["outbuf_fmax_ghz"] = highest_passing(pre["outbuf_passed"])
        for n in LATENCY_RATIOS:
            if n in results:
                figures[f"reset_latency_cycles_n{n}"] = results[n]["latency"]
        if POWER_GHZ in frequencies and set(ratios) == set(RATIOS):
            figures["divider_power_uw"] = max(results[n]["power_uw"] for n in ratios)
            figures["prescaler_power_uw"] = pre["prescaler_power_uw"]
            figures["outbuf_power_uw"] = pre["outbuf_power_uw"]
    table = ["ratio " + " ".join(f"{f:g}" for f in swept)]
    for n in sorted(ratios):
        marks = ("1" if results[n]["passed"][f] else "0" for f in swept)
        table.append(f"{n} " + " ".join(marks))
    prescaler_steps = sorted(pre["passed"])
    table.append("prescaler " + " ".join(f"{f:g}" for f in prescaler_steps))
    table.append("/8 " + " ".join("1" if pre["passed"][f] else "0" for f in prescaler_steps))
    if "outbuf_passed" in pre:
        table.append("outbuf " + " ".join("1" if pre["outbuf_passed"][f] else "0"
                                          for f in prescaler_steps))
    (folder / ("low_table.txt" if low else "table.txt")).write_text("\n".join(table) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; by default the corner that signoff sets")
    parser.add_argument("--out", help="run folder (default build/divider/CORNER)")
    parser.add_argument("--wire", type=float, help="wire load factor, standalone only")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS),
                        help="a crossing of the corner ranges instead of a corner")
    parser.add_argument("--low", action="store_true",
                        help="sweep downwards for the lowest working frequency instead")
    parser.add_argument("--steps", type=lambda text: [float(f) for f in text.split(",")],
                        help="input frequencies in GHz, in sweep order, instead of the default")
    parser.add_argument("--ratios", type=lambda text: [int(n) for n in text.split(",")],
                        help="division ratios to run instead of 16 to 24")
    parser.add_argument("--release-phase", type=float, default=RELEASE_PHASE,
                        help="DIV_RST release, as a share of the period after a CIN rising edge")
    args = parser.parse_args()

    if args.crossing:
        corner = crossing(args.crossing, wire=args.wire)
    else:
        corner = spice.Corner(args.corner, wire=args.wire)
    if args.out:
        folder = pathlib.Path(args.out)
    elif corner.under_signoff and "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "divider" / corner.name
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = sweep(corner, folder, low=args.low, steps=args.steps, ratios=args.ratios,
                        release_phase=args.release_phase)
    except (spice.SimulationError, measure.MeasurementError, BenchError) as exc:
        print(f"divider bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None or (isinstance(value, float) and not np.isfinite(value)):
            print(f"divider bench failed: no value for {name}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "divider bench")
