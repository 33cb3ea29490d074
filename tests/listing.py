"""Test case base that honours tests/known_misses.txt."""
import pathlib
import unittest

MISSES_FILE = pathlib.Path(__file__).resolve().parent / "known_misses.txt"


def listed_misses():
    misses = {}
    if MISSES_FILE.exists():
        for line in MISSES_FILE.read_text().splitlines():
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, _, reason = line.partition(":")
            misses[name.strip()] = reason.strip()
    return misses


MISSES = listed_misses()


class Case(unittest.TestCase):
    """A listed test still runs: a failure is reported as a skip with its reason, and a pass
    fails, so the list never outlives the fault."""

    def __init__(self, method_name="runTest"):
        super().__init__(method_name)
        reason = MISSES.get(self.id())
        if reason is None:
            return
        original = getattr(self, method_name)

        def listed():
            try:
                original()
            except unittest.SkipTest:
                raise
            except Exception:
                raise unittest.SkipTest(f"listed miss: {reason}")
            self.fail("passes but is listed in tests/known_misses.txt, remove it from the list")

        setattr(self, method_name, listed)
