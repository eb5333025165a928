"""The th23_1 and th33_1 generator cases build and pass Magic's full DRC between two taps."""

import os
import re
import sys
import tempfile
import unittest

from tests.common import MAGICRC, OUTPUT, SLATEGEN, run
from tests.test_template import outcome, row_of

# widths that doc/template.rst gives for the two cases
SITES = {"th23_1": 17, "th33_1": 12}


class GeneratorCases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.out = tempfile.mkdtemp(prefix="cases.", dir=OUTPUT)
        run([SLATEGEN, "--python", sys.executable, "--out", cls.out,
             "tests/cases/th23_1.spice", "tests/cases/th33_1.spice", "cells/tap_1.spice"])

    def test_width(self):
        for cell, sites in SITES.items():
            with self.subTest(cell=cell):
                done = outcome([sys.executable, "-c", "import json, sys; print(json.load(open(sys.argv[1]))['sites'])",
                                os.path.join(self.out, "gen", f"{cell}.json")])
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertLessEqual(int(done.stdout), sites)

    def test_magic_full_drc(self):
        tap = os.path.join(self.out, "gds", "tap_1.gds")
        for cell in SITES:
            with self.subTest(cell=cell):
                row = os.path.join(self.out, f"{cell}_row.gds")
                row_of([tap, os.path.join(self.out, "gds", f"{cell}.gds"), tap], row, f"{cell}_row")
                done = outcome(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "scripts/drc.tcl"],
                               SLATE_GDS=row, SLATE_CELL=f"{cell}_row")
                counts = re.findall(r"^DRC (\d+)$", done.stdout, re.M)
                self.assertEqual(len(counts), 1, done.stdout[-2000:] + done.stderr[-2000:])
                self.assertEqual(int(counts[0]), 0, done.stdout)


if __name__ == "__main__":
    unittest.main()
