"""Template test cell between two taps, through the kit's KLayout deck, Magic's full DRC and the margin check."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from tests.common import MAGICRC, OUTPUT, PDK_TECH, ROOT, SLATEGEN, run


def outcome(args, **env):
    """Run a tool whose exit status the test reads itself."""
    return subprocess.run(args, cwd=ROOT, env={**os.environ, **env}, capture_output=True, text=True)


def row_of(cells, path, name="template_row"):
    """Abut the cells left to right in one row and write it flat."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell(name)
    x = 0
    for gds in cells:
        part = db.Layout()
        part.read(gds)
        source = part.top_cell()
        target = row.create_cell(source.name)
        target.copy_tree(source)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x, 0)))
        x += source.bbox_per_layer(part.layer(235, 4)).width()
    top.flatten(True)
    row.write(path)


class TemplateCell(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.out = tempfile.mkdtemp(prefix="template.", dir=OUTPUT)
        for extra, schematic in (
            (["--placement", "tests/cases/template_cell.place"], "tests/cases/template_cell.spice"),
            ([], "cells/tap_1.spice"),
        ):
            run([SLATEGEN, "--python", sys.executable, "--out", cls.out] + extra + [schematic])
        cls.cell = os.path.join(cls.out, "gds/template_cell.gds")
        tap = os.path.join(cls.out, "gds/tap_1.gds")
        cls.row = os.path.join(cls.out, "template_row.gds")
        row_of([tap, cls.cell, tap], cls.row)

    def test_kit_klayout_deck(self):
        report = os.path.join(self.out, "klayout.lyrdb")
        deck = os.path.join(PDK_TECH, "klayout", "drc", "sky130A_mr.drc")
        done = outcome(["klayout", "-b", "-r", deck, "-rd", f"input={self.row}", "-rd", "topcell=template_row",
                    "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"])
        self.assertEqual(done.returncode, 0, done.stderr[-2000:])
        with open(report) as handle:
            text = handle.read()
        self.assertIn("<categories>", text)
        items = re.findall(r"<item>.*?<category>(.*?)</category>", text, re.S)
        self.assertEqual(items, [])

    def test_magic_full_drc(self):
        done = outcome(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "scripts/drc.tcl"],
                       SLATE_GDS=self.row, SLATE_CELL="template_row")
        counts = re.findall(r"^DRC (\d+)$", done.stdout, re.M)
        self.assertEqual(len(counts), 1, done.stdout[-2000:] + done.stderr[-2000:])
        self.assertEqual(int(counts[0]), 0, done.stdout)

    def test_margins(self):
        done = outcome([sys.executable, "checks/margins.py", self.cell])
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("PASS", done.stdout)


if __name__ == "__main__":
    unittest.main()
