import importlib.util
import math
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from boatswain.measure import MeasurementError
from boatswain.spice import SimulationError

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench_sim", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7
GRID = np.linspace(0, VDD, 15)


def band_frequency(band, v):
    return 3.65e9 * 1.05 ** band * (1 + 0.16 * np.tanh((v - VDD / 2) / 0.22))


def synthetic_params(**changes):
    """Tables shaped like the tt corner's: 5% band steps, pumps of 2 uA (8 + TRIM) that fade
    within 0.1 V of a rail, an 8 uA coarse pair."""
    rows = {"corner_temp_c": [25], "vdd_v": [VDD], "vmid_v": [VDD / 2], "r_ohm": [12e3], "c1_f": [6e-12],
            "c2_f": [0.2e-12], "vctrl_grid_v": GRID, "pump_grid_v": GRID, "vint_grid_v": GRID}
    for band in range(16):
        rows[f"band{band:02d}_hz"] = band_frequency(band, GRID)
    for trim in (0, 63, 17):
        current = 2e-6 * (8 + trim)
        rows[f"up_trim{trim:02d}_a"] = current * np.minimum(1, (VDD - GRID) / 0.1)
        rows[f"dn_trim{trim:02d}_a"] = current * np.minimum(1, GRID / 0.1)
    rows["up2_a"] = 8e-6 * np.minimum(1, (VDD - GRID) / 0.1)
    rows["dn2_a"] = 8e-6 * np.minimum(1, GRID / 0.1)
    rows |= {"pfd_reset_s": [45e-12], "phok_window_s": [60e-12], "div_restart_edges": [14],
             "div_delay_s": [35e-12], "div_fmax_hz": [9e9], "prescaler_fmax_hz": [12e9]}
    rows |= changes
    return rows


def idle_pumps(**changes):
    """Tables whose pumps give no current, so the ring keeps its frequency."""
    rows = synthetic_params(**changes)
    for name in rows:
        if name.endswith("_a"):
            rows[name] = np.zeros(GRID.size)
    return rows


def write(rows, path):
    lines = ["# synthetic tables for the model tests"]
    for name, values in rows.items():
        if values is not None:
            lines.append(name + " " + " ".join(f"{float(v):.9g}" for v in np.atleast_1d(values)))
    path.write_text("\n".join(lines) + "\n")
    return path


class ModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # a missing simulator fails these tests rather than skipping them
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH: the model runs can't be tested")
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="model_test_"))
        cls.image = bench.build_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def start(self, name, rows=None, n=20, band=6, vctrl=0.38, phase=0.0, cycles=12, **extra):
        params = write(rows or synthetic_params(), self.folder / f"{name}.txt")
        return bench.start_run(params, self.folder, name, n, band, 11, vctrl, vctrl, cycles, 3, phase_s=phase,
                               align_ring=True, **extra)

    def test_divider_restart_meets_the_reference(self):
        # DIV ahead of REF: nothing pumps before the first DIV edge, so it lands where it was aimed
        for phase in (0.0, -0.4e-9, -1.2e-9):
            record = self.start(f"align_{phase:g}", phase=phase)
            first = record["div"][0]
            self.assertAlmostEqual((first - (1e-9 + 3 * 4e-9 + phase)) * 1e12, 0, delta=0.5)
            self.assertEqual(record["assertions"], 0)

        # DIV behind REF: the UP pulse speeds the ring up, so the edge comes early but still after REF
        record = self.start("align_late", phase=0.6e-9)
        late = record["div"][0] - (1e-9 + 3 * 4e-9)
        self.assertGreater(late, 0.1e-9)
        self.assertLess(late, 0.6e-9)

    def test_divider_ratio(self):
        for n, band in ((17, 3), (20, 6), (24, 10)):
            record = self.start(f"ratio_{n}", rows=idle_pumps(), n=n, band=band)
            f = band_frequency(band, 0.38)
            period = record["div"][1] - record["div"][0]
            self.assertAlmostEqual(period * f / n, 1, delta=0.003)

    def test_divider_drops_every_other_edge_above_its_limit(self):
        rows = idle_pumps(div_fmax_hz=[4.5e9])
        record = self.start("drop", rows=rows)
        f = band_frequency(6, 0.38)
        period = record["div"][1] - record["div"][0]
        self.assertAlmostEqual(period * f / 40, 1, delta=0.003)
        self.assertEqual(record["assertions"], 0)

    def test_voltage_beyond_the_rail_is_an_assertion(self):
        record = self.start("rail", vctrl=0.8)
        self.assertGreaterEqual(record["assertions"], 1)
        self.assertIn("outside the rails", record["assertion_lines"][0])

    def test_step_response_follows_the_step(self):
        params = write(synthetic_params(), self.folder / "step.txt")
        late = bench.step_response(params, self.folder, 20, 6, 11, 0.381, 0.381, 1e-9, 12, 110, 3)
        early = bench.step_response(params, self.folder, 20, 6, 11, 0.381, 0.381, -1e-9, 12, 110, 3)
        _, still = bench.step_response(params, self.folder, 20, 6, 11, 0.381, 0.381, 0.0, 12, 110, 3)
        for (t_ref, err), sign in ((late, -1), (early, 1)):
            shifted = 1e-9 + 12 * 4e-9 - sign * 1e-9
            after = err[t_ref > shifted - 0.1e-9]
            before = err[t_ref < shifted - 2.1e-9]
            self.assertAlmostEqual(after[0] - before[-1], sign * 1e-9, delta=0.1e-9)
            self.assertLess(abs(after[-1] - still[-1]), 10e-12)

    def test_cold_start(self):
        params = write(synthetic_params(), self.folder / "cold.txt")
        result = bench.cold_start(params, self.folder, 20)
        self.assertLess(result["cold_start_us"], 4.0)
        self.assertGreater(result["cold_start_us"], 1.0)
        self.assertGreaterEqual(result["lock_us"], result["cold_start_us"])
        f = band_frequency(result["band"], result["vctrl_v"])
        self.assertAlmostEqual(f / 5e9, 1, delta=0.002)

    def test_drift_steps_the_band_and_keeps_vctrl_inside(self):
        # 15% slower over 10 us on 5% bands: the window flags must step the band up two or three times
        params = write(synthetic_params(), self.folder / "drift.txt")
        record = bench.run(self.image, params, self.folder, "drift", scenario="cold", ratio=20, drift_pct=-15,
                           drift_us=10)
        self.assertEqual(record["vwin_v"], (0.2, 0.5))
        result = bench.drift_figures(record, (0.2, 0.5))
        self.assertGreaterEqual(result["steps"], 2)
        self.assertEqual(set(result["moves"]), {1})
        self.assertEqual(result["reversals"], 0)
        self.assertTrue(all(math.isfinite(ns) and ns < 2000 for ns in result["relock_ns"]))
        self.assertEqual(result["recalibrations"], 0)
        # a step is taken past a threshold, but VCTRL stays inside 0.15 V to vdd - 0.15 V
        self.assertLess(result["margin_pct"], 0)
        self.assertGreater(bench.drift_margin_pct(record["vctrl_range_v"], (0.15, VDD - 0.15)), 0)

    def test_drift_without_the_band_step_leaves_the_window(self):
        params = write(synthetic_params(vwin_low_v=[0.21], vwin_high_v=[0.49]), self.folder / "drift_off.txt")
        record = bench.run(self.image, params, self.folder, "drift_off", scenario="cold", ratio=20,
                           drift_pct=-15, drift_us=10, no_step=1)
        self.assertEqual(record["vwin_v"], (0.21, 0.49))
        result = bench.drift_figures(record, (0.21, 0.49))
        self.assertEqual(result["steps"], 0)
        self.assertLess(result["margin_pct"], 0)

    def test_bad_parameter_files_fail(self):
        good = synthetic_params()
        cases = {
            "missing": dict(good, c2_f=None),
            "unknown": dict(good, c3_f=[1e-12]),
            "short_row": dict(good, band07_hz=good["band07_hz"][:-1]),
            "two_values": dict(good, r_ohm=[12e3, 13e3]),
            "falling_grid": dict(good, pump_grid_v=GRID[::-1]),
            "half_edges": dict(good, div_restart_edges=[13.5]),
            "window_reversed": dict(good, vwin_low_v=[0.5], vwin_high_v=[0.2]),
            "window_past_rail": dict(good, vwin_high_v=[0.75]),
        }
        for name, rows in cases.items():
            with self.assertRaises(SimulationError, msg=name):
                self.start(f"bad_{name}", rows=rows)
        garbled = write(good, self.folder / "garbled.txt")
        garbled.write_text(garbled.read_text().replace("r_ohm 12000", "r_ohm 12k"))
        with self.assertRaises(SimulationError):
            bench.start_run(garbled, self.folder, "garbled", 20, 6, 11, 0.38, 0.38, 12, 3)
        with self.assertRaises(SimulationError):
            bench.start_run(self.folder / "absent.txt", self.folder, "absent", 20, 6, 11, 0.38, 0.38, 12, 3)


if __name__ == "__main__":
    unittest.main()
