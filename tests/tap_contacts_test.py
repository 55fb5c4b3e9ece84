"""Cases for tests/tap_contacts.py: a bare tap is reported, a contacted one is not."""

import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from tap_contacts import LICON, TAP, uncontacted  # noqa: E402


def write_case(path, contacted):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*TAP)).insert(db.Box(0, 0, 1000, 500))
    cell.shapes(layout.layer(*TAP)).insert(db.Box(3000, 0, 4000, 500))
    cell.shapes(layout.layer(*LICON)).insert(db.Box(100, 160, 270, 330))
    if contacted:
        cell.shapes(layout.layer(*LICON)).insert(db.Box(3100, 160, 3270, 330))
    layout.write(path)


failures = 0
with tempfile.TemporaryDirectory() as folder:
    for contacted, expected in ((True, 0), (False, 1)):
        path = os.path.join(folder, f"case_{contacted}.gds")
        write_case(path, contacted)
        total, bare = uncontacted(path, "case")
        verdict = "passed" if (total, bare.count()) == (2, expected) else "FAILED"
        failures += verdict == "FAILED"
        print(f"tap-contacts contacted={contacted}: {bare.count()} bare of {total}, {verdict}")
print(f"{2 - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
