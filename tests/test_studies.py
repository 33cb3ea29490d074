import importlib.util
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from boatswain import study
from boatswain.measure import MeasurementError
from tests.listing import Case

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "studies"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("scripts/crossings.py", "crossings_script")
wire_study = load("scripts/wire_study.py", "wire_study_script")
divider = load("benches/divider.py", "divider_bench_for_studies")

ROWS = study.project_rows()
CORNERS = study.corner_table()


def row(name):
    return next(r for r in ROWS if r.name == name)


def own_case(folder, bench="model", corner="tt", quantities=()):
    return study.Case("probe", bench, corner, dict(CORNERS[corner]), ["true"], folder, 10,
                      quantities=quantities, through_signoff=False)


class Figures(Case):
    def test_captured_model_output(self):
        figures = study.parse_figures((CASES / "model_tt_output.log").read_text())
        self.assertEqual(len(figures["cold_start_us"]), 9)
        self.assertEqual(len(figures["relock_ns"]), 18)
        self.assertEqual(len(figures["monitor_error_pct"]), 18)
        self.assertEqual(figures["model_assertions"], [0.0])
        self.assertAlmostEqual(min(figures["phase_margin_deg"]), 60.7222)
        self.assertAlmostEqual(figures["monitor_n24_scale_0.970_ghz"][0], 5.82)

    def test_captured_model_worst(self):
        figures = study.parse_figures((CASES / "model_tt_output.log").read_text())
        # rows added after the capture have no figure in it
        found = {r.name: study.worst(r, figures[r.quantity])
                 for r in study.applicable(ROWS, "model", "tt", CORNERS["tt"])
                 if r.quantity in figures}
        self.assertAlmostEqual(found["bandwidth"][0], 11.592)
        self.assertAlmostEqual(found["bandwidth"][1], 5.592)
        self.assertAlmostEqual(found["phase_margin"][1], 10.7222)
        self.assertAlmostEqual(found["cold_start"][0], 3.1515)
        self.assertAlmostEqual(found["relock"][1], 174)
        self.assertAlmostEqual(found["relock_fast"][1], -76)
        self.assertEqual(found["model_assertions"], (0.0, 0.0))

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasurementError):
            study.parse_figures((CASES / "garbled_output.log").read_text())
        for line in ("fmax_ghz = nan", "fmax_ghz = inf", "fmax_ghz =", "fmax_ghz = 6.4.1"):
            with self.assertRaises(MeasurementError, msg=line):
                study.parse_figures(line)

    def test_text_lines_are_not_figures(self):
        text = ("band   0.000   0.150\nmodel bench failed: N = 16: LOCK never rose\n"
                "ASSERTION N = 16 cold start: LOCK early\nfmax_ghz = 6.5e0\n")
        self.assertEqual(study.parse_figures(text), {"fmax_ghz": [6.5]})


class Limits(Case):
    def test_max_row_both_orders(self):
        relock = row("relock")
        for values in ([310.0, 600.0], [600.0, 310.0]):
            self.assertEqual(study.worst(relock, values), (600.0, -100.0))
        self.assertEqual(study.worst(relock, [320.0, 310.0]), (320.0, 180.0))

    def test_min_row_both_orders(self):
        margin = row("phase_margin")
        for values in ([60.9, 45.0], [45.0, 60.9]):
            self.assertEqual(study.worst(margin, values), (45.0, -5.0))
        self.assertEqual(study.worst(margin, [55.0, 52.0]), (52.0, 2.0))

    def test_two_sided_row(self):
        bandwidth = row("bandwidth")
        for values in ([5.0, 12.0], [12.0, 5.0]):
            self.assertEqual(study.worst(bandwidth, values), (5.0, -1.0))
        for values in ([21.0, 12.0], [12.0, 21.0]):
            self.assertEqual(study.worst(bandwidth, values), (21.0, -1.0))
        self.assertEqual(bandwidth.limit_text(), "6 to 20 MHz")

    def test_crossing_rows_merge(self):
        conditions = CORNERS["ss_hot"] | {"temp": -40.0}
        names = {r.quantity: r.name for r in study.applicable(ROWS, "ring", "ss_hot", conditions)}
        self.assertEqual(names["fmax_ghz"], "range_high, range_high_slow_cold")
        self.assertEqual(names["fmin_ghz"], "range_low")
        plain = {r.quantity: r.name for r in study.applicable(ROWS, "ring", "ss_hot",
                                                                CORNERS["ss_hot"])}
        self.assertEqual(plain["fmax_ghz"], "range_high")

    def test_wire_rows(self):
        wide = study.applicable(ROWS, "ring", "tt", CORNERS["tt"] | {"wire": 2.0})
        self.assertIn("range_low, range_low_wire2", [r.name for r in wide])
        self.assertFalse(any(r.stretch for r in wide))

    def test_corner_rows(self):
        names = [r.name for r in study.applicable(ROWS, "loop", "tt", CORNERS["tt"])]
        self.assertIn("lock_typical, lock", names)
        self.assertIn("power", names)
        names = [r.name for r in study.applicable(ROWS, "loop", "ss_hot", CORNERS["ss_hot"])]
        self.assertIn("lock", names)
        self.assertNotIn("power", names)


class Records(Case):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_figure_fails(self):
        case = own_case(self.folder, "divider")
        record = study.judge_case(case, 0, (CASES / "missing_output.log").read_text(), ROWS)
        self.assertIn("prescaler_fmax_ghz", record["failed"])
        self.assertEqual(record["figures"]["fmax_ghz"], [7.0])

    def test_garbled_case_fails(self):
        case = own_case(self.folder, "divider")
        record = study.judge_case(case, 0, (CASES / "garbled_output.log").read_text(), ROWS)
        self.assertIn("prescaler_fmax_ghz", record["failed"])
        self.assertEqual(record["figures"], {})

    def test_qualified_figures(self):
        case = own_case(self.folder, quantities=crossings.LOCK_FIGURES)
        case.qualifiers = ("trim_cold", "trim_hot")
        text = "trim_cold.bandwidth_mhz = 9\ntrim_cold.phase_margin_deg = 55\n"
        record = study.judge_case(case, 0, text, ROWS)
        self.assertIn("trim_hot.bandwidth_mhz", record["failed"])
        text += "trim_hot.bandwidth_mhz = 21\ntrim_hot.phase_margin_deg = 58\n"
        record = study.judge_case(case, 0, text, ROWS)
        self.assertEqual(record["failed"], "")
        found = {(q, r.name): margin for q, r, _, margin, _ in study.figure_rows(record, ROWS)}
        self.assertEqual(found[("trim_hot", "bandwidth")], -1.0)
        self.assertEqual(found[("trim_cold", "phase_margin")], 5.0)

    def test_crash_and_timeout_fail(self):
        record = study.judge_case(own_case(self.folder), 1, "model bench failed: CAL_FAIL\n", ROWS)
        self.assertIn("CAL_FAIL", record["failed"])
        record = study.judge_case(own_case(self.folder), "timeout", "", ROWS)
        self.assertIn("timed out", record["failed"])

    def test_signoff_fault_fails(self):
        case = study.signoff_case("divider_slow_cold", "divider", "ss_hot",
                                  CORNERS["ss_hot"] | {"temp": -40.0}, self.folder)
        output = (CASES / "signoff_fault.txt").read_text()
        record = study.judge_case(case, 1, output, ROWS)
        self.assertIn("ran 0 bench runs", record["failed"])
        log = self.folder / "signoff/spec/divider/point/command.log"
        log.parent.mkdir(parents=True)
        log.write_text("divider bench failed: N = 24: the reset latency moved between runs\n")
        record = study.judge_case(case, 1, output, ROWS)
        self.assertIn("exited with 1", record["failed"])

    def test_signoff_command_sets_every_condition(self):
        case = study.signoff_case("ring_fast_hot", "ring", "ff_cold",
                                  CORNERS["ff_cold"] | {"temp": 125.0, "vdd": 0.665}, self.folder)
        at = [case.command[k + 1] for k, word in enumerate(case.command) if word == "--at"]
        self.assertEqual(at, ["temp=125", "vdd=0.665", "wire=1", "rscale=0.8", "cscale=0.9"])


class RunNames(Case):
    def test_changed_files(self):
        text = " M spice/lpf.sp\nM  benches/ring.py\n"
        self.assertEqual(study.changed_files(text), ["spice/lpf.sp", "benches/ring.py"])
        self.assertEqual(study.changed_files(""), [])


class Crossings(Case):
    def test_crossings_agree_with_divider_table(self):
        for ours, theirs in (("slow_cold", "ss_cold"), ("fast_hot", "ff_hot")):
            base, changes = crossings.CROSSINGS[ours]
            conditions = CORNERS[base] | changes
            process, vdd, temp, rscale, cscale = divider.CROSSINGS[theirs]
            self.assertEqual(process, base[:2])
            self.assertEqual((conditions["vdd"], conditions["temp"], conditions["rscale"],
                              conditions["cscale"]), (vdd, temp, rscale, cscale))

    def test_passives_swapped(self):
        for name, base in (("slow_low_passives", "ff_cold"), ("fast_high_passives", "ss_hot")):
            corner, changes = crossings.CROSSINGS[name]
            self.assertNotEqual(corner, base)
            self.assertEqual(changes["rscale"], CORNERS[base]["rscale"])
            self.assertEqual(changes["cscale"], CORNERS[base]["cscale"])

    def test_control_for(self):
        params = {"vctrl_grid_v": np.array([0.0, 0.2, 0.4, 0.6]),
                  "band03_hz": np.array([0.0, 4e9, 5e9, 6e9])}
        self.assertAlmostEqual(crossings.control_for(params, 3, 4.5e9), 0.3)
        self.assertAlmostEqual(crossings.control_for(params, 3, 6e9), 0.6)
        with self.assertRaises(MeasurementError):
            crossings.control_for(params, 3, 6.5e9)
        with self.assertRaises(MeasurementError):
            crossings.control_for(params, 3, 3e9)

    def test_only(self):
        cases = crossings.crossing_cases(pathlib.Path("/tmp/none"), CORNERS)
        names = [case.name for case in crossings.chosen(cases, "divider,model_slow_cold")]
        self.assertEqual(names, ["divider_slow_cold", "divider_fast_hot", "model_slow_cold"])
        with self.assertRaises(SystemExit):
            crossings.chosen(cases, "nokit")
        cases += crossings.pump_reference_cases(pathlib.Path("/tmp/none"), CORNERS, 2)
        names = [case.name for case in crossings.chosen(cases, "model")]
        self.assertEqual(names, ["model_slow_cold", "model_fast_hot", "model_slow_low_passives",
                                 "model_fast_high_passives"])
        names = [case.name for case in crossings.chosen(cases, "pump_reference,slow_cold")]
        self.assertEqual(names, ["divider_slow_cold", "model_slow_cold", "ring_slow_cold",
                                 "pfdcp_slow_cold", "pump_reference_slow", "pump_reference_fast"])


class WireStudy(Case):
    def test_values_csv(self):
        run = {"name": "report"}
        records = wire_study.values_records(CASES / "values.csv", run, ROWS, CORNERS)
        self.assertEqual(sorted(records), ["model_tt_wire1", "ring_ss_hot_wire1", "ring_tt_wire1"])
        self.assertEqual(records["ring_tt_wire1"]["figures"], {"fmin_ghz": [3.18]})
        self.assertEqual(records["model_tt_wire1"]["figures"]["relock_ns"], [310.0, 326.0])

    def test_values_csv_garbled(self):
        path = pathlib.Path(tempfile.mkdtemp()) / "values.csv"
        try:
            path.write_text("row,where,value\nrange_low,tt,fast\n")
            with self.assertRaises(MeasurementError):
                wire_study.values_records(path, {"name": "x"}, ROWS, CORNERS)
            path.write_text("name,value\nrange_low,3\n")
            with self.assertRaises(MeasurementError):
                wire_study.values_records(path, {"name": "x"}, ROWS, CORNERS)
        finally:
            shutil.rmtree(path.parent)

    def test_only(self):
        cases = wire_study.all_cases(pathlib.Path("/tmp/none"), CORNERS, wire_study.WIRES)
        names = [case.name for case in wire_study.chosen(cases, "divider,model,tt,wire2")]
        self.assertEqual(names, ["divider_tt_wire2", "model_tt_wire2"])
        self.assertEqual(len(wire_study.chosen(cases, "")), 32)


if __name__ == "__main__":
    unittest.main()
