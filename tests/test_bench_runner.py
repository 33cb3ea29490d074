import contextlib
import io
import subprocess
import sys

from boatswain import bench
from boatswain.measure import MeasurementError
from tests.listing import Case

# a child that burns CPU by count and prints its own CPU seconds
BUSY = "import time\nx = 0\nfor k in range(3_000_000):\n    x += k * k\nprint(time.process_time())"


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


class RunMainTest(Case):
    def run_main(self, main):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            bench.run_main(main, "test bench")
        return figures(out.getvalue())

    def test_minutes_count_the_simulators(self):
        child = {}

        def main():
            result = subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True)
            child["cpu"] = float(result.stdout)

        printed = self.run_main(main)
        self.assertGreater(child["cpu"], 0.05)
        self.assertGreaterEqual(printed["bench_cpu_min"] * 60, 0.9 * child["cpu"])
        self.assertLess(printed["bench_cpu_min"] * 60, 2 * child["cpu"] + 1)
        self.assertGreaterEqual(printed["bench_wall_min"] * 60, 0.5 * child["cpu"])

    def test_failures_exit_without_minutes(self):
        def raises():
            raise MeasurementError("no edges")

        for main in (raises, lambda: 1):
            out = io.StringIO()
            with self.subTest(main=main), contextlib.redirect_stdout(out), \
                    contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as stop:
                bench.run_main(main, "test bench")
            self.assertEqual(stop.exception.code, 1)
            self.assertNotIn("bench_cpu_min", out.getvalue())
