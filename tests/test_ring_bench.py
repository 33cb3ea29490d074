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


def iring_log(temps=(-40, 25, 125), currents=(9.1e-6, 9.3e-6, 9.2e-6)):
    lines = ["Circuit: * ring reference over temperature"]
    for temp, current in zip(temps, currents):
        lines += [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000", "",
                  f"i(vsense) = {current:e}"]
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

    def test_iring_missing_or_garbled_fails(self):
        text = iring_log()
        for broken in (text.replace("i(vsense) = 9.300000e-06", ""),
                       text.replace("9.300000e-06", "nan"),
                       text.replace("9.300000e-06", "9.3e-06x"),
                       iring_log(temps=(-40, 27, 125)),
                       ""):
            with self.assertRaises(MeasurementError):
                bench.iring_from_log(broken)

    def test_iring_deck_runs_every_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            text = bench.iring_deck(spice.Corner("tt"), folder)
        self.assertEqual([line for line in text.splitlines() if line.startswith("set temp")],
                         [f"set temp = {t}" for t in bench.IRING_TEMPS])
        self.assertEqual(text.count("\nop\n"), len(bench.IRING_TEMPS))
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

