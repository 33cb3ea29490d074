"""Phase-error records of tests/cases/lock/acquisition_lock.csv."""
import csv
import pathlib

import numpy as np

CASES_FILE = pathlib.Path(__file__).resolve().parent / "cases/lock/acquisition_lock.csv"
CYCLES = 100


def phase_error(offset, slope, cycles=CYCLES):
    """A 1 ns error that decays by 0.8 a cycle, on a ramp of `slope` a cycle that passes through
    `offset` on the last cycle (seconds)."""
    k = np.arange(cycles)
    return -1e-9 * 0.8 ** k + offset + slope * (k - (cycles - 1))


def lock_cases():
    """name: (err, lock, cal_fail, refusal)."""
    rows = [line for line in CASES_FILE.read_text().splitlines() if not line.startswith("#")]
    cases = {}
    for row in csv.DictReader(rows):
        err = phase_error(float(row["offset_ps"]) * 1e-12, float(row["slope_ps"]) * 1e-12)
        cases[row["case"]] = (err, row["lock"] == "1", row["cal_fail"] == "1", row["refusal"])
    if set(cases) != {"locked", "static_offset", "slewing", "lock_never_rose", "cal_fail"}:
        raise ValueError(f"{CASES_FILE}: cases {sorted(cases)}")
    return cases
