import importlib.util
import pathlib
import tempfile

import numpy as np

from boatswain import spice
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
        self.assertEqual(lines["Vband0_s"].split(None, 3)[3], "pwl(0 0 5e-11 0.7 4e-08 0.7 4.0025e-08 0)")
        self.assertEqual(lines["Vband3_s"].split(None, 3)[3], "pwl(0 0 5e-11 0 4e-08 0 4.0025e-08 0.7)")
        self.assertIn("Vctrl VCTRL 0 0.5\n", text)
        self.assertIn("tran 1p 4.5e-08 0 5p uic", text)
        self.assertIsNone(spice.FIELD.search(text))
