import contextlib
import importlib.util
import io
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from boatswain.measure import MeasurementError
from tests.listing import Case

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "divider.py"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

DELAY = 40e-12


def ideal_divider(input_edges, ratio, first):
    """Output edges DELAY after every `ratio`-th input edge from index `first` on."""
    picked = input_edges[first::ratio]
    return picked + DELAY


def schedule_edges(periods):
    """CIN rising edges of a schedule: one at the start of every cycle."""
    _, starts, _ = bench.clock_points(periods, 0.7)
    return starts


def square(edges_up, width, step=1e-12, vdd=0.7, stop=None):
    """Sampled 0/vdd waveform, high for `width` after each rising edge, with 5 ps ramps."""
    stop = stop if stop is not None else edges_up[-1] + 2 * width
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for up in edges_up:
        v = np.maximum(v, vdd * np.clip((t - up) / 5e-12, 0, 1) * (t < up + width))
        v = np.maximum(v, vdd * np.clip((up + width + 5e-12 - t) / 5e-12, 0, 1) * (t >= up + width))
    return t, v


class DivisionCountTest(Case):
    def setUp(self):
        self.cin = 10e-12 + np.arange(200) * 200e-12

    def test_known_ratio(self):
        div = ideal_divider(self.cin, 20, 5)
        counts = bench.division_counts(self.cin, div)
        np.testing.assert_array_equal(counts, [20] * (div.size - 1))

    def test_factor_of_two(self):
        half = ideal_divider(self.cin, 10, 5)
        double = ideal_divider(self.cin, 40, 5)
        for edges, count in ((half, 10), (double, 40)):
            np.testing.assert_array_equal(bench.division_counts(self.cin, edges),
                                          [count] * (edges.size - 1))
        for edges in (half, double):
            passed = bench.check_steps(self.cin, edges, 20, [5.0])
            self.assertFalse(passed[5.0])
        self.assertTrue(bench.check_steps(self.cin, ideal_divider(self.cin, 20, 5), 20, [5.0])[5.0])

    def test_extra_output_edge(self):
        div = ideal_divider(self.cin, 20, 5)
        glitch = np.sort(np.append(div, div[3] + 1.1e-9))
        counts = bench.division_counts(self.cin, glitch)
        self.assertEqual(counts.sum(), 20 * (div.size - 1))
        self.assertIn(5, counts)
        self.assertFalse(bench.check_steps(self.cin, glitch, 20, [5.0])[5.0])

    def test_swapped_arguments_fail(self):
        div = ideal_divider(self.cin, 20, 5)
        with self.assertRaises(MeasurementError):
            bench.division_counts(div, self.cin)

    def test_missing_or_garbled_input(self):
        div = ideal_divider(self.cin, 20, 5)
        shuffled = self.cin.copy()
        shuffled[[7, 8]] = shuffled[[8, 7]]
        with_nan = self.cin.copy()
        with_nan[30] = np.nan
        cases = {"empty input": ([], div), "one input edge": ([1e-9], div),
                 "unordered input": (shuffled, div), "nan in input": (with_nan, div),
                 "input stops early": (self.cin[:100], div), "no output": (self.cin, []),
                 "text": ("cin", div)}
        for name, (inputs, outputs) in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                bench.division_counts(inputs, outputs)


class StaircaseTest(Case):
    frequencies = (4.0, 5.0, 6.0, 9.0)

    def run_schedule(self, ratio, latency, shift=0):
        periods = bench.divider_schedule(ratio, self.frequencies, latency)
        cin = schedule_edges(periods)
        first = bench.WARMUP_CYCLES + latency + shift
        return cin, ideal_divider(cin, ratio, first)

    def test_aligned_schedule_passes_every_step(self):
        for ratio in (16, 21, 24):
            cin, div = self.run_schedule(ratio, 14)
            periods = bench.interval_periods(cin, div)
            np.testing.assert_allclose(1 / periods[:len(self.frequencies)],
                                       np.array(self.frequencies) * 1e9, rtol=1e-6)
            passed = bench.check_steps(cin, div, ratio, self.frequencies)
            self.assertEqual(passed, {f: True for f in self.frequencies})

    def test_misaligned_schedule_tests_nothing(self):
        # one cycle late, every interval straddles two steps, except at the last step, whose
        # frequency the tail keeps
        cin, div = self.run_schedule(20, 14, shift=1)
        passed = bench.check_steps(cin, div, 20, self.frequencies)
        self.assertFalse(any(passed[f] for f in self.frequencies[:-1]))
        self.assertTrue(passed[self.frequencies[-1]])

    def test_one_step_wrong(self):
        cin, div = self.run_schedule(20, 14)
        at_six = np.flatnonzero(np.isclose(1 / bench.interval_periods(cin, div), 6e9, rtol=1e-3))[0]
        broken = np.delete(div, at_six + 1)
        passed = bench.check_steps(cin, broken, 20, self.frequencies)
        self.assertTrue(passed[4.0] and passed[5.0])
        self.assertFalse(passed[6.0])

    def test_highest_and_lowest_passing(self):
        passed = {4.0: True, 5.0: True, 6.0: False, 7.0: True}
        reordered = {7.0: True, 6.0: False, 5.0: True, 4.0: True}
        self.assertEqual(bench.highest_passing(passed), 5.0)
        self.assertEqual(bench.highest_passing(reordered), 5.0)
        self.assertEqual(bench.highest_passing({4.0: False, 5.0: True}), 0.0)
        low = {3.0: True, 2.0: False, 1.0: True}
        self.assertEqual(bench.lowest_passing(low), 3.0)
        self.assertEqual(bench.lowest_passing(dict(reversed(list(low.items())))), 3.0)
        self.assertTrue(np.isnan(bench.lowest_passing({3.0: False, 2.0: True})))


class ResetLatencyTest(Case):
    def test_rising_edges_from_waveforms(self):
        period = 250e-12
        cin_up = 100e-12 + np.arange(40) * period
        release = cin_up[4] + 0.4 * period
        div_up = cin_up[4 + 14] + DELAY
        t, cin = square(cin_up, period / 2, stop=cin_up[-1] + period)
        _, div = square([div_up], period, stop=cin_up[-1] + period)
        cin_edges = bench.rising_edges(t, cin, 0.7)
        div_edges = bench.rising_edges(t, div, 0.7)
        self.assertEqual(bench.reset_latency(cin_edges, div_edges, release), 14)
        # the output's falling edge, one input period later, would read 15
        falling = div_up + period + 2.5e-12
        self.assertEqual(bench.reset_latency(cin_edges, [falling], release), 15)

    def test_no_output_after_release(self):
        cin = np.arange(40) * 250e-12
        with self.assertRaises(MeasurementError):
            bench.reset_latency(cin, [1e-9], 2e-9)
        with self.assertRaises(MeasurementError):
            bench.reset_latency(cin, [], 2e-9)
        with self.assertRaises(MeasurementError):
            bench.reset_latency(cin[cin > 3e-9], [5e-9], 2e-9)


class PrescalerStartTest(Case):
    frequencies = (4.0, 6.0)

    def edges(self, start_state):
        """CIN edges of the prescaler schedule and CLK8 edges of a /8 that powered up
        `start_state` counts along."""
        cin = schedule_edges(bench.prescaler_schedule(self.frequencies))
        clk8 = cin[8 - start_state::8] + DELAY
        return cin, clk8[clk8 < cin[-1]]

    def test_any_power_up_state_passes(self):
        for state in range(8):
            with self.subTest(state=state):
                cin, clk8 = self.edges(state)
                passed = bench.check_steps(cin, bench.settled(cin, clk8), 8, self.frequencies)
                self.assertEqual(passed, {4.0: True, 6.0: True})

    def test_short_first_interval_fails_without_settling(self):
        cin, clk8 = self.edges(4)
        early = np.concatenate(([cin[0] + DELAY], clk8))
        self.assertEqual(bench.division_counts(cin, early)[0], 4)
        self.assertFalse(bench.check_steps(cin, early, 8, self.frequencies)[4.0])
        self.assertTrue(bench.check_steps(cin, bench.settled(cin, early), 8, self.frequencies)[4.0])

    def test_error_after_warm_up_still_fails(self):
        cin, clk8 = self.edges(0)
        at_six = np.flatnonzero(clk8 > cin[2 * bench.PRESCALER_CYCLES + bench.PRESCALER_CYCLES])[1]
        broken = np.delete(clk8, at_six)
        passed = bench.check_steps(cin, bench.settled(cin, broken), 8, self.frequencies)
        self.assertEqual(passed, {4.0: True, 6.0: False})
        late = bench.settled(cin, np.delete(clk8, 5))
        self.assertFalse(bench.check_steps(cin, late, 8, self.frequencies)[4.0])

    def test_missing_or_garbled_input(self):
        cin, clk8 = self.edges(0)
        for inputs, outputs in ((cin[:20], clk8), (cin, []), (cin, clk8[:1]),
                                (cin[::-1], clk8), (cin, "clk8")):
            with self.assertRaises(MeasurementError):
                bench.settled(inputs, outputs)


class LatencyGuessTest(Case):
    """divider_ratio() around a stand-in run whose divider leaves reset after `self.latencies`."""

    def setUp(self):
        self.real_run_divider = bench.run_divider
        bench.run_divider = self.fake_run_divider
        self.tried = []
        self.latencies = []

    def tearDown(self):
        bench.run_divider = self.real_run_divider

    def fake_run_divider(self, corner, folder, ratio, frequencies, latency, release_phase=0.4,
                         name=None):
        self.tried.append((ratio, latency))
        measured = self.latencies.pop(0) if len(self.latencies) > 1 else self.latencies[0]
        result = {"ratio": ratio, "latency": measured, "release": 1e-9}
        if measured == latency:
            result["passed"] = {f: True for f in frequencies}
        return result

    def test_measured_latency_is_the_next_guess(self):
        for other in (13, 15, 16):
            with self.subTest(latency=other):
                self.tried, self.latencies, guess = [], [other], {}
                first = bench.divider_ratio(None, None, 24, (4.0,), guess=guess)
                second = bench.divider_ratio(None, None, 23, (4.0,), guess=guess)
                self.assertEqual((first["latency"], second["latency"]), (other, other))
                self.assertEqual(self.tried, [(24, bench.LATENCY_GUESS), (24, other), (23, other)])

    def test_guess_right_first_time(self):
        self.latencies = [bench.LATENCY_GUESS]
        bench.divider_ratio(None, None, 16, (4.0,))
        self.assertEqual(self.tried, [(16, bench.LATENCY_GUESS)])

    def test_latency_that_moves_fails(self):
        self.latencies = [15, 16]
        guess = {}
        with self.assertRaises(bench.BenchError):
            bench.divider_ratio(None, None, 20, (4.0,), guess=guess)
        self.assertEqual(guess, {})


class FakeCorner:
    def deck_fields(self, folder):
        return {}


class CoarseSweepTest(Case):
    """sweep() around a stand-in for the simulations: ratio n divides up to limits[n] GHz."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.real_run_sweep = bench.run_sweep
        bench.run_sweep = self.fake_run_sweep
        self.calls = []
        self.limits = {}
        self.prescaler_limit = self.outbuf_limit = 20.0

    def tearDown(self):
        bench.run_sweep = self.real_run_sweep
        shutil.rmtree(self.folder)

    def fake_run_sweep(self, corner, folder, ratios, frequencies, prescaler_steps, release_phase,
                       suffix=""):
        self.calls.append((tuple(ratios) if frequencies else (), tuple(frequencies),
                           tuple(prescaler_steps)))
        results = {n: {"ratio": n, "latency": 14, "power_uw": 10.0 + n,
                       "passed": {f: f <= self.limits.get(n, 20.0) for f in frequencies}}
                   for n in ratios} if frequencies else {}
        pre = None
        if prescaler_steps:
            pre = {"passed": {f: f <= self.prescaler_limit for f in prescaler_steps},
                   "outbuf_passed": {f: f <= self.outbuf_limit for f in prescaler_steps},
                   "prescaler_power_uw": 5.0, "outbuf_power_uw": 80.0}
        return results, pre

    def sweep(self):
        with contextlib.redirect_stderr(io.StringIO()):
            return bench.sweep(FakeCorner(), self.folder)

    @staticmethod
    def full(grid, limit):
        return bench.highest_passing({f: f <= limit for f in grid})

    def test_everything_passes_in_one_coarse_sweep(self):
        figures = self.sweep()
        self.assertEqual(len(self.calls), 1)
        self.assertEqual(self.calls[0][1], bench.DIVIDER_COARSE_GHZ)
        self.assertEqual(self.calls[0][2], bench.PRESCALER_COARSE_GHZ)
        self.assertEqual(figures["fmax_ghz"], 9.0)
        self.assertEqual(figures["prescaler_fmax_ghz"], 14.0)
        self.assertEqual(figures["outbuf_fmax_ghz"], 14.0)
        self.assertEqual(figures["divider_power_uw"], 34.0)
        self.assertEqual(figures["reset_latency_cycles_n20"], 14)

    def test_divider_limit_matches_full_sweep_either_ratio(self):
        for limit in (3.5, 4.0, 4.7, 5.0, 6.0, 6.3, 6.5, 7.0, 7.7, 8.0, 8.5):
            for slow, fast in ((16, 24), (24, 16)):
                with self.subTest(limit=limit, slow=slow):
                    self.calls = []
                    self.limits = {slow: limit, fast: limit + 1.0}
                    figures = self.sweep()
                    self.assertEqual(figures["fmax_ghz"], self.full(bench.DIVIDER_GHZ, limit))
                    self.assertEqual(figures["prescaler_fmax_ghz"], 14.0)
                    if len(self.calls) > 1:
                        ratios, steps, prescaler_steps = self.calls[1]
                        self.assertEqual(sorted(ratios), list(bench.RATIOS))
                        self.assertEqual(prescaler_steps, ())
                        self.assertLess(steps[0], steps[1])

    def test_prescaler_and_outbuf_limits_either_order(self):
        for low, high in ((7.2, 10.5), (10.5, 7.2), (5.0, 11.0), (3.0, 12.0), (12.5, 13.5),
                          (13.5, 12.5)):
            with self.subTest(prescaler=low, outbuf=high):
                self.calls = []
                self.limits = {}
                self.prescaler_limit, self.outbuf_limit = low, high
                figures = self.sweep()
                self.assertEqual(figures["prescaler_fmax_ghz"], self.full(bench.PRESCALER_GHZ, low))
                self.assertEqual(figures["outbuf_fmax_ghz"], self.full(bench.PRESCALER_GHZ, high))
                self.assertEqual(figures["fmax_ghz"], 9.0)

    def test_fine_steps(self):
        coarse = bench.DIVIDER_COARSE_GHZ
        passing = {f: True for f in coarse}
        self.assertEqual(bench.fine_steps([passing], bench.DIVIDER_GHZ), ())
        top_fails = {**passing, 9.0: False}
        self.assertEqual(bench.fine_steps([top_fails], bench.DIVIDER_GHZ),
                         (6.0, 6.5, 7.0, 7.5, 8.0))
        self.assertEqual(bench.fine_steps([{f: False for f in coarse}], bench.DIVIDER_GHZ), ())
        # the lead step must pass in every result
        first = {4.0: True, 5.0: True, 6.0: True, 9.0: False}
        second = {4.0: True, 5.0: True, 6.0: False, 9.0: True}
        for results in ([first, second], [second, first]):
            self.assertEqual(bench.fine_steps(results, bench.DIVIDER_GHZ),
                             (5.0, 6.5, 7.0, 7.5, 8.0))

    def test_fine_steps_need_matching_results(self):
        with self.assertRaises(MeasurementError):
            bench.fine_steps([], bench.DIVIDER_GHZ)
        with self.assertRaises(MeasurementError):
            bench.fine_steps([{4.0: True, 9.0: False}, {4.0: True}], bench.DIVIDER_GHZ)
        with self.assertRaises(MeasurementError):
            bench.highest_passing({})
        with self.assertRaises(MeasurementError):
            bench.lowest_passing({})

    def test_merged_second_sweep_decides(self):
        self.assertEqual(bench.merged({6.0: True, 9.0: False}, {6.0: False, 7.0: True}),
                         {6.0: False, 7.0: True, 9.0: False})
        self.assertEqual(bench.merged({6.0: True}, None), {6.0: True})

    def test_coarse_steps_lie_on_the_fine_grid(self):
        for coarse, fine in ((bench.DIVIDER_COARSE_GHZ, bench.DIVIDER_GHZ),
                             (bench.PRESCALER_COARSE_GHZ, bench.PRESCALER_GHZ)):
            self.assertTrue(set(coarse) <= set(fine))
            self.assertEqual((min(coarse), max(coarse)), (min(fine), max(fine)))
            self.assertIn(bench.POWER_GHZ, coarse)


if __name__ == "__main__":
    unittest.main()


class DeckTest(Case):
    def field(self, text, name):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        return line.split(None, 3)[3]

    def test_ratio_bits_least_significant_first(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = bench.spice.Corner("tt")
            for ratio, bits in ((17, "1000"), (20, "0010"), (24, "0001")):
                text, release, tstop = bench.divider_deck(corner, folder, ratio, (4.0,), 14)
                levels = "".join("1" if self.field(text, f"Vp{k}").endswith(" 0.7)") else "0"
                                 for k in range(4))
                self.assertEqual(levels, bits, f"N = {ratio}")
        self.assertIsNone(bench.spice.FIELD.search(text))
        self.assertIn(f"tran 1p {tstop:.6e} 0 3p uic", text)
        self.assertIn("wrdata divider_n24.dat v(cin) v(div) i(Vdiv)", text)
        rst = self.field(text, "Vrst")[4:-1].split()
        self.assertAlmostEqual(float(rst[4]), release - bench.EDGE / 2, delta=1e-15)
        self.assertAlmostEqual(float(rst[6]), release + bench.EDGE / 2, delta=1e-15)
        self.assertEqual(rst[7], "0")

    def test_prescaler_numerics(self):
        with tempfile.TemporaryDirectory() as folder:
            text, tstop = bench.prescaler_deck(bench.spice.Corner("tt"), folder, (4.0, 5.0),
                                               "prescaler_low", ("gear", "2p"))
        self.assertIn(".options method=gear", text)
        self.assertIn(f"tran 1p {tstop:.6e} 0 2p uic", text)
        self.assertIn("wrdata prescaler_low.dat ", text)

