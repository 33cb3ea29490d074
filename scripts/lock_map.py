#!/usr/bin/env python3
"""Lock time in the model against the initial phase and frequency error, codes kept."""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import characterise  # noqa: E402
import model  # noqa: E402
from boatswain import measure  # noqa: E402

PHASES_NS = (-1.8, -1.2, -0.6, 0.0, 0.6, 1.2, 1.8)
FREQUENCY_PCT = (-2.0, -1.0, 0.0, 1.0, 2.0)
RATIO = 20
CYCLES = 300
ALIGN_CYCLE = 3


def control_for(params, band, frequency):
    """VCTRL at which the band runs at this frequency, from its table."""
    grid = params["vctrl_grid_v"]
    table = params[f"band{band:02d}_hz"]
    rising = np.flatnonzero(np.diff(table) > 0)
    if rising.size == 0:
        raise measure.MeasurementError(f"band {band} does not tune")
    low, high = rising[0], rising[-1] + 1
    if not table[low] <= frequency <= table[high]:
        raise measure.MeasurementError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    return float(np.interp(frequency, table[low:high + 1], grid[low:high + 1]))


def lock_time(record):
    """Time from the first comparison to lock. A cycle slip shows as a jump of the phase error,
    so the record is read from after its last slip."""
    t_first = 1e-9 + ALIGN_CYCLE * model.T_REF
    ref = record["ref"]
    ref = ref[(ref > t_first - model.T_REF / 2) & (ref < record["stop"] - model.T_REF / 2)]
    for start in range(ref.size - model.LOCK_CYCLES):
        try:
            t_ref, err = measure.phase_errors(ref[start:], record["div"], model.T_REF)
        except measure.MeasurementError:
            continue
        return model.lock_instant(t_ref, err) - t_first, start > 0
    raise measure.MeasurementError("no stretch of the record free of slips")


def cell(params_path, params, folder, band, trim, phase_ns, frequency_pct):
    vctrl = control_for(params, band, RATIO * model.F_REF * (1 + frequency_pct / 100))
    name = f"map_{phase_ns:+.1f}ns_{frequency_pct:+.1f}pct"
    record = model.start_run(params_path, folder, name, RATIO, band, trim, vctrl, vctrl, CYCLES, ALIGN_CYCLE,
                             phase_s=phase_ns * 1e-9, align_ring=True)
    if record["assertions"]:
        raise measure.MeasurementError(f"{name}: {record['assertions']} model assertions")
    try:
        seconds, slipped = lock_time(record)
    except measure.MeasurementError:
        return phase_ns, frequency_pct, float("nan"), False
    return phase_ns, frequency_pct, seconds * 1e9, slipped


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return proc.stdout.strip() + (" with local changes" if dirty else "") if proc.returncode == 0 else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model/params_tt.txt"))
    parser.add_argument("--out", default=str(ROOT / "build/lock_map"))
    parser.add_argument("--png", default=str(ROOT / "doc/plots/lock_map.png"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = pathlib.Path(args.params).resolve()
    params = characterise.read_params(params_path)

    model.build_model(folder)
    cold = model.cold_start(params_path, folder, RATIO)
    band, trim = cold["band"], cold["trim"]
    print(f"codes from the cold start at N = {RATIO}: band {band}, trim {trim}")

    jobs = [(p, f) for f in FREQUENCY_PCT for p in PHASES_NS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=model.WORKERS) as pool:
        results = list(pool.map(lambda job: cell(params_path, params, folder, band, trim, *job), jobs))

    grid = np.full((len(FREQUENCY_PCT), len(PHASES_NS)), np.nan)
    slips = []
    for phase_ns, frequency_pct, lock_ns, slipped in results:
        row, column = FREQUENCY_PCT.index(frequency_pct), PHASES_NS.index(phase_ns)
        grid[row, column] = lock_ns
        if slipped:
            slips.append((column, row))
        print(f"phase {phase_ns:+.1f} ns, frequency {frequency_pct:+.1f} %: "
              + ("no lock in the record" if np.isnan(lock_ns) else f"lock in {lock_ns:.0f} ns")
              + (" after a cycle slip" if slipped else ""))

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    image = axes.imshow(grid, origin="lower", cmap="viridis", aspect="auto")
    axes.set_xticks(range(len(PHASES_NS)), [f"{p:+.1f}" for p in PHASES_NS])
    axes.set_yticks(range(len(FREQUENCY_PCT)), [f"{f:+.0f}" for f in FREQUENCY_PCT])
    axes.set_xlabel("initial phase error, DIV after REF (ns)")
    axes.set_ylabel("initial frequency error (%)")
    middle = np.nanmean(grid) if np.any(np.isfinite(grid)) else 0.0
    for row in range(grid.shape[0]):
        for column in range(grid.shape[1]):
            value = grid[row, column]
            text = "none" if np.isnan(value) else f"{value:.0f}"
            if (column, row) in slips:
                text += "*"
            colour = "black" if np.isfinite(value) and value > middle else "white"
            axes.text(column, row, text, ha="center", va="center", fontsize=8, color=colour)
    figure.colorbar(image, ax=axes, label="lock time (ns)")
    axes.set_title(f"Lock time in the model, tt, N = {RATIO}, band {band}, TRIM {trim} (* after a cycle slip)\n"
                   f"make lock-map ({params_path.name}), commit {commit()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
