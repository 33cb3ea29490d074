"""Waveform measurements for the benches (seconds, hertz, watts)."""
import math
import operator

import numpy as np


class MeasurementError(ValueError):
    pass


# input checks

def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not a numeric array ({exc})") from exc
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinite values")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise MeasurementError(f"{name}: not strictly increasing")
    return array


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not a number ({value!r})") from exc
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite ({number})")
    if positive and number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {number}")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool):
        raise MeasurementError(f"{name}: expected an integer, got {value!r}")
    try:
        number = operator.index(value)
    except TypeError as exc:
        raise MeasurementError(f"{name}: expected an integer, got {value!r}") from exc
    if number < minimum:
        raise MeasurementError(f"{name}: must be at least {minimum}, got {number}")
    return number


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasurementError(f"{names}: lengths differ ({first.size} and {second.size})")


def _regular(edge_times, name):
    # A missing or runt edge shows as a jump in the period; a smooth sweep does not.
    periods = np.diff(edge_times)
    if periods.size > 1:
        ratio = periods[1:] / periods[:-1]
        if np.any(ratio > 1.5) or np.any(ratio < 1 / 1.5):
            worst = int(np.argmax(np.abs(np.log(ratio))))
            raise MeasurementError(
                f"{name}: period jumps by {ratio[worst]:.3g}x near t = {edge_times[worst + 1]:.6g} s "
                "(missing or extra edge)")
    return periods


def _line_fit(edge_times):
    n = np.arange(edge_times.size, dtype=float)
    centred = n - n.mean()
    period = np.dot(centred, edge_times - edge_times.mean()) / np.dot(centred, centred)
    offset = edge_times.mean() - period * n.mean()
    return offset, period, edge_times - (offset + period * n)


def _mean_over(t, v, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, v)
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start)


# edges and phase

def edges(t, v, level, direction="rise"):
    """Times where v crosses level in the given direction, interpolated between samples."""
    t = _increasing(t, "t", 2)
    v = _vector(v, "v", 2)
    _same_length(t, v, "t and v")
    level = _scalar(level, "level")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', got {direction!r}")

    # Samples sitting exactly on the level take no side, so a waveform that touches the
    # level and turns back gives no edge, and one that pauses on it gives one edge.
    side = np.sign(v - level)
    known = np.flatnonzero(side != 0)
    if known.size < 2:
        raise MeasurementError(f"no crossing of {level} V")
    before, after = known[:-1], known[1:]
    wanted = 1 if direction == "rise" else -1
    hits = np.flatnonzero((side[before] == -wanted) & (side[after] == wanted))
    if hits.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level} V")

    first, last = before[hits], after[hits]
    adjacent = last == first + 1
    fraction = (level - v[first]) / (v[last] - v[first])
    crossing = t[first] + fraction * (t[last] - t[first])
    return np.where(adjacent, crossing, t[np.minimum(first + 1, t.size - 1)])


def phase_errors(ref_edges, div_edges, period):
    """Signed time from each REF edge to its nearest DIV edge (DIV later is positive).
    Returns (t_ref, err).

    The record has slipped, and raises, when a REF edge has no DIV edge within half a period,
    when the DIV edges from half a period before the first REF edge to half a period after the
    last do not number the REF edges, or when two consecutive errors differ by more than half
    a period."""
    ref = _increasing(ref_edges, "ref_edges")
    div = _increasing(div_edges, "div_edges")
    period = _scalar(period, "period", positive=True)
    half = period / 2

    index = np.searchsorted(div, ref)
    later = div[np.minimum(index, div.size - 1)] - ref
    earlier = div[np.maximum(index - 1, 0)] - ref
    err = np.where(np.abs(earlier) < np.abs(later), earlier, later)
    far = np.flatnonzero(np.abs(err) > half)
    if far.size:
        raise MeasurementError(
            f"no DIV edge within half a period of the REF edge at {ref[far[0]]:.6g} s")

    inside = np.count_nonzero((div >= ref[0] - half) & (div <= ref[-1] + half))
    if inside != ref.size:
        raise MeasurementError(
            f"{inside} DIV edges against {ref.size} REF edges from {ref[0]:.6g} s to {ref[-1]:.6g} s")

    jumps = np.flatnonzero(np.abs(np.diff(err)) > half)
    if jumps.size:
        k = jumps[0]
        raise MeasurementError(
            f"phase error jumps from {err[k]:.4g} s to {err[k + 1]:.4g} s at {ref[k + 1]:.6g} s")
    return ref, err


# lock definition

LOCK_BAND = 10e-12  # the specification's lock tolerance
LOCK_CYCLES = 16  # the specification's hold, in reference cycles


def settled_value(err, cycles=4):
    """Mean of the last `cycles` phase errors."""
    err = _vector(err, "err")
    cycles = _count(cycles, "cycles", 1)
    if err.size < cycles:
        raise MeasurementError(f"err: {err.size} values, {cycles} needed")
    return float(err[-cycles:].mean())


def lock_error(err, cycles=LOCK_CYCLES, settled_cycles=4):
    """Largest departure of the last `cycles` phase errors from the settled value."""
    err = _vector(err, "err")
    cycles = _count(cycles, "cycles", 2)
    settled_cycles = _count(settled_cycles, "settled_cycles", 1)
    if err.size < max(cycles, settled_cycles):
        raise MeasurementError(f"err: {err.size} values, {max(cycles, settled_cycles)} needed")
    return float(np.max(np.abs(err[-cycles:] - settled_value(err, settled_cycles))))


def settle_time(t_ref, err, band=LOCK_BAND, cycles=LOCK_CYCLES, settled_cycles=4):
    """First REF edge time from which the phase error stays within band of the settled value
    to the end of the record, with at least `cycles` values from it."""
    t_ref = _increasing(t_ref, "t_ref")
    err = _vector(err, "err")
    _same_length(t_ref, err, "t_ref and err")
    band = _scalar(band, "band", positive=True)
    cycles = _count(cycles, "cycles", 2)
    if err.size < cycles:
        raise MeasurementError(f"err: {err.size} values, {cycles} needed")

    settled = settled_value(err, settled_cycles)
    outside = np.flatnonzero(np.abs(err - settled) > band)
    start = 0 if outside.size == 0 else outside[-1] + 1
    if err.size - start < cycles:
        raise MeasurementError(
            f"phase error does not stay within {band:.3g} s of {settled:.4g} s for {cycles} cycles")
    return float(t_ref[start])


# lock at the end of a record

LOCK_OFFSET = 60e-12  # the PFD's longest reset pulse; pump mismatch alone can't hold the phase further off
LOCK_SLOPE = LOCK_BAND / 80  # moves the phase by the lock tolerance within the 80 PHOK cycles that LOCK waits for
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8  # fractions of vdd; a flag between them is neither


def logic_state(values, vdd):
    """State of a logic flag at the end of a sampled waveform: True high, False low."""
    values = _vector(values, "flag")
    vdd = _scalar(vdd, "vdd", positive=True)
    last = values[-1]
    if last >= LOGIC_HIGH * vdd:
        return True
    if last <= LOGIC_LOW * vdd:
        return False
    raise MeasurementError(f"flag at {last:.4g} V, neither high nor low at vdd {vdd:.4g} V")


def _flag(value, name):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    raise MeasurementError(f"{name}: expected True or False, got {value!r}")


def acquisition_lock(err, lock, cal_fail):
    """Lock at the end of a phase-error record, one error a reference cycle. Returns the largest
    departure of the last LOCK_CYCLES errors from the settled value (lock_error), the settled
    value, and the slope of a line fitted to the last LOCK_CYCLES errors (seconds a cycle).

    Raises unless LOCK is high and CAL_FAIL low at the end, and the departure, the settled value
    and the slope are within LOCK_BAND, LOCK_OFFSET and LOCK_SLOPE."""
    err = _vector(err, "err")
    lock = _flag(lock, "lock")
    cal_fail = _flag(cal_fail, "cal_fail")
    if err.size < LOCK_CYCLES:
        raise MeasurementError(f"err: {err.size} values, {LOCK_CYCLES} needed")

    tail = err[-LOCK_CYCLES:]
    _, slope, _ = _line_fit(tail)
    found = {"error": lock_error(err, LOCK_CYCLES), "offset": settled_value(err), "slope": float(slope)}

    failed = []
    if not lock:
        failed.append("LOCK low at the end")
    if cal_fail:
        failed.append("CAL_FAIL high")
    if found["error"] > LOCK_BAND:
        failed.append(f"phase error {found['error'] * 1e12:.4g} ps from its settled value, "
                      f"beyond {LOCK_BAND * 1e12:g} ps")
    if abs(found["offset"]) > LOCK_OFFSET:
        failed.append(f"settled at {found['offset'] * 1e12:.4g} ps, beyond {LOCK_OFFSET * 1e12:g} ps")
    if abs(found["slope"]) > LOCK_SLOPE:
        failed.append(f"still moving by {found['slope'] * 1e12:.4g} ps a cycle, beyond "
                      f"{LOCK_SLOPE * 1e12:.4g} ps")
    if failed:
        raise MeasurementError("no lock at the end of the record: " + "; ".join(failed))
    return found


def count_error(clk_edges, div_edges, start, ratio, intervals=10, prescale=8):
    """Clock edges from the first DIV edge at or after `start` up to the DIV edge `intervals`
    later, against intervals * ratio / prescale, as an absolute difference in counts."""
    clk = _increasing(clk_edges, "clk_edges")
    div = _increasing(div_edges, "div_edges")
    start = _scalar(start, "start")
    ratio = _count(ratio, "ratio", 1)
    intervals = _count(intervals, "intervals", 1)
    prescale = _count(prescale, "prescale", 1)

    div = div[div >= start]
    if div.size < intervals + 1:
        raise MeasurementError(f"{div.size} DIV edges after {start:.6g} s, {intervals + 1} needed")
    first, last = div[0], div[intervals]
    if clk[0] >= first or clk[-1] < last:
        raise MeasurementError(
            f"clock record [{clk[0]:.6g}, {clk[-1]:.6g}] s does not span the DIV edges "
            f"[{first:.6g}, {last:.6g}] s")
    count = int(np.count_nonzero((clk >= first) & (clk < last)))
    return abs(count - intervals * ratio / prescale)


def correction_sign(t, v, t_step, period, cycles=10):
    """+1 when the mean of v over `cycles` periods from t_step lies below its mean over the
    period before it, -1 otherwise."""
    t = _increasing(t, "t", 2)
    v = _vector(v, "v", 2)
    _same_length(t, v, "t and v")
    t_step = _scalar(t_step, "t_step")
    period = _scalar(period, "period", positive=True)
    cycles = _count(cycles, "cycles", 1)
    if t_step - period < t[0] or t_step + cycles * period > t[-1]:
        raise MeasurementError(
            f"window [{t_step - period:.6g}, {t_step + cycles * period:.6g}] s is outside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    before = _mean_over(t, v, t_step - period, t_step)
    after = _mean_over(t, v, t_step, t_step + cycles * period)
    return 1 if after < before else -1


def step_index(t_ref, period, step):
    """Index of the first REF edge moved by a reference step: the one edge whose interval from
    the edge before differs from the period by the step, within a quarter of the step."""
    t_ref = _increasing(t_ref, "t_ref", 2)
    period = _scalar(period, "period", positive=True)
    step = _scalar(step, "step")
    if step == 0:
        raise MeasurementError("step must not be zero")
    moved = np.flatnonzero(np.abs(np.diff(t_ref) - period - step) < abs(step) / 4)
    if moved.size != 1:
        raise MeasurementError(f"{moved.size} REF intervals show a {step:.4g} s step, one expected")
    return int(moved[0] + 1)


def step_response_error_pct(err, err_model, step):
    """Largest difference of two phase-step responses, REF edge by REF edge, as a percentage of
    the step."""
    err = _vector(err, "err")
    err_model = _vector(err_model, "err_model")
    _same_length(err, err_model, "err and err_model")
    step = _scalar(step, "step")
    if step == 0:
        raise MeasurementError("step must not be zero")
    return float(np.max(np.abs(err - err_model)) / abs(step) * 100)


# spectrum

def spur_dbc(edge_times, f_ref, cycles=32, harmonics=1):
    """Reference spur in dBc from rising-edge times over the last `cycles` reference periods,
    the worst over the first `harmonics` multiples of f_ref."""
    edge_times = _increasing(edge_times, "edge_times", 3)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    cycles = _count(cycles, "cycles", 1)
    harmonics = _count(harmonics, "harmonics", 1)

    # window start half a clock period inside, so jitter at the boundary never adds an edge
    clock_period = float(np.median(np.diff(edge_times)))
    start = edge_times[-1] - cycles / f_ref + clock_period / 2
    if edge_times[0] > start:
        raise MeasurementError(
            f"edge record spans {(edge_times[-1] - edge_times[0]) * f_ref:.3g} reference periods, "
            f"{cycles} needed")
    window = edge_times[edge_times >= start]
    _regular(window, "edge_times")
    if window.size < 3:
        raise MeasurementError("fewer than 3 edges in the spur window")

    _, period, residual = _line_fit(window)
    f_out = 1 / period
    if harmonics * f_ref >= f_out / 2:
        raise MeasurementError(
            f"harmonic {harmonics} of {f_ref:.4g} Hz is above half the clock rate {f_out:.4g} Hz")

    n = np.arange(window.size)
    worst = -math.inf
    for h in range(1, harmonics + 1):
        phasor = np.exp(-2j * np.pi * h * f_ref * period * n)
        amplitude = 2 * abs(np.dot(residual, phasor)) / window.size
        if amplitude > 0:
            worst = max(worst, 20 * math.log10(math.pi * f_out * amplitude))
    return worst


# power

def average_power(t, i, vdd, t_start, t_stop):
    """Mean supply power over [t_start, t_stop]; i is the current the supply delivers."""
    t = _increasing(t, "t", 2)
    i = _vector(i, "i", 2)
    _same_length(t, i, "t and i")
    vdd = _scalar(vdd, "vdd", positive=True)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasurementError(f"window [{t_start:.6g}, {t_stop:.6g}] s is empty or inverted")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s is outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")

    power = vdd * _mean_over(t, i, t_start, t_stop)

    # ngspice reports a source's current flowing into its positive node, so a sign slip
    # would read as a negative power and pass any upper limit.
    if power <= 0:
        raise MeasurementError(
            f"supply power {power:.4g} W is not positive (is the current sign reversed?)")
    return float(power)


# bands

def _band_vectors(named):
    arrays = {}
    for name, values in named.items():
        array = _vector(values, name, 2)
        if np.any(array <= 0):
            raise MeasurementError(f"{name}: frequencies must be positive")
        arrays[name] = array
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1:
        raise MeasurementError(f"{', '.join(arrays)}: lengths differ {sorted(sizes)}")
    return arrays.values()


def band_overlap_pct(f_low, f_high):
    """Worst overlap of adjacent bands in percent and the lower band of that pair.

    Band b + 1 must lie above band b at both ends of the window; a pair out of that order counts
    as a negative overlap, however much its ranges share, because the band search relies on it."""
    f_low, f_high = _band_vectors({"f_low": f_low, "f_high": f_high})
    overlap = (f_high[:-1] - f_low[1:]) / f_low[1:] * 100
    ordered = (f_low[1:] > f_low[:-1]) & (f_high[1:] > f_high[:-1])
    overlap = np.where(ordered, overlap, -np.abs(overlap))
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst


def band_reach(f_low, f_mid, f_high, count_pct=0.8):
    """Reach of every band above and below its mid-control frequency against half its
    largest step to a neighbour plus one count."""
    f_low, f_mid, f_high = _band_vectors({"f_low": f_low, "f_mid": f_mid, "f_high": f_high})
    count_pct = _scalar(count_pct, "count_pct")
    if count_pct < 0:
        raise MeasurementError(f"count_pct must not be negative, got {count_pct}")

    reach_up = (f_high - f_mid) / f_mid * 100
    reach_down = (f_mid - f_low) / f_mid * 100
    step_to_next = np.abs(np.diff(f_mid)) / f_mid[:-1] * 100
    step_to_previous = np.abs(np.diff(f_mid)) / f_mid[1:] * 100
    step = np.zeros_like(f_mid)
    step[:-1] = step_to_next
    step[1:] = np.maximum(step[1:], step_to_previous)
    required = step / 2 + count_pct

    spare = np.stack([reach_up - required, reach_down - required])
    direction, band = np.unravel_index(int(np.argmin(spare)), spare.shape)
    return {
        "reach_up_pct": reach_up,
        "reach_down_pct": reach_down,
        "step_pct": step,
        "required_pct": required,
        "margin_pct": float(spare[direction, band]),
        "worst_band": int(band),
        "worst_direction": ("up", "down")[direction],
    }


# counting

def edge_count(edge_times, t_start, t_stop):
    """Number of edges in [t_start, t_stop)."""
    edge_times = _increasing(edge_times, "edge_times")
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasurementError(f"window [{t_start:.6g}, {t_stop:.6g}] s is empty or inverted")
    if t_stop <= edge_times[0] or t_start > edge_times[-1]:
        raise MeasurementError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s lies outside the edge record "
            f"[{edge_times[0]:.6g}, {edge_times[-1]:.6g}] s")
    first, last = np.searchsorted(edge_times, [t_start, t_stop], side="left")
    return int(last - first)


def window_counts(clk_edges, ref_edges, window):
    """Clock edges in consecutive windows of `window` reference periods from the first REF edge."""
    clk = _increasing(clk_edges, "clk_edges")
    ref = _increasing(ref_edges, "ref_edges", 2)
    window = _count(window, "window", 1)
    bounds = ref[::window]
    if bounds.size < 2:
        raise MeasurementError(f"{ref.size} REF edges do not make one {window}-cycle window")
    counts = np.diff(np.searchsorted(clk, bounds, side="left"))
    if not np.any(counts):
        raise MeasurementError("no clock edge falls inside any window")
    return counts.astype(int)


def frequency(edge_times, skip=0):
    """Mean frequency from rising-edge times after the first `skip`, by a least-squares period."""
    edge_times = _increasing(edge_times, "edge_times", 2)
    skip = _count(skip, "skip", 0)
    used = edge_times[skip:]
    if used.size < 2:
        raise MeasurementError(f"{edge_times.size} edges, skipping {skip} leaves fewer than 2")
    _regular(used, "edge_times")
    _, period, _ = _line_fit(used)
    return float(1 / period)
