"""The th23_1 and th33_1 generator cases build and pass Magic's full DRC between two taps."""

import json
import os
import re
import sys
import tempfile
import unittest

from tests.common import MAGICRC, OUTPUT, ROOT, SLATEGEN, run
from tests.test_template import outcome, row_of

CASES = ("th23_1", "th33_1")


def template_width(cell):
    """The sites that doc/template.rst gives for a cell, from its table of widths."""
    with open(os.path.join(ROOT, "doc", "template.rst")) as handle:
        text = handle.read()
    match = re.search(rf"^   \* - {cell}\n     - (\d+)$", text, re.M)
    if not match:
        raise AssertionError(f"doc/template.rst gives no width for {cell}")
    return int(match.group(1))


class GeneratorCases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.out = tempfile.mkdtemp(prefix="cases.", dir=OUTPUT)
        run([SLATEGEN, "--python", sys.executable, "--out", cls.out,
             "tests/cases/th23_1.spice", "tests/cases/th33_1.spice", "cells/tap_1.spice"])

    def test_width(self):
        for cell in CASES:
            with self.subTest(cell=cell):
                with open(os.path.join(self.out, "gen", f"{cell}.json")) as handle:
                    sites = json.load(handle)["sites"]
                self.assertLessEqual(sites, template_width(cell))

    def test_magic_full_drc(self):
        tap = os.path.join(self.out, "gds", "tap_1.gds")
        for cell in CASES:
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
