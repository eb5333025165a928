"""Template test cell between two taps, through the kit's KLayout deck, Magic's full DRC and the margin check."""

import os
import re
import subprocess
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ["PDK_ROOT"] + "/sky130A/libs.tech"
PYTHON = os.path.join(ROOT, "build/venv/bin/python")
SLATEGEN = os.path.join(ROOT, "gen/target/release/slategen")


def run(args, **extra):
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, **extra)


def row_of(cells, path):
    """Abut the cells left to right in one row and write it flat."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("template_row")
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
        os.makedirs(os.path.join(ROOT, "build/tests"), exist_ok=True)
        cls.out = tempfile.mkdtemp(prefix="template.", dir=os.path.join(ROOT, "build/tests"))
        for extra, schematic in (
            (["--placement", "tests/cases/template_cell.place"], "tests/cases/template_cell.spice"),
            ([], "cells/tap_1.spice"),
        ):
            done = run([SLATEGEN, "--python", PYTHON, "--out", cls.out] + extra + [schematic])
            if done.returncode:
                raise AssertionError(done.stderr)
        cls.cell = os.path.join(cls.out, "gds/template_cell.gds")
        tap = os.path.join(cls.out, "gds/tap_1.gds")
        cls.row = os.path.join(cls.out, "template_row.gds")
        row_of([tap, cls.cell, tap], cls.row)

    def test_kit_klayout_deck(self):
        report = os.path.join(self.out, "klayout.lyrdb")
        deck = PDK + "/klayout/drc/sky130A_mr.drc"
        done = run(["klayout", "-b", "-r", deck, "-rd", f"input={self.row}", "-rd", "topcell=template_row",
                    "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"])
        self.assertEqual(done.returncode, 0, done.stderr[-2000:])
        with open(report) as handle:
            text = handle.read()
        self.assertIn("<categories>", text)
        items = re.findall(r"<item>.*?<category>(.*?)</category>", text, re.S)
        self.assertEqual(items, [])

    def test_magic_full_drc(self):
        env = dict(os.environ, SLATE_GDS=self.row, SLATE_CELL="template_row")
        done = run(["magic", "-dnull", "-noconsole", "-rcfile", PDK + "/magic/sky130A.magicrc", "scripts/drc.tcl"], env=env)
        counts = re.findall(r"^DRC (\d+)$", done.stdout, re.M)
        self.assertEqual(len(counts), 1, done.stdout[-2000:] + done.stderr[-2000:])
        self.assertEqual(int(counts[0]), 0, done.stdout)

    def test_margins(self):
        done = run([PYTHON, "checks/margins.py", self.cell])
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("PASS", done.stdout)


if __name__ == "__main__":
    unittest.main()
