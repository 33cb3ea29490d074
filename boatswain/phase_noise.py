"""Phase noise of the loop from the ring's impulse sensitivity, device noise and loop transfers."""
import math

import numpy as np

from boatswain.measure import MeasurementError, _increasing, _scalar, _vector

# Noise vectors that ngspice adds beside a device's total, one for each of its noise sources
COMPONENTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs",
              "thermal", "shot")


# ----------------------------------------------------------------------------------------------
# impulse sensitivity

def kick_shifts(edges, kicks, skip, degree=4):
    """Time shift (s) that each kick leaves on a record of rising edge times, and the period.

    The edges follow a slow drift, a polynomial of degree `degree` in the edge number, plus,
    after kick k, its shift. Edges within `skip` periods after a kick (the amplitude still
    settling) are left out. Returns (period, shifts, residual rms) with the period taken at the
    record's start."""
    edges = _increasing(edges, "edges", 8)
    kicks = _increasing(kicks, "kick times", 1)
    skip = _scalar(skip, "skip", positive=True)
    period = float(np.median(np.diff(edges)))
    if kicks[0] <= edges[0] + 2 * period or kicks[-1] >= edges[-1] - (skip + 2) * period:
        raise MeasurementError("every kick needs edges before it and after its settling")
    index = np.arange(edges.size, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    for t in kicks:
        keep &= ~((edges > t) & (edges <= t + skip * period))
    after = edges[:, None] > kicks[None, :]
    # each kick must be followed by at least two kept edges before the next one
    bounds = np.append(kicks, np.inf)
    for k in range(kicks.size):
        between = keep & (edges > kicks[k]) & (edges < bounds[k + 1])
        if np.count_nonzero(between) < 2:
            raise MeasurementError(f"kick {k} at {kicks[k]:.4g} s has fewer than two edges "
                                   "before the next kick")
    # the drift in powers of n / N keeps the solve well conditioned
    unit = index / index[-1]
    drift = np.column_stack([unit ** p for p in range(degree + 1)])
    matrix = np.column_stack([drift, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    residual = edges[keep] - matrix @ solution
    return float(solution[1] / index[-1]), solution[degree + 1:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(node_edges, kicks, period):
    """Phase (0 to 1) of each kick after the last rising edge of the kicked node before it."""
    node_edges = _increasing(node_edges, "node edges", 2)
    kicks = _vector(kicks, "kick times")
    period = _scalar(period, "period", positive=True)
    last = np.searchsorted(node_edges, kicks, side="right") - 1
    if np.any(last < 0):
        raise MeasurementError("a kick comes before the kicked node's first rising edge")
    return np.mod((kicks - node_edges[last]) / period, 1.0)


def isf_from_shifts(shifts, charges, period):
    """Phase per unit charge (rad/C) of each kick: an edge that comes earlier is a phase lead."""
    shifts = _vector(shifts, "shifts")
    charges = _vector(charges, "charges")
    period = _scalar(period, "period", positive=True)
    if shifts.size != charges.size:
        raise MeasurementError("one charge a kick is needed")
    if np.any(charges == 0):
        raise MeasurementError("a kick of zero charge")
    return -2 * np.pi * shifts / period / charges


def periodic_interp(x, xp, fp):
    """Linear interpolation of samples (xp, fp) of a function of period 1 in x."""
    xp = np.mod(_vector(xp, "sample phases", 2), 1.0)
    fp = _vector(fp, "sample values", 2)
    if xp.size != fp.size:
        raise MeasurementError("phases and values differ in length")
    order = np.argsort(xp)
    xp, fp = xp[order], fp[order]
    if np.any(np.diff(xp) <= 0):
        raise MeasurementError("two samples share a phase")
    return np.interp(np.mod(x, 1.0), xp, fp, period=1.0)


def linearity_ratio(single, double):
    """Response to a double kick over the response to a single one at the same phase."""
    single = _scalar(single, "single kick response")
    double = _scalar(double, "double kick response")
    if single == 0:
        raise MeasurementError("the single kick left no phase shift")
    return double / single


# ----------------------------------------------------------------------------------------------
# device noise

def split_noise(table):
    """Per device, from the columns of an ngspice noise spectrum (output densities, V/sqrt(Hz)):
    {device: (total PSD, flicker PSD)} in V^2/Hz; the output's own columns are left out.
    A density that is negative or not finite raises, and so does a flicker part above the total."""
    devices = {}
    for name, values in table.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in COMPONENTS and "_" in device:
            continue
        values = np.asarray(values, dtype=float)
        flicker = np.asarray(table.get(f"{name}_1overf", np.zeros(values.size)), dtype=float)
        if values.shape != flicker.shape:
            raise MeasurementError(f"{device}: total and flicker columns differ in length")
        if not np.all(np.isfinite(values)) or not np.all(np.isfinite(flicker)):
            raise MeasurementError(f"{device}: noise density not finite")
        if np.any(values < 0) or np.any(flicker < 0):
            raise MeasurementError(f"{device}: negative noise density")
        total, part = values ** 2, flicker ** 2
        if np.any(part > total * (1 + 1e-6) + 1e-60):
            raise MeasurementError(f"{device}: flicker density above the total")
        devices[device] = (total, np.minimum(part, total))
    if not devices:
        raise MeasurementError("no device noise in the table")
    return devices


def cyclostationary_phase_psd(freq, isf, flicker, white):
    """Single-sided phase PSD (rad^2/Hz) of one device from its noise at M bias points of the cycle.

    isf[m] is the node's phase per unit charge (rad/C) at bias point m, flicker[m, f] the
    device's flicker current PSD into the node there (A^2/Hz at freq), white[m] its white current
    PSD. Flicker near the carrier is weighted by the ISF's mean over the cycle with the noise's
    own modulation, white noise by the mean square of the two together."""
    freq = _increasing(freq, "frequency", 1)
    isf = _vector(isf, "isf", 1)
    flicker = np.asarray(flicker, dtype=float)
    white = _vector(white, "white", 1)
    if flicker.shape != (isf.size, freq.size) or white.size != isf.size:
        raise MeasurementError("flicker must be bias points by frequencies, white one a bias point")
    if np.any(flicker < 0) or np.any(white < 0):
        raise MeasurementError("negative noise PSD")
    near = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    spread = np.mean(isf ** 2 * white)
    return (near + spread) / (2 * np.pi * freq) ** 2


def frequency_noise_phase_psd(freq, frequency_psd):
    """Phase PSD (rad^2/Hz) of a frequency noise (Hz^2/Hz)."""
    freq = _increasing(freq, "frequency", 1)
    frequency_psd = _vector(frequency_psd, "frequency PSD", freq.size)
    if frequency_psd.size != freq.size or np.any(frequency_psd < 0):
        raise MeasurementError("frequency PSD must be non-negative, one value a frequency")
    return frequency_psd / freq ** 2


def pulsed_psd(flicker, white, duty):
    """Low-frequency PSD of a noise current that flows only a share `duty` of each reference cycle."""
    duty = _scalar(duty, "duty", positive=True)
    if duty > 1:
        raise MeasurementError(f"duty must be at most 1, got {duty}")
    return duty ** 2 * np.asarray(flicker, dtype=float) + duty * np.asarray(white, dtype=float)


# ----------------------------------------------------------------------------------------------
# loop

def filter_impedance(freq, r, c1, c2):
    """Impedance at VCTRL of C2 beside R in series with C1."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def open_loop(freq, icp, kvco, r, c1, c2, ratio):
    """Open-loop gain Icp Kvco Z / (s N), Kvco in Hz/V."""
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2),
                        ("ratio", ratio)):
        _scalar(value, name, positive=True)
    s = 2j * np.pi * _vector(freq, "frequency")
    return icp * kvco * filter_impedance(freq, r, c1, c2) / (s * ratio)


def vco_transfer(freq, loop):
    """|1 / (1 + G)|^2: the share of the oscillator's phase noise left at the output."""
    return np.abs(1 / (1 + np.asarray(loop)) ) ** 2


def control_transfer(freq, loop, kvco):
    """|2 pi Kvco / (s (1 + G))|^2: output phase per volt of open-loop noise on VCTRL."""
    s = 2j * np.pi * _vector(freq, "frequency")
    return np.abs(2 * np.pi * kvco / (s * (1 + np.asarray(loop)))) ** 2


def unity_gain(freq, loop):
    """Frequency where |G| falls through 1, and the phase margin there (degrees)."""
    freq = _increasing(freq, "frequency", 2)
    magnitude = np.abs(np.asarray(loop))
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size != 1:
        raise MeasurementError(f"the loop gain crosses unity {below.size} times")
    k = below[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossing = math.exp(math.log(freq[k]) + fraction * math.log(freq[k + 1] / freq[k]))
    phase = np.interp(fraction, [0, 1], np.unwrap(np.angle(np.asarray(loop)[k:k + 2])))
    return crossing, 180 + math.degrees(phase)


# ----------------------------------------------------------------------------------------------
# integration

def log_interp(freq, fp, values):
    """Interpolate a positive spectrum linearly in log-log; zeros stay zero."""
    fp = _increasing(fp, "frequency", 2)
    values = _vector(values, "spectrum", fp.size)
    if values.size != fp.size or np.any(values < 0):
        raise MeasurementError("spectrum must be non-negative, one value a frequency")
    freq = np.asarray(freq, dtype=float)
    if np.any(freq < fp[0] * (1 - 1e-9)) or np.any(freq > fp[-1] * (1 + 1e-9)):
        raise MeasurementError("interpolation outside the simulated frequencies")
    floor = np.max(values) * 1e-30 if np.max(values) > 0 else 1e-300
    return np.exp(np.interp(np.log(freq), np.log(fp), np.log(np.maximum(values, floor))))


def integrate_power_law(freq, values):
    """Integral of a spectrum taken as a power law between its samples."""
    freq = _increasing(freq, "frequency", 2)
    values = _vector(values, "spectrum", freq.size)
    if values.size != freq.size or np.any(values < 0) or np.any(freq <= 0):
        raise MeasurementError("spectrum must be non-negative, one value a positive frequency")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(freq, phase_psd, carrier, band=(10e3, 125e6)):
    """RMS jitter (s) of a single-sided phase PSD (rad^2/Hz) integrated over `band`."""
    carrier = _scalar(carrier, "carrier", positive=True)
    low, high = band
    freq = _increasing(freq, "frequency", 2)
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    spectrum = log_interp(grid, freq, phase_psd)
    return math.sqrt(integrate_power_law(grid, spectrum)) / (2 * math.pi * carrier)


def total_jitter(parts):
    """Root sum of squares of independent jitters, and the name of the largest."""
    if not parts:
        raise MeasurementError("no jitter to combine")
    values = {}
    for name, value in parts.items():
        number = _scalar(value, name)
        if number < 0:
            raise MeasurementError(f"{name}: negative jitter")
        values[name] = number
    largest = max(values, key=values.get)
    return math.sqrt(sum(v ** 2 for v in values.values())), largest


def dbc(phase_psd):
    """L(f) in dBc/Hz of a single-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2)


# ----------------------------------------------------------------------------------------------
# the locked point

def nearest_band(frequencies, target):
    """Band whose frequency at VMID is nearest the target, as the band search leaves it."""
    frequencies = _vector(frequencies, "band frequencies", 2)
    target = _scalar(target, "target", positive=True)
    return int(np.argmin(np.abs(frequencies - target)))


def control_for(levels, frequencies, target):
    """VCTRL where the tuning curve reaches `target`, and the slope there (Hz/V)."""
    levels = _increasing(levels, "control levels", 3)
    frequencies = _vector(frequencies, "frequencies", levels.size)
    if frequencies.size != levels.size or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the tuning curve must rise with VCTRL at every level")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target / 1e9:.3f} GHz lies outside the band's "
                               f"{frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz")
    control = float(np.interp(target, frequencies, levels))
    k = int(np.clip(np.searchsorted(levels, control), 1, levels.size - 1))
    near = slice(max(k - 2, 0), min(k + 2, levels.size))
    slope = float(np.polyfit(levels[near], frequencies[near], 1)[0])
    return control, slope


def burst_gain(levels, frequencies, vmid, swing, window=64e-9):
    """Count move (half CLK8 periods) that the gain bursts see across `swing` volts about VMID."""
    levels = _increasing(levels, "control levels", 2)
    frequencies = _vector(frequencies, "frequencies", levels.size)
    low, high = vmid - swing / 2, vmid + swing / 2
    if low < levels[0] or high > levels[-1]:
        raise MeasurementError("the burst runs outside the measured control levels")
    move = np.interp(high, levels, frequencies) - np.interp(low, levels, frequencies)
    return float(move * window)


def trim_code(ratio, gain, scale=60):
    """TRIM that the logic sets from a measured gain, round(scale N / G) - 8 within 0 to 63."""
    gain = int(round(_scalar(gain, "gain", positive=True)))
    if gain < 1:
        raise MeasurementError("the gain rounds to zero counts")
    quotient = (scale * ratio + gain // 2) // gain
    return int(min(max(quotient - 8, 0), 63))
