#!/usr/bin/env python3
"""Lock transient of a loop bench run: phase error of the settling run and of the transistor run."""
import pathlib
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    return data[:, 0] * 1e9, data[:, 1] * 1e12


def main(folder, target):
    folder = pathlib.Path(folder)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    t, err = load(folder / "settling/settling_phase_error.csv")
    top.plot(t, err, ".-", ms=2, lw=0.8)
    top.set_title("Settling run after hand-off (behavioural ring and dividers)", fontsize=9)
    t, err = load(folder / "transistor/transistor_phase_error.csv")
    bottom.plot(t, err, ".-", ms=2, lw=0.8)
    bottom.set_title("Transistor run, 1 ns reference step", fontsize=9)
    for ax in (top, bottom):
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("phase error (ps)")
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
