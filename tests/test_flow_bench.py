import importlib.util
import pathlib
import shutil
import tempfile

from boatswain.measure import MeasurementError
from tests.listing import Case

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
_spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class RouteViolationsTest(Case):
    def test_three_violations(self):
        self.assertEqual(flow.drc_report_count(case("drc_three.rpt")), 3)
        self.assertEqual(flow.route_log_count(case("route_three.log")), 3)
        self.assertEqual(flow.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log"), 3)

    def test_clean_route(self):
        self.assertEqual(flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log"), 0)

    def test_last_iteration_counts(self):
        # 1129 and 41 come from earlier iterations of the same log
        self.assertEqual(flow.route_log_count(case("route_five.log")), 5)

    def test_report_and_log_disagree(self):
        with self.assertRaises(MeasurementError):
            flow.route_violations(CASES / "drc_three.rpt", CASES / "route_five.log")
        with self.assertRaises(MeasurementError):
            flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_three.log")

    def test_missing_or_garbled_input_fails(self):
        for name in ("route_no_count.log", "route_garbled.log"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                flow.route_violations(CASES / "drc_three.rpt", CASES / name)
        with self.assertRaises(MeasurementError):
            flow.route_violations(CASES / "no_such.rpt", CASES / "route_three.log")
        with self.assertRaises(MeasurementError):
            flow.route_violations(CASES / "drc_three.rpt", CASES / "no_such.log")


class SlackTest(Case):
    def figures(self, name):
        return flow.slack_figures(*flow.timing_figures(case(name)))

    def test_worst_at_slow_setup_and_fast_hold(self):
        figures = self.figures("timing_slow_setup.log")
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.0267, places=9)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0172, places=9)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 0.324, places=9)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.0408, places=9)
        self.assertEqual(figures["derate_pct"], 5)

    def test_worst_at_fast_setup_and_slow_hold(self):
        figures = self.figures("timing_fast_setup.log")
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.0125, places=9)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0084, places=9)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 0.3105, places=9)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.055, places=9)

    def test_garbled_or_missing_input_fails(self):
        for name in ("timing_ns.log", "timing_no_unit.log", "timing_missing_hold.log",
                     "timing_twice.log", "timing_infinite.log", "timing_extra_field.log"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                flow.timing_figures(case(name))
        with self.assertRaises(MeasurementError):
            flow.timing_figures("")


class FlowRunTest(Case):
    def test_failed_stage_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        try:
            with self.assertRaises(flow.FlowError):
                flow.run_stage(folder, "synth", ["false"], folder / "synth.log")
        finally:
            shutil.rmtree(folder)
