#!/usr/bin/env python3
"""Run every unit test of the measurements and bench helpers; listed misses are printed, not failed."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), top_level_dir=str(ROOT))
if suite.countTestCases() == 0:
    sys.exit("no unit tests found")
result = unittest.TextTestRunner(verbosity=1).run(suite)
for test, reason in result.skipped:
    print(f"listed miss: {test.id()}: {reason}")
sys.exit(0 if result.wasSuccessful() else 1)
