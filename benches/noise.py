#!/usr/bin/env python3
"""Noise bench: random jitter estimated from the ring's impulse sensitivity and device noise."""
import argparse
import csv
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from boatswain import bench, measure, spice  # noqa: E402
from boatswain import phase_noise as pn  # noqa: E402
from boatswain.measure import MeasurementError  # noqa: E402
import characterise  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 20
F_LOCK = RATIO * F_REF
EDGE = 25e-12
TRIM_BITS = 6
BANDS = tuple(range(16))
# The tuning curve reaches past the control window, because the gain bursts swing VCTRL by up to
# about 0.26 V either side of VMID (ff_cold, whose coarse current is high and C1 small).
TUNE_MARGIN = 0.08
# gain bursts of the logic: 2B cycles of the coarse pump, read in 64-cycle windows
BURST_CYCLES = 64
SOURCES = ("ring", "v2i", "bias", "pump", "filter")
BAND = (10e3, 125e6)

# run schedule (s)
T_START = 0.4e-9
BAND_SETTLE = 0.5e-9
LEVEL_SETTLE = 0.7e-9
SCAN_PERIODS = 5
TUNE_LEVELS = 12
# The period still drifts for about 5 ns after the start from the operating point (0.25 ps from
# 3 ns on at tt), which a quadratic in the edge fit does not follow, so the fit starts later.
ISF_SETTLE = 8e-9
REFERENCE_CYCLES = 12
STEP_CYCLES = 12
STEP_SKIP = 4
STEP_VOLTS = 4e-3

# Kicks: 15 on each stage node at phases spread over the cycle, each carrying a share of the
# charge that one node swings in a cycle; the phase is read from edges 3 to 8 periods after. A
# second run puts a single and a double kick at each of the two peaks of the ISF found, for the
# linearity check: at a peak the ISF is flat, so the phase that the first kick moves does not
# change what the second one sees.
KICKS_PER_NODE = 15
KICK_SHARE = 0.01
KICK_SPACING = 8
# the linearity pairs are spaced wider, so that each shift is read from more edges
LINEARITY_SPACING = 24
KICK_SKIP = 3
KICK_RISE = 0.5e-12
KICK_FLAT = 1e-12
LINEARITY_TOLERANCE = 0.15
KVCO_AGREEMENT = 0.2

# bias points over one cycle (the .noise sweep of the decks runs from 1 kHz to 2 GHz, 10 a decade)
BIAS_POINTS = 16
F_WHITE = 1e9
VCO_NUMERICS = (("trap", "4p"), ("trap", "2p"), ("gear", "2p"))
KICK_NUMERICS = (("trap", "1p"), ("gear", "1p"))
# The off banks' hold nodes leave the frozen decks' operating point at ff_cold without a solution
# at 1 TOhm, and each failed attempt cost about 96 s, so the ladder starts at 100 GOhm
SHUNTS = ("1e11", "1e10", "1e9")


def pwl(points):
    return spice.pwl(points, ".9e", ".9g")


def band_window(band):
    low, high = 2.6e9, 6.5e9
    return SCAN_PERIODS / (low * (high / low) ** (band / 15))


# ----------------------------------------------------------------------------------------------
# the VCO in transient: band scan, tuning curve, kicks

def vco_deck(corner, folder, bands, control, t_stop, vectors, name, numerics,
             offsets=None, kicks=(), control_from_vmid=False):
    """benches/noise_vco.sp: bias, V-to-I, ring and buffer. `bands` and `control` are PWL point
    lists; `offsets` gives the PWL of the two sources that join the V-to-I's VSP and VSN to the
    ring; `kicks` are (node index, start, current) pulses."""
    method, max_step = numerics
    vdd = corner.vdd
    offsets = offsets or {"sp": [(0.0, 0.0)], "sn": [(0.0, 0.0)]}
    bits = {}
    for bit in range(4):
        points = [(t, vdd * ((band >> bit) & 1)) for t, band in bands]
        bits[f"band{bit}"] = pwl(spice.stepped(points[0][1], points[1:], EDGE))
    pulses = {f"kick{k}": [(0.0, 0.0)] for k in range(3)}
    for node, start, current in sorted(kicks, key=lambda kick: kick[1]):
        pulses[f"kick{node}"] += [(start, 0.0), (start + KICK_RISE, current),
                                  (start + KICK_RISE + KICK_FLAT, current),
                                  (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return spice.bench_deck("noise_vco", corner, folder, name=name, vdd=vdd, **bits,
                            vsp_step=pwl(offsets["sp"]), vsn_step=pwl(offsets["sn"]),
                            vctrl=pwl(spice.stepped(control[0][1], control[1:], 100e-12)),
                            control_from="VMID" if control_from_vmid else "vctrl_drive",
                            **{k: pwl(v) for k, v in pulses.items()},
                            method=method, max_step=max_step, t_stop=f"{t_stop:.9e}",
                            vectors=" ".join(vectors))


def run_vco(corner, folder, name, ladder, t_stop, vectors, **options):
    folder = pathlib.Path(folder)
    spice.run_ladder(lambda numerics: vco_deck(corner, folder, t_stop=t_stop, vectors=vectors,
                                               name=name, numerics=numerics, **options),
                     ladder, folder, name)
    data = spice.read_table(folder / f"{name}.txt", len(vectors))
    if data[-1, 0] < t_stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: data end at {data[-1, 0]:.6g} s, before {t_stop:.6g} s")
    return data


def window_frequency(rising, start, stop, what):
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"{what}: {inside.size} ring edges in the window")
    return measure.frequency(inside)


def band_scan(corner, folder):
    """Frequency of every band with VCTRL at VMID."""
    t, plan, bands = T_START, [], [(0.0, BANDS[0])]
    for band in BANDS:
        if band:
            bands.append((t, band))
        plan.append((band, t + BAND_SETTLE, t + BAND_SETTLE + band_window(band)))
        t += BAND_SETTLE + band_window(band)
    data = run_vco(corner, folder, "scan", VCO_NUMERICS, t, ["v(RING)"], bands=bands,
                   control=[(0.0, corner.vdd / 2)], control_from_vmid=True)
    rising = measure.edges(data[:, 0], data[:, 1], corner.vdd / 2, "rise")
    return np.array([window_frequency(rising, start, stop, f"band {band} at VMID")
                     for band, start, stop in plan])


def tune_levels(vdd):
    return np.round(np.linspace(TUNE_MARGIN, vdd - TUNE_MARGIN, TUNE_LEVELS), 6)


def tuning_curve(corner, folder, band):
    """Frequency of the band at each control level of tune_levels."""
    levels = tune_levels(corner.vdd)
    hold = band_window(max(band - 3, 0))
    t, control, plan = T_START, [(0.0, float(levels[0]))], []
    for level in levels:
        if level != levels[0]:
            control.append((t, float(level)))
        plan.append((t + LEVEL_SETTLE, t + LEVEL_SETTLE + hold))
        t += LEVEL_SETTLE + hold
    data = run_vco(corner, folder, "tune", VCO_NUMERICS, t, ["v(RING)"], bands=[(0.0, band)],
                   control=control)
    rising = measure.edges(data[:, 0], data[:, 1], corner.vdd / 2, "rise")
    return levels, np.array([window_frequency(rising, start, stop, f"band {band}, VCTRL {v:.3f} V")
                             for v, (start, stop) in zip(levels, plan)])


ISF_VECTORS = ["v(RING)", "v(xring.n1)", "v(xring.n2)", "i(Vring)"]


def reference_run(corner, folder, band, vctrl):
    """The locked point free-running: its period, one cycle of the stage nodes, the ring's
    charge a node and cycle, and the frequency's sensitivity to VSP and VSN."""
    vdd = corner.vdd
    t_reference = ISF_SETTLE + REFERENCE_CYCLES / F_LOCK
    windows, offsets, t = [], {"sp": [(0.0, 0.0)], "sn": [(0.0, 0.0)]}, t_reference
    for node, value in (("sp", 0.0), ("sp", STEP_VOLTS), ("sp", 0.0), ("sn", STEP_VOLTS), ("sn", 0.0)):
        if value or windows:
            offsets[node].append((t, value))
        windows.append((node, value, t + STEP_SKIP / F_LOCK, t + STEP_CYCLES / F_LOCK))
        t += STEP_CYCLES / F_LOCK
    for node in ("sp", "sn"):
        offsets[node] = spice.stepped(0.0, offsets[node][1:], EDGE)
    data = run_vco(corner, folder, "reference", KICK_NUMERICS, t, ISF_VECTORS,
                   bands=[(0.0, band)], control=[(0.0, vctrl)], offsets=offsets)
    time_, nodes = data[:, 0], data[:, 1:4]
    rising = [measure.edges(time_, nodes[:, k], vdd / 2, "rise") for k in range(3)]
    frequencies = [window_frequency(rising[0], start, stop, f"{node} step window")
                   for node, _, start, stop in windows]
    k_sp = (frequencies[1] - (frequencies[0] + frequencies[2]) / 2) / STEP_VOLTS
    k_sn = (frequencies[3] - (frequencies[2] + frequencies[4]) / 2) / STEP_VOLTS

    edges = rising[0][(rising[0] >= ISF_SETTLE) & (rising[0] <= t_reference)]
    if edges.size < REFERENCE_CYCLES - 2:
        raise MeasurementError(f"{edges.size} ring edges in the reference window")
    period = float(np.mean(np.diff(edges)))
    supply = -data[:, 4]
    charge = measure.average_power(time_, supply, 1.0, edges[0], edges[-1]) * period / 3
    return {"period": period, "time": time_, "nodes": nodes, "rising": rising, "edges": edges,
            "k_sp": k_sp, "k_sn": k_sn, "node_charge": charge, "t_reference": t_reference}


def isf_targets():
    """(node index, phase, charge share) of the ISF kicks, each node's phases interleaved with the
    others' so that together they cover the cycle evenly."""
    order = [int(f"{i:04b}"[::-1], 2) for i in range(16) if int(f"{i:04b}"[::-1], 2) < KICKS_PER_NODE]
    return [(node, (i + node / 3) / KICKS_PER_NODE, 1.0) for i in order for node in range(3)]


def linearity_targets(phases, isf):
    """A single and a double kick on the output node at the ISF's largest and smallest values."""
    phases, isf = np.asarray(phases), np.asarray(isf)
    targets = []
    for phase in (phases[np.argmax(isf)], phases[np.argmin(isf)]):
        targets += [(0, float(phase), 1.0), (0, float(phase), 2.0)]
    return targets


def kick_plan(reference, targets, spacing=KICK_SPACING):
    """(node index, time, charge share) of every kick, phases set from the reference run; the
    kicks are `spacing` periods apart."""
    period = reference["period"]
    first = [r[r >= ISF_SETTLE][0] for r in reference["rising"]]
    start = reference["t_reference"] + 2 * period
    plan = []
    for slot, (node, phase, share) in enumerate(targets):
        t_slot = start + slot * spacing * period
        cycles = np.ceil((t_slot - first[node]) / period)
        plan.append((node, first[node] + (cycles + phase) * period, share))
    return plan, start + (len(targets) * spacing + KICK_SKIP + 4) * period


def kicked(corner, folder, name, band, vctrl, reference, targets, spacing=KICK_SPACING):
    """Phase shift, phase and node of every kick of `targets` in one run."""
    plan, t_stop = kick_plan(reference, targets, spacing)
    unit = KICK_SHARE * reference["node_charge"]
    kicks = [(node, t - KICK_RISE, share * unit / (KICK_RISE + KICK_FLAT)) for node, t, share in plan]
    data = run_vco(corner, folder, name, KICK_NUMERICS, t_stop, ISF_VECTORS[:3],
                   bands=[(0.0, band)], control=[(0.0, vctrl)], kicks=kicks)
    time_ = data[:, 0]
    rising = [measure.edges(time_, data[:, 1 + k], corner.vdd / 2, "rise") for k in range(3)]
    centres = np.array([t for _, t, _ in plan]) + KICK_FLAT / 2
    edges = rising[0][rising[0] >= ISF_SETTLE]
    period, shifts, residual = pn.kick_shifts(edges, centres, KICK_SKIP)
    charges = np.array([share * unit for _, _, share in plan])
    phases = np.array([pn.kick_phases(rising[node], [t], period)[0]
                       for (node, _, _), t in zip(plan, centres)])
    return {"shift": shifts, "charge": charges, "phase": phases, "period": period,
            "node": np.array([node for node, _, _ in plan]), "residual": residual}


def kick_run(corner, folder, band, vctrl, reference):
    """Impulse sensitivity of the stage nodes: phase per unit charge against phase of the cycle,
    and the linearity of the response at its two peaks."""
    main = kicked(corner, folder, "kicks", band, vctrl, reference, isf_targets())
    isf = pn.isf_from_shifts(main["shift"], main["charge"], main["period"])
    check = kicked(corner, folder, "linearity", band, vctrl, reference,
                   linearity_targets(main["phase"], isf), LINEARITY_SPACING)
    ratios = [pn.linearity_ratio(check["shift"][k], check["shift"][k + 1])
              for k in range(0, check["shift"].size, 2)]
    worst = max(abs(r - 2) / 2 for r in ratios)
    if worst > LINEARITY_TOLERANCE:
        raise MeasurementError(f"double kicks moved the phase {ratios} times the single kicks")
    return {"phase": main["phase"], "isf": isf, "node": main["node"], "period": main["period"],
            "residual": main["residual"], "linearity": ratios}


# ----------------------------------------------------------------------------------------------
# device noise at the cycle's bias points

def noise_columns(path):
    """An ngspice wrdata table of a noise spectrum: {column name: values}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"missing noise output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise spice.SimulationError(f"{path}: no noise data")
    names = lines[0].split()
    try:
        rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise spice.SimulationError(f"{path}: unreadable noise data ({exc})") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names) or names[0] != "frequency":
        raise spice.SimulationError(f"{path}: {len(names)} names against rows of shape {rows.shape}")
    table = {}
    for k, name in enumerate(names):
        table.setdefault(name, rows[:, k])
    return table


FROZEN_OUTPUTS = ("sense0", "sense1", "sense2", "fm")


def frozen_deck(corner, folder, voltages, vctrl, k_sp, k_sn, shunt):
    """benches/noise_frozen.sp with the stage nodes held at `voltages`."""
    nodes = {f"node{k}": f"{v:.6g}" for k, v in enumerate(voltages["nodes"])}
    bits = {f"band{bit}": level for bit, level in enumerate(voltages["band"])}
    return spice.bench_deck("noise_frozen", corner, folder, vdd=corner.vdd, vctrl=f"{vctrl:.6g}",
                            **bits, **nodes, k_sp=f"{k_sp:.6e}", k_sn=f"{k_sn:.6e}", shunt=shunt)


def bias_points(reference, band, vdd):
    """Stage-node voltages at BIAS_POINTS instants of one cycle, and each node's phase there."""
    period, edges = reference["period"], reference["edges"]
    start = edges[-2]
    instants = start + (np.arange(BIAS_POINTS) + 0.5) * period / BIAS_POINTS
    points = []
    for t in instants:
        nodes = [float(np.interp(t, reference["time"], reference["nodes"][:, k])) for k in range(3)]
        phases = [float(pn.kick_phases(reference["rising"][k], [t], period)[0]) for k in range(3)]
        points.append({"nodes": nodes, "phases": phases,
                       "band": [vdd * ((band >> bit) & 1) for bit in range(4)]})
    return points


def frozen_noise(corner, folder, point, vctrl, k_sp, k_sn):
    """Noise tables of one bias point, and the gain from VCTRL to the frequency."""
    folder = pathlib.Path(folder)
    spice.run_ladder(lambda shunt: frozen_deck(corner, folder, point, vctrl, k_sp, k_sn, shunt),
                     SHUNTS, folder, "frozen")
    tables = {output: noise_columns(folder / f"{output}.txt") for output in FROZEN_OUTPUTS}
    data = characterise.read_columns(folder / "gain.txt", 2)
    return tables, float(np.hypot(data[0, 1], data[0, 2]))


def block_of(device):
    """Block of a noisy device from its flattened name (n.xring.x1.nps, r.xlpf.r1)."""
    parts = device.split(".")
    if len(parts) < 3:
        return None
    return {"xring": "ring", "xv2i": "v2i", "xbias": "bias", "xcp": "pump", "xlpf": "filter"}.get(parts[1])


def ring_phase_noise(freq, kicks, points, tables):
    """Free-running phase PSD of each device of the ring, V-to-I and bias: {device: (block, PSD)}.
    The ring's devices act through the ISF of the node they inject into, the V-to-I and bias
    through VSP and VSN."""
    order = np.argsort(kicks["phase"])
    isf_phase, isf_value = kicks["phase"][order], kicks["isf"][order]
    white_at = int(np.argmin(np.abs(np.log(freq / F_WHITE))))
    devices = {}
    for k in range(3):
        per_device = [pn.split_noise(table[f"sense{k}"]) for table in tables]
        isf = np.array([pn.periodic_interp(point["phases"][k], isf_phase, isf_value) for point in points])
        for device in per_device[0]:
            if block_of(device) != "ring":
                continue
            flicker = np.array([d[device][1] for d in per_device])
            white = np.array([d[device][0][white_at] - d[device][1][white_at] for d in per_device])
            psd = pn.cyclostationary_phase_psd(freq, isf, flicker, white)
            devices[device] = ("ring", devices.get(device, ("ring", 0.0))[1] + psd)
    fm = [pn.split_noise(table["fm"]) for table in tables]
    for device in fm[0]:
        block = block_of(device)
        if block in ("v2i", "bias"):
            frequency_psd = np.mean([d[device][0] for d in fm], axis=0)
            devices[device] = (block, pn.frequency_noise_phase_psd(freq, frequency_psd))
    return devices


# ----------------------------------------------------------------------------------------------
# pump, filter and reset

def pump_fields(corner, trim, vctrl):
    """The fields that set the pump's trim code and hold VCTRL and VINT at `vctrl`."""
    fields = {f"trim{k}": corner.vdd * ((trim >> k) & 1) for k in range(TRIM_BITS)}
    return fields | {"vdd": corner.vdd, "vctrl": f"{vctrl:.6g}"}


def pump_points(corner, folder, trim, vctrl):
    """Coarse currents into VINT about VCTRL, the servo's idle levels, and UP's current at `trim`."""
    folder = pathlib.Path(folder)
    deck = spice.bench_deck("noise_pump_points", corner, folder, **pump_fields(corner, trim, vctrl),
                            updn=0, updn_bar=corner.vdd)
    log = spice.run(deck, folder, "pump_points")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("IDLE", "UP2", "DN2", "UPOUT"):
            try:
                values[words[0]] = [float(w) for w in words[1:]]
            except ValueError as exc:
                raise MeasurementError(f"unreadable operating point line {line!r}") from exc
    if set(values) != {"IDLE", "UP2", "DN2", "UPOUT"} or len(values["IDLE"]) != 4:
        raise MeasurementError(f"pump operating points incomplete: {sorted(values)}")
    # a source's current flows into its positive node from the circuit
    idle_int, idle_ct, vbn, vrep = values["IDLE"]
    return {"i2_up": values["UP2"][0] - idle_int, "i2_dn": idle_int - values["DN2"][0],
            "icp": values["UPOUT"][0] - idle_ct, "vbn": vbn, "vrep": vrep}


def pump_noise(corner, folder, trim, vctrl, levels):
    """Noise current into VCTRL with UP and DN both steered to it, as during the reset overlap;
    the servo's DN gate and idle node are held where the idle pump leaves them, as their
    capacitors hold them through a pulse."""
    folder = pathlib.Path(folder)
    deck = spice.bench_deck("noise_pump", corner, folder, **pump_fields(corner, trim, vctrl),
                            updn=corner.vdd, updn_bar=0, vbn=f"{levels['vbn']:.6g}",
                            vrep=f"{levels['vrep']:.6g}")
    spice.run(deck, folder, "pump_noise")
    return noise_columns(folder / "pump.txt")


RESET_CYCLES = 4
RESET_CYCLE = 1.2e-9
RESET_REF_AT = 0.6e-9
RESET_HIGH = 0.3e-9


def reset_deck(corner, folder, trim, vctrl, max_step):
    """benches/noise_reset.sp: detector and pump with REF and DIV aligned."""
    edges = [n * RESET_CYCLE + RESET_REF_AT for n in range(RESET_CYCLES)]
    clock = pwl(spice.clock(edges, corner.vdd, EDGE, RESET_HIGH))
    return spice.bench_deck("noise_reset", corner, folder, **pump_fields(corner, trim, vctrl),
                            clock=clock, t_stop=f"{RESET_CYCLES * RESET_CYCLE:.6e}",
                            max_step=max_step)


def reset_width(corner, folder, trim, vctrl):
    """Overlap of UP and DN in the last aligned cycle."""
    folder = pathlib.Path(folder)
    spice.run_ladder(lambda step: reset_deck(corner, folder, trim, vctrl, step), ("4p", "2p", "1p"),
                     folder, "reset")
    data = spice.read_table(folder / "reset.txt", 4)
    t = data[:, 0]
    up_on, dn_on = data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]
    start = (RESET_CYCLES - 1) * RESET_CYCLE
    stop = RESET_CYCLES * RESET_CYCLE
    return characterise.overlap(characterise.pulse_interval(t, up_on, start, stop),
                                characterise.pulse_interval(t, dn_on, start, stop))


def filter_noise(corner, folder, vctrl):
    """Open-loop noise voltage on VCTRL from the filter, and its impedance there. An inductor to a
    source sets the operating point and is open at every frequency of the sweep."""
    folder = pathlib.Path(folder)
    deck = spice.bench_deck("noise_filter", corner, folder, vdd=corner.vdd,
                            vmid=f"{corner.vdd / 2:.6g}", vctrl=f"{vctrl:.6g}")
    spice.run(deck, folder, "filter")
    data = np.loadtxt(folder / "impedance.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{folder}/impedance.txt: unreadable")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], noise_columns(folder / "filter.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--out")
    args = parser.parse_args()
    corner = spice.Corner(args.corner)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/noise" / corner.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the corner's header and cell netlist, written once into the run folder
    corner.deck_fields(folder)
    vdd = corner.vdd
    figures = {}

    # locked band and control, as the band search and the loop leave them
    scan = band_scan(corner, folder / "scan")
    band = pn.nearest_band(scan, F_LOCK)
    levels, curve = tuning_curve(corner, folder / "tune", band)
    vctrl, kvco = pn.control_for(levels, curve, F_LOCK)
    figures |= {"band": band, "vctrl_v": vctrl, "kvco_ghz_per_v": kvco / 1e9}

    # the ring's sensitivities at the locked point
    reference = reference_run(corner, folder / "isf", band, vctrl)
    kicks = kick_run(corner, folder / "isf", band, vctrl, reference)
    figures |= {"f_locked_ghz": 1 / reference["period"] / 1e9,
                "k_vsp_ghz_per_v": reference["k_sp"] / 1e9, "k_vsn_ghz_per_v": reference["k_sn"] / 1e9,
                "kick_share_pct": KICK_SHARE * 100, "kick_fit_residual_fs": kicks["residual"] * 1e15,
                "kick_linearity_min": min(kicks["linearity"]), "kick_linearity_max": max(kicks["linearity"])}
    for k in range(3):
        mine = kicks["node"] == k
        figures[f"isf_rms_node{k}"] = float(np.sqrt(np.mean(kicks["isf"][mine] ** 2))
                                           * reference["node_charge"])
    figures["node_charge_fc"] = reference["node_charge"] * 1e15

    # device noise at the bias points of the cycle
    points = bias_points(reference, band, vdd)
    tables, gain = [], None
    for m, point in enumerate(points):
        table, point_gain = frozen_noise(corner, folder / f"bias_{m:02d}", point, vctrl,
                                         reference["k_sp"], reference["k_sn"])
        tables.append(table)
        # every point's deck runs the gain; the Kvco check below takes the first point's
        if m == 0:
            gain = point_gain
    figures["kvco_through_vsp_vsn_ghz_per_v"] = gain / 1e9
    # the two sensitivities must give back the tuning curve's Kvco, or the V-to-I's and the
    # bias's noise would reach the ring with the wrong weight
    if abs(gain / kvco - 1) > KVCO_AGREEMENT:
        raise MeasurementError(f"Kvco through VSP and VSN {gain / 1e9:.3f} GHz/V, "
                               f"{kvco / 1e9:.3f} GHz/V from the tuning curve")
    freq = tables[0]["sense0"]["frequency"]
    free = ring_phase_noise(freq, kicks, points, tables)

    # pump at the logic's trim, filter and the loop
    coarse = pump_points(corner, folder / "pump", 17, vdd / 2)
    i2 = (coarse["i2_up"] + coarse["i2_dn"]) / 2
    z_freq, impedance, filter_table = filter_noise(corner, folder / "filter", vctrl)
    fit_band = (z_freq >= 100e3) & (z_freq <= 1e9)
    r, c1, c2 = characterise.fit_filter(z_freq[fit_band], impedance[fit_band] ** -1)
    swing = i2 * BURST_CYCLES * T_REF / c1
    gain_counts = pn.burst_gain(levels, curve, vdd / 2, swing)
    trim = pn.trim_code(RATIO, gain_counts)
    pump = pump_points(corner, folder / "pump", trim, vctrl)
    reset = reset_width(corner, folder / "reset", trim, vctrl)
    if reset <= 0:
        raise MeasurementError("UP and DN do not overlap in an aligned cycle")
    duty = reset / T_REF
    pump_table = pump_noise(corner, folder / "pump", trim, vctrl, pump)
    loop = pn.open_loop(freq, pump["icp"], kvco, r, c1, c2, RATIO)
    bandwidth, margin = pn.unity_gain(freq, loop)
    figures |= {"trim": trim, "gain_counts": gain_counts, "icp_ua": pump["icp"] * 1e6,
                "i2_ua": i2 * 1e6, "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_ff": c2 * 1e15,
                "pfd_reset_ps": reset * 1e12, "bandwidth_mhz": bandwidth / 1e6,
                "phase_margin_deg": margin}

    # every device's phase noise at the output of the locked loop
    vco = pn.vco_transfer(freq, loop)
    control = pn.control_transfer(freq, loop, kvco)
    z2 = np.abs(pn.filter_impedance(freq, r, c1, c2)) ** 2
    white_at = int(np.argmin(np.abs(np.log(freq / F_WHITE))))
    locked = {device: (block, psd * vco) for device, (block, psd) in free.items()}
    for device, (total, flicker) in pn.split_noise(pump_table).items():
        block = block_of(device)
        if block in ("pump", "bias"):
            white = np.full(freq.size, total[white_at] - flicker[white_at])
            current = pn.pulsed_psd(flicker, white, duty)
            locked[f"{device} (pump path)"] = (block, current * z2 * control)
    for device, (total, _) in pn.split_noise(filter_table).items():
        if block_of(device) == "filter":
            locked[device] = ("filter", total * control)
    shaped = {name: np.zeros(freq.size) for name in SOURCES}
    for block, psd in locked.values():
        shaped[block] += psd

    jitter = {name: pn.rms_jitter(freq, shaped[name], F_LOCK, BAND) for name in SOURCES}
    total, largest = pn.total_jitter(jitter)
    figures["rj_ps"] = total * 1e12
    for name in SOURCES:
        figures[f"rj_{name}_ps"] = jitter[name] * 1e12
    at_1mhz = int(np.argmin(np.abs(np.log(freq / 1e6))))
    for name in ("ring", "v2i", "bias"):
        free_psd = sum(psd for block, psd in free.values() if block == name)
        figures[f"{name}_free_dbc_1mhz"] = float(pn.dbc(free_psd[at_1mhz]))

    with open(folder / "noise_by_device.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "source", "rj_fs"])
        ranked = sorted(((pn.rms_jitter(freq, psd, F_LOCK, BAND), device, block)
                         for device, (block, psd) in locked.items()), reverse=True)
        for value, device, block in ranked:
            writer.writerow([device, block, f"{value * 1e15:.2f}"])

    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "total_dbc_hz"] + [f"{name}_dbc_hz" for name in SOURCES])
        for k, f in enumerate(freq):
            values = [shaped[name][k] for name in SOURCES]
            writer.writerow([f"{f:.6g}", f"{float(pn.dbc(sum(values))):.3f}"]
                            + [f"{float(pn.dbc(v)):.3f}" for v in values])

    print(f"noise bench at {corner.name}: random jitter estimated from simulated sensitivities "
          f"and device noise (the ring's ISF from charge kicks, .noise at {BIAS_POINTS} bias points "
          f"of its cycle), since ngspice has no periodic noise analysis; largest source {largest}")
    bench.print_figures(figures)


if __name__ == "__main__":
    # not on the sign-off run's longest path (boatswain/bench.py)
    bench.yield_cores()
    bench.run_main(main, "noise bench")
