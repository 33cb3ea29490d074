#!/usr/bin/env python3
"""Set every transistor's junction area and perimeter from its fin count, in spice/ and benches/*.sp."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boatswain import junction  # noqa: E402

changed = 0
for path in sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp")):
    old = path.read_text()
    new = "\n".join(junction.with_params(line) for line in old.split("\n"))
    if new != old:
        path.write_text(new)
        changed += 1
        print(f"updated {path.relative_to(ROOT)}")
print(f"{changed} files updated")
