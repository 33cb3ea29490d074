#!/usr/bin/env python3
"""Loop bench: block characterisation at the corner, the settling run and the transistor run."""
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
import ring as ring_bench  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_LOOP = 20
F_TARGET = N_LOOP * F_REF
REF_EDGE = 25e-12
REF_OFFSET = 1e-9
STEP_PS = 1000.0

# transistor run
TR_CYCLES = 110
TR_ALIGN_CYCLE = 3
TR_STEP_CYCLE = 12
# Numerics, (node shunt in ohm, maximum step), tried in turn while a run stalls on a collapsed
# time step. The PFD's stack nets need a shunt to ground for an operating point at -40 C, but the
# shunt also loads the ring reference's 13 MOhm filter node: 1 GOhm pulled it 13 mV low at tt and
# ran the ring 10% fast, so the shunt is kept as large as the operating point allows.
# (doc/notes/loop-node-shunt.md)
TR_NUMERICS = (("1e12", "3p"), ("3e10", "3p"), ("1e10", "3p"), ("1e10", "2p"))

# divider restart: the first DIV edge comes on the 14th input edge after DIV_RST falls, about
# 35 ps after it (divider bench, every corner)
DIV_RESET_CYCLES = 14
DIV_DELAY = 35e-12

# settling run
ST_CYCLES = 490
# At ff_cold the settling run's operating point fails at 1 TOhm, and 30 GOhm and 10 GOhm at 5 ps
# stall part way (491 ns and 975 ns); 10 GOhm at 4 ps ran through (loop-node-shunt.md).
ST_NUMERICS = (("1e12", "5p"), ("1e10", "4p"), ("1e10", "3p"))



def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def trim_for(kvco, cscale, n=N_LOOP):
    """The trim the logic sets at hand-off for this gain: TRIM = round(18 N / move) - 8, where
    move is the count change of the 32-cycle coarse burst (nominal 8 uA into C1 + C2)."""
    volts = 8e-6 * 32 * T_REF / ((6e-12 + 0.2e-12) * cscale)
    move = kvco * volts * 64 / (8 * F_REF)
    return int(min(31, max(0, round(18 * n / move) - 8)))


def ref_pwl(cycles, vdd, step_cycle=None, step=0.0):
    """Reference clock points: 50% duty, REF_EDGE edges, delayed by `step` from `step_cycle` on."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        t = REF_OFFSET + k * T_REF + (step if step_cycle is not None and k >= step_cycle else 0.0)
        points += [(t, 0.0), (t + REF_EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + REF_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return text


def logic_source(name, node, value, vdd):
    return f"V{name} {name}_drv 0 {vdd if value else 0}\nR{name} {name}_drv {node} 1k\n"


# ----------------------------------------------------------------------------------------------
# characterisation at the corner

# gate load of the ring's starving devices on VSP and VSN (AC run of the devices at tt)
RING_GATE_LOAD_FF = 8.0


def characterise(corner, folder):
    """The band nearest the target at mid control, and its curve from 0 V to vdd."""
    mid = corner.vdd / 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        parts = [pool.submit(ring_bench.simulate, corner, folder / f"mid{k}", bands, [mid])
                 for k, bands in enumerate(ring_bench.GROUPS)]
        rows = [row for part in parts for row in part.result()]
    band = min(rows, key=lambda row: abs(row["f_ghz"] * 1e9 - F_TARGET))["band"]

    levels = ring_bench.control_levels(corner.vdd)
    curve = sorted(ring_bench.simulate(corner, folder / "curve", [band], levels),
                   key=lambda row: row["vctrl_v"])
    vctrl = np.array([row["vctrl_v"] for row in curve])
    vsn = np.array([row["vsn_v"] for row in curve])
    freq = np.array([row["f_ghz"] * 1e9 for row in curve])
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vsn) <= 0):
        raise measure.MeasurementError(f"band {band}: frequency or VSN not rising with VCTRL")
    if not freq[0] < F_TARGET < freq[-1]:
        raise measure.MeasurementError(f"band {band} does not reach {F_TARGET / 1e9:.2f} GHz")
    v_lock = float(np.interp(F_TARGET, freq, vctrl))
    window = (vctrl >= 0.15 - 1e-9) & (vctrl <= corner.vdd - 0.15 + 1e-9)
    kvco = float(np.polyfit(vctrl[window], freq[window], 1)[0])
    return {"band": band, "vctrl": v_lock, "kvco": kvco, "curve_vsn": (vsn, freq),
            "curve_vctrl": (vctrl, freq)}


# ----------------------------------------------------------------------------------------------
# transistor run

def transistor_deck(corner, folder, band, trim, vctrl0, numerics=TR_NUMERICS[0]):
    rshunt, max_step = numerics
    vdd = corner.vdd
    # the divider restarts so that its first edge meets reference edge TR_ALIGN_CYCLE
    t_release = (REF_OFFSET + TR_ALIGN_CYCLE * T_REF - (DIV_RESET_CYCLES - 0.5) / F_TARGET
                 - DIV_DELAY)
    t_stop = REF_OFFSET + TR_CYCLES * T_REF
    p = N_LOOP - 16
    lines = [f"* Boatswain-clock transistor run, {corner.name}",
             corner.include_lines(folder, blocks=["divider", "pll"]),
             f"Vdd VDD 0 {vdd}",
             f"Vref refsrc 0 pwl({ref_pwl(TR_CYCLES + 1, vdd, TR_STEP_CYCLE, STEP_PS * 1e-12)})",
             "Rref refsrc REF 1k"]
    codes = {f"BAND{k}": b for k, b in enumerate(bits(band, 4))}
    codes |= {f"TRIM{k}": b for k, b in enumerate(bits(trim, 5))}
    codes |= {f"P{k}": b for k, b in enumerate(bits(p, 4))}
    codes |= {"UP2": 0, "DN2": 0, "PRESET": 0, "BIAS_EN": 1}
    for node, value in codes.items():
        lines.append(logic_source(node.lower(), node, value, vdd))
    # hand-off: divider restarted and detector enabled ahead of the aligned reference edge
    lines += [f"Vdivrst divrst_drv 0 pwl(0 {vdd} {t_release:.6e} {vdd} {t_release + REF_EDGE:.6e} 0)",
              "Rdivrst divrst_drv DIV_RST 1k",
              f"Vpfden pfden_drv 0 pwl(0 0 {t_release:.6e} 0 {t_release + REF_EDGE:.6e} {vdd})",
              "Rpfden pfden_drv PFD_EN 1k",
              "Xpll VDD 0 REF CLKOUT BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
              "+ P0 P1 P2 P3 UP2 DN2 PFD_EN PRESET DIV_RST BIAS_EN CLK8 PHOK pll",
              "Cload CLKOUT 0 {20f*cscale}",
              "Cclk8 CLK8 0 {0.5f*wire}",
              "Cphok PHOK 0 {0.5f*wire}",
              f".option klu rshunt={rshunt}",
              f".ic v(xpll.vctrl)={vctrl0:.4f} v(xpll.vint)={vctrl0:.4f} v(xpll.ring)=0 "
              f"v(xpll.xring.n1)={vdd} v(xpll.xring.n2)=0",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              "save v(REF) v(xpll.DIV) v(CLKOUT) v(CLK8) v(xpll.vctrl) i(Vdd) v(PHOK)",
              f"tran 1p {t_stop:.6e} 0 {max_step}",
              "wrdata transistor.dat v(REF) v(xpll.DIV) v(CLKOUT) v(CLK8) v(xpll.vctrl) i(Vdd)",
              "echo ANALYSIS_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_release, t_stop


def transistor_run(corner, folder, band, trim, vctrl0):
    _, t_release, t_stop = transistor_deck(corner, folder, band, trim, vctrl0)
    start = time.time()
    rshunt, step = spice.run_ladder(
        lambda numerics: transistor_deck(corner, folder, band, trim, vctrl0, numerics)[0],
        TR_NUMERICS, folder, "transistor")
    wall = time.time() - start
    data = spice.read_table(folder / "transistor.dat", 6)
    t = data[:, 0]
    if t[-1] < t_stop * 0.999:
        raise spice.SimulationError(f"transistor run stopped at {t[-1]:.3e} s")
    vdd = corner.vdd
    ref = measure.edges(t, data[:, 1], vdd / 2)
    div = measure.edges(t, data[:, 2], vdd / 2)
    out = measure.edges(t, data[:, 3], vdd / 2)
    clk8 = measure.edges(t, data[:, 4], vdd / 2)
    vctrl = data[:, 5]
    current = -data[:, 6]

    ref = ref[ref > t_release + T_REF]
    t_ref, err = measure.phase_errors(ref, div, T_REF)
    figures = {"lock_error_ps": measure.lock_error(err, 16) * 1e12,
               "settled_phase_error_ps": float(np.mean(err[-16:])) * 1e12}

    t_last32 = t_ref[-33]
    figures["spur_dbc"] = measure.spur_dbc(out[out >= t_last32], F_REF, cycles=32)
    figures["power_mw"] = measure.average_power(t, current, vdd, t_last32, t_ref[-1]) * 1e3
    figures["f_out_ghz"] = measure.frequency(out[out >= t_last32]) / 1e9

    # eight reference cycles after hand-off: CLK8 count against N
    t0 = t_ref[0]
    count = measure.edge_count(clk8, t0, t0 + 8 * T_REF)
    figures["count_8_cycles"] = count
    figures["count_target"] = N_LOOP

    # a late reference must pull the control voltage down
    t_step = REF_OFFSET + TR_STEP_CYCLE * T_REF
    before = float(np.interp(t_step - 0.5e-9, t, vctrl))
    after = float(np.interp(t_step + 12 * T_REF, t, vctrl))
    figures["step_correction_mv"] = (after - before) * 1e3
    figures["transistor_run_wall_min"] = wall / 60
    figures["transistor_run_step_ps"] = float(step[:-1])
    figures["transistor_run_shunt_ohm"] = float(rshunt)
    np.savetxt(folder / "transistor_phase_error.csv", np.column_stack([t_ref, err]),
               header="t_ref_s phase_error_s (transistor run)", delimiter=",")
    return figures


# ----------------------------------------------------------------------------------------------
# settling run

def build_logic(folder, band):
    """Compile the RTL with the bench's wrapper (behavioural dividers, register set-up)."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no RTL in rtl/")
    sources += [str(ROOT / "benches/logic/ring_dividers.sv"), str(ROOT / "benches/logic/loop_logic.sv")]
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


def oscillator_source(curve, control):
    """Behavioural ring: a digital oscillator whose frequency follows the fitted curve."""
    cntl = " ".join(f"{x:.5f}" for x in curve[0])
    freq = " ".join(f"{f:.6e}" for f in curve[1])
    return (f".model ring_fit d_osc cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 "
            "init_phase=0 rise_delay=1p fall_delay=1p\n"
            f"aring {control} vco ring_fit\n")


BLOCK_LINES = {
    "bias": "Xbias VDD 0 BIAS_EN IBN IBP IRING VMID {}",
    "pfd": "Xpfd VDD 0 REF DIV PFD_EN UP UPB DN DNB PHOK {}",
    "cp": "Xcp VDD 0 UP UPB DN DNB UP2 DN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBN IBP VMID VCTRL VINT {}",
    "lpf": "Xlpf VDD 0 VCTRL VINT PRESET VMID {}",
    "v2i": "Xv2i VDD 0 VCTRL IRING VSP VSN {}",
}
LOGIC_OUTPUTS = ["div", "clk8", "band3", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1",
                 "trim0", "up2", "dn2", "pfd_en", "preset", "div_rst", "bias_en", "lock", "cal_fail"]
LOGIC_NODES = {"div": "DIV", "clk8": "CLK8", "div_rst": "DIV_RST", "lock": "LOCK", "cal_fail": "CAL_FAIL"}
SETTLING_VECTORS = ["REF", "DIV", "VCTRL", "VINT", "UP2", "DN2", "PFD_EN", "LOCK", "CAL_FAIL",
                    "BAND0", "BAND1", "BAND2", "BAND3", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]


def settling_deck(corner, folder, logic, curve, ring_load_ff, behavioural=(), numerics=ST_NUMERICS[0]):
    """Every block but the ring and dividers on transistors, unless named in `behavioural`."""
    rshunt, max_step = numerics
    vdd = corner.vdd
    t_stop = REF_OFFSET + ST_CYCLES * T_REF
    lines = [f"* Boatswain-clock settling run, {corner.name}",
             corner.include_lines(folder),
             f"Vdd VDD 0 {vdd}",
             f"Vref refsrc 0 pulse(0 {vdd} {REF_OFFSET} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF})",
             "Rref refsrc REF 1k",
             "Cw_ref REF 0 {2f*wire}",
             f"Vrst rst 0 pwl(0 0 45n 0 45.02n {vdd})"]
    for name, line in BLOCK_LINES.items():
        if name in behavioural:
            lines.append(f".include {ROOT / 'benches/behavioural' / (name + '_beh.sp')}")
            lines.append(line.format(name + "_beh"))
        else:
            lines.append(line.format(name))
    lines += [f"Cring_vsp VSP 0 {ring_load_ff:.3f}f", f"Cring_vsn VSN 0 {ring_load_ff:.3f}f"]
    for net in ["IBN", "IBP", "IRING", "VMID", "UP", "UPB", "DN", "DNB", "VCTRL", "VINT", "VSP", "VSN",
                "DIV", "PHOK"]:
        lines.append(f"Cw_{net.lower()} {net} 0 {{0.5f*wire}}")
    lines.append(oscillator_source(curve, "VSN"))
    nodes = [LOGIC_NODES.get(o, o.upper()) for o in LOGIC_OUTPUTS]
    lines += [f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=5p queue_size=2048",
              f".model to_digital adc_bridge in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} "
              "rise_delay=1p fall_delay=1p",
              f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=25p t_fall=25p",
              "ain [REF PHOK rst] [dref dphok drst] to_digital",
              "alogic [dref vco dphok drst] [" + " ".join("d_" + o for o in LOGIC_OUTPUTS) + "] logic",
              "aout [" + " ".join("d_" + o for o in LOGIC_OUTPUTS) + "] [" +
              " ".join(n + "_drv" for n in nodes) + "] to_analog"]
    for node in nodes:
        lines.append(f"R{node.lower()} {node}_drv {node} 1k")
        lines.append(f"Cin_{node.lower()} {node} 0 0.3f")
    vectors = " ".join(f"v({v})" for v in SETTLING_VECTORS)
    lines += [f".option klu rshunt={rshunt}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}",
              f"tran 1p {t_stop:.6e} 0 {max_step}",
              f"wrdata settling.dat {vectors}",
              "echo ANALYSIS_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def settling_run(corner, folder, band, curve, ring_load_ff, behavioural=()):
    folder.mkdir(parents=True, exist_ok=True)
    logic = build_logic(folder, band)
    _, t_stop = settling_deck(corner, folder, logic.name, curve, ring_load_ff, behavioural)
    start = time.time()
    rshunt, step = spice.run_ladder(
        lambda numerics: settling_deck(corner, folder, logic.name, curve, ring_load_ff, behavioural,
                                       numerics)[0],
        ST_NUMERICS, folder, "settling")
    wall = time.time() - start
    data = spice.read_table(folder / "settling.dat", 18)
    t = data[:, 0]
    if t[-1] < t_stop * 0.999:
        raise spice.SimulationError(f"settling run stopped at {t[-1]:.3e} s")
    vdd = corner.vdd
    high = vdd / 2
    if data[:, 7].max() < high:
        raise measure.MeasurementError("the logic never handed the loop to the detector")
    t_handoff = measure.edges(t, data[:, 7], high)[0]
    ref = measure.edges(t, data[:, 1], high)
    div = measure.edges(t, data[:, 2], high)
    ref = ref[ref > t_handoff + T_REF]
    t_ref, err = measure.phase_errors(ref, div, T_REF)
    final = data[-1]
    band_read = sum(int(final[10 + k] > high) << k for k in range(4))
    trim_read = sum(int(final[14 + k] > high) << k for k in range(5))
    figures = {"acquisition_lock_error_ps": measure.lock_error(err, 16) * 1e12,
               "handoff_us": t_handoff * 1e6,
               "settling_band": band_read,
               "settling_trim": trim_read,
               "settling_vctrl_v": float(final[3]),
               "settling_cal_fail": int(final[9] > high),
               "settling_run_wall_min": wall / 60,
               "settling_run_step_ps": float(step[:-1]),
               "settling_run_shunt_ohm": float(rshunt)}
    np.savetxt(folder / "settling_phase_error.csv", np.column_stack([t_ref, err]),
               header="t_ref_s phase_error_s (settling run)", delimiter=",")
    return figures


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

    start = time.time()
    char = characterise(corner, folder / "char")
    band = char["band"]
    print(f"loop characterisation: band {band}, VCTRL {char['vctrl']:.3f} V for {F_TARGET / 1e9:.2f} GHz, "
          f"gain {char['kvco'] / 1e9:.2f} GHz/V")
    trim = trim_for(char["kvco"], corner.cscale)

    figures = {"band": band, "trim": trim, "kvco_ghz_per_v": char["kvco"] / 1e9}
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if args.only != "transistor":
            jobs["settling"] = pool.submit(settling_run, corner, folder / "settling", band,
                                           char["curve_vsn"], RING_GATE_LOAD_FF)
        if args.only != "settling":
            jobs["transistor"] = pool.submit(transistor_run, corner, folder / "transistor", band, trim,
                                             char["vctrl"])
        for name, job in jobs.items():
            figures |= job.result()
    figures["loop_bench_wall_min"] = (time.time() - start) / 60
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run_main(main, "loop bench")
