#!/usr/bin/env python3
"""Phase noise of the locked loop by source from a noise bench run (phase_noise.csv)."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("ring", "v2i", "bias", "pump", "filter")


def read(source):
    columns = {}
    with open(source, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"offset_hz", "total_dbc_hz"} | {f"{name}_dbc_hz" for name in SOURCES}
        missing = needed - set(reader.fieldnames or ())
        if missing:
            sys.exit(f"{source}: no column {', '.join(sorted(missing))}")
        for row in reader:
            for name in needed:
                try:
                    columns.setdefault(name, []).append(float(row[name]))
                except ValueError:
                    sys.exit(f"{source}: {name} {row[name]!r} is not a number")
    if len(columns.get("offset_hz", [])) < 2:
        sys.exit(f"{source}: fewer than two offsets")
    return columns


def main(source, target, title=None):
    columns = read(source)
    offset = columns["offset_hz"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(offset, columns["total_dbc_hz"], color="k", lw=1.6, label="total")
    for name in SOURCES:
        ax.semilogx(offset, columns[f"{name}_dbc_hz"], lw=1, label=name)
    ax.axvspan(10e3, 125e6, color="0.93", zorder=0)
    ax.set_xlim(offset[0], offset[-1])
    top = max(columns["total_dbc_hz"])
    ax.set_ylim(top - 90, top + 10)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title or "Phase noise by source, locked loop (estimate)")
    ax.grid(True, which="both", color="0.85", lw=0.5)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py phase_noise.csv target.png [title]")
    main(*sys.argv[1:4])
