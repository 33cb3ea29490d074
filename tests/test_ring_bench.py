import importlib.util
import pathlib
import tempfile

import numpy as np

from boatswain import spice
from boatswain.measure import MeasurementError
from tests.listing import Case

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "ring.py"
spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7
LEVELS = bench.control_levels(VDD)


def clock(windows, frequencies, step=0.5e-12):
    """Square wave at the given frequency inside each window, with 5 ps ramps."""
    stop = windows[-1][3] + 0.2e-9
    t = np.arange(0.0, stop, step)
    phase = np.zeros_like(t)
    rate = np.full_like(t, frequencies[0])
    for (_, _, start, stop_w), f in zip(windows, frequencies):
        rate[t >= start - 0.1e-9] = f
    phase = np.cumsum(rate) * step
    fraction = phase % 1.0
    v = np.where(fraction < 0.5, VDD, 0.0)
    edge = 5e-12 * rate
    v = np.where(fraction < edge, VDD * fraction / edge, v)
    v = np.where((fraction >= 0.5) & (fraction < 0.5 + edge), VDD * (1 - (fraction - 0.5) / edge), v)
    return t, v


def rows_for(f_low, f_mid, f_high):
    rows = []
    for band in bench.BANDS:
        for index, level in enumerate(LEVELS):
            f = {1: f_low, 3: f_mid, 5: f_high}.get(index, f_mid)[band]
            rows.append({"band": band, "vctrl_v": level, "f_ghz": f})
    return rows


class WindowTest(Case):
    def windows(self):
        return [(3, 1, 1.0e-9, 2.2e-9), (3, 2, 3.0e-9, 4.2e-9), (8, 5, 5.0e-9, 6.0e-9)]

    def measure(self, frequencies):
        windows = self.windows()
        t, v = clock(windows, frequencies)
        supplies = {"ring": np.full_like(t, 2e-4)}
        return bench.window_rows(t, v, np.full_like(t, 0.3), np.full_like(t, 0.4), supplies,
                                 windows, LEVELS, VDD)

    def test_known_frequencies_either_order(self):
        for frequencies in ([3.1e9, 5.0e9, 7.7e9], [7.7e9, 5.0e9, 3.1e9]):
            rows = self.measure(frequencies)
            for row, f in zip(rows, frequencies):
                self.assertAlmostEqual(row["f_ghz"], f / 1e9, delta=f / 1e9 * 2e-3)
            self.assertAlmostEqual(rows[0]["currents"]["ring"], 2e-4, delta=1e-9)
            self.assertEqual((rows[2]["band"], rows[2]["vctrl_v"]), (8, LEVELS[5]))

    def test_too_few_edges_fail(self):
        with self.assertRaises(MeasurementError):
            self.measure([3.1e9, 5.0e9, 1.5e9])

    def test_slow_band_found_either_order(self):
        windows = self.windows()
        for frequencies, slow in (([3.1e9, 5.0e9, 1.5e9], [8]), ([1.5e9, 5.0e9, 7.7e9], [3])):
            t, v = clock(windows, frequencies)
            self.assertEqual(bench.short_bands(t, v, windows, VDD), slow)
        t, v = clock(windows, [3.1e9, 5.0e9, 7.7e9])
        self.assertEqual(bench.short_bands(t, v, windows, VDD), [])

    def test_long_windows(self):
        short, _ = bench.schedule([3], LEVELS)
        long, _ = bench.schedule([3], LEVELS, bench.LONG_WINDOWS)
        for a, b in zip(short, long):
            self.assertAlmostEqual(b[3] - b[2], bench.LONG_WINDOWS * (a[3] - a[2]), delta=1e-15)

    def test_garbled_waveform_fails(self):
        windows = self.windows()
        t, v = clock(windows, [3e9, 3e9, 3e9])
        v[len(v) // 2] = np.nan
        with self.assertRaises(MeasurementError):
            bench.window_rows(t, v, v, v, {}, windows, LEVELS, VDD)


class SummaryTest(Case):
    def bands(self):
        mid = 3.0 * 1.07 ** np.arange(16)
        return mid * 0.9, mid, mid * 1.1

    def test_range_overlap_reach(self):
        f_low, f_mid, f_high = self.bands()
        _, figures = bench.summary(rows_for(f_low, f_mid, f_high), LEVELS)
        self.assertAlmostEqual(figures["fmin_ghz"], f_low[0])
        self.assertAlmostEqual(figures["fmax_ghz"], f_high[15])
        # (1.1 * m - 0.9 * 1.07 m) / (0.9 * 1.07 m)
        self.assertAlmostEqual(figures["overlap_pct"], (1.1 / (0.9 * 1.07) - 1) * 100, places=6)
        # reach 10% down, 11.1% up of mid; requirement 3.5% + 0.8%
        self.assertAlmostEqual(figures["reach_margin_pct"], 10 - (7 / 2 + 0.8), places=6)
        self.assertAlmostEqual(figures["band_15_mid_ghz"], f_mid[15])

    def test_extremes_found_in_any_band(self):
        f_low, f_mid, f_high = self.bands()
        for low_band, high_band in ((5, 9), (9, 5)):
            low, high = f_low.copy(), f_high.copy()
            low[low_band] = 2.0
            high[high_band] = 9.9
            _, figures = bench.summary(rows_for(low, f_mid, high), LEVELS)
            self.assertEqual(figures["fmin_ghz"], 2.0)
            self.assertEqual(figures["fmax_ghz"], 9.9)

    def test_bit_reversed_bands_fail_overlap(self):
        order = [int(f"{b:04b}"[::-1], 2) for b in bench.BANDS]
        f_low, f_mid, f_high = (f[order] for f in self.bands())
        _, figures = bench.summary(rows_for(f_low, f_mid, f_high), LEVELS)
        self.assertLess(figures["overlap_pct"], 2)

    def test_missing_point_fails(self):
        rows = rows_for(*self.bands())[:-1]
        with self.assertRaises(MeasurementError):
            bench.summary(rows, LEVELS)


class ScheduleTest(Case):
    def test_windows_ordered_and_complete(self):
        for group in bench.GROUPS + [bench.ORDER]:
            windows, stop = bench.schedule(group, LEVELS)
            starts = [w[2] for w in windows]
            self.assertTrue(all(b > a for a, b in zip(starts, starts[1:])))
            self.assertTrue(all(w[3] <= n[2] - bench.T_SETTLE + 1e-15 for w, n in zip(windows, windows[1:])))
            self.assertGreaterEqual(windows[0][2], bench.T_BIAS)
            self.assertAlmostEqual(windows[-1][3], stop)
            for band in group:
                self.assertEqual(sorted(w[1] for w in windows if w[0] == band), list(range(len(LEVELS))))
        self.assertEqual(sorted(bench.GROUPS[0] + bench.GROUPS[1]), bench.BANDS)

    def test_one_run_steps_one_level_at_a_time(self):
        windows, _ = bench.schedule(bench.ORDER, LEVELS)
        self.assertEqual(sorted(bench.ORDER), bench.BANDS)
        self.assertEqual([w[0] for w in windows[::len(LEVELS)]], bench.ORDER)
        for before, after in zip(windows, windows[1:]):
            if before[0] == after[0]:
                self.assertEqual(abs(after[1] - before[1]), 1)
                self.assertAlmostEqual(after[2] - before[3], bench.T_SETTLE, delta=1e-15)
            else:
                self.assertEqual(after[1], before[1])
                self.assertAlmostEqual(after[2] - before[3], bench.T_BAND + bench.T_SETTLE,
                                       delta=1e-15)

    def test_one_run_keeps_sweep_directions(self):
        def directions(bands):
            windows, _ = bench.schedule(bands, LEVELS)
            return {band: [w[1] for w in windows if w[0] == band] for band in bands}
        split = {**directions(bench.GROUPS[0]), **directions(bench.GROUPS[1])}
        self.assertEqual(directions(bench.ORDER), split)
        self.assertNotEqual(directions(bench.BANDS), split)

    def test_one_run_keeps_each_path(self):
        def previous(bands):
            windows, _ = bench.schedule(bands, LEVELS)
            return {(w[0], w[1]): (p[0], p[1]) for p, w in zip(windows, windows[1:])}
        split = {**previous(bench.GROUPS[0]), **previous(bench.GROUPS[1])}
        one = previous(bench.ORDER)
        changed = sorted(key for key in one if one[key] != split.get(key))
        self.assertEqual(changed, [(1, 0)])
        self.assertEqual(bench.ORDER[0], 0)

    def test_three_periods_at_slow_corner(self):
        # ss_hot and the slow and cold crossing run about 0.72 of typical at zero control
        low, high = bench.F_ZERO_GHZ
        for band in (0, 15):
            f = 0.72 * low * (high / low) ** (band / 15) * 1e9
            self.assertGreaterEqual(bench.window(band) * f, 3.0)


def iring_log(temps=(-40, 25, 125), currents=(9.1e-6, 9.3e-6, 9.2e-6),
              ibp=(10.1e-6, 10.0e-6, 9.7e-6)):
    lines = ["Circuit: ring reference over temperature"]
    for index, (temp, current, pump) in zip((13, 0, 20), zip(temps, currents, ibp)):
        lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "",
                  f"temp_c[{index}] = {temp:e}", f"iring[{index}] = {current:e}",
                  f"ibn[{index}] = {2 * current:e}", f"ibp[{index}] = {pump:e}"]
    return "\n".join(lines + ["ANALYSIS_DONE"])


class ReferenceTest(Case):
    def test_iring_by_temperature(self):
        iring = bench.iring_from_log(iring_log())
        self.assertEqual(list(iring), [-40, 25, 125])
        self.assertAlmostEqual(iring[-40], 9.1e-6, delta=1e-12)
        self.assertAlmostEqual(iring[125], 9.2e-6, delta=1e-12)
        # a negative reading (current into the bias) is refused, not folded
        with self.assertRaises(MeasurementError):
            bench.iring_from_log(iring_log(currents=(9.1e-6, -9.3e-6, 9.2e-6)))

    def test_pump_currents_apart_from_iring(self):
        text = iring_log()
        ibp = bench.currents_from_log(text, "ibp")
        self.assertEqual([ibp[t] for t in bench.IRING_TEMPS], [10.1e-6, 10.0e-6, 9.7e-6])
        self.assertAlmostEqual(bench.currents_from_log(text, "ibn")[25], 18.6e-6, delta=1e-12)
        self.assertAlmostEqual(bench.drift_pct(ibp), 4.0, places=6)
        for broken in (text.replace("ibp[0] = 1.000000e-05", ""),
                       text.replace("ibp[20] = 9.7", "ibp[20] = -9.7")):
            with self.assertRaises(MeasurementError):
                bench.currents_from_log(broken, "ibp")

    def test_iring_missing_or_garbled_fails(self):
        text = iring_log()
        for broken in (text.replace("iring[0] = 9.300000e-06", ""),
                       text.replace("iring[0] = 9.300000e-06", "iring[0] = 9.300000e-06\niring[0] = 9.3e-06"),
                       text.replace("9.300000e-06", "nan"),
                       text.replace("9.300000e-06", "9.3e-06x"),
                       iring_log(temps=(-40, 27, 125)),
                       ""):
            with self.assertRaises(MeasurementError):
                bench.iring_from_log(broken)

    def test_iring_deck_prints_every_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            text = bench.iring_deck(spice.Corner("tt"), folder)
        sweeps, printed = [], []
        for line in text.splitlines():
            if line.startswith("dc temp"):
                sweeps.append([float(word) for word in line.split()[2:]])
            elif line.startswith("print temp_c["):
                start, _, step = sweeps[-1]
                printed.append(start + int(line.split("[")[1].split("]")[0]) * step)
        self.assertEqual(sweeps, [[25, -40, -5], [25, 125, 5]])
        self.assertEqual(printed, list(bench.IRING_TEMPS))
        self.assertIn("Vctrl VCTRL 0 0.35\n", text)

    def test_pushing_known_slope_and_sign(self):
        self.assertAlmostEqual(bench.pushing_ghz_per_v(4.95e9, 5.05e9, 0.01), 5.0, places=9)
        self.assertAlmostEqual(bench.pushing_ghz_per_v(5.05e9, 4.95e9, 0.01), -5.0, places=9)
        for bad in ((0.0, 5e9, 0.01), (5e9, float("nan"), 0.01), (5e9, 5e9, 0.0)):
            with self.assertRaises(MeasurementError):
                bench.pushing_ghz_per_v(*bad)

    def test_push_window_frequency(self):
        window = [(8, 3, bench.T_PUSH_START, bench.T_PUSH_STOP)]
        for f in (4.2e9, 6.1e9):
            t, v = clock(window, [f])
            self.assertAlmostEqual(bench.push_frequency(t, v, VDD), f, delta=f * 2e-3)
        t, v = clock(window, [0.5e9])
        with self.assertRaises(MeasurementError):
            bench.push_frequency(t, v, VDD)



class ReferenceMismatchTest(Case):
    NETLIST = "\n".join([
        ".subckt other VDD VSS A", "Nx A A VSS VSS nmos_lvt nfin=1 l=20n", ".ends other",
        ".subckt bias VDD VSS IRING", "N1 a b VSS VSS nmos_lvt nfin=1 l=20n",
        "N2 a a VDD VDD pmos_lvt", "+ nfin=4 l=100n ; mirror", "R1 a VSS 1k",
        "N3 b b VSS VSS nmos_rvt nfin=16 l=20n", ".ends bias"])

    def draws(self, seed, netlist=None):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "cells.spice"
            source.write_text(netlist or self.NETLIST)
            text = bench.mismatch_netlist(source, pathlib.Path(folder) / "out.spice", seed).read_text()
        values = {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
                  for line in text.splitlines() if "delvtrand=" in line}
        return values, text

    def test_seeded_draws_scaled_by_area(self):
        values, text = self.draws(7)
        self.assertEqual(sorted(values), ["N1", "N2", "N3"])
        sigmas = [0.015, 0.015 / 20 ** 0.5, 0.015 / 4]
        expected = np.random.default_rng(7).standard_normal(3) * sigmas
        np.testing.assert_allclose([values["N1"], values["N2"], values["N3"]], expected, rtol=1e-5)
        self.assertIn("; mirror", text)
        self.assertIn("Nx A A VSS VSS nmos_lvt nfin=1 l=20n\n", text)
        self.assertNotEqual(self.draws(8)[0], values)

    def test_unsized_device_or_no_block_fails(self):
        for netlist in (self.NETLIST.replace("+ nfin=4 l=100n", "+ nfin=4"),
                        self.NETLIST.replace("l=20n\n.ends bias", "l=0.02u\n.ends bias"),
                        self.NETLIST.replace("bias", "bandgap")):
            # an unsized device is the bench's own error, a missing block the netlist helper's
            with self.assertRaises((MeasurementError, spice.SimulationError)):
                self.draws(7, netlist)

    def test_drift_either_order(self):
        self.assertAlmostEqual(bench.drift_pct({-40: 9e-6, 25: 10e-6, 125: 11e-6}), 20.0, places=9)
        self.assertAlmostEqual(bench.drift_pct({-40: 11e-6, 25: 10e-6, 125: 9.5e-6}), 15.0, places=9)
        self.assertAlmostEqual(bench.drift_pct({-40: 10e-6, 25: 10.5e-6, 125: 10e-6}), 100 * 0.5 / 10.5,
                               places=9)
        for broken in ({-40: 9e-6, 125: 11e-6}, {-40: 9e-6, 25: float("nan"), 125: 11e-6},
                       {-40: 9e-6, 25: 0.0, 125: 11e-6}):
            with self.assertRaises(MeasurementError):
                bench.drift_pct(broken)

    def test_seed_spread_and_worst_either_order(self):
        quiet = {-40: 9.0e-6, 25: 9.0e-6, 125: 9.09e-6}
        steep = {-40: 10.0e-6, 25: 11.0e-6, 125: 12.2e-6}
        for by_seed in ({3: quiet, 5: steep}, {5: steep, 3: quiet}):
            figures = bench.seed_figures(by_seed)
            self.assertEqual(figures["iring_seeds"], 2)
            self.assertAlmostEqual(figures["iring_seeds_25_sigma_pct"], 100 * 2 ** 0.5 / 10, places=6)
            self.assertAlmostEqual(figures["iring_seeds_25_low_pct"], -10.0, places=6)
            self.assertAlmostEqual(figures["iring_seeds_25_high_pct"], 10.0, places=6)
            self.assertAlmostEqual(figures["iring_seeds_drift_worst_pct"], 20.0, places=6)
            self.assertEqual(figures["iring_seeds_drift_worst_seed"], 5)
        with self.assertRaises(MeasurementError):
            bench.seed_figures({3: quiet})
        with self.assertRaises(MeasurementError):
            bench.seed_figures({3: quiet, 5: {-40: 10.0e-6, 125: 12.2e-6}})

    def test_seed_deck_takes_its_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            text = bench.iring_deck(spice.Corner("tt"), folder, pathlib.Path(folder) / "seed.spice")
        self.assertIn(f".include {pathlib.Path(folder) / 'seed.spice'}\n", text)
        self.assertNotIn("cells.spice", text)


class DeckTest(Case):
    def source(self, text, name):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        return line.split(None, 3)[3]

    def test_band_bits_and_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            text, windows, t_stop, columns = bench.deck(spice.Corner("tt"), pathlib.Path(folder),
                                                        [0, 3], LEVELS)
        self.assertIsNone(spice.FIELD.search(text))
        self.assertEqual(self.source(text, "Vband2"), "0")
        self.assertEqual(self.source(text, "Vband3"), "0")
        for bit in (0, 1):
            self.assertTrue(self.source(text, f"Vband{bit}").startswith("pwl(0 0 "))
            self.assertTrue(self.source(text, f"Vband{bit}").endswith(" 0.7)"))
        written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
        self.assertEqual(written, ["v(CLKOUT)", "v(VSP)", "v(VSN)"]
                         + [f"i(V{name})" for name in bench.SUPPLIES])
        self.assertEqual(columns, len(written))
        self.assertIn(f"tran 1p {t_stop:.6g} 0 5p uic", text)
        self.assertIn(".options method=trap", text)

    def test_fixed_band_bits(self):
        with tempfile.TemporaryDirectory() as folder:
            text = bench.fixed_band_deck(spice.Corner("tt"), pathlib.Path(folder), 9, 0.71, 0.35,
                                         40e-9, "push", ("gear", "2p"))
        levels = [self.source(text, f"Vband{bit}") for bit in range(4)]
        self.assertEqual(levels, ["pwl(0 0 5e-11 0.71)", "pwl(0 0 5e-11 0)", "pwl(0 0 5e-11 0)",
                                  "pwl(0 0 5e-11 0.71)"])
        self.assertIn("tran 1p 4e-08 0 2p uic", text)
        self.assertIn(".options method=gear", text)
        self.assertIn("/push.txt v(CLKOUT)", text)

