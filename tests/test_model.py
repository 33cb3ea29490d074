import contextlib
import importlib.util
import io
import math
import pathlib
import unittest

import numpy as np

from boatswain.measure import MeasurementError
from tests.lock_cases import lock_cases, phase_error

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T = 4e-9
R, C1, C2 = 12e3, 6e-12, 0.2e-12


def impedance(f, r=R, c1=C1, c2=C2):
    w = 2 * math.pi * f
    series = c1 * c2 / (c1 + c2)
    return math.hypot(1, w * r * c1) / (w * (c1 + c2) * math.hypot(1, w * r * series))


def gain_for_crossing(f, n=20, kvco=3e9, r=R, c1=C1, c2=C2):
    """Pump current that puts the unity-gain frequency of the delay-free loop at f."""
    return n * 2 * math.pi * f / (kvco * impedance(f, r, c1, c2))


class LoopGain(unittest.TestCase):
    def test_margin_at_the_geometric_mean_of_zero_and_pole(self):
        # with the crossing at sqrt(wz wp), the margin is the filter's best: atan((b - 1) / 2 sqrt(b))
        b = 1 + C1 / C2
        f = math.sqrt(b) / (2 * math.pi * R * C1)
        icp = gain_for_crossing(f)
        crossing, margin = bench.bandwidth_margin(icp, 3e9, R, C1, C2, 20, 0.0)
        self.assertAlmostEqual(crossing / f, 1, places=6)
        self.assertAlmostEqual(margin, math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), places=4)
        self.assertAlmostEqual(margin, 69.6, places=1)

    def test_sampling_delay_takes_w_t_over_2(self):
        f = 12e6
        icp = gain_for_crossing(f)
        _, without = bench.bandwidth_margin(icp, 3e9, R, C1, C2, 20, 0.0)
        crossing, with_delay = bench.bandwidth_margin(icp, 3e9, R, C1, C2, 20, T)
        self.assertAlmostEqual(crossing / f, 1, places=6)
        self.assertAlmostEqual(without - with_delay, math.degrees(2 * math.pi * f * T / 2), places=4)
        self.assertAlmostEqual(without - with_delay, 8.64, places=2)

    def test_second_order_closed_form(self):
        # C2 -> 0: |L| = K sqrt(1 + (w R C1)^2) / (w^2 C1), so w^2 solves C1^2 x^2 - K^2 R^2 C1^2 x - K^2 = 0
        icp, kvco, n = 50e-6, 2.5e9, 20
        k = icp * kvco / n
        a, b_, c = C1 ** 2, -(k * R * C1) ** 2, -k ** 2
        w = math.sqrt((-b_ + math.sqrt(b_ ** 2 - 4 * a * c)) / (2 * a))
        crossing, margin = bench.bandwidth_margin(icp, kvco, R, C1, 1e-24, n, 0.0)
        self.assertAlmostEqual(crossing / (w / (2 * math.pi)), 1, places=6)
        self.assertAlmostEqual(margin, math.degrees(math.atan(w * R * C1)), places=4)

    def test_double_gain_moves_the_crossing(self):
        crossing, margin = bench.bandwidth_margin(50e-6, 2.5e9, R, C1, C2, 20, T)
        doubled, doubled_margin = bench.bandwidth_margin(100e-6, 2.5e9, R, C1, C2, 20, T)
        self.assertGreater(doubled / crossing, 1.5)
        self.assertLess(doubled / crossing, 2.1)
        self.assertNotAlmostEqual(margin, doubled_margin, places=1)
        halved_ratio, _ = bench.bandwidth_margin(50e-6, 2.5e9, R, C1, C2, 40, T)
        self.assertLess(halved_ratio / crossing, 0.75)

    def test_c1_and_c2_are_not_interchangeable(self):
        _, right = bench.bandwidth_margin(50e-6, 2.5e9, R, C1, C2, 20, T)
        _, swapped = bench.bandwidth_margin(50e-6, 2.5e9, R, C2, C1, 20, T)
        self.assertGreater(right, 50)
        self.assertLess(swapped, 20)

    def test_c2_of_a_third_of_c1_loses_the_margin(self):
        _, margin = bench.bandwidth_margin(50e-6, 2.5e9, R, C1, C1 / 3, 20, T)
        self.assertLess(margin, 40)

    def test_bad_inputs_fail(self):
        for args in [(0, 2.5e9, R, C1, C2, 20, T), (50e-6, float("nan"), R, C1, C2, 20, T),
                     (50e-6, 2.5e9, -R, C1, C2, 20, T), (50e-6, 2.5e9, R, C1, C2, 20, -T),
                     (50e-6, 2.5e9, R, None, C2, 20, T), (1e-30, 1.0, R, C1, C2, 20, T)]:
            with self.assertRaises(MeasurementError, msg=str(args)):
                bench.bandwidth_margin(*args)


def table_params():
    grid = np.linspace(0, 0.7, 8)
    params = {"vctrl_grid_v": grid, "pump_grid_v": grid, "r_ohm": R, "c1_f": C1, "c2_f": C2}
    for b in range(16):
        params[f"band{b:02d}_hz"] = 4e9 + 1e8 * b + 2e9 * grid
    params["up_trim00_a"] = np.full(8, 16e-6)
    params["dn_trim00_a"] = np.full(8, 18e-6)
    params["up_trim63_a"] = np.full(8, 142e-6)
    params["dn_trim63_a"] = np.full(8, 144e-6)
    params["up_trim17_a"] = np.full(8, 48e-6)
    params["dn_trim17_a"] = np.full(8, 52e-6)
    return params


class LockedGains(unittest.TestCase):
    def test_pump_current_and_slope(self):
        icp, kvco = bench.locked_gains(table_params(), 5, 40, 0.35)
        self.assertAlmostEqual(icp * 1e6, (48 + 94 / 2 + 52 + 92 / 2) / 2, places=6)
        self.assertAlmostEqual(kvco / 1e9, 2.0, places=6)

    def test_pump_current_below_trim_17(self):
        icp, _ = bench.locked_gains(table_params(), 5, 4, 0.35)
        self.assertAlmostEqual(icp * 1e6, (16 + 32 * 4 / 17 + 18 + 34 * 4 / 17) / 2, places=6)


def record_text(errors, start_edge=500, steps=(), lock_edges=(), assertions=(), freq=(), end=True,
                ratio=20, tail=""):
    """A testbench record: REF edge k at 1 ns + k T (+ steps from their edge on), and a DIV edge
    at each REF edge plus its error."""
    shift = 0.0
    lines = ["@ PARAMS params.txt", "@ TRIM17 0.4", f"@ RUN cold {ratio}", "@ RESET 9.500000"]
    handoff = 1 + 4 * start_edge
    lines.append(f"@ HANDOFF {handoff:.6f} 6 11")
    steps = dict(steps)
    for i, error in enumerate(errors):
        k = start_edge + 1 + i
        if k in steps:
            shift += steps[k] * 1e9
            lines.append(f"@ STEP {1 + 4 * k + shift:.6f} {steps[k]:.6e}")
        t = 1 + 4 * k + shift
        lines.append(f"@ REF {t:.6f}")
        lines.append(f"@ DIV {t + error * 1e9:.6f}")
        if k in lock_edges:
            lines.append(f"@ LOCK {t:.6f}")
            if k == lock_edges[0]:
                lines.append(f"@ STATE {t:.6f} locked 6 11 0.381000 0.381000 5.000000e+09")
    stop = 1 + 4 * (start_edge + len(errors)) + shift + 3
    lines.append(f"@ STOP {stop:.6f}")
    for t, count, f_read, f_model, label in freq:
        lines.append(f"@ FREQ {t:.6f} {count} {f_read:.9e} {f_model:.9e} {label}")
    lines += list(assertions)
    lines.append(f"@ ASSERTIONS {len(assertions)}")
    if end:
        lines.append(f"@ END {stop:.6f}")
    return "\n".join(lines) + "\n" + tail


def decay(first, ratio, count):
    return [first * ratio ** i for i in range(count)]


def settle_index(errors, band=10e-12):
    """First index from which every error stays within band of the mean of the last four."""
    settled = sum(errors[-4:]) / 4
    index = 0
    for i, e in enumerate(errors):
        if abs(e - settled) > band:
            index = i + 1
    return index


class Record(unittest.TestCase):
    def test_cold_start_known_answer(self):
        errors = decay(-1e-9, 0.8, 80)
        text = record_text(errors, lock_edges=(570,))
        result = bench.cold_figures(bench.parse_record(text))
        index = settle_index(errors)
        t_lock = (1 + 4 * (501 + index + 15)) * 1e-9
        self.assertAlmostEqual(result["cold_start_us"], (t_lock - 9.5e-9) * 1e6, places=6)
        self.assertEqual(index, 21)
        self.assertAlmostEqual(result["lock_us"], (1 + 4 * 570 - 9.5) * 1e-3, places=6)
        self.assertEqual((result["band"], result["trim"]), (6, 11))
        self.assertEqual(result["checks"], [])
        np.testing.assert_allclose(result["err"], errors, atol=1e-15)

    def test_relock_from_either_sign(self):
        late = [-2e-9 + 5e-12] + decay(-1.6e-9, 0.85, 79)
        early = [2e-9 - 5e-12] + decay(1.5e-9, 0.8, 79)
        errors = decay(-1e-9, 0.8, 80) + late + early
        steps = {581: 2e-9, 661: -2e-9}
        text = record_text(errors, steps=steps, lock_edges=(570, 650, 730))
        result = bench.cold_figures(bench.parse_record(text))
        expected = []
        for k, part, shift_after in ((581, late, 2), (661, early, 0)):
            index = settle_index(part[2:]) + 2
            t_lock = 1 + 4 * (k + index + 15) + shift_after
            nominal = 1 + 4 * k + shift_after - steps[k] * 1e9
            expected.append(t_lock - nominal)
        self.assertEqual(len(result["relock_ns"]), 2)
        for got, want in zip(result["relock_ns"], expected):
            self.assertAlmostEqual(got, want, places=4)
        self.assertNotAlmostEqual(result["relock_ns"][0], result["relock_ns"][1], places=1)
        self.assertEqual(result["checks"], [])

    def test_lock_before_the_definition_is_an_assertion(self):
        errors = decay(-1e-9, 0.8, 80)
        result = bench.cold_figures(bench.parse_record(record_text(errors, lock_edges=(520,))))
        self.assertEqual(len(result["checks"]), 1)
        self.assertIn("ASSERTION", result["checks"][0])

    def test_truncated_record_fails(self):
        text = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,), end=False)
        with self.assertRaises(MeasurementError):
            bench.parse_record(text)
        cut = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,)).splitlines()[:-40]
        with self.assertRaises(MeasurementError):
            bench.parse_record("\n".join(cut))

    def test_garbled_lines_fail(self):
        good = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,))
        bench.parse_record(good)
        for bad in ["@ REF 12.3.4", "@ REF", "@ DIV 1 2", "@ WHAT 1", "VVP ERROR: out of memory", "@REF 1.0",
                    "@ HANDOFF 1.0 six 11", "@ STATE 1 locked 6 11 0.3 0.3"]:
            with self.assertRaises(MeasurementError, msg=bad):
                bench.parse_record(good.replace("@ RESET 9.500000", "@ RESET 9.500000\n" + bad))

    def test_line_after_end_fails(self):
        good = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,))
        with self.assertRaises(MeasurementError):
            bench.parse_record(good + "@ REF 9999.000000\n")

    def test_missing_assertion_count_fails(self):
        good = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,))
        with self.assertRaises(MeasurementError):
            bench.parse_record(good.replace("@ ASSERTIONS 0\n", ""))
        with self.assertRaises(MeasurementError):
            bench.parse_record(good.replace("@ ASSERTIONS 0", "@ ASSERTIONS 1"))

    def test_slipped_record_fails(self):
        errors = decay(-1e-9, 0.8, 80)
        text = record_text(errors, lock_edges=(570,))
        lines = [line for line in text.splitlines() if line != f"@ DIV {1 + 4 * 540 + errors[39] * 1e9:.6f}"]
        self.assertEqual(len(lines), len(text.splitlines()) - 1)
        with self.assertRaises(MeasurementError):
            bench.cold_figures(bench.parse_record("\n".join(lines)))

    def test_recalibration_during_relock_fails(self):
        errors = decay(-1e-9, 0.8, 80)
        text = record_text(errors, lock_edges=(570,)).replace("@ STOP", "@ HANDOFF 2300.000000 7 12\n@ STOP")
        with self.assertRaises(MeasurementError):
            bench.cold_figures(bench.parse_record(text))

    def test_no_lock_fails(self):
        with self.assertRaises(MeasurementError):
            bench.cold_figures(bench.parse_record(record_text(decay(-1e-9, 0.8, 80))))


def with_lines(text, lines):
    """A record with more lines just before its STOP line."""
    return text.replace("@ STOP", "\n".join(lines) + "\n@ STOP", 1)


class LockAtTheEnd(unittest.TestCase):
    def test_cases(self):
        for name, (err, lock, cal_fail, refusal) in lock_cases().items():
            with self.subTest(name):
                text = record_text(list(err[-80:]), lock_edges=(570,) if lock else ())
                if cal_fail:
                    text = with_lines(text, ["@ CALFAIL 2200.000000"])
                if not refusal:
                    result = bench.cold_figures(bench.parse_record(text))
                    self.assertAlmostEqual(result["ends_locked"][0]["offset"], 4e-12, delta=1e-15)
                    continue
                with self.assertRaises(MeasurementError) as caught:
                    bench.cold_figures(bench.parse_record(text))
                self.assertIn(refusal, str(caught.exception))
                self.assertIn("N = 20 cold start", str(caught.exception))

    def test_lock_that_fell_fails(self):
        text = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,))
        bench.cold_figures(bench.parse_record(text))
        with self.assertRaises(MeasurementError) as caught:
            bench.cold_figures(bench.parse_record(with_lines(text, ["@ UNLOCK 2300.000000"])))
        self.assertIn("LOCK low", str(caught.exception))
        relocked = with_lines(text, ["@ UNLOCK 2300.000000", "@ LOCK 2310.000000"])
        bench.cold_figures(bench.parse_record(relocked))

    def test_calfail_after_the_record_is_not_counted(self):
        text = record_text(decay(-1e-9, 0.8, 80), lock_edges=(570,))
        bench.cold_figures(bench.parse_record(with_lines(text, ["@ CALFAIL 2330.000000"])))

    def test_slewing_relock_fails(self):
        late = [-2e-9 + 5e-12] + list(phase_error(0.0, 0.55e-12, 79))
        errors = decay(-1e-9, 0.8, 80) + late
        text = record_text(errors, steps={581: 2e-9}, lock_edges=(570, 650))
        with self.assertRaises(MeasurementError) as caught:
            bench.cold_figures(bench.parse_record(text))
        self.assertIn("relock from +2.0 ns", str(caught.exception))
        self.assertIn("still moving", str(caught.exception))

    def test_worst_in_both_orders(self):
        small = {"offset": -2e-12, "slope": 0.01e-12, "error": 1e-12}
        large = {"offset": 5e-12, "slope": -0.05e-12, "error": 1e-12}
        for ends in ([small, large], [large, small]):
            with self.subTest(first=ends[0]["offset"]):
                figures = bench.lock_end_figures(ends)
                self.assertAlmostEqual(figures["lock_end_offset_worst_ps"], 5.0, delta=1e-9)
                self.assertAlmostEqual(figures["lock_end_slope_worst_ps"], -0.05, delta=1e-9)
        with self.assertRaises(MeasurementError):
            bench.lock_end_figures([])


def freq_lines(pairs):
    lines = []
    for i, (label, f_read, f_model) in enumerate(pairs):
        for j in range(2):
            lines.append((5000 + 1024 * (2 * i + j), int(f_read / 7.8125e6), f_read, f_model, label))
    return lines


class Bench(unittest.TestCase):
    def monitor_record(self, assertions=(), pairs=(("locked", 5e9, 5e9), ("scale_0.970", 4.85e9, 4.86e9))):
        errors = decay(-1e-9, 0.8, 80)
        late = [-2e-9 + 5e-12] + decay(-1.6e-9, 0.85, 79)
        early = [2e-9 - 5e-12] + decay(1.5e-9, 0.8, 79)
        text = record_text(errors + late + early, steps={581: 2e-9, 661: -2e-9}, lock_edges=(570, 650, 730),
                           assertions=assertions, freq=freq_lines(pairs))
        return bench.parse_record(text)

    def test_monitor_error_known_answer(self):
        errors = bench.monitor_errors(self.monitor_record())
        self.assertEqual([label for label, _, _ in errors], ["locked", "scale_0.970"])
        self.assertAlmostEqual(errors[0][2], 0.0)
        self.assertAlmostEqual(errors[1][2], 100 * 0.01e9 / 4.86e9, places=9)

    def test_monitor_error_either_side(self):
        high = bench.monitor_errors(self.monitor_record(pairs=(("a", 5.02e9, 5e9),)))[0][2]
        low = bench.monitor_errors(self.monitor_record(pairs=(("a", 4.98e9, 5e9),)))[0][2]
        self.assertAlmostEqual(high, 0.4, places=9)
        self.assertAlmostEqual(low, 0.4, places=9)

    def test_single_readout_fails(self):
        record = self.monitor_record()
        record["freq"] = record["freq"][:-1]
        with self.assertRaises(MeasurementError):
            bench.monitor_errors(record)

    def test_figures_of_a_clean_record(self):
        lines, info, assertions = bench.evaluate({20: self.monitor_record()}, table_params())
        names = [name for name, _ in lines]
        self.assertEqual(names.count("cold_start_us"), 1)
        self.assertEqual(names.count("relock_ns"), 2)
        self.assertEqual(names.count("monitor_error_pct"), 2)
        self.assertIn("bandwidth_mhz", names)
        self.assertEqual(assertions, [])
        self.assertEqual(info["model_assertions"], 0)

    def test_an_assertion_is_counted_beside_the_figures(self):
        record = self.monitor_record(assertions=["ASSERTION control voltage outside the rails at 2000.0 ns"])
        lines, info, assertions = bench.evaluate({20: record}, table_params())
        self.assertEqual(len(assertions), 1)
        self.assertEqual(info["model_assertions"], 1)
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            bench.finish(lines, info, assertions)
        self.assertIn("cold_start_us = ", output.getvalue())
        self.assertIn("model_assertions = 1", output.getvalue())
        self.assertIn("ASSERTION control voltage", output.getvalue())

    def test_missing_readout_fails(self):
        with self.assertRaises(MeasurementError):
            bench.evaluate({20: self.monitor_record(pairs=())}, table_params())


if __name__ == "__main__":
    unittest.main()


def drift_text(vrange=(0.26, 0.47, 0.27, 0.44), bands=((12749, 9), (17041, 10)), locks=(3209, 13189, 17489),
               handoffs=((2841, 8, 11),), drift=True, vwin=(0.2, 0.5), unlocks=None):
    """A drift run's record; by default LOCK falls 8 ns after each band step."""
    lines = ["@ PARAMS params.txt", "@ RUN cold 20", "@ RESET 9.500000"]
    if vwin is not None:
        lines.insert(1, "@ VWIN " + " ".join(f"{v:.6f}" for v in vwin))
    if unlocks is None:
        unlocks = [t + 8 for t, _ in bands]
    events = [(t, f"@ HANDOFF {t:.6f} {b} {trim}") for t, b, trim in handoffs]
    events += [(t, f"@ LOCK {t:.6f}") for t in locks]
    events += [(t, f"@ UNLOCK {t:.6f}") for t in unlocks]
    events += [(t, f"@ BAND {t:.6f} {b}") for t, b in bands]
    if drift:
        events.append((3405, "@ DRIFT 3405.000000 23405.000000 0.799000"))
    lines += [line for _, line in sorted(events)]
    if vrange is not None:
        lines.append("@ VRANGE " + " ".join(f"{v:.6f}" for v in vrange))
    lines += ["@ ASSERTIONS 0", "@ END 25405.000000"]
    return "\n".join(lines) + "\n"


WINDOW = (0.2, 0.5)


class Drift(unittest.TestCase):
    def test_margin_known_answer(self):
        # 0.5 - 0.47 = 30 mV from the upper threshold, 0.3 V from the lower
        self.assertAlmostEqual(bench.drift_margin_pct((0.26, 0.47), WINDOW), 10.0, places=9)
        self.assertAlmostEqual(bench.drift_margin_pct((0.26, 0.44), WINDOW), 20.0, places=9)
        # the detector's thresholds at ss_hot, commit 78adbea, and the fast drift's range there
        self.assertAlmostEqual(bench.drift_margin_pct((0.19965, 0.306366), (0.189499456, 0.472546861)),
                               100 * 0.010150544 / 0.283047405, places=6)

    def test_nearer_threshold_in_both_orders(self):
        self.assertAlmostEqual(bench.drift_margin_pct((0.23, 0.44), WINDOW), 10.0, places=9)
        self.assertAlmostEqual(bench.drift_margin_pct((0.26, 0.47), WINDOW), 10.0, places=9)
        self.assertAlmostEqual(bench.drift_margin_pct((0.26, 0.44), WINDOW), 20.0, places=9)

    def test_past_a_threshold_is_negative(self):
        self.assertAlmostEqual(bench.drift_margin_pct((0.17, 0.40), WINDOW), -10.0, places=9)
        self.assertAlmostEqual(bench.drift_margin_pct((0.30, 0.53), WINDOW), -10.0, places=9)

    def test_bad_range_or_window_fails(self):
        for vrange, window in (((0.5, 0.3), WINDOW), ((float("nan"), 0.4), WINDOW), ((0.2, 0.4), (0.5, 0.2)),
                               (("x", 0.4), WINDOW), ((0.2,), WINDOW), (None, WINDOW), ((0.2, 0.4), None),
                               ((0.2, 0.4), (0.3, 0.3)), ((0.2, 0.4), (float("inf"), 0.5))):
            with self.assertRaises(MeasurementError, msg=repr((vrange, window))):
                bench.drift_margin_pct(vrange, window)

    def test_thresholds_come_from_the_characterisation(self):
        params = {"vdd_v": 0.665, "vwin_low_v": 0.189499456, "vwin_high_v": 0.472546861}
        self.assertEqual(bench.window_thresholds(params), (0.189499456, 0.472546861))
        for changes in ({"vwin_low_v": None}, {"vwin_high_v": None}, {"vwin_low_v": 0.5},
                        {"vwin_high_v": 0.7}, {"vwin_low_v": -0.01}, {"vwin_high_v": "x"},
                        {"vwin_low_v": float("nan")}):
            bad = {k: v for k, v in (params | changes).items() if v is not None}
            with self.assertRaises(MeasurementError, msg=repr(changes)):
                bench.window_thresholds(bad)

    def test_drift_record_known_answer(self):
        result = bench.drift_figures(bench.parse_record(drift_text()), WINDOW)
        self.assertAlmostEqual(result["margin_pct"], 10.0, places=6)
        self.assertAlmostEqual(result["locked_margin_pct"], 20.0, places=6)
        self.assertEqual(result["steps"], 2)
        self.assertEqual(result["moves"], [1, 1])
        self.assertEqual(result["reversals"], 0)
        np.testing.assert_allclose(result["relock_ns"], [440.0, 448.0], atol=1e-6)
        self.assertEqual(result["recalibrations"], 0)

    def test_record_thresholds_must_match(self):
        record = bench.parse_record(drift_text(vwin=(0.21, 0.5)))
        with self.assertRaises(MeasurementError):
            bench.drift_figures(record, WINDOW)
        with self.assertRaises(MeasurementError):
            bench.drift_figures(bench.parse_record(drift_text(vwin=None)), WINDOW)

    def test_lock_held_through_a_step_is_a_relock_of_zero(self):
        # the first step keeps LOCK, the second loses it and LOCK returns 448 ns after it
        text = drift_text(locks=(3209, 17489), unlocks=(17049,))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        np.testing.assert_allclose(result["relock_ns"], [0.0, 448.0], atol=1e-6)
        lost_later = drift_text(locks=(3209, 13189, 17489), unlocks=(12800, 17049))
        np.testing.assert_allclose(bench.drift_figures(bench.parse_record(lost_later), WINDOW)["relock_ns"],
                                   [440.0, 448.0], atol=1e-6)

    def test_held_step_needs_512_cycles_of_record_after_it(self):
        # the record ends at 25405 ns; the second step keeps LOCK
        for t_step, relock in ((23356, 0.0), (23358, None), (25400, None)):
            text = drift_text(bands=((12749, 9), (t_step, 10)), locks=(3209, 13189), unlocks=(12757,))
            record = bench.parse_record(text)
            if relock is None:
                with self.assertRaises(MeasurementError, msg=t_step):
                    bench.drift_figures(record, WINDOW)
            else:
                np.testing.assert_allclose(bench.drift_figures(record, WINDOW)["relock_ns"], [440.0, relock],
                                           atol=1e-6)
        # a loss late in the watch is still the step's, and it relocks 1851 ns after the step
        late = drift_text(bands=((12749, 9), (22000, 10)), locks=(3209, 13189, 23851), unlocks=(12757, 23451))
        result = bench.drift_figures(bench.parse_record(late), WINDOW)
        np.testing.assert_allclose(result["relock_ns"], [440.0, 1851.0], atol=1e-6)
        self.assertEqual(result["losses"], [])

    def test_held_step_cut_short_by_a_step_or_a_recalibration(self):
        # held for 300 ns up to the next step, which loses LOCK and relocks 451 ns after it
        text = drift_text(bands=((12749, 9), (13049, 10)), locks=(3209, 13500), unlocks=(13057,))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        np.testing.assert_allclose(result["relock_ns"], [0.0, 451.0], atol=1e-6)
        self.assertEqual(result["losses"], [])
        # held for 751 ns up to a recalibration
        text = drift_text(bands=((12749, 9),), locks=(3209,), unlocks=(), handoffs=((2841, 8, 11), (13500, 8, 12)))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        self.assertTrue(math.isinf(result["relock_ns"][0]))

    def test_losses_away_from_a_step_are_counted(self):
        cases = (
            # before the first step
            (dict(locks=(3209, 5400, 13189, 17489), unlocks=(5000, 12757, 17049)), [440.0, 448.0], [5000]),
            # a second loss after a step's relock
            (dict(locks=(3209, 13189, 14400, 17489), unlocks=(12757, 14000, 17049)), [440.0, 448.0], [14000]),
            # LOCK already low at the step
            (dict(locks=(3209, 13189, 17489), unlocks=(12700, 17049)), [440.0, 448.0], [12700]),
            # LOCK already low at the step, then back and lost again before the next step
            (dict(locks=(3209, 13189, 14400, 17489), unlocks=(12700, 14000, 17049)), [440.0, 448.0], [12700, 14000]),
            # LOCK falling at the step's own instant is the step's loss
            (dict(locks=(3209, 13189, 17489), unlocks=(12749, 17041)), [440.0, 448.0], []),
            # after the 512 cycles that prove a held step
            (dict(locks=(3209, 15400, 17489), unlocks=(15000, 17049)), [0.0, 448.0], [15000]),
            # a run without a step
            (dict(bands=(), locks=(3209, 9400), unlocks=(9000,)), [], [9000]),
            # the last loss with no return
            (dict(bands=(), locks=(3209,), unlocks=(24000,)), [], [24000]),
        )
        for changes, relocks, losses in cases:
            result = bench.drift_figures(bench.parse_record(drift_text(**changes)), WINDOW)
            np.testing.assert_allclose(result["relock_ns"], relocks, atol=1e-6, err_msg=repr(changes))
            np.testing.assert_allclose(np.array(result["losses"]) * 1e9, losses, atol=1e-6, err_msg=repr(changes))
        self.assertEqual(bench.drift_figures(bench.parse_record(drift_text()), WINDOW)["losses"], [])

    def test_events_before_the_first_lock_fail(self):
        for text in (drift_text(unlocks=(3000, 12757, 17049)),
                     drift_text().replace("@ DRIFT 3405.000000", "@ DRIFT 3105.000000")):
            with self.assertRaises(MeasurementError):
                bench.drift_figures(bench.parse_record(text), WINDOW)

    def test_step_without_relock_and_recalibration_are_counted(self):
        text = drift_text(locks=(3209, 13189), handoffs=((2841, 8, 11), (20000, 8, 12)))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        self.assertAlmostEqual(result["relock_ns"][0], 440.0, places=6)
        self.assertTrue(math.isinf(result["relock_ns"][1]))
        self.assertEqual(result["recalibrations"], 1)

    def test_steps_after_a_recalibration_count_from_its_band(self):
        text = drift_text(bands=((12749, 9), (17041, 10), (22000, 6)), locks=(3209, 13189, 17489, 21000, 22440),
                          handoffs=((2841, 8, 11), (20000, 5, 12)))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        self.assertEqual(result["moves"], [1, 1, 1])
        self.assertEqual(result["recalibrations"], 1)
        np.testing.assert_allclose(result["relock_ns"], [440.0, 448.0, 440.0], atol=1e-6)

    def test_step_back_is_a_reversal_in_both_orders(self):
        up_down = bench.drift_figures(bench.parse_record(drift_text(bands=((12749, 9), (17041, 8)))), WINDOW)
        self.assertEqual(up_down["moves"], [1, -1])
        self.assertEqual(up_down["reversals"], 1)
        down_up = bench.drift_figures(bench.parse_record(drift_text(bands=((12749, 7), (17041, 8)))), WINDOW)
        self.assertEqual(down_up["moves"], [-1, 1])
        self.assertEqual(down_up["reversals"], 1)
        twice = drift_text(bands=((12749, 9), (17041, 8), (19000, 9)), locks=(3209, 13189, 17489, 19400))
        self.assertEqual(bench.drift_figures(bench.parse_record(twice), WINDOW)["reversals"], 2)
        with self.assertRaises(MeasurementError):
            bench.drift_figures(bench.parse_record(drift_text(bands=((12749, 10),))), WINDOW)

    def test_a_recalibration_between_is_no_reversal(self):
        text = drift_text(bands=((12749, 9), (22000, 7)), locks=(3209, 13189, 21000, 22440),
                          handoffs=((2841, 8, 11), (20000, 8, 12)))
        result = bench.drift_figures(bench.parse_record(text), WINDOW)
        self.assertEqual(result["moves"], [1, -1])
        self.assertEqual(result["reversals"], 0)

    def test_missing_lines_fail(self):
        for text in (drift_text(vrange=None), drift_text(drift=False), drift_text(locks=())):
            with self.assertRaises(MeasurementError):
                bench.drift_figures(bench.parse_record(text), WINDOW)
        with self.assertRaises(MeasurementError):
            bench.parse_record(drift_text().replace("@ VRANGE 0.260000 0.470000", "@ VRANGE 0.26"))
        with self.assertRaises(MeasurementError):
            bench.drift_figures(bench.parse_record(drift_text(vrange=(0.31, 0.52, 1e9, -1e9))), WINDOW)

    def evaluate(self, runs, stepped):
        lines, info, assertions = bench.drift_evaluate(runs, stepped, WINDOW)
        figures = {}
        for name, value in lines:
            self.assertNotIn(name, figures)
            figures[name] = value
        return figures, info, assertions

    def test_evaluate_known_answer(self):
        runs = {-6.21: bench.parse_record(drift_text(bands=(), vrange=(0.26, 0.47, 0.27, 0.44))),
                5.94: bench.parse_record(drift_text(bands=(), vrange=(0.23, 0.40, 0.24, 0.39)))}
        stepped = {-20.0: bench.parse_record(drift_text(vrange=(0.26, 0.52, 0.27, 0.51))),
                   20.0: bench.parse_record(drift_text(bands=((12749, 7), (17041, 6)), locks=(3209, 13189, 17541),
                                                       vrange=(0.15, 0.40, 0.16, 0.39)))}
        figures, info, assertions = self.evaluate(runs, stepped)
        # the margin comes from the measured drift only, where no step is wanted
        self.assertAlmostEqual(figures["band_drift_margin_pct"], 10.0, places=6)
        self.assertEqual(figures["band_drift_steps_without_relock"], 0)
        self.assertEqual(figures["band_drift_recalibrations"], 0)
        self.assertEqual(figures["band_drift_reversals"], 0)
        self.assertAlmostEqual(figures["band_drift_relock_worst_ns"], 500.0, places=6)
        self.assertEqual(info["band_drift_steps"], 4)
        self.assertEqual(info["band_drift_fast_stepped_steps"], 2)
        self.assertAlmostEqual(info["band_drift_fast_stepped_margin_pct"], -50 / 3, places=6)
        self.assertEqual(assertions, [])
        swapped = {-6.21: runs[5.94], 5.94: runs[-6.21]}
        swapped_steps = {-20.0: stepped[20.0], 20.0: stepped[-20.0]}
        figures, _, _ = self.evaluate(swapped, swapped_steps)
        self.assertAlmostEqual(figures["band_drift_margin_pct"], 10.0, places=6)
        self.assertAlmostEqual(figures["band_drift_relock_worst_ns"], 500.0, places=6)

    def test_evaluate_counts_every_run(self):
        runs = {-6.21: bench.parse_record(drift_text(bands=((12749, 9), (17041, 8)))),
                5.94: bench.parse_record(drift_text(bands=()))}
        stepped = {-20.0: bench.parse_record(drift_text(locks=(3209, 13189), handoffs=((2841, 8, 11), (20000, 8, 12)))),
                   20.0: bench.parse_record(drift_text())}
        figures, _, _ = self.evaluate(runs, stepped)
        self.assertEqual(figures["band_drift_steps_without_relock"], 1)
        self.assertEqual(figures["band_drift_recalibrations"], 1)
        self.assertEqual(figures["band_drift_reversals"], 1)
        self.assertAlmostEqual(figures["band_drift_relock_worst_ns"], 448.0, places=6)

    def test_evaluate_counts_losses_away_from_a_step(self):
        lossy = drift_text(bands=(), locks=(3209, 9400), unlocks=(9000,))
        twice = drift_text(locks=(3209, 5400, 13189, 14400, 17489), unlocks=(5000, 12757, 14000, 17049))
        runs = {-6.21: bench.parse_record(lossy), 5.94: bench.parse_record(drift_text(bands=()))}
        stepped = {-20.0: bench.parse_record(drift_text()), 20.0: bench.parse_record(twice)}
        for order in (1, -1):
            figures, _, assertions = self.evaluate(dict(list(runs.items())[::order]),
                                                   dict(list(stepped.items())[::order]))
            self.assertEqual(figures["band_drift_losses_without_step"], 3)
            self.assertEqual(figures["band_drift_steps_without_relock"], 0)
            self.assertAlmostEqual(figures["band_drift_relock_worst_ns"], 448.0, places=6)
            self.assertEqual(len(assertions), 3)
            self.assertIn("ASSERTION drift_slow: LOCK lost at 9.0000 us away from a band step", assertions)
            self.assertIn("ASSERTION drift_fast_stepped: LOCK lost at 14.0000 us away from a band step", assertions)
        figures, _, assertions = self.evaluate({5.94: bench.parse_record(drift_text(bands=()))},
                                               {20.0: bench.parse_record(drift_text())})
        self.assertEqual(figures["band_drift_losses_without_step"], 0)
        self.assertEqual(assertions, [])

    def test_stepped_run_without_a_step_fails_its_rows(self):
        runs = {-6.21: bench.parse_record(drift_text(bands=())), 5.94: bench.parse_record(drift_text(bands=()))}
        stepped = {-20.0: bench.parse_record(drift_text(bands=())), 20.0: bench.parse_record(drift_text(bands=()))}
        figures, _, assertions = self.evaluate(runs, stepped)
        self.assertNotIn("band_drift_relock_worst_ns", figures)
        self.assertEqual(len(assertions), 2)
        self.assertTrue(all(line.startswith("ASSERTION ") for line in assertions))

    def test_evaluate_needs_both_sets(self):
        runs = {5.94: bench.parse_record(drift_text(bands=()))}
        for args in (({}, runs), (runs, {})):
            with self.assertRaises(MeasurementError):
                bench.drift_evaluate(*args, WINDOW)


class Image(unittest.TestCase):
    def test_an_image_left_by_an_earlier_run_is_built_again(self):
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            stale = pathlib.Path(tmp) / "model.vvp"
            stale.write_text("an image of older sources\n")
            image = bench.model_image(tmp)
            self.assertEqual(image, stale.resolve())
            self.assertNotEqual(image.read_bytes(), b"an image of older sources\n")
            built = image.stat().st_mtime_ns
            # a second call in the same process keeps the image it built
            self.assertEqual(bench.model_image(tmp).stat().st_mtime_ns, built)
