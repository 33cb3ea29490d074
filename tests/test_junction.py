import pathlib
import re

from boatswain import junction
from tests.listing import Case

ROOT = pathlib.Path(__file__).resolve().parent.parent


class JunctionParamsTest(Case):
    def test_one_fin(self):
        nfin, values = junction.parse(junction.with_params(
            "N1 d g s b nmos_lvt nfin=1 l=20n"))
        self.assertEqual(nfin, 1)
        self.assertAlmostEqual(float(values["asej"]), 27e-9 * 34e-9, delta=1e-20)
        self.assertAlmostEqual(float(values["pdej"]), 122e-9, delta=1e-12)

    def test_scales_with_fins_not_length(self):
        one = junction.parse(junction.with_params("N1 d g s b pmos_rvt nfin=1 l=100n"))[1]
        eight = junction.parse(junction.with_params("N1 d g s b pmos_rvt nfin=8 l=20n"))[1]
        for name in junction.PARAMS:
            self.assertAlmostEqual(float(eight[name]) / float(one[name]), 8.0, places=3)

    def test_comment_and_other_params_kept(self):
        line = junction.with_params("N1 d g s b nmos_slvt nfin=3 l=40n delvtrand=0.01 ; why")
        self.assertTrue(line.endswith("; why"))
        self.assertIn("delvtrand=0.01", line)
        self.assertEqual(junction.with_params(line), line)

    def test_other_lines_untouched(self):
        for line in ["* N1 d g s b nmos_lvt nfin=1 l=20n", "R1 a b 1k", "X1 a b inv", ""]:
            self.assertEqual(junction.with_params(line), line)


class SchematicJunctionsTest(Case):
    def test_every_transistor_carries_its_junctions(self):
        devices = 0
        decks = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))
        for path in decks:
            for number, line in enumerate(path.read_text().splitlines(), 1):
                if not re.match(r"^N\S*\s", line):
                    continue
                parsed = junction.parse(line)
                self.assertIsNotNone(parsed, f"{path.name}:{number} is not a plain device line")
                nfin, values = parsed
                expected = junction.parse(junction.with_params(line))[1]
                for name in junction.PARAMS:
                    self.assertIn(name, values, f"{path.name}:{number} has no {name}")
                    self.assertAlmostEqual(float(values[name]), float(expected[name]),
                                           delta=1e-3 * float(expected[name]),
                                           msg=f"{path.name}:{number} {name} for {nfin} fins")
                devices += 1
        self.assertGreater(devices, 300)

    def test_bench_transistors_carry_junctions(self):
        for path in sorted((ROOT / "benches").rglob("*.py")):
            for number, line in enumerate(path.read_text().splitlines(), 1):
                if re.search(r"mos_\w+ nfin=", line):
                    self.assertIn("junction.params(", line, f"{path.name}:{number}")
