import importlib.util
import pathlib
import tempfile

import numpy as np

from boatswain.measure import MeasurementError
from tests.listing import Case

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("pfdcp", ROOT / "benches" / "pfdcp.py")
pfdcp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pfdcp)


class CycleChargesTest(Case):
    def test_constant_current_per_cycle(self):
        # 50 uA for the first 4 ns, then -20 uA
        t = np.linspace(0, 8e-9, 801)
        q = np.where(t < 4e-9, 50e-6 * t, 50e-6 * 4e-9 - 20e-6 * (t - 4e-9))
        charge = pfdcp.cycle_charges(t, q, [0, 2e-9, 4e-9, 8e-9])
        np.testing.assert_allclose(charge, [100e-15, 100e-15, -80e-15], rtol=1e-9)

    def test_bound_outside_record_fails(self):
        t = np.linspace(0, 4e-9, 11)
        with self.assertRaises(MeasurementError):
            pfdcp.cycle_charges(t, t, [0, 5e-9])

    def test_garbled_input_fails(self):
        t = np.linspace(0, 4e-9, 11)
        q = t.copy()
        q[3] = np.nan
        for args in ((t, q, [0, 4e-9]), (t[::-1], t, [0, 4e-9]), (t, t[:5], [0, 4e-9]),
                     (t, t, [4e-9, 0]), (t, t, [1e-9])):
            with self.assertRaises(MeasurementError):
                pfdcp.cycle_charges(*args)


class PulseCurrentsTest(Case):
    def test_up_and_dn_from_extra_charge(self):
        # zero-offset cycle 0.3 fC, 1 ns DN pulse of 48 uA, 1 ns UP pulse of 52 uA
        charge = np.array([9.0, 0.3e-15, 0.3e-15 - 48e-15, 0.3e-15 + 52e-15])
        up, dn = pfdcp.pulse_currents(charge, 1)
        self.assertAlmostEqual(up, 52e-6, delta=1e-12)
        self.assertAlmostEqual(dn, 48e-6, delta=1e-12)


class WorstMismatchTest(Case):
    def test_known_worst_inside_window(self):
        v = np.array([0.0, 0.15, 0.35, 0.55, 0.7])
        up = np.array([50, 51, 50, 45, 10]) * 1e-6
        dn = np.array([5, 49, 50, 55, 50]) * 1e-6
        pct, at = pfdcp.worst_mismatch_pct(v, up, dn, 0.15, 0.55)
        self.assertAlmostEqual(pct, 20.0, places=9)  # 45 against 55, mean 50
        self.assertAlmostEqual(at, 0.55)

    def test_both_orders_and_signs(self):
        v = np.array([0.2, 0.4])
        first = pfdcp.worst_mismatch_pct(v, [60e-6, 50e-6], [40e-6, 49e-6], 0.15, 0.55)
        second = pfdcp.worst_mismatch_pct(v[::-1], [50e-6, 60e-6], [49e-6, 40e-6], 0.15, 0.55)
        swapped = pfdcp.worst_mismatch_pct(v, [40e-6, 50e-6], [60e-6, 49e-6], 0.15, 0.55)
        for pct, at in (first, second, swapped):
            self.assertAlmostEqual(pct, 40.0, places=9)
            self.assertAlmostEqual(at, 0.2)

    def test_empty_window_and_garbled_input_fail(self):
        v = np.array([0.0, 0.7])
        with self.assertRaises(MeasurementError):
            pfdcp.worst_mismatch_pct(v, [1, 1], [1, 1], 0.15, 0.55)
        with self.assertRaises(MeasurementError):
            pfdcp.worst_mismatch_pct([0.3, 0.4], [1, np.nan], [1, 1], 0.15, 0.55)
        with self.assertRaises(MeasurementError):
            pfdcp.worst_mismatch_pct([0.3, 0.4], [1, 1], [1], 0.15, 0.55)
        with self.assertRaises(MeasurementError):
            pfdcp.worst_mismatch_pct([0.3], [-1e-6], [-1e-6], 0.15, 0.55)


class WorstOfTrimsTest(Case):
    def test_known_worst_and_both_orders(self):
        results = {0: (1.2, 0.55), 17: (0.4, 0.15), 63: (3.1, 0.35)}
        self.assertEqual(pfdcp.worst_of_trims(results), (3.1, 0.35, 63))
        reordered = {63: (0.4, 0.15), 17: (1.2, 0.55), 0: (3.1, 0.35)}
        self.assertEqual(pfdcp.worst_of_trims(reordered), (3.1, 0.35, 0))
        self.assertEqual(pfdcp.worst_of_trims({17: (2.0, 0.2), 0: (0.5, 0.5)}), (2.0, 0.2, 17))

    def test_empty_or_garbled_fails(self):
        for results in ({}, {0: (1.0,)}, {0: (np.nan, 0.3)}, {0: (1.0, 0.3), 17: ("x", 0.3)},
                        {0: (-1.0, 0.3)}, {0: None}):
            with self.assertRaises(MeasurementError):
                pfdcp.worst_of_trims(results)


class ZeroCrossingTest(Case):
    def test_linear_charge(self):
        offsets = np.array([-16.0, -6.0, 6.0, 16.0])
        for zero in (3.7, -4.2):
            charge = 0.05e-15 * (offsets - zero)
            self.assertAlmostEqual(pfdcp.zero_crossing(offsets, charge), zero, places=9)

    def test_falling_charge_and_any_order(self):
        offsets = np.array([16.0, -6.0, 6.0, -16.0])
        charge = -0.05e-15 * (offsets - 2.5)
        self.assertAlmostEqual(pfdcp.zero_crossing(offsets, charge), 2.5, places=9)

    def test_nearest_of_two_crossings(self):
        offsets = np.array([-30.0, -10.0, 10.0, 30.0])
        charge = np.array([1.0, -1.0, 1.0, -1.0])
        self.assertAlmostEqual(pfdcp.zero_crossing(offsets, charge), 0.0, places=9)

    def test_exact_zero_point(self):
        self.assertEqual(pfdcp.zero_crossing([-5.0, 0.0, 5.0], [-1.0, 0.0, 1.0]), 0.0)

    def test_no_crossing_or_garbled_input_fails(self):
        for offsets, charge in (([-6.0, 6.0], [0.1, 0.2]), ([-6.0, 6.0], [np.nan, 0.2]),
                                ([-6.0, 6.0], [0.1]), ([6.0, 6.0], [-1.0, 1.0]), ([1.0], [0.0])):
            with self.assertRaises(MeasurementError):
                pfdcp.zero_crossing(offsets, charge)


class PhaseWindowTest(Case):
    def offsets(self):
        return np.array([0.0] + [s * o for o in range(5, 101, 5) for s in (1, -1)])

    def test_asymmetric_window(self):
        offsets = self.offsets()
        flags = ((offsets >= 0) & (offsets <= 55)) | ((offsets < 0) & (offsets >= -40))
        self.assertEqual(pfdcp.phase_window(offsets, flags), (55.0, 40.0))
        self.assertEqual(pfdcp.phase_window(-offsets, flags), (40.0, 55.0))

    def test_stray_flag_beyond_a_gap_is_ignored(self):
        offsets = self.offsets()
        flags = (np.abs(offsets) <= 30) | (offsets == 70)
        self.assertEqual(pfdcp.phase_window(offsets, flags), (30.0, 30.0))

    def test_unflagged_zero_or_open_window_fails(self):
        offsets = self.offsets()
        with self.assertRaises(MeasurementError):
            pfdcp.phase_window(offsets, (np.abs(offsets) <= 30) & (offsets != 0))
        with self.assertRaises(MeasurementError):
            pfdcp.phase_window(offsets, offsets > -200)
        with self.assertRaises(MeasurementError):
            pfdcp.phase_window(offsets, (np.abs(offsets) <= 30).astype(float))
        with self.assertRaises(MeasurementError):
            pfdcp.phase_window(offsets[:3], np.array([True, True]))


class WorstMagnitudeTest(Case):
    def test_both_orders(self):
        self.assertEqual(pfdcp.worst_magnitude([1.0, -9.5, 3.0]), (9.5, 1))
        self.assertEqual(pfdcp.worst_magnitude([-9.5, 1.0]), (9.5, 0))
        self.assertEqual(pfdcp.worst_magnitude([1.0, -9.5]), (9.5, 1))
        self.assertEqual(pfdcp.worst_magnitude([2.0, 7.0]), (7.0, 1))

    def test_empty_or_garbled_fails(self):
        for values in ([], [1.0, np.nan], [[1.0, 2.0]]):
            with self.assertRaises(MeasurementError):
                pfdcp.worst_magnitude(values)


class PulseWidthTest(Case):
    def test_trapezoid(self):
        t = np.arange(0, 1e-9, 0.5e-12)
        v = np.interp(t, [0, 100e-12, 120e-12, 160e-12, 180e-12, 1e-9], [0, 0, 0.7, 0.7, 0, 0])
        self.assertAlmostEqual(pfdcp.pulse_width(t, v, 0.35, 0, 1e-9), 60e-12, delta=1e-15)

    def test_no_pulse_fails(self):
        t = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(MeasurementError):
            pfdcp.pulse_width(t, np.zeros_like(t) + 0.1, 0.35, 0, 1e-9)


class MismatchNetlistTest(Case):
    NETLIST = "\n".join([
        ".subckt other VDD VSS A", "Nx A A VSS VSS nmos_lvt nfin=1 l=20n", ".ends other",
        ".subckt pfd VDD VSS REF", "N1 a REF VSS VSS nmos_lvt nfin=1 l=20n",
        "N2 a REF VDD VDD pmos_lvt", "+ nfin=2 l=20n ; keeper", "C1 a VSS 1f", ".ends pfd",
        ".subckt cp VDD VSS UP", "N3 b UP VSS VSS nmos_rvt nfin=1 l=40n", ".ends cp"])

    def draws(self, seed):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "cells.spice"
            source.write_text(self.NETLIST)
            target = pfdcp.mismatch_netlist(source, pathlib.Path(folder) / "out.spice", seed)
            text = target.read_text()
        values = {}
        for line in text.splitlines():
            if "delvtrand=" in line:
                values[line.split()[0]] = float(line.split("delvtrand=")[1].split()[0])
        return values, text

    def test_seeded_draws_on_block_devices_only(self):
        values, text = self.draws(7)
        self.assertEqual(sorted(values), ["N1", "N2", "N3"])
        expected = np.random.default_rng(7).normal(0.0, 0.015, 3)
        np.testing.assert_allclose([values["N1"], values["N2"], values["N3"]], expected, rtol=1e-5)
        self.assertIn("nfin=2 l=20n delvtrand=", text)
        self.assertIn("; keeper", text)
        self.assertNotEqual(self.draws(8)[0], values)

    def test_netlist_without_the_blocks_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "cells.spice"
            source.write_text(".subckt other VDD VSS A\nNx A A VSS VSS nmos_lvt nfin=1 l=20n\n.ends other\n")
            with self.assertRaises(pfdcp.spice.SimulationError):
                pfdcp.mismatch_netlist(source, pathlib.Path(folder) / "out.spice", 1)


class DeckTest(Case):
    def deck(self, trim, **options):
        with tempfile.TemporaryDirectory() as folder:
            corner = pfdcp.spice.Corner("tt")
            text, _ = pfdcp.bench_deck(corner, folder, "test", [0, 0], trim, 0.35, **options)
        return text

    def trim_levels(self, text):
        levels = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("Vtrim"):
                levels[int(words[0][5:])] = float(words[3])
        return levels

    def test_six_trim_bits_least_significant_first(self):
        self.assertEqual(self.trim_levels(self.deck(32)), {0: 0, 1: 0, 2: 0, 3: 0, 4: 0, 5: 0.7})
        self.assertEqual(self.trim_levels(self.deck(1)), {0: 0.7, 1: 0, 2: 0, 3: 0, 4: 0, 5: 0})
        self.assertEqual(set(self.trim_levels(self.deck(63)).values()), {0.7})

    def test_bias_block_feeds_pump_and_sources_take_their_resistance(self):
        text = self.deck(17, source_ohms=10)
        self.assertIn("Xbias vddb 0 vddb ibn ibp iring vmid bias", text)
        self.assertIn("trim4 trim5 ibn ibp vctrl vint cp", text)
        self.assertIn("Rct vctrl_src vctrl 10\n", text)
        self.assertIn("Rint vint_src vint 10\n", text)
        self.assertNotIn("Iibn", text)

    def test_fields_filled_and_netlist_replaced(self):
        text = self.deck(17, netlist="/nonexistent/cells_mismatch.spice", vint=0.2,
                         vectors=("v(phok)",), grid="10p", max_step="1p")
        self.assertIsNone(pfdcp.spice.FIELD.search(text))
        self.assertIn(".include /nonexistent/cells_mismatch.spice\n", text)
        self.assertIn("Vct vctrl_src 0 0.35\nRct", text)
        self.assertIn("Vint vint_src 0 0.2\n", text)
        self.assertIn(f"tran 10p {2 * pfdcp.T_REF:.6e} 0 1p\n", text)
        self.assertIn("wrdata data.txt qct qint qpfd qcp v(phok)\n", text)
