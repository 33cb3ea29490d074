import importlib.util
import pathlib
import tempfile
import unittest.mock

import numpy as np

from boatswain import measure, spice
from boatswain.measure import MeasurementError
from tests.listing import Case

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "ring_step.py"
spec = importlib.util.spec_from_file_location("ring_step_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7
T_STEP = 10e-9
T_STOP = 14e-9


def square(t, phase):
    """Square wave of phase `phase` (cycles) with 5 ps ramps at 200 ps a period."""
    fraction = phase % 1.0
    v = np.where(fraction < 0.5, VDD, 0.0)
    edge = 5e-12 / 200e-12
    v = np.where(fraction < edge, VDD * fraction / edge, v)
    return np.where((fraction >= 0.5) & (fraction < 0.5 + edge), VDD * (1 - (fraction - 0.5) / edge), v)


def copies(lag, f_after):
    """Kept copy at 5 GHz; the stepped copy runs at f_after from the step's middle on and falls
    `lag` cycles behind there."""
    t = np.arange(0.0, T_STOP + 0.1e-9, 0.25e-12)
    tau = T_STEP + bench.T_EDGE / 2
    kept = 5e9 * t + 0.3
    stepped = np.where(t < tau, kept, 5e9 * tau + 0.3 + f_after * (t - tau) - lag)
    # the shift appears as one jump, well inside the settling time
    return t, square(t, kept), square(t, stepped)


class PhaseStepTest(Case):
    def measure(self, lag, f_after):
        t, kept, stepped = copies(lag, f_after)
        return bench.phase_step(t, kept, stepped, VDD, T_STEP, bench.T_SETTLE, T_STOP, bench.T_BEFORE)

    def test_known_steps_both_signs(self):
        for lag, f_after in ((0.06, 5.4e9), (-0.15, 4.6e9), (0.15, 5.4e9)):
            step = self.measure(lag, f_after)
            self.assertAlmostEqual(step["phase_step_ui"], lag, delta=0.001)
            self.assertAlmostEqual(step["phase_step_ps"], lag * 200, delta=0.2)
            self.assertAlmostEqual(step["f_kept_ghz"], 5.0, delta=1e-4)
            self.assertAlmostEqual(step["f_stepped_ghz"], f_after / 1e9, delta=1e-4)

    def test_frequency_step_alone_is_no_phase_step(self):
        step = self.measure(0.0, 5.4e9)
        self.assertLess(abs(step["phase_step_ps"]), 0.2)

    def test_interval_across_the_step(self):
        # The last rising edge before the step is 70 ps before it, and the stepped copy needs
        # 0.8 cycles at 5.4 GHz (or 0.5 at 4.6 GHz) to the next.
        for lag, f_after, interval in ((0.15, 5.4e9, 70e-12 + 0.8 / 5.4e9),
                                       (-0.15, 4.6e9, 70e-12 + 0.5 / 4.6e9)):
            step = self.measure(lag, f_after)
            self.assertAlmostEqual(step["interval_spread"], abs(interval * f_after - 1), delta=0.002)
        self.assertLess(self.measure(0.0, 5.0e9)["interval_spread"], 0.002)


class EdgeRecordTest(Case):
    """Edges after the step are numbered by count, so a runt or a missing crossing must raise."""

    def rising(self, v, t_after):
        t = copies(0.0, 5.0e9)[0]
        times = measure.edges(t, v, VDD / 2, "rise")
        return times[times > t_after][0]

    def runt(self, t, v, t_after):
        """A 15 ps pulse a quarter period after the first rising edge past t_after, in the low half."""
        start = self.rising(v, t_after) + 140e-12
        v = v.copy()
        v[(t >= start) & (t < start + 15e-12)] = VDD
        return v

    def missing(self, t, v, t_after):
        """The first high half past t_after held low."""
        start = self.rising(v, t_after) - 10e-12
        v = v.copy()
        v[(t >= start) & (t < start + 120e-12)] = 0.0
        return v

    def assert_fails(self, t, kept, stepped):
        with self.assertRaises(MeasurementError):
            bench.phase_step(t, kept, stepped, VDD, T_STEP, bench.T_SETTLE, T_STOP, bench.T_BEFORE)

    def test_runt_or_missing_edge_fails(self):
        t, kept, stepped = copies(0.06, 5.4e9)
        tau = T_STEP + bench.T_EDGE / 2
        # just after the step, and inside the fit
        for t_after in (tau, tau + 3e-9):
            for spoil in (self.runt, self.missing):
                with self.subTest(t_after=t_after, spoil=spoil.__name__, copy="stepped"):
                    self.assert_fails(t, kept, spoil(t, stepped, t_after))
                with self.subTest(t_after=t_after, spoil=spoil.__name__, copy="kept"):
                    self.assert_fails(t, spoil(t, kept, t_after), stepped)

    def test_clean_record_passes(self):
        t, kept, stepped = copies(0.06, 5.4e9)
        step = bench.phase_step(t, kept, stepped, VDD, T_STEP, bench.T_SETTLE, T_STOP, bench.T_BEFORE)
        self.assertLess(step["interval_spread"], bench.INTERVAL_SPREAD)

    def test_missing_or_garbled_record_fails(self):
        t, kept, stepped = copies(0.06, 5.4e9)
        spoiled = stepped.copy()
        spoiled[t.size // 2] = np.nan
        cases = {"NaN sample": (t, kept, spoiled),
                 "short copy": (t, kept, stepped[:-10]),
                 "time reversed": (t[::-1], kept, stepped),
                 "empty": (np.array([]), np.array([]), np.array([])),
                 "flat copy": (t, kept, np.zeros_like(t)),
                 "text": (t, kept, "step")}
        for name, (times, first, second) in cases.items():
            with self.subTest(name):
                self.assert_fails(times, first, second)

    def test_record_ending_early_fails(self):
        t, kept, stepped = copies(0.06, 5.4e9)
        early = t < T_STEP + bench.T_SETTLE + 0.3e-9
        self.assert_fails(t[early], kept[early], stepped[early])

    def test_copies_apart_before_step_fail(self):
        t, kept, stepped = copies(0.05, 5.4e9)
        late = square(t, 5e9 * t + 0.3 - 0.01)
        with self.assertRaises(MeasurementError):
            bench.phase_step(t, kept, late, VDD, T_STEP, bench.T_SETTLE, T_STOP, bench.T_BEFORE)

    def test_stopped_copy_fails(self):
        t, kept, stepped = copies(0.05, 5.4e9)
        stepped[t > T_STEP + 0.2e-9] = 0.0
        with self.assertRaises(MeasurementError):
            bench.phase_step(t, kept, stepped, VDD, T_STEP, bench.T_SETTLE, T_STOP, bench.T_BEFORE)


class BankNodeTest(Case):
    def test_least_and_mean_before_step(self):
        t = np.linspace(0.0, T_STOP, 14001)
        low = 0.4 + 0.3 * np.sin(2 * np.pi * 5e9 * t)
        high = np.where(t < T_STEP, -0.1 + 0.2 * (t > 9e-9), 0.5)
        nodes = bench.bank_nodes(t, [low, high, low, high], T_STEP, bench.T_BEFORE)
        self.assertAlmostEqual(nodes["b0"][0], 0.1, delta=1e-3)
        self.assertAlmostEqual(nodes["b0"][1], 0.4, delta=2e-3)
        self.assertAlmostEqual(nodes["b1"][0], -0.1, delta=1e-9)
        self.assertAlmostEqual(nodes["b1"][1], 0.0, delta=2e-3)

    def test_no_samples_fail(self):
        t = np.linspace(T_STEP, T_STOP, 100)
        with self.assertRaises(MeasurementError):
            bench.bank_nodes(t, [np.zeros_like(t)] * 4, T_STEP, bench.T_BEFORE)


class DeckTest(Case):
    def test_bits_of_both_copies(self):
        with tempfile.TemporaryDirectory() as folder:
            text = bench.deck(spice.Corner("tt"), pathlib.Path(folder), 7, 8, 0.5)
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vband")}
        self.assertEqual(lines["Vband0_k"].split(None, 3)[3], "pwl(0 0 5e-11 0.7)")
        self.assertEqual(lines["Vband3_k"].split(None, 3)[3], "pwl(0 0 5e-11 0)")
        self.assertEqual(lines["Vband0_s"].split(None, 3)[3], "pwl(0 0 5e-11 0.7 5.7e-08 0.7 5.7025e-08 0)")
        self.assertEqual(lines["Vband3_s"].split(None, 3)[3], "pwl(0 0 5e-11 0 5.7e-08 0 5.7025e-08 0.7)")
        self.assertIn("Vctrl VCTRL 0 0.5\n", text)
        self.assertIn("tran 1p 6.2e-08 0 5p uic", text)
        self.assertIsNone(spice.FIELD.search(text))

    def test_step_after_the_reference_settles(self):
        # enable at 2 ns, reference within 0.1 % by 54.8 ns after it at every corner
        with tempfile.TemporaryDirectory() as folder:
            text = bench.deck(spice.Corner("tt"), pathlib.Path(folder), 7, 8, 0.5)
        self.assertIn("Ven en_drive 0 pwl(0 0 2e-09 0 2.025e-09", text)
        self.assertGreaterEqual(bench.T_STEP - 2e-9, 54.8e-9)
        self.assertGreaterEqual(bench.T_STOP, bench.T_STEP + bench.T_SETTLE + 3e-9)


class CornerTest(Case):
    SIGNOFF = {"SIGNOFF_HEADER": "/nonexistent/header.spice", "SIGNOFF_NETLIST": "/nonexistent/cells.spice",
               "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
               "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.1"}

    def test_signoff_temperature_and_supply(self):
        with unittest.mock.patch.dict("os.environ", self.SIGNOFF, clear=True):
            corner = bench.bench_corner()
        self.assertEqual((corner.name, corner.temp, corner.vdd), ("ss_hot", 125.0, 0.665))

    def test_temperature_under_signoff_fails(self):
        with unittest.mock.patch.dict("os.environ", self.SIGNOFF, clear=True):
            with self.assertRaises(spice.SimulationError):
                bench.bench_corner(temp=-40.0)

    def test_temperature_outside_signoff_reaches_the_header(self):
        with unittest.mock.patch.dict("os.environ", {}, clear=True):
            corner = bench.bench_corner("ss_hot", temp=-40.0)
        with tempfile.TemporaryDirectory() as folder:
            fields = corner.deck_fields(folder)
            header = pathlib.Path(fields["header"]).read_text()
        self.assertIn(".temp -40.0\n", header)
        self.assertNotIn(".temp 125", header)
