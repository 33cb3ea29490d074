#!/usr/bin/env python3
"""Tuning curves of every band from a ring bench run (ring_curves.csv)."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title=None):
    curves = {}
    with open(source) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if not curves:
        sys.exit(f"{source}: no curves")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        ax.plot([p[0] for p in points], [p[1] for p in points], lw=1, label=f"{band}")
    vmax = max(p[0] for c in curves.values() for p in c)
    ax.axvspan(0.15, vmax - 0.15, color="0.9", zorder=0)
    ax.axhline(4.0, color="0.4", lw=0.6, ls="--")
    ax.axhline(6.0, color="0.4", lw=0.6, ls="--")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("output frequency (GHz)")
    ax.set_title(title or "Ring tuning curves by band (transistors)")
    ax.legend(ncol=2, fontsize=6, title="band", title_fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
