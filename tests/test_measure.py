import math
import unittest

import numpy as np

from boatswain import measure
from boatswain.measure import MeasurementError
from tests.listing import Case
from tests.lock_cases import lock_cases, phase_error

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
        for offset in (12e-12, -12e-12, -3e-12):
            with self.subTest(offset=offset):
                t_ref, err = measure.phase_errors(self.ref, self.ref + offset, T_REF)
                np.testing.assert_array_equal(t_ref, self.ref)
                np.testing.assert_allclose(err, offset, atol=1e-18)

    def test_varying_offset_per_edge(self):
        offsets = np.linspace(-100e-12, 150e-12, self.ref.size)
        _, err = measure.phase_errors(self.ref, self.ref + offsets, T_REF)
        np.testing.assert_allclose(err, offsets, atol=1e-18)

    def test_nearest_edge_either_side(self):
        for offset in (0.4 * T_REF, -0.4 * T_REF, 0.49 * T_REF, -0.49 * T_REF):
            with self.subTest(offset=offset):
                _, err = measure.phase_errors(self.ref, self.ref + offset, T_REF)
                np.testing.assert_allclose(err, offset, atol=1e-17)

    def test_div_a_cycle_ahead_reads_the_nearer_edge(self):
        div = np.r_[self.ref[0] - T_REF, self.ref] + 0.6 * T_REF
        _, err = measure.phase_errors(self.ref, div, T_REF)
        np.testing.assert_allclose(err, -0.4 * T_REF, atol=1e-17)

    def test_step_that_overshoots_through_zero(self):
        # DIV 3 ps early in lock, then the reference 1 ns late from cycle 10 on
        k = np.arange(120)
        after = np.maximum(k - 10, 0)
        err = np.where(k < 10, -3e-12,
                       -3e-12 - 1e-9 * np.exp(-after / 12) * np.cos(after / 5))
        ref = 1e-6 + k * T_REF + np.where(k >= 10, 1e-9, 0.0)
        t_ref, measured = measure.phase_errors(ref, ref + err, T_REF)
        np.testing.assert_allclose(measured, err, atol=1e-18)
        self.assertGreater(measured.max(), 100e-12)
        self.assertLess(measure.lock_error(measured), 1e-12)
        self.assertEqual(measure.settle_time(t_ref, measured), t_ref[np.flatnonzero(
            np.abs(err + 3e-12) > 10e-12)[-1] + 1])

    def test_deleted_div_edge_fails(self):
        for k in (0, 17, 39):
            with self.subTest(k=k), self.assertRaises(MeasurementError):
                measure.phase_errors(self.ref, np.delete(self.ref + 5e-12, k), T_REF)

    def test_inserted_div_edge_fails(self):
        for extra in (self.ref[17] + 0.3 * T_REF, self.ref[17] + 25e-12, self.ref[0] - 0.45 * T_REF,
                      self.ref[-1] + 0.45 * T_REF):
            with self.subTest(extra=extra), self.assertRaises(MeasurementError):
                measure.phase_errors(self.ref, np.sort(np.r_[self.ref + 5e-12, extra]), T_REF)

    def test_jump_over_half_a_period_fails(self):
        offsets = np.where(np.arange(self.ref.size) < 20, -0.3 * T_REF, 0.3 * T_REF)
        for sign in (1, -1):
            with self.subTest(sign=sign), self.assertRaises(MeasurementError):
                measure.phase_errors(self.ref, self.ref + sign * offsets, T_REF)
        _, err = measure.phase_errors(self.ref, self.ref + 0.24 * offsets / 0.3, T_REF)
        self.assertAlmostEqual(err[20] - err[19], 0.48 * T_REF, delta=1e-18)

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
            "div ends early": (self.ref, self.ref[:30], T_REF),
            "div starts late": (self.ref, self.ref[5:], T_REF),
            "no overlap": (self.ref, self.ref + 1e-6, T_REF),
            "period halved": (self.ref, self.ref + 0.3 * T_REF, T_REF / 2),
        }
        for label, (ref, div, period) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.phase_errors(ref, div, period)


class SettledValueTest(Case):
    def test_mean_of_last_four(self):
        err = np.r_[np.full(20, 50e-12), 1e-12, 2e-12, 3e-12, 6e-12]
        self.assertAlmostEqual(measure.settled_value(err), 3e-12, delta=1e-20)
        self.assertAlmostEqual(measure.settled_value(err, 2), 4.5e-12, delta=1e-20)

    def test_garbled_input(self):
        for label, (err, cycles) in {"empty": ([], 4), "too short": (np.zeros(3), 4),
                                     "nan": (np.r_[np.zeros(5), np.nan], 4),
                                     "zero cycles": (np.zeros(8), 0)}.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.settled_value(err, cycles)


class LockErrorTest(Case):
    def test_drifting_loop_reads_from_the_settled_value(self):
        # 1.2 ps a cycle: 9 ps against its own 16-cycle mean, 16.2 ps against the last four
        ramp = 1.2e-12 * np.arange(40)
        self.assertAlmostEqual(measure.lock_error(ramp), 16.2e-12, delta=1e-18)
        self.assertAlmostEqual(measure.lock_error(-ramp), 16.2e-12, delta=1e-18)
        self.assertGreaterEqual(measure.lock_error(ramp[::-1]), 16e-12)

    def test_alternating(self):
        err = np.r_[np.full(30, 400e-12), 7e-12 + 2e-12 * (-1.0) ** np.arange(16)]
        self.assertAlmostEqual(measure.lock_error(err), 2e-12, delta=1e-18)

    def test_worst_in_both_signs(self):
        for high, low in ((9e-12, -4e-12), (4e-12, -9e-12)):
            for first, second in ((3, 8), (8, 3)):
                with self.subTest(high=high, low=low, first=first):
                    err = np.full(16, 5e-12)
                    err[first], err[second] = 5e-12 + high, 5e-12 + low
                    self.assertAlmostEqual(measure.lock_error(err), 9e-12, delta=1e-20)

    def test_window_length(self):
        err = np.r_[np.full(10, 100e-12), 0.0, 3e-12, 0.0, 3e-12]
        self.assertAlmostEqual(measure.lock_error(err, cycles=4), 1.5e-12, delta=1e-20)
        self.assertAlmostEqual(measure.lock_error(err, cycles=5), 98.5e-12, delta=1e-20)
        self.assertAlmostEqual(measure.lock_error(err, cycles=4, settled_cycles=1), 3e-12,
                               delta=1e-20)

    def test_garbled_input(self):
        cases = {
            "empty": ([], 16, 4),
            "too short": (np.zeros(15), 16, 4),
            "nan": (np.r_[np.zeros(15), np.nan], 16, 4),
            "one cycle": (np.zeros(16), 1, 4),
            "fractional cycles": (np.zeros(16), 2.5, 4),
            "no settled cycles": (np.zeros(16), 16, 0),
            "settled longer than record": (np.zeros(16), 16, 17),
        }
        for label, (err, cycles, settled) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.lock_error(err, cycles, settled)


class AcquisitionLockTest(Case):
    def test_cases(self):
        for name, (err, lock, cal_fail, refusal) in lock_cases().items():
            with self.subTest(name):
                # the spread alone passes every case
                self.assertLess(measure.lock_error(err), 10e-12)
                if not refusal:
                    measure.acquisition_lock(err, lock, cal_fail)
                    continue
                with self.assertRaises(MeasurementError) as caught:
                    measure.acquisition_lock(err, lock, cal_fail)
                self.assertIn(refusal, str(caught.exception))

    def test_known_answer(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                err = phase_error(sign * 20e-12, sign * 0.1e-12)
                found = measure.acquisition_lock(err, True, False)
                self.assertAlmostEqual(found["slope"], sign * 0.1e-12, delta=1e-16)
                self.assertAlmostEqual(found["offset"], sign * (20e-12 - 0.15e-12), delta=1e-16)
                self.assertAlmostEqual(found["error"], 1.35e-12, delta=1e-16)

    def test_slope_bound_in_both_signs(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                measure.acquisition_lock(phase_error(0.0, sign * 0.124e-12), True, False)
                with self.assertRaises(MeasurementError):
                    measure.acquisition_lock(phase_error(0.0, sign * 0.126e-12), True, False)

    def test_offset_bound_in_both_signs(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                measure.acquisition_lock(phase_error(sign * 59e-12, 0.0), True, False)
                with self.assertRaises(MeasurementError):
                    measure.acquisition_lock(phase_error(sign * 61e-12, 0.0), True, False)

    def test_spread_is_bounded(self):
        err = phase_error(0.0, 0.0)
        err[-10] += 11e-12
        with self.assertRaises(MeasurementError):
            measure.acquisition_lock(err, True, False)
        err[-10] -= 2e-12
        self.assertAlmostEqual(measure.acquisition_lock(err, True, False)["error"], 9e-12, delta=1e-17)

    def test_every_refusal_is_given(self):
        err = phase_error(400e-12, 0.55e-12)
        with self.assertRaises(MeasurementError) as caught:
            measure.acquisition_lock(err, False, True)
        for refusal in ("LOCK low", "CAL_FAIL high", "settled at", "still moving"):
            self.assertIn(refusal, str(caught.exception))

    def test_garbled_input(self):
        good = phase_error(4e-12, 0.0)
        cases = {
            "empty": ([], True, False),
            "too short": (good[-15:], True, False),
            "nan": (np.r_[good[:-1], np.nan], True, False),
            "two rows": (np.vstack([good, good]), True, False),
            "lock as text": (good, "1", False),
            "lock missing": (good, None, False),
            "cal_fail as a number": (good, True, 0),
        }
        for label, (err, lock, cal_fail) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.acquisition_lock(err, lock, cal_fail)


class LogicStateTest(Case):
    def test_levels(self):
        self.assertTrue(measure.logic_state([0.0, 0.2, 0.69], 0.7))
        self.assertFalse(measure.logic_state([0.7, 0.4, 0.01], 0.7))
        self.assertTrue(measure.logic_state([0.0, 0.57], 0.7))
        self.assertFalse(measure.logic_state([0.7, 0.13], 0.7))

    def test_garbled_input(self):
        cases = {"between": ([0.0, 0.35], 0.7), "just above low": ([0.0, 0.15], 0.7), "just below high": ([0.0, 0.55], 0.7),
                 "nan": ([0.0, np.nan], 0.7), "empty": ([], 0.7), "no vdd": ([0.7], 0.0)}
        for label, (values, vdd) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.logic_state(values, vdd)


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

    def test_settled_value_is_the_last_four(self):
        err = np.r_[np.full(30, 0.0), np.full(30, 25e-12)]
        t_ref = np.arange(60) * T_REF
        self.assertEqual(measure.settle_time(t_ref, err), t_ref[30])
        err[-4:] = 31e-12
        self.assertEqual(measure.settle_time(t_ref, err), t_ref[30])
        err[-4:] = 36e-12
        with self.assertRaises(MeasurementError):
            measure.settle_time(t_ref, err)

    def test_drifting_loop_never_settles(self):
        with self.assertRaises(MeasurementError):
            measure.settle_time(self.t_ref, 1.2e-12 * np.arange(80))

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


class CountErrorTest(Case):
    """A 5 GHz ring with its divider output every `ratio` edges and a prescaler every `prescale`."""

    T_RING = 200e-12

    def chain(self, ratio=20, prescale=8, div_delay=35e-12, clk_delay=20e-12, phase=3):
        ring = 1e-9 + np.arange(600) * self.T_RING
        div = ring[20::ratio] + div_delay
        clk8 = ring[phase::prescale] + clk_delay
        return clk8, div

    def test_correct_chain_counts_exactly(self):
        for phase in range(8):
            for clk_delay in (0.0, 34e-12, 36e-12, 250e-12):
                with self.subTest(phase=phase, clk_delay=clk_delay):
                    clk8, div = self.chain(phase=phase, clk_delay=clk_delay)
                    self.assertEqual(measure.count_error(clk8, div, 0.0, 20), 0)

    def test_start_picks_the_first_div_edge(self):
        clk8, div = self.chain(phase=1)
        for start in (div[0], div[3] - 1e-12, div[3] + 1e-12):
            with self.subTest(start=start):
                self.assertEqual(measure.count_error(clk8, div, start, 20), 0)

    def test_wrong_ratio_either_way(self):
        for locked_ratio, error in ((19, 1.25), (21, 1.25), (16, 5)):
            with self.subTest(locked_ratio=locked_ratio):
                clk8, div = self.chain(ratio=locked_ratio, phase=5)
                self.assertAlmostEqual(measure.count_error(clk8, div, 0.0, 20), error, delta=1)
                self.assertGreaterEqual(measure.count_error(clk8, div, 0.0, 20), 1)

    def test_wrong_prescaler_ratio(self):
        for prescale, count in ((7, 200 / 7), (9, 200 / 9), (4, 50), (16, 12.5)):
            with self.subTest(prescale=prescale):
                clk8, div = self.chain(prescale=prescale)
                self.assertAlmostEqual(measure.count_error(clk8, div, 0.0, 20), abs(count - 25),
                                       delta=1)
                self.assertGreaterEqual(measure.count_error(clk8, div, 0.0, 20), 2)

    def test_swapped_columns(self):
        clk8, div = self.chain()
        self.assertEqual(measure.count_error(div, clk8, 10e-9, 20), 21)

    def test_other_ratio_and_length(self):
        clk8, div = self.chain(ratio=24)
        self.assertEqual(measure.count_error(clk8, div, 0.0, 24), 0)
        self.assertEqual(measure.count_error(clk8, div, 0.0, 24, intervals=4), 0)
        self.assertEqual(measure.count_error(clk8, div, 0.0, 20), 5)

    def test_garbled_input(self):
        clk8, div = self.chain()
        cases = {
            "no clock": ([], div, 0.0, 20),
            "no divider": (clk8, [], 0.0, 20),
            "ten DIV edges": (clk8, div[:10], 0.0, 20),
            "start too late": (clk8, div, div[-10], 20),
            "clock ends early": (clk8[clk8 < div[8]], div, 0.0, 20),
            "clock starts late": (clk8[clk8 > div[0]], div, 0.0, 20),
            "nan": (np.r_[clk8[:-1], np.nan], div, 0.0, 20),
            "clock reversed": (clk8[::-1], div, 0.0, 20),
            "ratio zero": (clk8, div, 0.0, 0),
            "ratio fractional": (clk8, div, 0.0, 20.5),
            "start nan": (clk8, div, np.nan, 20),
        }
        for label, (clk, divider, start, ratio) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.count_error(clk, divider, start, ratio)


class CorrectionSignTest(Case):
    """VCTRL with a pump kick every reference cycle, moving by `drift` volts a cycle after the step."""

    T_STEP = 40e-9

    def control(self, drift, kick=-30e-3):
        t = np.arange(0, 120e-9, 10e-12)
        cycles = np.maximum(t - self.T_STEP, 0) / T_REF
        ripple = kick * (np.mod(t, T_REF) < 0.2e-9)
        return t, 0.35 + drift * cycles + ripple

    def test_falling_and_rising(self):
        for drift, sign in ((-2e-3, 1), (2e-3, -1), (-0.1e-3, 1), (0.1e-3, -1)):
            with self.subTest(drift=drift):
                t, v = self.control(drift)
                self.assertEqual(measure.correction_sign(t, v, self.T_STEP, T_REF), sign)

    def test_kick_does_not_decide(self):
        t, v = self.control(1e-3)
        v = v - 0.2 * ((t >= self.T_STEP) & (t < self.T_STEP + 0.5e-9))
        self.assertEqual(measure.correction_sign(t, v, self.T_STEP, T_REF), -1)

    def test_flat_is_not_a_correction(self):
        t, v = self.control(0.0, kick=0.0)
        self.assertEqual(measure.correction_sign(t, v, self.T_STEP, T_REF), -1)

    def test_garbled_input(self):
        t, v = self.control(-2e-3)
        cases = {
            "empty": ([], [], self.T_STEP),
            "lengths differ": (t, v[:-1], self.T_STEP),
            "nan": (t, np.where(t == t[5], np.nan, v), self.T_STEP),
            "step at the start": (t, v, 1e-9),
            "record too short": (t[t < 70e-9], v[t < 70e-9], self.T_STEP),
            "step nan": (t, v, np.nan),
        }
        for label, (times, values, t_step) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.correction_sign(times, values, t_step, T_REF)
        with self.assertRaises(MeasurementError):
            measure.correction_sign(t, v, self.T_STEP, 0.0)


class StepIndexTest(Case):
    def setUp(self):
        self.ref = 1e-9 + np.arange(60) * T_REF

    def test_late_and_early_reference(self):
        for step, k in ((1e-9, 12), (-1e-9, 12), (1e-9, 1), (0.3e-9, 59)):
            with self.subTest(step=step, k=k):
                ref = self.ref + np.where(np.arange(60) >= k, step, 0.0)
                self.assertEqual(measure.step_index(ref, T_REF, step), k)

    def test_wrong_sign_or_size_is_not_found(self):
        ref = self.ref + np.where(np.arange(60) >= 12, 1e-9, 0.0)
        for step in (-1e-9, 2e-9, 0.5e-9):
            with self.subTest(step=step), self.assertRaises(MeasurementError):
                measure.step_index(ref, T_REF, step)

    def test_garbled_input(self):
        k = np.arange(60)
        two = self.ref + np.where(k >= 12, 1e-9, 0.0) + np.where(k >= 40, 1e-9, 0.0)
        cases = {
            "no step": (self.ref, T_REF, 1e-9),
            "two steps": (two, T_REF, 1e-9),
            "missing REF edge": (np.delete(self.ref, 20), T_REF, 1e-9),
            "one edge": (self.ref[:1], T_REF, 1e-9),
            "step zero": (self.ref, T_REF, 0.0),
            "period zero": (self.ref, 0.0, 1e-9),
        }
        for label, (ref, period, step) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.step_index(ref, period, step)


class StepResponseErrorTest(Case):
    def setUp(self):
        k = np.arange(60)
        self.response = -1e-9 * np.exp(-k / 10) * np.cos(k / 6)

    def test_known_share(self):
        model = self.response * 1.1
        self.assertAlmostEqual(measure.step_response_error_pct(self.response, model, 1e-9), 10.0,
                               delta=1e-9)
        self.assertAlmostEqual(measure.step_response_error_pct(model, self.response, 1e-9), 10.0,
                               delta=1e-9)
        self.assertAlmostEqual(measure.step_response_error_pct(self.response, 2 * self.response,
                                                               -1e-9), 100.0, delta=1e-9)

    def test_worst_edge_in_both_orders(self):
        model = self.response.copy()
        model[5] += 50e-12
        model[30] -= 80e-12
        for a, b in ((self.response, model), (model, self.response)):
            self.assertAlmostEqual(measure.step_response_error_pct(a, b, 1e-9), 8.0, delta=1e-9)

    def test_garbled_input(self):
        cases = {
            "lengths differ": (self.response, self.response[:-1], 1e-9),
            "empty": ([], [], 1e-9),
            "nan": (self.response, np.where(np.arange(60) == 3, np.nan, self.response), 1e-9),
            "step zero": (self.response, self.response, 0.0),
            "step nan": (self.response, self.response, np.nan),
        }
        for label, (a, b, step) in cases.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                measure.step_response_error_pct(a, b, step)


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
