#!/usr/bin/env python3
"""Lock transient of a loop bench run: phase error of the settling run, and of the transistor run
beside the model's answer to the same step."""
import pathlib
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from boatswain import measure  # noqa: E402
import loop  # noqa: E402


def load(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    return data[:, 0], data[:, 1]


def main(folder, target):
    folder = pathlib.Path(folder)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)

    t, err = load(folder / "settling/settling_phase_error.csv")
    top.plot(t * 1e9, err * 1e12, ".-", ms=2, lw=0.8)
    top.set_title("Settling run after hand-off (ring and dividers modelled in phase)", fontsize=9)

    # the model's record is moved onto the transistor run's time by the step edge
    t, err = load(folder / "transistor/transistor_phase_error.csv")
    t_model, err_model = load(folder / "model_step/model_phase_error.csv")
    shift = (t[measure.step_index(t, loop.T_REF, loop.STEP)]
             - t_model[measure.step_index(t_model, loop.T_REF, loop.STEP)])
    bottom.plot(t * 1e9, err * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    bottom.plot((t_model + shift) * 1e9, err_model * 1e12, "-", lw=0.8, label="model")
    bottom.set_xlim(t[0] * 1e9, t[-1] * 1e9)
    bottom.legend(fontsize=8)
    bottom.set_title("Transistor run and model, 1 ns reference step", fontsize=9)

    for ax in (top, bottom):
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("phase error (ps)")
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOOP_RUN_FOLDER PNG")
    main(*sys.argv[1:3])
