#!/usr/bin/env python3
"""Loop bench: block characterisation and the model at the corner, the settling run, the
transistor run and the model's answer to the same phase step."""
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from boatswain import bench, measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_LOOP = 20
F_TARGET = N_LOOP * F_REF
REF_EDGE = 25e-12
REF_OFFSET = 1e-9
STEP = 1e-9
TRIM_BITS = 6
SETTLING_DECK = ROOT / "benches/loop_settling.sp"
TRANSISTOR_DECK = ROOT / "benches/loop_transistor.sp"

# transistor run
TR_CYCLES = 110
TR_ALIGN_CYCLE = 3
TR_STEP_CYCLE = 12
COUNT_INTERVALS = 10
CORRECTION_CYCLES = 10
# Numerics, (node shunt in ohm, maximum step), tried in turn while a run stalls on a collapsed
# time step. The PFD's stack nets need a shunt to ground for an operating point at -40 C, but the
# shunt also loads the ring reference's 13 MOhm filter node: 1 GOhm pulled it 13 mV low at tt and
# ran the ring 10% fast, so the shunt is kept as large as the operating point allows.
# (doc/notes/loop-node-shunt.md)
# 1 GOhm is the last resort, for ff_cold after the junction areas (loop-node-shunt.md).
# 98.5 % of the steps sit at the maximum step, so the run's time goes as its inverse: 5 ps ran
# through at every corner in 60 % of the time of 3 ps, and 3 ps stays behind it for a stall
# (doc/notes/loop-step.md).
TR_NUMERICS = (("1e12", "5p"), ("3e10", "5p"), ("1e10", "5p"), ("1e10", "3p"), ("1e10", "2p"),
               ("1e9", "3p"))

# settling run
# Hand-off comes about 515 cycles in since the gain takes two bursts, and the zero's tail (R C1,
# about 18 cycles) needs about 100 cycles after it (doc/notes/loop-settling-length.md). LOCK then
# needs its 80 PHOK cycles from the time the phase error enters the PHOK window, and it rose 86 to
# 115 cycles after hand-off in the runs of that note, and the record must end with LOCK high (doc/notes/loop-acquisition-lock.md).
# 700 cycles keep about 175 after hand-off. With the ring in phase a cycle costs about 0.03 CPU
# minute alone, and the transistor run beside it is the longer of the two
# (doc/notes/loop-phase-ring.md).
ST_CYCLES = 700
# The settling run starts from zero node voltages (uic) with the logic in reset, so it needs no
# operating point: with the junction areas, KLU's operating point at ff_cold failed at every node
# shunt but 1 GOhm, which loads the ring reference (loop-node-shunt.md, klu-operating-point.md).
# The shunt stays at 1 TOhm, 13 uV on the reference's filter node.
ST_SHUNT = "1e12"

# Settling ladder: (integration method, maximum step), tried in turn while a run stalls part way.
# The ring is modelled in phase, so the logic sees only CLK8 and the step is free of the ring
# period; 15 and 20 ps stalled on the PFD's phase-OK latch within the first 35 ns at tt. The fast
# process stalls at 10 ps (at 0.45 us on the present netlist, and half way through in two earlier
# sign-off runs), so it starts at 7 ps, where 10 ps would cost it a few minutes of stalled run on
# the bench's longest path. At tt and ss_hot 10 ps ran through (doc/notes/loop-phase-ring.md).
ST_NUMERICS = (("gear", "10p"), ("gear", "7p"), ("gear", "5p"), ("trap", "5p"), ("gear", "4p"))
ST_FAST_PROCESS_START = 1


def settling_ladder(process):
    """The settling run's numerics for a process corner, first setting first."""
    return ST_NUMERICS[ST_FAST_PROCESS_START:] if process == "ff" else ST_NUMERICS


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def ref_pwl(cycles, vdd, step_cycle=None, step=0.0):
    """Reference clock points: 50% duty, REF_EDGE edges, delayed by `step` from `step_cycle` on."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        t = REF_OFFSET + k * T_REF + (step if step_cycle is not None and k >= step_cycle else 0.0)
        points += [(t, 0.0), (t + REF_EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def fill(template, values):
    """The deck `template` (a path) with each @name@ marker replaced by values[name]; a marker with
    no value, or a value with no marker, fails."""
    return spice.fill(pathlib.Path(template).read_text(), values)


def columns(data, names):
    """The vectors of a wrdata table by name, time first."""
    if data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{data.shape[1]} columns for {len(names)} vectors and time")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def record_edges(ref, t_end):
    """REF edges whose nearest DIV edge, within half a period, lies inside the simulated time."""
    return ref[ref + T_REF / 2 <= t_end]


# ----------------------------------------------------------------------------------------------
# characterisation at the corner

def ring_curve(params, band):
    """VSN against frequency for one band, the oscillating points only, for the behavioural ring."""
    for name in ("vsn_grid_v", f"band{band:02d}_hz"):
        if name not in params:
            raise measure.MeasurementError(f"the characterisation gives no {name}")
    vsn = np.asarray(params["vsn_grid_v"], dtype=float)
    freq = np.asarray(params[f"band{band:02d}_hz"], dtype=float)
    if vsn.shape != freq.shape:
        raise measure.MeasurementError(f"vsn_grid_v and band{band:02d}_hz differ in length")
    running = freq > 0
    vsn, freq = vsn[running], freq[running]
    if vsn.size < 3:
        raise measure.MeasurementError(f"band {band} oscillates at {vsn.size} control points")
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vsn) <= 0):
        raise measure.MeasurementError(f"band {band}: frequency or VSN not rising with VCTRL")
    if not freq[0] < F_TARGET < freq[-1]:
        raise measure.MeasurementError(f"band {band} does not reach {F_TARGET / 1e9:.2f} GHz")
    return vsn, freq


def ring_gain(params, band, vdd):
    """Slope of the band's curve over the control window, in Hz/V."""
    vctrl = np.asarray(params["vctrl_grid_v"], dtype=float)
    freq = np.asarray(params[f"band{band:02d}_hz"], dtype=float)
    window = (vctrl >= 0.15 - 1e-9) & (vctrl <= vdd - 0.15 + 1e-9) & (freq > 0)
    if np.count_nonzero(window) < 2:
        raise measure.MeasurementError(f"band {band} has fewer than two points in the control window")
    return float(np.polyfit(vctrl[window], freq[window], 1)[0])


def divider_fit(params):
    """Restart latency in ring edges and ring-to-DIV delay of the characterised divider."""
    for name in ("div_restart_edges", "div_delay_s"):
        if name not in params:
            raise measure.MeasurementError(f"the characterisation gives no {name}")
    edges = float(params["div_restart_edges"])
    delay = float(params["div_delay_s"])
    if edges != round(edges) or not 1 <= edges <= 16:
        raise measure.MeasurementError(f"div_restart_edges {edges} is not a ring edge count of 1 to 16")
    if not 0 < delay < T_REF / 4:
        raise measure.MeasurementError(f"div_delay_s {delay:.4g} s is out of range")
    return int(edges), delay


def gate_load(params):
    if "ring_gate_load_f" not in params:
        raise measure.MeasurementError("the characterisation gives no ring_gate_load_f")
    load = float(params["ring_gate_load_f"])
    if not 0 < load < 1e-12:
        raise measure.MeasurementError(f"ring_gate_load_f {load:.4g} F is out of range")
    return load


def release_time(align_cycle, restart_edges, delay):
    """DIV_RST release that puts the first DIV edge on REF edge `align_cycle` at the target."""
    return REF_OFFSET + align_cycle * T_REF - (restart_edges - 0.5) / F_TARGET - delay


# ----------------------------------------------------------------------------------------------
# transistor run

TR_VECTORS = ["REF", "DIV", "CLKOUT", "CLK8", "VCTRL", "IDD"]
TR_PROBES = ["v(REF)", "v(xpll.DIV)", "v(CLKOUT)", "v(CLK8)", "v(xpll.vctrl)", "i(Vdd)"]


def transistor_deck(corner, folder, start, t_release, numerics=TR_NUMERICS[0]):
    rshunt, max_step = numerics
    t_stop = REF_OFFSET + TR_CYCLES * T_REF
    values = {"corner": corner.include_lines(folder, blocks=["divider", "pll"]).rstrip("\n"),
              "ref_points": ref_pwl(TR_CYCLES + 1, corner.vdd, TR_STEP_CYCLE, STEP),
              "release": f"{t_release:.6e}", "release_end": f"{t_release + REF_EDGE:.6e}",
              "vctrl": f"{start['vctrl_v']:.4f}", "vint": f"{start['vint_v']:.4f}",
              "shunt": rshunt, "max_step": max_step, "t_stop": f"{t_stop:.6e}",
              "probes": " ".join(TR_PROBES)}
    for name, value, width in (("band", start["band"], 4), ("trim", start["trim"], TRIM_BITS),
                               ("p", N_LOOP - 16, 4)):
        values |= {f"{name}{k}": str(b) for k, b in enumerate(bits(value, width))}
    return fill(TRANSISTOR_DECK, values), t_stop


def transistor_figures(t, vectors, vdd, t_release):
    """Figures of a transistor run from its table; also returns the phase-error record."""
    high = vdd / 2
    ref = measure.edges(t, vectors["REF"], high)
    div = measure.edges(t, vectors["DIV"], high)
    out = measure.edges(t, vectors["CLKOUT"], high)
    clk8 = measure.edges(t, vectors["CLK8"], high)
    current = -vectors["IDD"]

    ref = record_edges(ref[ref > t_release + T_REF], t[-1])
    t_ref, err = measure.phase_errors(ref, div, T_REF)
    figures = {"lock_error_ps": measure.lock_error(err) * 1e12,
               "settled_phase_error_ps": measure.settled_value(err) * 1e12}

    t_last32 = t_ref[-33]
    figures["spur_dbc"] = measure.spur_dbc(out[out >= t_last32], F_REF, cycles=32)
    figures["power_mw"] = measure.average_power(t, current, vdd, t_last32, t_ref[-1]) * 1e3
    figures["f_out_ghz"] = measure.frequency(out[out >= t_last32]) / 1e9

    # CLK8 and DIV both count ring edges, so the count between DIV edges is exact
    figures["count_error"] = measure.count_error(clk8, div, t_release, N_LOOP, COUNT_INTERVALS)
    figures["count_target"] = COUNT_INTERVALS * N_LOOP / 8

    # a late reference must slow the ring
    t_step = REF_OFFSET + TR_STEP_CYCLE * T_REF
    moved = t_ref[measure.step_index(t_ref, T_REF, STEP)]
    if abs(moved - t_step - STEP) > T_REF / 4:
        raise measure.MeasurementError(f"the reference step shows at {moved:.6g} s, not at "
                                       f"{t_step + STEP:.6g} s")
    figures["correction_sign"] = measure.correction_sign(t, vectors["VCTRL"], t_step, T_REF,
                                                         CORRECTION_CYCLES)
    before = float(np.interp(t_step - 0.5e-9, t, vectors["VCTRL"]))
    after = float(np.interp(t_step + CORRECTION_CYCLES * T_REF, t, vectors["VCTRL"]))
    figures["step_correction_mv"] = (after - before) * 1e3
    return figures, t_ref, err


def transistor_run(corner, folder, start, divider):
    t_release = release_time(TR_ALIGN_CYCLE, *divider)
    _, t_stop = transistor_deck(corner, folder, start, t_release)
    began = time.time()
    rshunt, step = spice.run_ladder(
        lambda numerics: transistor_deck(corner, folder, start, t_release, numerics)[0],
        TR_NUMERICS, folder, "transistor")
    wall = time.time() - began
    t, vectors = columns(spice.read_table(folder / "transistor.dat", len(TR_VECTORS)), TR_VECTORS)
    if t[-1] < t_stop * 0.999:
        raise spice.SimulationError(f"transistor run stopped at {t[-1]:.3e} s")
    figures, t_ref, err = transistor_figures(t, vectors, corner.vdd, t_release)
    figures |= {"transistor_run_wall_min": wall / 60,
                "transistor_run_step_ps": float(step[:-1]),
                "transistor_run_shunt_ohm": float(rshunt)}
    np.savetxt(folder / "transistor_phase_error.csv", np.column_stack([t_ref, err]),
               header="t_ref_s phase_error_s (transistor run)", delimiter=",")
    return figures, t_ref, err


# ----------------------------------------------------------------------------------------------
# settling run

def build_logic(folder, band):
    """Compile the RTL with the bench's wrapper (register set-up, CLK8 from the phase-domain ring)."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no RTL in rtl/")
    sources.append(str(ROOT / "benches/logic/loop_logic.sv"))
    for path in sources:
        if not pathlib.Path(path).exists():
            raise spice.SimulationError(f"missing logic source {path}")
    target = folder / "loop_logic"
    cmd = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_logic",
           f"-Ploop_logic.START_BAND={band}", f"-Ploop_logic.RATIO={N_LOOP}"] + sources
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SimulationError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return target


def band_curves(params, band):
    """VSN and frequency points of every band for the phase-domain ring: the running points only,
    and for the chosen band those of ring_curve, with its checks. A band that runs at fewer than
    two points is left out, and the ring stops there."""
    curves = {band: ring_curve(params, band)}
    vsn = np.asarray(params["vsn_grid_v"], dtype=float)
    for other in range(16):
        if other == band:
            continue
        name = f"band{other:02d}_hz"
        if name not in params:
            raise measure.MeasurementError(f"the characterisation gives no {name}")
        freq = np.asarray(params[name], dtype=float)
        if freq.shape != vsn.shape:
            raise measure.MeasurementError(f"vsn_grid_v and {name} differ in length")
        running = (freq > 0) & np.isfinite(vsn)
        if np.count_nonzero(running) < 2:
            continue
        if np.any(np.diff(vsn[running]) <= 0):
            raise measure.MeasurementError(f"band {other}: VSN not rising with VCTRL")
        curves[other] = (vsn[running], freq[running])
    return curves


def curve_source(curves, vdd, corner_name):
    """The ring_curve subcircuit: the band code from the logic's BAND nodes, and the frequency in
    GHz from the band's curve against VSN, linear between points and beyond the ends."""

    def table(lo, hi):
        if hi - lo == 1:
            if lo not in curves:
                return "0"
            vsn, freq = curves[lo]
            return "pwl(v(VSN), " + ", ".join(f"{x:.6f}, {f / 1e9:.7f}" for x, f in zip(vsn, freq)) + ")"
        middle = (lo + hi) // 2
        return f"(v(code) < {middle - 0.5} ? {table(lo, middle)} : {table(middle, hi)})"

    code = " + ".join(f"{1 << k}*u(v(BAND{k}) - {vdd / 2:.4f})" for k in range(4))
    body = table(0, 16).replace(" ? ", "\n+ ? ").replace(" : ", "\n+ : ")
    return (f"* ring frequency by band and VSN, from the characterisation at {corner_name}, "
            "written by benches/loop.py\n"
            ".subckt ring_curve VSN BAND0 BAND1 BAND2 BAND3 FREQ\n"
            f"Bcode code 0 V = {code}\n"
            f"Bfreq FREQ 0 V = {body}\n"
            ".ends\n")


SETTLING_VECTORS = ["REF", "DIV", "CLK8", "VCTRL", "VINT", "UP2", "DN2", "PFD_EN", "LOCK", "CAL_FAIL",
                    "BAND0", "BAND1", "BAND2", "BAND3",
                    "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]


def settling_deck(corner, folder, logic, curves, ring_load, divider, numerics=None):
    method, max_step = numerics or settling_ladder(corner.process)[0]
    restart_edges, delay = divider
    t_stop = REF_OFFSET + ST_CYCLES * T_REF
    curve_path = pathlib.Path(folder) / "ring_curve.sp"
    curve_path.write_text(curve_source(curves, corner.vdd, corner.name))
    values = {"corner": corner.include_lines(folder).rstrip("\n"), "ring_curve": curve_path,
              "ref_offset": f"{REF_OFFSET:g}", "ref_edge": f"{REF_EDGE:g}",
              "ref_high": f"{T_REF / 2 - REF_EDGE:g}", "ref_period": f"{T_REF:g}",
              "ratio": N_LOOP, "restart_count": restart_count(restart_edges),
              "div_delay": f"{delay:.6e}", "ring_load": f"{ring_load:.4e}", "logic": logic,
              "shunt": ST_SHUNT, "method": method, "max_step": max_step, "t_stop": f"{t_stop:.6e}",
              "vectors": " ".join(f"v({v})" for v in SETTLING_VECTORS)}
    return fill(SETTLING_DECK, values), t_stop


def restart_count(restart_edges):
    """Divider count held in reset: the first DIV edge comes restart_edges - 0.5 ring periods after
    release, the middle of the ring period in which the restart edge of a free-running ring falls."""
    return N_LOOP - restart_edges + 0.5


def settling_figures(t, vectors, vdd):
    """Figures of a settling run from its table; the phase-error record starts at hand-off."""
    high = vdd / 2
    if vectors["PFD_EN"].max() < high:
        raise measure.MeasurementError("the logic never handed the loop to the detector")
    t_handoff = measure.edges(t, vectors["PFD_EN"], high)[0]
    ref = measure.edges(t, vectors["REF"], high)
    div = measure.edges(t, vectors["DIV"], high)
    ref = record_edges(ref[ref > t_handoff], t[-1])
    t_ref, err = measure.phase_errors(ref, div, T_REF)

    def code(name, width):
        return sum(int(vectors[f"{name}{k}"][-1] > high) << k for k in range(width))

    cal_fail = measure.logic_state(vectors["CAL_FAIL"], vdd)
    lock = measure.acquisition_lock(err, measure.logic_state(vectors["LOCK"], vdd), cal_fail)
    figures = {"acquisition_lock_error_ps": lock["error"] * 1e12,
               "acquisition_lock_offset_ps": lock["offset"] * 1e12,
               "acquisition_lock_slope_ps": lock["slope"] * 1e12,
               "settling_lock_us": float(measure.edges(t, vectors["LOCK"], high)[-1]) * 1e6,
               "handoff_us": t_handoff * 1e6,
               "settling_band": code("BAND", 4),
               "settling_trim": code("TRIM", TRIM_BITS),
               "settling_vctrl_v": float(vectors["VCTRL"][-1]),
               "settling_cal_fail": int(cal_fail)}
    return figures, t_ref, err


def settling_run(corner, folder, band, curves, ring_load, divider):
    folder.mkdir(parents=True, exist_ok=True)
    logic = build_logic(folder, band)
    _, t_stop = settling_deck(corner, folder, logic.name, curves, ring_load, divider)
    began = time.time()
    method, step = spice.run_ladder(
        lambda numerics: settling_deck(corner, folder, logic.name, curves, ring_load, divider,
                                       numerics)[0],
        settling_ladder(corner.process), folder, "settling")
    wall = time.time() - began
    data = spice.read_table(folder / "settling.dat", len(SETTLING_VECTORS))
    t, vectors = columns(data, SETTLING_VECTORS)
    if t[-1] < t_stop * 0.999:
        raise spice.SimulationError(f"settling run stopped at {t[-1]:.3e} s")
    figures, t_ref, err = settling_figures(t, vectors, corner.vdd)
    figures |= {"settling_run_wall_min": wall / 60,
                "settling_run_step_ps": float(step[:-1]),
                "settling_run_gear": int(method == "gear")}
    np.savetxt(folder / "settling_phase_error.csv", np.column_stack([t_ref, err]),
               header="t_ref_s phase_error_s (settling run)", delimiter=",")
    return figures


# ----------------------------------------------------------------------------------------------
# model against transistors

def model_error_pct(t_ref, err, t_model, err_model, minimum=64):
    """Largest difference of the two records' phase errors, REF edge by REF edge from the step,
    as a percentage of the step."""
    first = measure.step_index(t_ref, T_REF, STEP)
    first_model = measure.step_index(t_model, T_REF, STEP)
    count = min(len(err) - first, len(err_model) - first_model)
    if count < minimum:
        raise measure.MeasurementError(f"{count} REF edges after the step in both records, "
                                       f"{minimum} needed")
    return measure.step_response_error_pct(err[first:first + count],
                                           err_model[first_model:first_model + count], STEP)


def model_step(step_response, params_path, folder, start):
    t_model, err_model = step_response(
        params_path, folder, N_LOOP, start["band"], start["trim"], start["vctrl_v"], start["vint_v"],
        STEP, TR_STEP_CYCLE, TR_CYCLES, TR_ALIGN_CYCLE)
    np.savetxt(folder / "model_phase_error.csv", np.column_stack([t_model, err_model]),
               header="t_ref_s phase_error_s (model, same start and step)", delimiter=",")
    return t_model, err_model


# ----------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out")
    parser.add_argument("--only", choices=["settling", "transistor"])
    args = parser.parse_args()
    corner = spice.Corner(args.corner, args.wire)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    # imported here so that the unit tests can load this file on its own
    import characterise
    import model

    # block characterisation
    params = characterise.characterise(corner, folder / "char")
    params_path = folder / "params.txt"
    characterise.write_params(params, params_path)
    char_wall = time.time() - began
    divider = divider_fit(params)
    ring_load = gate_load(params)

    # model cold start
    mark = time.time()
    cold = model.cold_start(params_path, folder / "model_cold", N_LOOP)
    start = {"band": int(cold["band"]), "trim": int(cold["trim"]),
             "vctrl_v": float(cold["vctrl_v"]), "vint_v": float(cold["vint_v"])}
    if not 0 <= start["trim"] < 2 ** TRIM_BITS or not 0 <= start["band"] < 16:
        raise measure.MeasurementError(f"model cold start gave band {start['band']}, trim {start['trim']}")
    curves = band_curves(params, start["band"])

    # model step from the transistor run's start
    t_model, err_model = model_step(model.step_response, params_path, folder / "model_step", start)
    model_wall = time.time() - mark
    print(f"loop start: band {start['band']}, TRIM {start['trim']}, VCTRL {start['vctrl_v']:.3f} V, "
          f"VINT {start['vint_v']:.3f} V from the model's cold start at ratio {N_LOOP}")

    figures = {"band": start["band"], "trim": start["trim"],
               "kvco_ghz_per_v": ring_gain(params, start["band"], corner.vdd) / 1e9,
               "model_vctrl_v": start["vctrl_v"],
               "model_cold_start_us": float(cold["cold_start_us"]),
               "div_restart_edges": divider[0],
               "div_delay_ps": divider[1] * 1e12,
               "ring_gate_load_ff": ring_load * 1e15,
               "characterisation_wall_min": char_wall / 60,
               "model_wall_min": model_wall / 60}
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if args.only != "transistor":
            jobs["settling"] = pool.submit(settling_run, corner, folder / "settling", start["band"],
                                           curves, ring_load, divider)
        if args.only != "settling":
            jobs["transistor"] = pool.submit(transistor_run, corner, folder / "transistor", start,
                                             divider)
        if "settling" in jobs:
            figures |= jobs["settling"].result()
        if "transistor" in jobs:
            transistor, t_ref, err = jobs["transistor"].result()
            figures |= transistor
            figures["model_error_pct"] = model_error_pct(t_ref, err, t_model, err_model)
    figures["loop_bench_wall_min"] = (time.time() - began) / 60
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run_main(main, "loop bench")
