#!/usr/bin/env python3
"""Drift of one ring band at mid control over temperature and supply, tt model."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import bench, junction, measure, spice  # noqa: E402

TEMPS = [-40.0, 25.0, 125.0]
SUPPLY_STEPS = [0.95, 1.0, 1.05]
T_ENABLE = 2e-9
T_START = 55e-9
T_STOP = 60e-9
# a study outside sign-off, so two runs share the nine points
WORKERS = 2


def deck(corner, folder, band):
    vdd = corner.vdd
    lines = [f"* ring drift, band {band}, {corner.temp:g} C, {vdd:g} V",
             corner.include_lines(folder).rstrip()]
    for name in ["bias", "v2i", "ring", "vcobuf", "loads"]:
        lines.append(f"V{name} vdd_{name} 0 {{vdd}}")
    lines += ["Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias",
              "Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i",
              "Xring vdd_ring 0 VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring",
              "Xvcobuf vdd_vcobuf 0 RING OUTA OUTB OUTC vcobuf",
              "Xoutbuf vdd_loads 0 OUTC CLKOUT outbuf",
              "* the system's clock tree, outside the IP, so not scaled by cscale",
              "Cclkout CLKOUT 0 20f",
              "Cw_clkout CLKOUT 0 {2f*wire}",
              "* divider and prescaler inputs as their gate capacitance",
              "Couta OUTA 0 1f", "Coutb OUTB 0 1f",
              f"Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n {junction.params(2)}",
              f"Nibp IBP IBP vdd_loads vdd_loads pmos_lvt nfin=2 l=100n {junction.params(2)}",
              f"Ven en_drive 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 25e-12} {vdd})",
              "Ren en_drive BIAS_EN 1k",
              f"Vctrl VCTRL 0 {vdd / 2}"]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_drive 0 {vdd * ((band >> bit) & 1)}",
                  f"Rband{bit} band{bit}_drive BAND{bit} 1k"]
    for net in ["BIAS_EN", "IBN", "IBP", "IRING", "VMID", "VCTRL", "VSP", "VSN", "BAND0", "BAND1",
                "BAND2", "BAND3", "RING", "OUTA", "OUTB", "OUTC"]:
        lines.append(f"Cw_{net.lower()} {net} 0 {{0.5f*wire}}")
    lines += [f".ic v(RING)=0 v(xring.n1)={vdd} v(xring.n2)=0",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {T_STOP:.6g} 0 3p uic",
              f"wrdata {folder}/drift.txt v(CLKOUT)",
              "echo ANALYSIS_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point(args):
    folder, temp, scale, band = args
    corner = spice.Corner("tt")
    corner.temp = temp
    corner.vdd = corner.vdd * scale
    sub = folder / f"t{temp:+.0f}_v{corner.vdd:.3f}"
    spice.run(deck(corner, sub, band), sub, "drift")
    data = spice.read_table(sub / "drift.txt", 1)
    rising = measure.edges(data[:, 0], data[:, 1], corner.vdd / 2)
    return temp, corner.vdd, measure.frequency(rising[rising > T_START])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=9)
    parser.add_argument("--out")
    args = parser.parse_args()
    folder = pathlib.Path(args.out or ROOT / "build/ring_drift").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(folder, temp, scale, args.band) for temp in TEMPS for scale in SUPPLY_STEPS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(point, jobs))
    nominal = next(f for temp, vdd, f in results if temp == 25.0 and abs(vdd - 0.7) < 1e-6)
    print(f"band {args.band} at VCTRL = vdd/2, tt model: frequency and drift from 25 C, 0.70 V")
    print("temp_c  vdd_v  f_ghz  drift_pct")
    for temp, vdd, f in results:
        print(f"{temp:6.0f} {vdd:6.3f} {f / 1e9:6.3f} {100 * (f / nominal - 1):+8.2f}")
    drift = [100 * (f / nominal - 1) for _, _, f in results]
    print(f"drift_max_pct = {max(drift):.4g}")
    print(f"drift_min_pct = {min(drift):.4g}")


if __name__ == "__main__":
    bench.run_main(main, "ring drift")
