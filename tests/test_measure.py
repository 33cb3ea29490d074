import math
import unittest

import numpy as np

from boatswain import measure
from boatswain.measure import MeasurementError
from tests.listing import Case

F_REF = 250e6
T_REF = 1 / F_REF


def square(period, high, rise, level_low=0.0, level_high=0.7, cycles=10, delay=0.0):
    """PWL square wave: rise starts at delay + k period, fall starts high later."""
    times, values = [0.0], [level_low]
    for k in range(cycles):
        start = delay + k * period
        times += [start, start + rise, start + high, start + high + rise]
        values += [level_low, level_high, level_high, level_low]
    return np.array(times), np.array(values)


def resample(times, values, step):
    grid = np.arange(0.0, times[-1], step)
    return grid, np.interp(grid, times, values)


def clock(f_out, count, start=0.0, error=None):
    n = np.arange(count)
    ideal = start + n / f_out
    return ideal if error is None else ideal + error(ideal)


class EdgesTest(Case):
    def test_sine_crossings(self):
        t = np.arange(0, 10.1e-9, 1.37e-12)
        v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
        rises = measure.edges(t, v, 0.35, "rise")
        falls = measure.edges(t, v, 0.35, "fall")
        np.testing.assert_allclose(rises, 0.25e-9 + np.arange(10) * 1e-9, atol=1e-15)
        np.testing.assert_allclose(falls, 0.75e-9 + np.arange(10) * 1e-9, atol=1e-15)

    def test_square_off_centre_level(self):
        times, values = square(1e-9, 0.3e-9, 20e-12, delay=0.1e-9, cycles=5)
        t, v = resample(times, values, 0.5e-12)
        level = 0.2
        rises = measure.edges(t, v, level)
        falls = measure.edges(t, v, level, direction="fall")
        starts = 0.1e-9 + np.arange(5) * 1e-9
        np.testing.assert_allclose(rises, starts + 20e-12 * level / 0.7, atol=1e-16)
        np.testing.assert_allclose(falls, starts + 0.3e-9 + 20e-12 * (1 - level / 0.7), atol=1e-16)

    def test_falling_ramp_has_no_rise(self):
        t = np.linspace(0, 1e-9, 11)
        v = np.linspace(0.7, 0.0, 11)
        np.testing.assert_allclose(measure.edges(t, v, 0.35, "fall"), [0.5e-9], atol=1e-18)
        with self.assertRaises(MeasurementError):
            measure.edges(t, v, 0.35, "rise")

    def test_sample_on_level(self):
        t = np.arange(8) * 1e-12
        touch = np.array([0.0, 0.2, 0.35, 0.2, 0.0, 0.2, 0.35, 0.35])
        with self.assertRaises(MeasurementError):
            measure.edges(t, touch, 0.35)
        pause = np.array([0.0, 0.2, 0.35, 0.35, 0.5, 0.7, 0.7, 0.7])
        np.testing.assert_allclose(measure.edges(t, pause, 0.35), [2e-12])

    def test_garbled_input(self):
        t = np.linspace(0, 1e-9, 101)
        v = np.sin(2 * np.pi * 3e9 * t)
        bad_t = t.copy()
        bad_t[50], bad_t[51] = bad_t[51], bad_t[50]
        nan_v = v.copy()
        nan_v[7] = np.nan
        cases = {
            "empty": ([], [], 0.0),
            "one sample": ([0.0], [1.0], 0.0),
            "nan in v": (t, nan_v, 0.0),
            "nan in t": (np.where(t == t[3], np.nan, t), v, 0.0),
            "lengths differ": (t, v[:-1], 0.0),
            "time not increasing": (bad_t, v, 0.0),
            "repeated time": (np.sort(np.r_[t[:-1], t[10]]), v, 0.0),
            "no crossing": (t, np.full_like(t, 0.1), 0.35),
            "level nan": (t, v, np.nan),
            "text": (["a", "b"], [1, 2], 0.0),
            "two dimensional": (np.stack([t, t]), np.stack([v, v]), 0.0),
        }
        for label, (times, values, level) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.edges(times, values, level)
        with self.assertRaises(MeasurementError):
            measure.edges(t, v, 0.0, direction="up")


class PhaseErrorsTest(Case):
    def setUp(self):
        self.ref = 1e-6 + np.arange(40) * T_REF

    def test_div_late_and_early(self):
        for offset in (12e-12, -12e-12):
            with self.subTest(offset=offset):
                t_ref, err = measure.phase_errors(self.ref, self.ref + offset, T_REF)
                np.testing.assert_array_equal(t_ref, self.ref)
                np.testing.assert_allclose(err, offset, atol=1e-18)

    def test_varying_offset_per_edge(self):
        offsets = np.linspace(-100e-12, 150e-12, self.ref.size)
        _, err = measure.phase_errors(self.ref, self.ref + offsets, T_REF)
        np.testing.assert_allclose(err, offsets, atol=1e-18)

    def test_wrap(self):
        cases = [(0.6 * T_REF, -0.4 * T_REF), (-0.6 * T_REF, 0.4 * T_REF),
                 (3.9e-9, -0.1e-9), (0.499 * T_REF, 0.499 * T_REF), (-0.501 * T_REF, 0.499 * T_REF)]
        for offset, expected in cases:
            with self.subTest(offset=offset):
                _, err = measure.phase_errors(self.ref, self.ref + offset, T_REF)
                np.testing.assert_allclose(err, expected, atol=1e-17)
                self.assertTrue(np.all(err > -T_REF / 2) and np.all(err <= T_REF / 2))

    def test_half_period_wraps_to_positive(self):
        period = 2.0 ** -28
        ref = np.arange(1, 30) * period
        for offset in (period / 2, -period / 2):
            with self.subTest(offset=offset):
                _, err = measure.phase_errors(ref, ref + offset, period)
                np.testing.assert_array_equal(err, period / 2)

    def test_div_at_another_rate(self):
        div = 1e-6 + 5e-12 + np.arange(44) * T_REF * 0.99
        t_ref, err = measure.phase_errors(self.ref, div, T_REF)
        np.testing.assert_allclose(err[:5], 5e-12 - np.arange(5) * 0.01 * T_REF, atol=1e-17)

    def test_ref_beyond_div_record_is_dropped(self):
        div = self.ref[10:30] + 20e-12
        t_ref, err = measure.phase_errors(self.ref, div, T_REF)
        np.testing.assert_array_equal(t_ref, self.ref[10:31])
        np.testing.assert_allclose(err, 20e-12, atol=1e-18)

    def test_garbled_input(self):
        gap = np.delete(self.ref, [20, 21, 22])
        cases = {
            "empty ref": ([], self.ref, T_REF),
            "empty div": (self.ref, [], T_REF),
            "nan": (np.where(self.ref == self.ref[4], np.nan, self.ref), self.ref, T_REF),
            "ref not increasing": (self.ref[::-1], self.ref, T_REF),
            "div not increasing": (self.ref, self.ref[::-1], T_REF),
            "period zero": (self.ref, self.ref, 0.0),
            "period negative": (self.ref, self.ref, -T_REF),
            "period nan": (self.ref, self.ref, np.nan),
            "div stops inside the record": (self.ref, gap, T_REF),
            "no overlap": (self.ref, self.ref + 1e-6, T_REF),
        }
        for label, (ref, div, period) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.phase_errors(ref, div, period)


class LockErrorTest(Case):
    def test_alternating(self):
        err = np.r_[np.full(30, 400e-12), 7e-12 + 2e-12 * (-1.0) ** np.arange(16)]
        self.assertAlmostEqual(measure.lock_error(err), 2e-12, delta=1e-18)

    def test_worst_in_both_signs(self):
        tail = np.full(16, 5e-12)
        tail[3], tail[11] = 5e-12 + 9e-12, 5e-12 - 4e-12
        for values in (tail, tail[::-1], 10e-12 - tail):
            with self.subTest(values=values[3]):
                centre = values.mean()
                self.assertAlmostEqual(measure.lock_error(values), np.max(np.abs(values - centre)),
                                       delta=1e-20)
                self.assertGreater(measure.lock_error(values), 8e-12)
                self.assertLess(measure.lock_error(values), 9e-12)

    def test_window_length(self):
        err = np.r_[np.full(10, 100e-12), 0.0, 3e-12, 0.0, 3e-12]
        self.assertAlmostEqual(measure.lock_error(err, cycles=4), 1.5e-12, delta=1e-20)
        self.assertGreater(measure.lock_error(err, cycles=5), 20e-12)

    def test_garbled_input(self):
        cases = {
            "empty": ([], 16),
            "too short": (np.zeros(15), 16),
            "nan": (np.r_[np.zeros(15), np.nan], 16),
            "one cycle": (np.zeros(16), 1),
            "fractional cycles": (np.zeros(16), 2.5),
        }
        for label, (err, cycles) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.lock_error(err, cycles)


class SettleTimeTest(Case):
    def setUp(self):
        n = np.arange(80)
        deviation = np.where(n < 20, 200e-12, 5e-12) * (-1.0) ** n
        deviation[n > 40] = 3e-12 * (-1.0) ** n[n > 40]
        self.deviation = deviation
        self.t_ref = 1e-6 + n * T_REF

    def test_last_excursion_negative_and_positive(self):
        for sign in (-1, 1):
            with self.subTest(sign=sign):
                deviation = self.deviation.copy()
                deviation[40] = sign * 15e-12
                err = 8e-12 + deviation
                self.assertEqual(measure.settle_time(self.t_ref, err), self.t_ref[41])
                self.assertEqual(measure.settle_time(self.t_ref, -err), self.t_ref[41])

    def test_band_and_boundary(self):
        err = 8e-12 + self.deviation
        self.assertEqual(measure.settle_time(self.t_ref, err), self.t_ref[20])
        self.assertEqual(measure.settle_time(self.t_ref, err, band=4e-12), self.t_ref[41])
        self.assertEqual(measure.settle_time(self.t_ref, err, band=3e-12 * (1 + 1e-9)),
                         self.t_ref[41])
        with self.assertRaises(MeasurementError):
            measure.settle_time(self.t_ref, err, band=2.9e-12)

    def test_settled_value_is_the_tail_mean(self):
        err = np.r_[np.full(30, 0.0), np.full(30, 25e-12)]
        t_ref = np.arange(60) * T_REF
        self.assertEqual(measure.settle_time(t_ref, err), t_ref[30])

    def test_never_settles(self):
        err = 20e-12 * (-1.0) ** np.arange(80)
        with self.assertRaises(MeasurementError):
            measure.settle_time(self.t_ref, err)

    def test_too_few_cycles_after(self):
        deviation = self.deviation.copy()
        deviation[70] = 40e-12
        with self.assertRaises(MeasurementError):
            measure.settle_time(self.t_ref, deviation)
        deviation[70] = 0.0
        deviation[63] = 40e-12
        self.assertEqual(measure.settle_time(self.t_ref, deviation), self.t_ref[64])

    def test_garbled_input(self):
        err = 8e-12 + self.deviation
        swapped = self.t_ref.copy()
        swapped[[5, 6]] = swapped[[6, 5]]
        cases = {
            "empty": ([], [], 10e-12),
            "lengths differ": (self.t_ref, err[:-1], 10e-12),
            "nan": (self.t_ref, np.where(np.arange(80) == 3, np.nan, err), 10e-12),
            "time not increasing": (swapped, err, 10e-12),
            "band zero": (self.t_ref, err, 0.0),
            "band negative": (self.t_ref, err, -10e-12),
            "too short": (self.t_ref[:15], err[:15], 10e-12),
        }
        for label, (t_ref, values, band) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.settle_time(t_ref, values, band)


class SpurTest(Case):
    F_OUT = 5e9

    def tone(self, amplitude, harmonic=1, phase=0.7):
        return lambda t: amplitude * np.cos(2 * np.pi * harmonic * F_REF * t + phase)

    def expected(self, amplitude, f_out=F_OUT):
        return 20 * math.log10(math.pi * f_out * amplitude)

    def test_known_level(self):
        for amplitude in (2e-12, 0.2e-12, 20e-15):
            with self.subTest(amplitude=amplitude):
                edges = clock(self.F_OUT, 20 * 40, 3e-9, self.tone(amplitude))
                self.assertAlmostEqual(measure.spur_dbc(edges, F_REF), self.expected(amplitude),
                                       delta=0.05)
        self.assertAlmostEqual(self.expected(2e-12), -30.06, delta=0.01)

    def test_other_ratio_and_phase(self):
        f_out = 23 * F_REF
        edges = clock(f_out, 23 * 33, 1e-6, self.tone(1e-12, phase=-2.0))
        self.assertAlmostEqual(measure.spur_dbc(edges, F_REF), self.expected(1e-12, f_out),
                               delta=0.05)

    def test_only_last_cycles_count(self):
        def error(t):
            settling = np.where(t < t[0] + 20 * T_REF, 20e-12, 0.0)
            return (settling + 1e-12) * np.cos(2 * np.pi * F_REF * t) + 7e-12

        edges = clock(self.F_OUT, 20 * 60, 0.0, error)
        self.assertAlmostEqual(measure.spur_dbc(edges, F_REF), self.expected(1e-12), delta=0.05)
        self.assertGreater(measure.spur_dbc(edges, F_REF, cycles=58), self.expected(3e-12))

    def test_with_jitter(self):
        noise = np.random.default_rng(7).normal(0, 50e-15, 20 * 40)
        edges = clock(self.F_OUT, 20 * 40, 0.0, self.tone(2e-12)) + noise
        self.assertAlmostEqual(measure.spur_dbc(edges, F_REF), self.expected(2e-12), delta=0.5)

    def test_worst_harmonic_in_both_orders(self):
        for first, second in ((1e-12, 3e-12), (3e-12, 1e-12)):
            with self.subTest(first=first, second=second):
                def error(t):
                    return self.tone(first)(t) + self.tone(second, harmonic=2, phase=1.9)(t)

                edges = clock(self.F_OUT, 20 * 40, 0.0, error)
                self.assertAlmostEqual(measure.spur_dbc(edges, F_REF), self.expected(first),
                                       delta=0.05)
                self.assertAlmostEqual(measure.spur_dbc(edges, F_REF, harmonics=3),
                                       self.expected(max(first, second)), delta=0.05)

    def test_garbled_input(self):
        edges = clock(self.F_OUT, 20 * 40, 0.0, self.tone(1e-12))
        swapped = edges.copy()
        swapped[[700, 701]] = swapped[[701, 700]]
        cases = {
            "empty": ([], F_REF, {}),
            "nan": (np.where(np.arange(edges.size) == 600, np.nan, edges), F_REF, {}),
            "not increasing": (swapped, F_REF, {}),
            "record too short": (edges[-20 * 31:], F_REF, {}),
            "missing edge": (np.delete(edges, 650), F_REF, {}),
            "extra edge": (np.sort(np.r_[edges, edges[650] + 30e-12]), F_REF, {}),
            "f_ref zero": (edges, 0.0, {}),
            "f_ref nan": (edges, np.nan, {}),
            "no cycles": (edges, F_REF, {"cycles": 0}),
            "harmonic above half the clock": (edges, F_REF, {"harmonics": 10}),
        }
        for label, (times, f_ref, options) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.spur_dbc(times, f_ref, **options)


class AveragePowerTest(Case):
    def test_constant_current(self):
        t = np.cumsum(np.r_[0.0, np.random.default_rng(3).uniform(0.1e-12, 5e-12, 999)])
        i = np.full(t.size, 1e-3)
        for start, stop in ((t[0], t[-1]), (0.3e-9, 1.1e-9), (t[10], t[11])):
            with self.subTest(start=start, stop=stop):
                self.assertAlmostEqual(measure.average_power(t, i, 0.7, start, stop), 0.7e-3,
                                       delta=1e-15)

    def test_pulse_with_uneven_steps(self):
        t = np.array([0.0, 1e-9, 1.1e-9, 1.5e-9, 2e-9, 2.1e-9, 3e-9])
        i = np.array([0.0, 0.0, 2e-3, 2e-3, 2e-3, 0.0, 0.0])
        self.assertAlmostEqual(measure.average_power(t, i, 0.7, 0.0, 3e-9), 0.7 * 2e-3 / 3,
                               delta=1e-15)
        self.assertAlmostEqual(measure.average_power(t, i, 0.7, 1.05e-9, 2.05e-9), 0.7 * 1.95e-3,
                               delta=1e-15)
        self.assertAlmostEqual(measure.average_power(t, i, 0.665, 1.2e-9, 1.4e-9), 0.665 * 2e-3,
                               delta=1e-15)

    def test_garbled_input(self):
        t = np.linspace(0, 1e-9, 11)
        i = np.full(11, 1e-3)
        swapped = t.copy()
        swapped[[3, 4]] = swapped[[4, 3]]
        cases = {
            "empty": ([], [], 0.7, 0.0, 1e-9),
            "lengths differ": (t, i[:-1], 0.7, 0.0, 1e-9),
            "nan current": (t, np.where(t == t[2], np.nan, i), 0.7, 0.0, 1e-9),
            "time not increasing": (swapped, i, 0.7, 0.0, 1e-9),
            "start before data": (t, i, 0.7, -1e-12, 1e-9),
            "stop after data": (t, i, 0.7, 0.0, 1.001e-9),
            "inverted window": (t, i, 0.7, 0.8e-9, 0.2e-9),
            "empty window": (t, i, 0.7, 0.5e-9, 0.5e-9),
            "vdd zero": (t, i, 0.0, 0.0, 1e-9),
            "vdd nan": (t, i, np.nan, 0.0, 1e-9),
            "sign reversed": (t, -i, 0.7, 0.0, 1e-9),
            "no current": (t, 0 * i, 0.7, 0.0, 1e-9),
        }
        for label, (times, current, vdd, start, stop) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.average_power(times, current, vdd, start, stop)


class BandOverlapTest(Case):
    def test_worst_last_and_first(self):
        f_low = np.array([4.0e9, 4.5e9, 5.0e9, 5.5e9])
        f_high = np.array([4.7e9, 5.2e9, 5.6e9, 6.2e9])
        worst, band = measure.band_overlap_pct(f_low, f_high)
        self.assertAlmostEqual(worst, 0.1 / 5.5 * 100, delta=1e-9)
        self.assertEqual(band, 2)

        f_low = np.array([4.0e9, 4.65e9, 5.0e9, 5.5e9])
        worst, band = measure.band_overlap_pct(f_low, f_high)
        self.assertAlmostEqual(worst, 0.05 / 4.65 * 100, delta=1e-9)
        self.assertEqual(band, 0)

    def test_denominator_is_upper_band_low_end(self):
        worst, band = measure.band_overlap_pct([4.0e9, 4.5e9], [4.7e9, 5.2e9])
        self.assertAlmostEqual(worst, 20 / 4.5, delta=1e-9)
        self.assertEqual(band, 0)

    def test_reversed_bands_read_negative(self):
        f_low = 4.0e9 * 1.04 ** np.arange(16)
        f_high = f_low * 1.08
        worst, _ = measure.band_overlap_pct(f_low, f_high)
        self.assertAlmostEqual(worst, (1.08 / 1.04 - 1) * 100, delta=1e-9)

        # with the bits reversed, codes 14 and 1 are neighbours and code 1 lies 13 steps lower:
        # a pair out of order counts as minus its shared range, 1.08 * 1.04^13 - 1
        order = [int(f"{b:04b}"[::-1], 2) for b in range(16)]
        worst, band = measure.band_overlap_pct(f_low[order], f_high[order])
        self.assertAlmostEqual(worst, -(1.08 * 1.04 ** 13 - 1) * 100, delta=1e-9)
        self.assertEqual((order[band], order[band + 1]), (14, 1))

    def test_garbled_input(self):
        f = np.array([4.0e9, 4.5e9, 5.0e9])
        cases = {
            "empty": ([], []),
            "one band": ([4e9], [4.5e9]),
            "lengths differ": (f, f[:2] * 1.1),
            "nan": (f, np.array([4.4e9, np.nan, 5.4e9])),
            "zero frequency": (np.array([0.0, 4.5e9, 5.0e9]), f * 1.1),
            "negative frequency": (f, -f),
        }
        for label, (f_low, f_high) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.band_overlap_pct(f_low, f_high)


class BandReachTest(Case):
    def setUp(self):
        self.f_mid = np.array([4.0e9, 4.2e9, 4.5e9])
        self.step = np.array([5.0, 0.3 / 4.2 * 100, 0.3 / 4.5 * 100])
        self.required = self.step / 2 + 0.8

    def bands(self, up, down):
        up, down = np.asarray(up), np.asarray(down)
        return self.f_mid * (1 - down / 100), self.f_mid, self.f_mid * (1 + up / 100)

    def test_tables(self):
        result = measure.band_reach(*self.bands([4.0, 6.0, 5.5], [3.5, 5.0, 6.0]))
        np.testing.assert_allclose(result["step_pct"], self.step, rtol=1e-12)
        np.testing.assert_allclose(result["required_pct"], self.required, rtol=1e-12)
        np.testing.assert_allclose(result["reach_up_pct"], [4.0, 6.0, 5.5], rtol=1e-12)
        np.testing.assert_allclose(result["reach_down_pct"], [3.5, 5.0, 6.0], rtol=1e-12)
        self.assertIsInstance(result["margin_pct"], float)

    def test_worst_up_and_worst_down(self):
        cases = [
            ([3.4, 6.0, 6.0], [6.0, 6.0, 6.0], 3.4 - self.required[0], 0, "up"),
            ([6.0, 6.0, 6.0], [6.0, 6.0, 3.9], 3.9 - self.required[2], 2, "down"),
            ([6.0, 4.0, 6.0], [6.0, 4.5, 6.0], 4.0 - self.required[1], 1, "up"),
            ([6.0, 4.5, 6.0], [6.0, 4.0, 6.0], 4.0 - self.required[1], 1, "down"),
        ]
        for up, down, margin, band, direction in cases:
            with self.subTest(up=up, down=down):
                result = measure.band_reach(*self.bands(up, down))
                self.assertAlmostEqual(result["margin_pct"], margin, delta=1e-9)
                self.assertEqual(result["worst_band"], band)
                self.assertEqual(result["worst_direction"], direction)

    def test_short_reach_is_negative(self):
        result = measure.band_reach(*self.bands([1.0, 6.0, 6.0], [6.0, 6.0, 6.0]))
        self.assertAlmostEqual(result["margin_pct"], 1.0 - 3.3, delta=1e-9)

    def test_count_moves_margin(self):
        bands = self.bands([4.0, 6.0, 5.5], [3.5, 5.0, 6.0])
        base = measure.band_reach(*bands)["margin_pct"]
        wider = measure.band_reach(*bands, count_pct=1.3)["margin_pct"]
        self.assertAlmostEqual(base - wider, 0.5, delta=1e-9)

    def test_garbled_input(self):
        f_low, f_mid, f_high = self.bands([4.0, 6.0, 5.5], [3.5, 5.0, 6.0])
        cases = {
            "empty": ([], [], [], 0.8),
            "one band": ([3.9e9], [4e9], [4.1e9], 0.8),
            "lengths differ": (f_low, f_mid[:2], f_high, 0.8),
            "nan": (f_low, np.array([4e9, np.nan, 4.5e9]), f_high, 0.8),
            "zero": (f_low, np.array([4e9, 0.0, 4.5e9]), f_high, 0.8),
            "negative count": (f_low, f_mid, f_high, -0.8),
            "count nan": (f_low, f_mid, f_high, np.nan),
        }
        for label, (low, mid, high, count) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.band_reach(low, mid, high, count)


class EdgeCountTest(Case):
    def setUp(self):
        self.edges = np.arange(100) * 200e-12

    def test_half_open_window(self):
        edges = self.edges
        self.assertEqual(measure.edge_count(edges, edges[0], edges[5]), 5)
        self.assertEqual(measure.edge_count(edges, edges[1], edges[5]), 4)
        self.assertEqual(measure.edge_count(edges, edges[1] - 1e-12, edges[5] + 1e-12), 5)
        self.assertEqual(measure.edge_count(edges, -1e-9, edges[5]), 5)
        self.assertEqual(measure.edge_count(edges, edges[50], 30e-9), 50)

    def test_gap_counts_zero(self):
        edges = np.r_[self.edges[:10], self.edges[50:]]
        self.assertEqual(measure.edge_count(edges, 3e-9, 5e-9), 0)

    def test_garbled_input(self):
        cases = {
            "empty": ([], 0.0, 1e-9),
            "nan": (np.r_[self.edges[:5], np.nan], 0.0, 1e-9),
            "not increasing": (self.edges[::-1], 0.0, 1e-9),
            "inverted window": (self.edges, 1e-9, 0.0),
            "empty window": (self.edges, 1e-9, 1e-9),
            "window after record": (self.edges, 30e-9, 40e-9),
            "window before record": (self.edges, -2e-9, -1e-9),
            "stop nan": (self.edges, 0.0, np.nan),
        }
        for label, (edges, start, stop) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.edge_count(edges, start, stop)


class WindowCountsTest(Case):
    def setUp(self):
        self.ref = 10e-12 + np.arange(64 * 4 + 1) * T_REF

    def test_locked_count(self):
        clk8 = clock(5e9 / 8, 700, start=37e-12)
        counts = measure.window_counts(clk8, self.ref, 64)
        np.testing.assert_array_equal(counts, [160, 160, 160, 160])
        self.assertTrue(np.issubdtype(counts.dtype, np.integer))
        np.testing.assert_array_equal(measure.window_counts(clk8, self.ref, 256), [640])

    def test_fractional_count(self):
        clk8 = clock(5.05e9 / 8, 700, start=37e-12)
        counts = measure.window_counts(clk8, self.ref, 64)
        self.assertTrue(set(counts) <= {161, 162})
        self.assertAlmostEqual(counts.sum() / counts.size, 161.6, delta=0.26)

    def test_frequency_step(self):
        slow = clock(4e9 / 8, 300, start=37e-12)
        slow = slow[slow < self.ref[128]]
        fast = slow[-1] + (1 + np.arange(500)) * 8 / 6e9
        clk8 = np.r_[slow, fast]
        counts = measure.window_counts(clk8, self.ref, 64)
        self.assertTrue(np.all(np.abs(counts[:2] - 128) <= 1))
        self.assertTrue(np.all(np.abs(counts[2:] - 192) <= 1))

    def test_garbled_input(self):
        clk8 = clock(5e9 / 8, 700, start=37e-12)
        cases = {
            "empty clock": ([], self.ref, 64),
            "empty ref": (clk8, [], 64),
            "ref too short": (clk8, self.ref[:64], 64),
            "nan": (np.where(np.arange(700) == 9, np.nan, clk8), self.ref, 64),
            "clock not increasing": (clk8[::-1], self.ref, 64),
            "ref not increasing": (clk8, self.ref[::-1], 64),
            "window zero": (clk8, self.ref, 0),
            "window fractional": (clk8, self.ref, 64.5),
            "clock before windows": (clk8 - 2e-6, self.ref, 64),
        }
        for label, (clk, ref, window) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.window_counts(clk, ref, window)


class FrequencyTest(Case):
    def test_known_frequency(self):
        for f_out in (4.0e9, 5.2e9, 6.0e9):
            with self.subTest(f_out=f_out):
                edges = clock(f_out, 500, start=1.234e-9)
                self.assertAlmostEqual(measure.frequency(edges) / f_out, 1, delta=1e-12)

    def test_skip_start_up(self):
        start_up = clock(3.7e9, 20)
        locked = clock(5.2e9, 400, start=start_up[-1] + 1 / 3.7e9)
        edges = np.r_[start_up, locked]
        self.assertAlmostEqual(measure.frequency(edges, skip=20) / 5.2e9, 1, delta=1e-12)
        self.assertLess(measure.frequency(edges, skip=0) / 5.2e9, 0.999)

    def test_with_time_error(self):
        edges = clock(5e9, 20 * 64, error=lambda t: 3e-12 * np.sin(2 * np.pi * F_REF * t))
        self.assertAlmostEqual(measure.frequency(edges) / 5e9, 1, delta=1e-6)

    def test_garbled_input(self):
        edges = clock(5e9, 100)
        cases = {
            "empty": ([], 0),
            "one edge": ([1e-9], 0),
            "skip leaves one": (edges, 99),
            "nan": (np.where(np.arange(100) == 50, np.nan, edges), 0),
            "not increasing": (edges[::-1], 0),
            "missing edge": (np.delete(edges, 40), 0),
            "negative skip": (edges, -1),
            "time as skip": (edges, 1e-9),
        }
        for label, (times, skip) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.frequency(times, skip)


if __name__ == "__main__":
    unittest.main()


class BandOrderTest(Case):
    def test_descending_bands_read_negative(self):
        f_low = np.array([5.0e9, 4.6e9, 4.2e9])
        f_high = np.array([5.6e9, 5.1e9, 4.7e9])
        worst, band = measure.band_overlap_pct(f_low, f_high)
        self.assertLess(worst, 0)

    def test_one_pair_out_of_order(self):
        f_low = np.array([4.0e9, 4.4e9, 4.3e9, 5.2e9])
        f_high = np.array([4.5e9, 4.9e9, 4.8e9, 5.8e9])
        worst, band = measure.band_overlap_pct(f_low, f_high)
        self.assertLess(worst, 0)
        self.assertEqual(band, 1)
