import importlib.util
import math
import pathlib
import tempfile

import numpy as np

from boatswain import phase_noise as pn
from boatswain.measure import MeasurementError
from tests.listing import Case

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.py"
spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
CASES = ROOT / "tests" / "cases" / "noise"

PERIOD = 200e-12


def kicked_edges(kicks, shifts, count=200, period=PERIOD, jitter=0.0, drift=0.0):
    """Rising edges of a clock that each kick moves by its shift from the next edge on."""
    rng = np.random.default_rng(7)
    n = np.arange(count)
    edges = 1e-9 + n * period + drift * n ** 2 + rng.normal(0, jitter, count)
    for t, shift in zip(kicks, shifts):
        edges[edges > t] += shift
    return edges


class KickShiftTest(Case):
    kicks = 1e-9 + PERIOD * np.array([20.3, 32.7, 44.1, 56.9, 68.5])
    shifts = np.array([0.6e-12, -0.9e-12, 0.2e-12, -0.05e-12, 1.1e-12])

    def test_known_shifts(self):
        edges = kicked_edges(self.kicks, self.shifts)
        period, found, residual = pn.kick_shifts(edges, self.kicks, 3)
        np.testing.assert_allclose(found, self.shifts, atol=1e-16)
        self.assertAlmostEqual(period, PERIOD, delta=1e-16)
        self.assertLess(residual, 1e-17)

    def test_shifts_through_drift_and_edge_noise(self):
        edges = kicked_edges(self.kicks, self.shifts, jitter=5e-15, drift=1e-17)
        _, found, residual = pn.kick_shifts(edges, self.kicks, 3)
        np.testing.assert_allclose(found, self.shifts, atol=1e-14)
        self.assertGreater(residual, 1e-15)

    def test_settling_edges_left_out(self):
        # the first edges after a kick carry half its shift, as while the amplitude settles
        edges = kicked_edges(self.kicks, self.shifts)
        for t, shift in zip(self.kicks, self.shifts):
            first = np.flatnonzero(edges > t)[0]
            edges[first] -= shift / 2
        _, found, _ = pn.kick_shifts(edges, self.kicks, 3)
        np.testing.assert_allclose(found, self.shifts, atol=1e-16)

    def test_kicks_too_close_fail(self):
        edges = kicked_edges([self.kicks[0]], [0.0])
        with self.assertRaises(MeasurementError):
            pn.kick_shifts(edges, [self.kicks[0], self.kicks[0] + 3.5 * PERIOD], 3)

    def test_kick_past_record_fails(self):
        edges = kicked_edges([], [], count=30)
        with self.assertRaises(MeasurementError):
            pn.kick_shifts(edges, [edges[-2]], 3)

    def test_garbled_edges_fail(self):
        edges = kicked_edges(self.kicks, self.shifts)
        edges[50] = np.nan
        with self.assertRaises(MeasurementError):
            pn.kick_shifts(edges, self.kicks, 3)
        with self.assertRaises(MeasurementError):
            pn.kick_shifts(edges[::-1], self.kicks, 3)


class IsfTest(Case):
    def test_earlier_edge_is_a_lead(self):
        # 1 ps early at 200 ps is 2 pi / 200 rad; per 1 fC
        isf = pn.isf_from_shifts([-1e-12, 2e-12], [1e-15, 2e-15], PERIOD)
        np.testing.assert_allclose(isf, [2 * np.pi / 200 / 1e-15, -2 * np.pi / 200 / 1e-15])

    def test_kick_phase_from_last_node_edge(self):
        node = np.array([0.0, 200e-12, 400e-12])
        phases = pn.kick_phases(node, [250e-12, 390e-12, 410e-12], PERIOD)
        np.testing.assert_allclose(phases, [0.25, 0.95, 0.05])
        with self.assertRaises(MeasurementError):
            pn.kick_phases(node, [-1e-12], PERIOD)

    def test_periodic_interpolation_wraps(self):
        value = pn.periodic_interp([0.1, 0.0, 1.5, 0.95], [0.1, 0.9, 0.5], [1.0, -1.0, 3.0])
        np.testing.assert_allclose(value, [1.0, 0.0, 3.0, -0.5], atol=1e-12)
        with self.assertRaises(MeasurementError):
            pn.periodic_interp(0.5, [0.2, 0.2], [1.0, 2.0])

    def test_linearity_ratio(self):
        self.assertAlmostEqual(pn.linearity_ratio(0.5e-12, 1.0e-12), 2.0)
        with self.assertRaises(MeasurementError):
            pn.linearity_ratio(0.0, 1e-12)

    def test_kick_plan_spreads_phases(self):
        reference = {"period": PERIOD, "t_reference": 5e-9,
                     "rising": [np.arange(0, 10e-9, PERIOD) + offset
                                for offset in (0.0, 2 * PERIOD / 3, PERIOD / 3)]}
        plan, t_stop = bench.kick_plan(reference, bench.isf_targets())
        self.assertEqual(len(plan), 3 * bench.KICKS_PER_NODE)
        self.assertLessEqual(len(plan) + 4, 50)
        times = np.array([t for _, t, _ in plan])
        self.assertTrue(np.all(np.diff(times) > (bench.KICK_SPACING - 2) * PERIOD))
        self.assertGreater(t_stop, times[-1] + bench.KICK_SKIP * PERIOD)
        phases = [pn.kick_phases(reference["rising"][node], [t], PERIOD)[0] for node, t, _ in plan]
        gaps = np.diff(np.sort(phases))
        self.assertLess(np.max(gaps), 1.5 / (3 * bench.KICKS_PER_NODE))

    def test_linearity_kicks_at_both_peaks_in_any_order(self):
        for phases, isf in (([0.1, 0.4, 0.9], [0.5, -3.0, 2.5]), ([0.9, 0.4, 0.1], [2.5, -3.0, 0.5])):
            targets = bench.linearity_targets(phases, isf)
            self.assertEqual(targets, [(0, 0.9, 1.0), (0, 0.9, 2.0), (0, 0.4, 1.0), (0, 0.4, 2.0)])


class CyclostationaryTest(Case):
    freq = np.array([1e3, 1e4, 1e5, 1e6])

    def test_white_noise_with_flat_isf(self):
        # Gamma / q_max constant: S_phi = g^2 S_i / w^2
        isf = np.full(8, 3e13)
        flicker = np.zeros((8, 4))
        white = np.full(8, 1e-24)
        psd = pn.cyclostationary_phase_psd(self.freq, isf, flicker, white)
        np.testing.assert_allclose(psd, 9e26 * 1e-24 / (2 * np.pi * self.freq) ** 2)

    def test_white_noise_takes_mean_square(self):
        isf = np.array([1.0, -1.0, 1.0, -1.0]) * 1e13
        white = np.array([4e-24, 0.0, 0.0, 0.0])
        psd = pn.cyclostationary_phase_psd(self.freq, isf, np.zeros((4, 4)), white)
        np.testing.assert_allclose(psd, 1e26 * 1e-24 / (2 * np.pi * self.freq) ** 2)

    def test_flicker_takes_square_of_mean(self):
        # an ISF of zero mean leaves no flicker, one of mean g0 leaves g0^2 S_f
        flicker = np.tile(1e-20 / self.freq, (4, 1))
        odd = pn.cyclostationary_phase_psd(self.freq, np.array([1, -1, 1, -1]) * 1e13, flicker, np.zeros(4))
        np.testing.assert_allclose(odd, 0.0, atol=1e-300)
        even = pn.cyclostationary_phase_psd(self.freq, np.array([2, 0, 2, 0]) * 1e13, flicker, np.zeros(4))
        np.testing.assert_allclose(even, 1e26 * flicker[0] / (2 * np.pi * self.freq) ** 2)

    def test_shape_mismatch_and_negative_fail(self):
        with self.assertRaises(MeasurementError):
            pn.cyclostationary_phase_psd(self.freq, np.ones(4), np.zeros((3, 4)), np.zeros(4))
        with self.assertRaises(MeasurementError):
            pn.cyclostationary_phase_psd(self.freq, np.ones(4), np.zeros((4, 4)), -np.ones(4))

    def test_frequency_noise(self):
        np.testing.assert_allclose(pn.frequency_noise_phase_psd([1e3, 1e6], [1e6, 1e6]), [1.0, 1e-6])

    def test_pulsed_noise(self):
        # white noise of a source on for 1 % of the time falls 100 times, flicker 10^4 times
        np.testing.assert_allclose(pn.pulsed_psd([1.0], [1.0], 0.01), [1e-4 + 1e-2])
        with self.assertRaises(MeasurementError):
            pn.pulsed_psd([1.0], [1.0], 1.5)


class IntegrationTest(Case):
    def test_flat_spectrum(self):
        freq = np.logspace(3, 9, 61)
        s = np.full(freq.size, 1e-12)
        jitter = pn.rms_jitter(freq, s, 5e9, (10e3, 125e6))
        self.assertAlmostEqual(jitter, math.sqrt(1e-12 * (125e6 - 10e3)) / (2 * math.pi * 5e9),
                               delta=jitter * 1e-9)

    def test_one_over_f_squared(self):
        # S = A / f^2 integrates to A (1/f1 - 1/f2), on a coarse grid too
        freq = np.logspace(3, 9, 13)
        a = 1e-2
        jitter = pn.rms_jitter(freq, a / freq ** 2, 5e9, (10e3, 125e6))
        exact = math.sqrt(a * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 5e9)
        self.assertAlmostEqual(jitter, exact, delta=exact * 1e-9)

    def test_one_over_f(self):
        freq = np.logspace(3, 9, 7)
        self.assertAlmostEqual(pn.integrate_power_law(freq[1:3], 1 / freq[1:3]), math.log(10), places=12)

    def test_band_outside_simulation_fails(self):
        freq = np.logspace(5, 9, 5)
        with self.assertRaises(MeasurementError):
            pn.rms_jitter(freq, np.ones(5), 5e9, (10e3, 125e6))

    def test_dbc(self):
        self.assertAlmostEqual(float(pn.dbc(2e-10)), -100.0)

    def test_total_and_largest_in_both_orders(self):
        total, largest = pn.total_jitter({"ring": 3e-12, "v2i": 4e-12})
        self.assertAlmostEqual(total, 5e-12)
        self.assertEqual(largest, "v2i")
        total, largest = pn.total_jitter({"v2i": 4e-12, "ring": 3e-12})
        self.assertAlmostEqual(total, 5e-12)
        self.assertEqual(largest, "v2i")
        total, largest = pn.total_jitter({"v2i": 3e-12, "ring": 4e-12})
        self.assertEqual(largest, "ring")
        with self.assertRaises(MeasurementError):
            pn.total_jitter({})
        with self.assertRaises(MeasurementError):
            pn.total_jitter({"ring": "x"})


class LoopTest(Case):
    freq = np.logspace(3, 10, 141)
    args = dict(icp=50e-6, kvco=2.5e9, r=12e3, c1=6e-12, c2=0.2e-12, ratio=20)

    def test_filter_impedance(self):
        z = pn.filter_impedance([1.0, 1e12], 12e3, 6e-12, 0.2e-12)
        self.assertAlmostEqual(abs(z[0]) * 2 * math.pi * 6.2e-12, 1.0, places=6)
        self.assertAlmostEqual(abs(z[1]) * 2 * math.pi * 1e12 * 0.2e-12, 1.0, places=3)

    def test_vco_noise_high_passed(self):
        loop = pn.open_loop(self.freq, **self.args)
        vco = pn.vco_transfer(self.freq, loop)
        self.assertLess(vco[0], 1e-6)
        self.assertAlmostEqual(vco[-1], 1.0, places=3)
        # type II: |1 / (1 + G)|^2 rises as f^4 far below the bandwidth
        slope = math.log10(vco[10] / vco[0]) / math.log10(self.freq[10] / self.freq[0])
        self.assertAlmostEqual(slope, 4.0, delta=0.05)

    def test_control_noise_low_passed(self):
        loop = pn.open_loop(self.freq, **self.args)
        control = pn.control_transfer(self.freq, loop, self.args["kvco"])
        # far below the bandwidth the loop holds the phase: 2 pi N / (Icp Z) per volt
        z = pn.filter_impedance(self.freq[0], 12e3, 6e-12, 0.2e-12)
        self.assertAlmostEqual(control[0] / abs(2 * math.pi * 20 / (50e-6 * z)) ** 2, 1.0, places=3)
        # far above it the VCO integrates: (Kvco / f)^2
        self.assertAlmostEqual(control[-1] / (2.5e9 / self.freq[-1]) ** 2, 1.0, places=2)

    def test_unity_gain_and_margin(self):
        loop = pn.open_loop(self.freq, **self.args)
        crossing, margin = pn.unity_gain(self.freq, loop)
        # the plan's 12 MHz for Icp R of 0.6 V at N = 20, and at most 69.6 degrees for C1/C2 = 30
        self.assertGreater(crossing, 9e6)
        self.assertLess(crossing, 14e6)
        self.assertGreater(margin, 55)
        self.assertLess(margin, 69.7)

    def test_bad_loop_fails(self):
        with self.assertRaises(MeasurementError):
            pn.open_loop(self.freq, **(self.args | {"icp": -1e-6}))
        with self.assertRaises(MeasurementError):
            pn.unity_gain(self.freq, np.full(self.freq.size, 0.5))


class LockedPointTest(Case):
    def test_nearest_band_either_side(self):
        self.assertEqual(pn.nearest_band([4.6e9, 4.95e9, 5.2e9], 5e9), 1)
        self.assertEqual(pn.nearest_band([4.6e9, 4.8e9, 5.1e9], 5e9), 2)

    def test_control_and_slope(self):
        levels = np.linspace(0.15, 0.55, 9)
        curve = 4e9 + 2.5e9 * levels
        control, slope = pn.control_for(levels, curve, 5e9)
        self.assertAlmostEqual(control, 0.4)
        self.assertAlmostEqual(slope / 1e9, 2.5)

    def test_target_outside_band_fails(self):
        levels = np.linspace(0.15, 0.55, 9)
        with self.assertRaises(MeasurementError):
            pn.control_for(levels, 4e9 + 1e9 * levels, 5e9)
        with self.assertRaises(MeasurementError):
            pn.control_for(levels, 5.5e9 - 1e9 * levels, 5e9)

    def test_burst_gain_and_trim(self):
        levels = np.linspace(0.15, 0.55, 9)
        curve = 4e9 + 2.5e9 * levels
        gain = pn.burst_gain(levels, curve, 0.35, 0.3)
        self.assertAlmostEqual(gain, 2.5e9 * 0.3 * 64e-9)
        self.assertEqual(pn.trim_code(20, 48), 17)
        self.assertEqual(pn.trim_code(20, 500), 0)
        self.assertEqual(pn.trim_code(20, 10), 63)
        with self.assertRaises(MeasurementError):
            pn.burst_gain(levels, curve, 0.35, 0.5)


class NoiseTableTest(Case):
    def test_table_split_by_device(self):
        table = bench.noise_columns(CASES / "spectrum.txt")
        devices = pn.split_noise(table)
        self.assertEqual(sorted(devices), ["n.xring.x1.nn", "r.xlpf.r1"])
        total, flicker = devices["n.xring.x1.nn"]
        np.testing.assert_allclose(total, [2e-16, 1e-16])
        np.testing.assert_allclose(flicker, [1e-16, 0.0])
        np.testing.assert_allclose(devices["r.xlpf.r1"][1], [0.0, 0.0])

    def test_negative_density_fails(self):
        table = bench.noise_columns(CASES / "spectrum.txt")
        table["onoise_r.xlpf.r1"] = -table["onoise_r.xlpf.r1"]
        with self.assertRaises(MeasurementError):
            pn.split_noise(table)

    def test_garbled_table_fails(self):
        for name in ("spectrum_short_row.txt", "spectrum_text.txt", "missing.txt"):
            with self.assertRaises(Exception, msg=name):
                bench.noise_columns(CASES / name)

    def test_blocks(self):
        self.assertEqual(bench.block_of("n.xring.x1.nps"), "ring")
        self.assertEqual(bench.block_of("r.xbias.rf"), "bias")
        self.assertEqual(bench.block_of("n.xcp.nup0"), "pump")
        self.assertEqual(bench.block_of("nibn"), None)


class DeckTest(Case):
    """The bench's plain decks, filled in for a run folder at tt; nothing is simulated."""

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = pathlib.Path(temporary.name)
        self.corner = bench.spice.Corner("tt")

    @staticmethod
    def source(text, name):
        line = next(line for line in text.splitlines() if line.split()[:1] == [name])
        return line.split(None, 3)[3]

    def test_kicks_go_to_their_node_in_time_order(self):
        # two kicks on the middle node given out of order, one on the output node, none on n2
        kicks = [(1, 3e-9, 2e-4), (0, 2e-9, -1e-4), (1, 1e-9, 1e-4)]
        text = bench.vco_deck(self.corner, self.folder, [(0.0, 9)], [(0.0, 0.35)], 5e-9,
                              ["v(RING)"], "kicks", ("trap", "1p"), kicks=kicks)
        self.assertIsNone(bench.spice.FIELD.search(text))
        rise, flat = bench.KICK_RISE, bench.KICK_FLAT
        self.assertEqual(self.source(text, "Ikick0"), bench.pwl(
            [(0.0, 0.0), (2e-9, 0.0), (2e-9 + rise, -1e-4), (2e-9 + rise + flat, -1e-4),
             (2e-9 + 2 * rise + flat, 0.0)]))
        middle = self.source(text, "Ikick1")
        self.assertLess(middle.index("1.000000000e-09"), middle.index("3.000000000e-09"))
        self.assertIn(" 0.0002 ", middle)
        self.assertEqual(self.source(text, "Ikick2"), "0")
        # band 9 = 1001: bits 0 and 3 high
        self.assertEqual([float(self.source(text, f"Vband{bit}")) for bit in range(4)],
                         [0.7, 0, 0, 0.7])
        self.assertIn("Rctrl vctrl_drive VCTRL 1k", text)

    def test_band_scan_takes_vctrl_from_vmid(self):
        text = bench.vco_deck(self.corner, self.folder, [(0.0, 0), (1e-9, 1)], [(0.0, 0.35)], 2e-9,
                              ["v(RING)"], "scan", ("trap", "4p"), control_from_vmid=True)
        self.assertIn("Rctrl VMID VCTRL 1k", text)
        self.assertTrue(self.source(text, "Vband0").startswith("pwl(0.000000000e+00 0 1.000000000e-09 0 "))

    def test_pump_decks_set_the_trim_and_the_pulses(self):
        levels = {"vbn": 0.27, "vrep": 0.35}
        for name, text in (
                ("points", bench.spice.bench_deck("noise_pump_points", self.corner, self.folder,
                                                  **bench.pump_fields(self.corner, 37, 0.35),
                                                  updn=0, updn_bar=0.7)),
                ("noise", bench.spice.bench_deck("noise_pump", self.corner, self.folder,
                                                 **bench.pump_fields(self.corner, 37, 0.35),
                                                 updn=0.7, updn_bar=0, **levels)),
                ("reset", bench.reset_deck(self.corner, self.folder, 37, 0.35, "2p"))):
            with self.subTest(name):
                self.assertIsNone(bench.spice.FIELD.search(text))
                # 37 = 100101
                self.assertEqual([float(self.source(text, f"Vtrim{k}")) for k in range(6)],
                                 [0.7, 0, 0.7, 0, 0, 0.7])
                self.assertEqual(self.source(text, "Vct"), "0.35")

    def test_frozen_deck_holds_the_nodes(self):
        point = {"nodes": [0.1, 0.65, 0.3], "band": [0.7, 0, 0, 0.7]}
        text = bench.frozen_deck(self.corner, self.folder, point, 0.35, 2e9, -3e9, "1e12")
        self.assertIsNone(bench.spice.FIELD.search(text))
        self.assertEqual([self.source(text, f"Vhold{k}") for k in range(3)], ["0.1", "0.65", "0.3"])
        self.assertIn("Bfm fm 0 V = 2.000000e+09*v(VSP_RING) + -3.000000e+09*v(VSN_RING)", text)
        for output in bench.FROZEN_OUTPUTS:
            self.assertIn(f"wrdata {output}.txt all", text)
