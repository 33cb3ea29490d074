import importlib.util
import pathlib
import shutil
import tempfile
import unittest

from boatswain.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results_table_script", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


class ResultsTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, text):
        path = self.folder / "values.csv"
        path.write_text(text)
        return path

    def test_margin_of_a_maximum_is_taken_at_the_highest_value(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("| 0.35 at ff_cold |", line_of(text, "range_low"))

    def test_margin_of_a_minimum_is_taken_at_the_lowest_value(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("| 0.6 at ss_hot |", line_of(text, "range_high"))

    def test_two_bounds_take_the_nearer_in_either_order(self):
        row = next(r for r in results_table.study.project_rows() if r.name == "bandwidth")
        for found in ({"tt": [19.2], "ff_cold": [9.87]}, {"ff_cold": [9.87], "tt": [19.2]}):
            margin, where = results_table.worst_margin(row, found)
            self.assertAlmostEqual(margin, 0.8)
            self.assertEqual(where, "tt")
        for found in ({"tt": [6.5], "ff_cold": [19.0]}, {"ff_cold": [19.0], "tt": [6.5]}):
            self.assertEqual(results_table.worst_margin(row, found)[1], "tt")

    def test_several_values_at_a_corner_give_their_worst_in_either_order(self):
        for values in ("338.0\nrelock,tt,302.0", "302.0\nrelock,tt,338.0"):
            first, second = values.split("\nrelock,tt,")
            path = self.write("row,where,value,unit,netlist\n"
                              f"relock,tt,{first},ns,schematic\nrelock,tt,{second},ns,schematic\n"
                              "relock,ss_hot,402,ns,schematic\nrelock,ss_hot,398,ns,schematic\n")
            text = results_table.table(results_table.read_values(path), "run x")
            line = line_of(text, "relock")
            self.assertIn("| 338 (worst of 2) | 402 (worst of 2) |", line)
            self.assertIn("| 98 at ss_hot |", line)

    def test_several_values_of_a_printed_row_give_their_range(self):
        path = self.write("row,where,value,unit,netlist\n"
                          "power_all_corners,tt,1.4,mW,schematic\npower_all_corners,tt,1.2,mW,schematic\n")
        text = results_table.table(results_table.read_values(path), "run x")
        self.assertIn("| 1.2 to 1.4 |", line_of(text, "power_all_corners"))

    def test_values_land_in_their_corner_columns(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("| range_high | >= 6.0 | 8.94 | 6.6 | 11.8 |", line_of(text, "range_high"))
        self.assertIn("| 6.75 |", line_of(text, "range_high_slow_cold"))
        self.assertIn("| 0.575 |  |  | mW |  |", line_of(text, "power_all_corners"))

    def test_the_bandwidth_row_names_its_definition(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("| bandwidth (open-loop unity gain) | >= 6 and <= 20 | 11.4 | 19.2 | 9.87 | MHz |",
                      line_of(text, "bandwidth (open-loop unity gain)"))

    def test_the_ring_bench_rows_say_they_run_without_mismatch(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertTrue(line_of(text, "range_low").endswith("| transistors, ring bench, without mismatch |"))
        self.assertIn("15 mV sigma threshold mismatch on every device", line_of(text, "range_low_seeds"))

    def test_the_static_phase_error_row_says_it_is_the_worst_seed(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("worst of 20 seeds", line_of(text, "static_phase_error"))

    def test_an_unmeasured_row_is_blank(self):
        text = results_table.table(results_table.read_values(CASES / "values.csv"), "run x")
        self.assertIn("| jitter | <= 4 |  |  |  | ps |  |", line_of(text, "jitter"))

    def test_a_value_without_a_number_fails(self):
        path = self.write("row,where,value,unit,netlist\nrange_low,tt,fast,GHz,configured\n")
        with self.assertRaises(MeasurementError):
            results_table.read_values(path)

    def test_a_missing_column_or_file_or_empty_table_fails(self):
        with self.assertRaises(MeasurementError):
            results_table.read_values(self.write("row,corner,value\nrange_low,tt,2\n"))
        with self.assertRaises(MeasurementError):
            results_table.read_values(self.write("row,where,value,unit,netlist\n"))
        with self.assertRaises(MeasurementError):
            results_table.read_values(self.folder / "none.csv")

    def test_the_page_between_the_markers_is_replaced(self):
        page = self.folder / "page.md"
        page.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
        results_table.write_into("new table\n", page)
        text = page.read_text()
        self.assertNotIn("old", text)
        self.assertTrue(text.startswith("head\n") and text.endswith("tail\n"))
        self.assertIn("new table", text)

    def test_a_page_without_markers_fails(self):
        page = self.folder / "page.md"
        page.write_text(f"head\n{results_table.END}\n{results_table.BEGIN}\n")
        with self.assertRaises(MeasurementError):
            results_table.write_into("x", page)


if __name__ == "__main__":
    unittest.main()
