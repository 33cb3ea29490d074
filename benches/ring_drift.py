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

from boatswain import bench, measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

TEMPS = [-40.0, 25.0, 125.0]
SUPPLY_STEPS = [0.95, 1.0, 1.05]
T_START = 55e-9
T_STOP = 60e-9
# a study outside sign-off, so two runs share the nine points
WORKERS = 2
# the ladder that measured the drift the model bench uses, kept at 3 ps when the ring bench moved
# to 5 ps
NUMERICS = (("trap", "3p"), ("trap", "2p"), ("gear", "2p"))


def deck(corner, folder, band, numerics=NUMERICS[0]):
    """The ring bench's one-band deck at mid control, at this point's temperature and supply."""
    return ring.fixed_band_deck(corner, folder, band, corner.vdd, corner.vdd / 2, T_STOP, "drift",
                                numerics)


def point(args):
    folder, temp, scale, band = args
    corner = spice.Corner("tt")
    corner.temp = temp
    corner.vdd = corner.vdd * scale
    sub = folder / f"t{temp:+.0f}_v{corner.vdd:.3f}"
    spice.run_ladder(lambda numerics: deck(corner, sub, band, numerics), NUMERICS, sub, "drift")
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
