import io
import pathlib
import tempfile
import unittest
import unittest.mock
import warnings

import numpy as np

from boatswain import spice
from boatswain.spice import SimulationError
from tests.listing import Case

# same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
HEADER = " time            v(a)            v(b)           \n"


def row(values):
    return "".join(f" {value:.8e} " for value in values) + "\n"


class ReadTableTest(Case):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "out.txt"
        self.rows = [[0.0, 0.0, 0.0], [1.25e-12, 0.35, 1.0e-3], [2.5e-12, 0.7, -2.0e-4],
                     [5.0e-12, 0.69999999, 0.123456789]]

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        self.path.write_text(text)
        return self.path

    def read(self, columns=2):
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            return spice.read_table(self.path, columns)

    def test_good_file_reads_back_exactly(self):
        self.write(HEADER + "".join(row(values) for values in self.rows))
        data = self.read(2)
        expected = np.array([[float(f"{value:.8e}") for value in values] for values in self.rows])
        self.assertEqual(data.shape, (4, 3))
        np.testing.assert_array_equal(data, expected)
        self.assertEqual(data[1, 0], 1.25e-12)
        self.assertEqual(data[3, 2], 1.23456789e-1)

    def test_missing_file(self):
        with self.assertRaises(SimulationError):
            spice.read_table(self.path, 2)

    def test_wrong_column_count(self):
        self.write(HEADER + "".join(row(values) for values in self.rows))
        for columns in (1, 3):
            with self.subTest(columns=columns), self.assertRaises(SimulationError):
                self.read(columns)

    def test_empty_and_header_only(self):
        for text in ("", HEADER, HEADER + row(self.rows[0])):
            with self.subTest(text=text[:20]), self.assertRaises(SimulationError):
                self.write(text)
                self.read(2)

    def test_garbled_text(self):
        good = [row(values) for values in self.rows]
        cases = {
            "word in a row": HEADER + good[0] + " 1.0e-12 oops 0.3\n" + good[2],
            "truncated last row": HEADER + "".join(good) + " 6.0e-12 0.7",
            "log text": HEADER + "Error: no such vector v(c)\n" + "".join(good),
            "binary": "\x00\x01\x02garbage\n\xff\xfe",
        }
        for label, text in cases.items():
            with self.subTest(label), self.assertRaises((SimulationError, ValueError)):
                self.write(text)
                self.read(2)

    def test_nan_value(self):
        self.write(HEADER + row(self.rows[0]) + " 1.0e-12 nan 0.1\n" + row(self.rows[2]))
        with self.assertRaises(SimulationError):
            self.read(2)

    def test_time_not_increasing(self):
        self.write(HEADER + row(self.rows[0]) + row(self.rows[2]) + row(self.rows[1]))
        with self.assertRaises(SimulationError):
            self.read(2)

    def test_missing_header_line(self):
        self.write("".join(row(values) for values in self.rows))
        with self.assertRaises(SimulationError):
            self.read(2)


class NgspiceTableTest(Case):
    def test_transient_reads_back(self):
        deck = "\n".join([
            "wrdata round trip",
            "V1 a 0 PULSE(0 0.7 10p 20p 20p 80p 200p)",
            "R1 a b 1k",
            "C1 b 0 10f",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "tran 1p 1n",
            "wrdata out.txt v(a) v(b)",
            "echo ANALYSIS_DONE",
            ".endc",
            ".end",
            ""])
        with tempfile.TemporaryDirectory() as folder:
            spice.run(deck, folder, "round_trip")
            data = spice.read_table(pathlib.Path(folder) / "out.txt", 2)
        self.assertEqual(data.shape[1], 3)
        self.assertTrue(np.all(np.diff(data[:, 0]) > 0))
        self.assertAlmostEqual(data[-1, 0], 1e-9, delta=1e-15)
        self.assertAlmostEqual(data[:, 1].max(), 0.7, delta=1e-9)
        self.assertGreater(data[:, 2].max(), 0.3)
        self.assertLess(data[:, 2].max(), 0.7)


if __name__ == "__main__":
    unittest.main()


class RepeatedTimeTest(Case):
    def test_repeated_time_keeps_last_sample(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        path = folder / "repeat.dat"
        path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n 2e-12 0.4\n")
        data = spice.read_table(path, 1)
        self.assertEqual(data.shape, (3, 2))
        self.assertEqual(list(data[:, 1]), [0.1, 0.3, 0.4])


class LadderTest(Case):
    """run_ladder with spice.run replaced by a stand-in that fails as told for each deck."""

    def ladder(self, outcomes, ladder=("a", "b", "c")):
        tried = []

        def fake_run(deck, folder, name, timeout=None, nice=0):
            tried.append(deck)
            outcome = outcomes.get(deck)
            if outcome:
                raise SimulationError(outcome)
            return "ANALYSIS_DONE"

        real = spice.run
        spice.run = fake_run
        try:
            with tempfile.TemporaryDirectory() as folder, \
                    unittest.mock.patch("sys.stderr", new=io.StringIO()):
                return spice.run_ladder(lambda s: s, ladder, folder, "deck"), tried
        finally:
            spice.run = real

    def test_first_setting_that_runs(self):
        stall = "doAnalyses: TRAN:  Timestep too small; time = 9.1e-10"
        self.assertEqual(self.ladder({}), ("a", ["a"]))
        self.assertEqual(self.ladder({"a": stall}), ("b", ["a", "b"]))
        op = "Error: Transient op failed, timestep too small"
        self.assertEqual(self.ladder({"a": op, "b": stall}), ("c", ["a", "b", "c"]))
        reversal = "deck: Error: time reversal (2.10105e-06->2.101048304e-06) in Icarus Shim VPI!"
        self.assertEqual(self.ladder({"a": reversal}), ("b", ["a", "b"]))

    def test_other_failure_raises_at_once(self):
        with self.assertRaises(SimulationError):
            self.ladder({"a": "deck: ngspice exited 1"})

    def test_last_stall_raises(self):
        stall = "Timestep too small"
        with self.assertRaises(SimulationError):
            self.ladder({"a": stall, "b": stall, "c": stall})
        with self.assertRaises(SimulationError):
            self.ladder({}, ladder=())


class FillTest(Case):
    def test_fields_filled(self):
        self.assertEqual(spice.fill("V1 a 0 @vdd@\nwrdata @out@.txt v(a)\n",
                                    {"vdd": 0.7, "out": "ring"}),
                         "V1 a 0 0.7\nwrdata ring.txt v(a)\n")

    def test_device_vectors_untouched(self):
        text = "let id = @n1[id] + @n2[id]\n"
        self.assertEqual(spice.fill(text, {}), text)

    def test_missing_or_unused_value_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.fill("V1 a 0 @vdd@\nV2 b 0 @vss@\n", {"vdd": 0.7})
        with self.assertRaises(spice.SimulationError):
            spice.fill("V1 a 0 @vdd@\n", {"vdd": 0.7, "vss": 0})
        self.assertEqual(spice.fill("V1 a 0 @vdd@\n", {"vdd": 0.7, "vss": 0}, spare={"vss"}),
                         "V1 a 0 0.7\n")

    def test_corner_fields(self):
        with tempfile.TemporaryDirectory() as folder:
            plain = spice.Corner("tt").deck_fields(folder)
            wired = spice.Corner("tt", wire=1.5).deck_fields(folder)
        self.assertEqual(plain["wire"], ".param wire=1")
        self.assertEqual(wired["wire"], "")
        self.assertTrue(plain["header"].endswith("header.spice"))

    def test_missing_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                spice.bench_deck("nodeck", spice.Corner("tt"), folder)


class SourceTest(Case):
    def test_stepped_source(self):
        points = spice.stepped(0.0, [(1e-9, 0.15), (2e-9, 0.15), (3e-9, 0.0)], edge=1e-10)
        expected = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.15), (3e-9, 0.15), (3.1e-9, 0.0)]
        self.assertTrue(np.allclose(points, expected, rtol=0, atol=1e-18))

    def test_pwl_formats(self):
        points = [(0.0, 0.0), (2.5e-11, 0.123456789)]
        self.assertEqual(spice.pwl(points), "pwl(0 0 2.5e-11 0.123457)")
        self.assertEqual(spice.pwl(points, ".9e", ".9g"),
                         "pwl(0.000000000e+00 0 2.500000000e-11 0.123456789)")
        self.assertEqual(spice.pwl(points, ".6e", ".4g"), "pwl(0.000000e+00 0 2.500000e-11 0.1235)")
        self.assertEqual(spice.pwl([(0.0, 0.35)]), "0.35")
        with self.assertRaises(SimulationError):
            spice.pwl([])

    def test_clock(self):
        points = spice.clock([1e-9, 3e-9], 0.7, edge=1e-11, high=5e-10)
        expected = [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 0.7), (1.5e-9, 0.7), (1.51e-9, 0.0),
                    (3e-9, 0.0), (3.01e-9, 0.7), (3.5e-9, 0.7), (3.51e-9, 0.0)]
        self.assertTrue(np.allclose(points, expected, rtol=0, atol=1e-18))


class SignoffCornerTest(Case):
    """Corner read from the environment that signoff gives a command bench."""

    def environment(self, **changes):
        env = {"SIGNOFF_HEADER": "/nonexistent/header.spice",
               "SIGNOFF_NETLIST": "/nonexistent/cells.spice",
               "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
               "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.1"}
        env.update(changes)
        return {name: value for name, value in env.items() if value is not None}

    def corner(self, **changes):
        with unittest.mock.patch.dict("os.environ", self.environment(**changes), clear=True):
            return spice.Corner()

    def test_values_from_the_environment(self):
        corner = self.corner()
        self.assertTrue(corner.under_signoff)
        self.assertEqual((corner.name, corner.process), ("ss_hot", "ss"))
        self.assertEqual((corner.vdd, corner.temp), (0.665, 125.0))
        self.assertEqual((corner.rscale, corner.cscale), (1.2, 1.1))
        self.assertEqual(corner.wire, 1.0)
        self.assertFalse(corner.wire_in_header)
        corner = self.corner(SIGNOFF_RSCALE="0.8", SIGNOFF_CSCALE="1.3", SIGNOFF_WIRE="2")
        self.assertEqual((corner.rscale, corner.cscale, corner.wire), (0.8, 1.3, 2.0))
        self.assertTrue(corner.wire_in_header)

    def test_missing_passive_spread_fails(self):
        for name in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
            with self.subTest(name), self.assertRaises(SimulationError):
                self.corner(**{name: None})

    def test_garbled_passive_spread_fails(self):
        for value in ("", "one", "nan", "0", "-1.2"):
            for name in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
                with self.subTest(name=name, value=value), self.assertRaises(SimulationError):
                    self.corner(**{name: value})

    def test_outside_signoff_the_table_rules(self):
        with unittest.mock.patch.dict("os.environ", {}, clear=True):
            corner = spice.Corner("ss_hot")
        self.assertFalse(corner.under_signoff)
        self.assertEqual((corner.rscale, corner.cscale, corner.wire), (1.2, 1.1, 1.0))
        with self.assertRaises(SimulationError):
            spice.Corner("nocorner")


class ThresholdOffsetTest(Case):
    NETLIST = (".subckt pfd VDD VSS A\nN1 A A VSS VSS nmos_lvt nfin=2 l=20n ; diode\n"
               "N2 A A\n+ VSS VSS nmos_lvt nfin=4 l=40n\n.ends pfd\n"
               ".subckt ring VDD VSS\nN3 VDD VDD VSS VSS nmos_lvt nfin=1 l=20n\n.ends ring\n")

    def write(self, blocks, offset):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "cells.sp"
            target = pathlib.Path(folder) / "seeded.sp"
            source.write_text(self.NETLIST)
            count = spice.with_instance_offsets(source, target, blocks, offset)
            return count, target.read_text()

    def test_only_the_named_blocks_in_order(self):
        values = iter([0.01, -0.02])
        count, text = self.write(("pfd",), lambda body: next(values))
        self.assertEqual(count, 2)
        self.assertIn("nfin=2 l=20n delvtrand=1.000000e-02 ; diode", text)
        self.assertIn("nfin=4 l=40n delvtrand=-2.000000e-02", text)
        self.assertIn("N3 VDD VDD VSS VSS nmos_lvt nfin=1 l=20n\n", text)

    def test_the_offset_sees_the_continued_line(self):
        bodies = []
        self.write(("pfd",), lambda body: bodies.append(body) or 0.0)
        self.assertIn("nfin=4 l=40n", bodies[1])

    def test_no_block_fails(self):
        with self.assertRaises(SimulationError):
            self.write(("cp",), lambda body: 1.0)

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                spice.with_instance_offsets(pathlib.Path(folder) / "none.sp",
                                            pathlib.Path(folder) / "out.sp", ("pfd",), lambda body: 0.0)
