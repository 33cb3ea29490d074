import contextlib
import csv
import importlib.util
import io
import pathlib
import re
import sys
import tempfile
import unittest.mock

import numpy as np

from boatswain import spice
from boatswain.measure import MeasurementError
from boatswain.spice import SimulationError
from tests.listing import Case

HERE = pathlib.Path(__file__).resolve().parent
BENCH = HERE.parent / "benches" / "ring_seeds.py"
spec = importlib.util.spec_from_file_location("ring_seeds_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NESTED = HERE / "cases" / "mismatch" / "nested.sp"
VDD = 0.7
OFFSET = re.compile(r"delvtrand=(\S+)")


def subcircuits(text):
    """Lines of every subcircuit by name, .subckt and .ends lines left out."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = line.split()[1].lower()
            found[name] = []
        elif low.startswith(".ends"):
            name = None
        elif name is not None and line.strip():
            found[name].append(line)
    return found


def seeded(seed, blocks=("osc",), source=None):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(source if source is not None else NESTED.read_text())
        return bench.mismatch_netlist(path, pathlib.Path(folder) / "seeded.spice", seed, blocks).read_text()


def offsets(text, name):
    return {line.split()[0]: float(OFFSET.search(line).group(1))
            for line in subcircuits(text)[name] if "delvtrand" in line}


def square(windows, frequencies, step=0.5e-12, vdd=VDD):
    """Square wave at each window's frequency from shortly before the window, with 5 ps ramps."""
    t = np.arange(0.0, windows[-1][3] + 0.2e-9, step)
    rate = np.full_like(t, frequencies[0])
    for (_, _, start, _), f in zip(windows, frequencies):
        rate[t >= start - 0.1e-9] = f
    fraction = (np.cumsum(rate) * step) % 1.0
    v = np.where(fraction < 0.5, vdd, 0.0)
    edge = 5e-12 * rate
    v = np.where(fraction < edge, vdd * fraction / edge, v)
    v = np.where((fraction >= 0.5) & (fraction < 0.5 + edge), vdd * (1 - (fraction - 0.5) / edge), v)
    return t, v


def geometric_bands():
    """Frequencies by (band, level index), 7 % apart, 10 % either side of the mid point."""
    mid = 3.0 * 1.07 ** np.arange(16)
    return {(band, index): mid[band] * (0.9, 1.1)[index] for band in bench.BANDS for index in (0, 1)}


class SeededNetlistTest(Case):
    def test_one_offset_per_transistor_instance(self):
        text = seeded(3)
        found = subcircuits(text)
        copies = {"stage__osc_x1", "stage__osc_x2", "inv__osc_x1_xi", "inv__osc_x2_xi"}
        self.assertEqual(set(found) - {"osc", "stage", "inv", "other"}, copies)
        devices = [line for name in copies | {"osc"} for line in found[name] if line.lower().startswith("n")]
        self.assertEqual(len(devices), 2 + 2 * (2 + 2))
        self.assertTrue(all(line.count("delvtrand=") == 1 for line in devices))
        values = [float(OFFSET.search(line).group(1)) for line in devices]
        self.assertEqual(len(set(values)), len(values))
        self.assertEqual(text.count("delvtrand="), len(devices))

    def test_every_copy_referenced(self):
        found = subcircuits(seeded(3))
        targets = {line.split()[0]: line.split(";")[0].split()[-1]
                   for name in found for line in found[name] if line.lower().startswith("x")}
        self.assertEqual(targets["X1"], "stage__osc_x1")
        self.assertEqual(targets["X2"], "stage__osc_x2")
        self.assertEqual(targets["X9"], "stage")
        inner = [line.split()[-1] for name in ("stage__osc_x1", "stage__osc_x2")
                 for line in found[name] if line.startswith("XI")]
        self.assertEqual(inner, ["inv__osc_x1_xi", "inv__osc_x2_xi"])
        self.assertIn("X2 VDD VSS B OUT stage__osc_x2 ; second stage", seeded(3))

    def test_outside_the_blocks_untouched(self):
        source = subcircuits(NESTED.read_text())
        found = subcircuits(seeded(3))
        for name in ("stage", "inv", "other"):
            self.assertEqual(found[name], source[name])
        self.assertIn("; many fins, longer", seeded(3))

    def test_fixed_seeds(self):
        self.assertEqual(seeded(5), seeded(5))
        self.assertNotEqual(offsets(seeded(5), "osc"), offsets(seeded(6), "osc"))
        self.assertNotEqual(offsets(seeded(5), "stage__osc_x2"), offsets(seeded(6), "stage__osc_x2"))

    def test_same_sigma_whatever_the_fins(self):
        # N1 has one fin at 20 nm, N2 64 fins at 40 nm
        draws = np.array([[offsets(seeded(seed), "osc")[name] for name in ("N1", "N2")]
                          for seed in range(1, 401)])
        for sigma in np.std(draws, axis=0, ddof=1):
            self.assertAlmostEqual(sigma, bench.SIGMA_VT, delta=0.2 * bench.SIGMA_VT)

    def test_missing_or_unusable_block_raises(self):
        text = NESTED.read_text()
        broken = (text.replace("osc", "vco"),
                  text.replace("XI VDD VSS OUT D inv", "XI VDD VSS OUT D buffer"),
                  text.replace("XI VDD VSS OUT D inv", "XI VDD VSS OUT D stage"),
                  text.replace("N1 A EN VSS VSS", "M1 A EN VSS VSS"),
                  text.replace("; one fin", "delvtrand=0.01"),
                  text.replace(".ends inv", ""))
        for netlist in broken:
            with self.assertRaises(SimulationError):
                seeded(3, source=netlist)
        passive = ".subckt cap A B\nC1 A B 1f\n.ends cap\n" + text
        with self.assertRaises(SimulationError):
            seeded(3, ("osc", "cap"), passive)
        with self.assertRaises(SimulationError):
            seeded(3, ())

    def test_bench_blocks_on_the_cell_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = spice.Corner("tt")
            corner.deck_fields(folder)
            source = subcircuits(corner.netlist.read_text())
            text = bench.mismatch_netlist(corner.netlist, pathlib.Path(folder) / "seeded.spice", 1).read_text()
        found = subcircuits(text)
        seeded_names = set(bench.BLOCKS) | {name for name in found if "__" in name}
        self.assertTrue(any(name.startswith("ring_stage__ring_") for name in seeded_names))
        for name in found:
            lines = found[name]
            devices = [line for line in lines if line.lower().startswith("n")]
            if name in seeded_names:
                self.assertTrue(devices)
                self.assertTrue(all(line.count("delvtrand=") == 1 for line in devices), name)
                for line in lines:
                    if line.lower().startswith("x"):
                        self.assertIn(line.split(";")[0].split()[-1].lower(), seeded_names, line)
            else:
                self.assertEqual(lines, source[name])


class MeasurementTest(Case):
    def windows(self):
        windows, _, _, _ = bench.schedule()
        return windows[:3]

    def test_known_frequencies_either_order(self):
        windows = self.windows()
        for frequencies in ([3.1e9, 4.4e9, 5.3e9], [5.3e9, 4.4e9, 3.1e9]):
            t, v = square(windows, frequencies)
            measured = bench.window_frequencies(t, v, windows, VDD)
            for (band, index, _, _), f in zip(windows, frequencies):
                self.assertAlmostEqual(measured[(band, index)], f / 1e9, delta=f / 1e9 * 2e-3)

    def test_short_window_found_either_order(self):
        windows = self.windows()
        for frequencies, short in (([3.1e9, 4.4e9, 1.2e9], [windows[2][:2]]),
                                   ([1.2e9, 4.4e9, 5.3e9], [windows[0][:2]])):
            t, v = square(windows, frequencies)
            self.assertEqual(bench.short_windows(t, v, windows, VDD), short)
            with self.assertRaises(MeasurementError):
                bench.window_frequencies(t, v, windows, VDD)
        t, v = square(windows, [3.1e9, 4.4e9, 5.3e9])
        self.assertEqual(bench.short_windows(t, v, windows, VDD), [])

    def fake_runs(self, slow_second):
        """run_windows stand-in: band 0 at the low level too slow for its window in the first run,
        and for its long window in the second if `slow_second`."""
        calls = []

        def run(corner, folder, netlist, bands, stretch):
            calls.append((folder.name, list(bands), stretch))
            windows, _, _, _ = bench.schedule(bands, stretch)
            windows = windows[:3] if stretch == 1 else windows
            first = 1.2e9 if stretch == 1 else 0.05e9 if slow_second else 2.9e9
            t, v = square(windows, [first] + [3.4e9] * (len(windows) - 1))
            return t, v, windows
        return run, calls

    def test_short_run_repeated_with_long_windows(self):
        corner = spice.Corner("tt")
        run, calls = self.fake_runs(False)
        with unittest.mock.patch.object(bench, "run_windows", run), contextlib.redirect_stderr(io.StringIO()):
            measured, stopped = bench.simulate(corner, pathlib.Path("/tmp/seed01"))
        self.assertEqual(stopped, [])
        self.assertEqual(calls, [("seed01", bench.BANDS, 1), ("long1", [0], bench.LONG_WINDOWS)])
        self.assertAlmostEqual(measured[(0, 0)], 2.9, delta=2.9 * 2e-3)
        self.assertAlmostEqual(measured[(1, 1)], 3.4, delta=3.4 * 2e-3)
        run, calls = self.fake_runs(True)
        with unittest.mock.patch.object(bench, "run_windows", run), contextlib.redirect_stderr(io.StringIO()):
            measured, stopped = bench.simulate(corner, pathlib.Path("/tmp/seed01"))
        self.assertEqual(calls[1:], [("long1", [0], bench.LONG_WINDOWS),
                                     ("long2", [0], bench.LONG_WINDOWS ** 2)])
        # a ring still short of edges has stopped: its window gives a frequency bound, and it is listed
        self.assertEqual(stopped, [(0, 0)])
        windows, _, _, _ = bench.schedule([0], bench.LONG_WINDOWS ** 2)
        self.assertAlmostEqual(measured[(0, 0)], bench.MIN_EDGES / (windows[0][3] - windows[0][2]) / 1e9)
        self.assertAlmostEqual(measured[(0, 1)], 3.4, delta=3.4 * 2e-3)
        # an upper bound: above the 0.05 GHz of the stand-in, below a third of the next band
        self.assertTrue(0.05 < measured[(0, 0)] < 3.4 / 3)

    def test_failed_seed_does_not_stop_the_others(self):
        def simulate(corner, folder, netlist=None):
            if folder.name == "seed02":
                raise MeasurementError("band 0, low control: 2 CLKOUT edges in 3.37 ns")
            return geometric_bands(), []
        with tempfile.TemporaryDirectory() as folder, \
                unittest.mock.patch.object(bench, "simulate", simulate), \
                unittest.mock.patch.object(bench, "mismatch_netlist", lambda *args: None), \
                contextlib.redirect_stderr(io.StringIO()):
            by_seed, failed = bench.run_seeds(spice.Corner("tt"), pathlib.Path(folder), (1, 2, 3))
        self.assertEqual(sorted(by_seed), [1, 3])
        self.assertEqual(list(failed), [2])
        self.assertIn("2 CLKOUT edges", failed[2])

    def test_broken_data_raises(self):
        windows = self.windows()
        t, v = square(windows, [3.1e9, 4.4e9, 5.3e9])
        v[len(v) // 2] = np.nan
        with self.assertRaises(MeasurementError):
            bench.window_frequencies(t, v, windows, VDD)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ring_seeds.txt"
            path.write_text("time\n0\n1e-9\n")
            with self.assertRaises(SimulationError):
                bench.read_run(folder, 1e-9)
            path.write_text("time v(clkout)\n0 0\n1e-9 nan\n")
            with self.assertRaises(SimulationError):
                bench.read_run(folder, 1e-9)
            path.write_text("time v(clkout)\n0 0\n0.5e-9 0.7\n")
            with self.assertRaises(SimulationError):
                bench.read_run(folder, 1e-9)
        frequencies = geometric_bands()
        del frequencies[(7, 1)]
        with self.assertRaises(MeasurementError):
            bench.seed_figures(frequencies)
        frequencies = geometric_bands()
        frequencies[(7, 1)] = float("nan")
        with self.assertRaises(MeasurementError):
            bench.seed_figures(frequencies)


class FigureTest(Case):
    def test_range_and_overlap(self):
        figures, _ = bench.seed_figures(geometric_bands())
        self.assertEqual(figures["stopped_windows"], 0)
        self.assertEqual(bench.seed_figures(geometric_bands(), [(0, 0), (3, 1)])[0]["stopped_windows"], 2)
        self.assertAlmostEqual(figures["fmin_ghz"], 3.0 * 0.9)
        self.assertAlmostEqual(figures["fmax_ghz"], 3.0 * 1.07 ** 15 * 1.1)
        self.assertAlmostEqual(figures["overlap_pct"], (1.1 / (0.9 * 1.07) - 1) * 100, places=6)

    def test_extremes_found_in_any_band(self):
        for low_band, high_band in ((5, 9), (9, 5)):
            frequencies = geometric_bands()
            frequencies[(low_band, 0)] = 2.0
            frequencies[(high_band, 1)] = 9.9
            figures, _ = bench.seed_figures(frequencies)
            self.assertEqual(figures["fmin_ghz"], 2.0)
            self.assertEqual(figures["fmax_ghz"], 9.9)

    def test_bit_reversed_bands_fail_overlap(self):
        reverse = [int(f"{band:04b}"[::-1], 2) for band in bench.BANDS]
        bands = geometric_bands()
        frequencies = {(band, index): bands[(reverse[band], index)]
                       for band in bench.BANDS for index in (0, 1)}
        figures, _ = bench.seed_figures(frequencies)
        self.assertLess(figures["overlap_pct"], 2)

    def test_spread_either_order(self):
        low, high = geometric_bands(), geometric_bands()
        low[(0, 0)], high[(0, 0)] = 2.4, 3.0
        low[(15, 1)], high[(15, 1)] = 9.0, 8.0
        for by_seed in ({1: low, 2: high}, {2: high, 1: low}):
            figures = bench.spread_figures(by_seed)
            self.assertEqual(figures["seeds"], 2)
            self.assertAlmostEqual(figures["band00_low_sigma_pct"], 0.6 / 2 ** 0.5 / 2.7 * 100, places=6)
            self.assertEqual((figures["band00_low_lowest_ghz"], figures["band00_low_highest_ghz"]), (2.4, 3.0))
            self.assertAlmostEqual(figures["band15_high_sigma_pct"], 1.0 / 2 ** 0.5 / 8.5 * 100, places=6)
            self.assertEqual((figures["band15_high_lowest_ghz"], figures["band15_high_highest_ghz"]), (8.0, 9.0))
        with self.assertRaises(MeasurementError):
            bench.spread_figures({1: low})

    def test_table_every_band_both_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ring_seeds.csv"
            bench.write_table(path, {"nominal": geometric_bands(), 1: geometric_bands()})
            with open(path, newline="") as handle:
                rows = list(csv.reader(handle))
        self.assertEqual(rows[0][:3], ["seed", "band00_low_ghz", "band00_high_ghz"])
        self.assertEqual(len(rows[0]), 1 + 2 * len(bench.BANDS))
        self.assertEqual([row[0] for row in rows[1:]], ["nominal", "1"])
        self.assertAlmostEqual(float(rows[2][-1]), 3.0 * 1.07 ** 15 * 1.1, places=3)


class ScheduleTest(Case):
    def test_bands_in_order_levels_alternate(self):
        windows, band_changes, control_changes, t_stop = bench.schedule()
        self.assertEqual([band for _, band in band_changes], bench.BANDS)
        self.assertAlmostEqual(band_changes[0][0], 2e-9)
        self.assertEqual([w[:2] for w in windows[:4]], [(0, 0), (0, 1), (1, 1), (1, 0)])
        self.assertEqual(len(windows), 2 * len(bench.BANDS))
        levels = [index for _, index in control_changes]
        # a band change holds the level, so the control moves once a band
        self.assertTrue(all(a == b for a, b in zip(levels[1::2], levels[2::2])))
        self.assertAlmostEqual(windows[-1][3], t_stop)

    def test_some_bands_alone(self):
        windows, band_changes, _, t_stop = bench.schedule([3, 7], bench.LONG_WINDOWS)
        self.assertEqual(band_changes[0], (bench.T_FIRST_BAND, 3))
        self.assertEqual([w[:2] for w in windows], [(3, 0), (3, 1), (7, 1), (7, 0)])
        self.assertAlmostEqual(windows[-1][3], t_stop)

    def test_settling_and_windows(self):
        windows, band_changes, control_changes, _ = bench.schedule()
        for (change, _), window in zip(control_changes, windows):
            self.assertAlmostEqual(window[2] - change, bench.T_SETTLE, delta=1e-15)
        for (change, band), window in zip(band_changes, windows[::2]):
            self.assertAlmostEqual(window[2] - change, bench.T_BAND + bench.T_SETTLE, delta=1e-15)
        for band, _, start, stop in windows:
            low, high = sys.modules["ring"].F_ZERO_GHZ  # the ring bench's band frequencies
            self.assertAlmostEqual((stop - start) * low * (high / low) ** (band / 15) * 1e9, 5.0)
        long, _, _, _ = bench.schedule(bench.BANDS, bench.LONG_WINDOWS)
        for short, stretched in zip(windows, long):
            self.assertAlmostEqual(stretched[3] - stretched[2], bench.LONG_WINDOWS * (short[3] - short[2]),
                                   delta=1e-15)


class DeckTest(Case):
    def deck(self, netlist=None, numerics=bench.NUMERICS[0]):
        with tempfile.TemporaryDirectory() as folder:
            return bench.deck(spice.Corner("tt"), pathlib.Path(folder), netlist, bench.BANDS, 1, numerics)

    def source(self, text, name):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        return line.split(None, 3)[3]

    def test_filled_from_the_operating_point(self):
        text, windows, t_stop = self.deck()
        self.assertIsNone(spice.FIELD.search(text))
        title = text.splitlines()[0]
        self.assertTrue(title.strip() and title[0] not in "*.+")
        self.assertIn(f"tran 1p {t_stop:.6g} 0 5p\n", text)
        self.assertNotIn("uic", text)
        self.assertNotIn(".ic", text)
        self.assertIn(".options method=trap", text)
        self.assertEqual(self.source(text, "Vdd"), "0.7")
        self.assertEqual(self.source(text, "Ven"), "0.7")
        self.assertIn("Ikick 0 RING pulse(0 50u 10p 10p 10p 30p)", text)
        # the operating point at band 15 and the top of the window, then band 0 at 2 ns
        band3 = self.source(text, "Vband3").split()
        self.assertEqual(band3[:4], ["pwl(0", "0.7", "2e-09", "0.7"])
        self.assertEqual(band3[5], "0")
        self.assertTrue(band3[-1] == "0.7)")
        vctrl = self.source(text, "Vctrl").split()
        self.assertEqual(vctrl[:2], ["pwl(0", "0.55"])
        self.assertEqual(sorted({float(value.rstrip(")")) for value in vctrl[1::2]}), [0.15, 0.55])

    def test_netlist_and_numerics(self):
        text, _, _ = self.deck(pathlib.Path("/tmp/seed01/cells_mismatch.spice"), ("gear", "2p"))
        self.assertIn(".include /tmp/seed01/cells_mismatch.spice\n", text)
        self.assertNotIn("cells.spice", text)
        self.assertIn(".options method=gear", text)
        self.assertIs(bench.NUMERICS, sys.modules["ring"].NUMERICS)
